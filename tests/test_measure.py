#------------------------------------------------------------------------------
# test_measure.py
# Known answers for the bench measurements
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import measure
from measure import MeasureError


# Crossings
def test_crossing_rising_and_falling_are_distinct():
    time = np.linspace(0, 4e-9, 401)
    value = np.sin(2 * math.pi * time / 2e-9)
    rising = measure.crossings(time, value, 0.5)
    falling = measure.crossings(time, value, 0.5, rising=False)
    assert rising[0] == pytest.approx(2e-9 / 12, rel=1e-3)
    assert falling[0] == pytest.approx(5 * 2e-9 / 12, rel=1e-3)


def test_crossings_reject_nan():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)


def test_crossings_reject_time_going_back():
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


# Count decoding
def bits_of(value):
    word = value & ((1 << 24) - 1)
    return [1.8 * ((word >> bit) & 1) for bit in range(23, -1, -1)]


@pytest.mark.parametrize("value", [0, 1, 5, 12, -1, -3, 8388607, -8388608])
def test_decode_count_signed(value):
    assert measure.decode_count(bits_of(value), 0.9) == value


def test_decode_count_msb_first():
    levels = [0.0] * 24
    levels[-1] = 1.8
    assert measure.decode_count(levels, 0.9) == 1
    levels = [0.0] * 24
    levels[1] = 1.8
    assert measure.decode_count(levels, 0.9) == 1 << 22


def test_decode_count_rejects_wrong_width_and_nan():
    with pytest.raises(MeasureError):
        measure.decode_count([1.8] * 23, 0.9)
    with pytest.raises(MeasureError):
        measure.decode_count([float("nan")] + [0.0] * 23, 0.9)


# Latched readings
def latched_record(counts, flag_cycles, flags=None, period=10e-9, delay=0.5e-9):
    """Clock, LATCHED one clock high after the loading edge, COUNT, OVR and a
    VA ramp. COUNT and OVR are loaded with LATCHED and held."""
    flags = flags or [0] * len(counts)
    time = np.arange(0, 20 * period, 0.05e-9)
    clock = np.where((time % period) >= period / 2, 1.8, 0.0)
    latched = np.zeros_like(time)
    word = np.zeros_like(time, dtype=int)
    ovr = np.zeros_like(time)
    for cycle, count, flag in zip(flag_cycles, counts, flags):
        edge = (cycle + 0.5) * period
        latched[(time >= edge + delay) & (time < edge + delay + period)] = 1.8
        word[time >= edge + delay] = count & ((1 << 24) - 1)
        ovr[time >= edge + delay] = 1.8 * flag
    bits = [1.8 * ((word >> bit) & 1) for bit in range(23, -1, -1)]
    va = 0.9 - 1e6 * time
    return time, latched, clock, va, bits, ovr


def test_latched_readings_pair_count_with_va_at_loading_edge():
    time, latched, clock, va, bits, ovr = latched_record([3, -2], [4, 12])
    readings = measure.latched_readings(time, latched, clock, va, bits, ovr, 0.9)
    assert [r["count"] for r in readings] == [3, -2]
    assert readings[0]["time"] == pytest.approx(45e-9, abs=0.06e-9)
    assert readings[1]["time"] == pytest.approx(125e-9, abs=0.06e-9)
    assert readings[0]["va"] == pytest.approx(0.9 - 1e6 * 45e-9, abs=1e-4)


@pytest.mark.parametrize("flags", [[0, 1, 0], [1, 0, 1], [1, 1, 0]])
def test_latched_readings_carry_the_flag_loaded_with_count(flags):
    time, latched, clock, va, bits, ovr = latched_record([3, 7, 9], [4, 9, 14], flags)
    readings = measure.latched_readings(time, latched, clock, va, bits, ovr, 0.9)
    assert [r["ovr"] for r in readings] == flags
    assert [r["count"] for r in readings] == [3, 7, 9]


def test_latched_readings_fail_without_bits_or_flag():
    time, latched, clock, va, bits, ovr = latched_record([3], [4])
    with pytest.raises(MeasureError):
        measure.latched_readings(time, latched, clock, va, bits[:-1], ovr, 0.9)
    with pytest.raises(MeasureError):
        measure.latched_readings(time, latched, clock, va, bits, ovr[:-1], 0.9)
    ovr[100] = float("nan")
    with pytest.raises(MeasureError):
        measure.latched_readings(time, latched, clock, va, bits, ovr, 0.9)


def test_reading_pair_needs_two():
    readings = [{"time": 1e-6, "count": 0, "va": 0.9}]
    with pytest.raises(MeasureError):
        measure.reading_pair(readings, 0, 2e-6)


# Charge per count and conversion error
def readings_for(current, interval, counts, dva, cint=2e-12, quantum=200e-15):
    """Readings whose numbers close the charge balance exactly."""
    first = {"time": 1e-6, "count": 7, "va": 0.85}
    second = {"time": 1e-6 + interval, "count": 7 + counts, "va": 0.85 + dva}
    return first, second


def test_quantum_known_answer_positive():
    # 2.4 uA for 1 us is 2.4 pC; 12 counts of 195 fC leave 60 fC on Cint, so VA fell 30 mV.
    first, second = readings_for(2.4e-6, 1e-6, 12, -0.030)
    assert measure.quantum(2.4e-6, first, second, 2e-12) == pytest.approx(195e-15, rel=1e-9)


def test_quantum_known_answer_negative():
    first, second = readings_for(-2.4e-6, 1e-6, -12, 0.030)
    assert measure.quantum(-2.4e-6, first, second, 2e-12) == pytest.approx(195e-15, rel=1e-9)


def test_quantum_sign_of_residual_matters():
    first, second = readings_for(2.4e-6, 1e-6, 12, +0.030)
    assert measure.quantum(2.4e-6, first, second, 2e-12) == pytest.approx(205e-15, rel=1e-9)


def test_quantum_rejects_no_counts():
    first, second = readings_for(2.4e-6, 1e-6, 0, -0.030)
    with pytest.raises(MeasureError):
        measure.quantum(2.4e-6, first, second, 2e-12)


def test_conversion_error_exact_and_off():
    # 12 counts of 200 fC and 0 mV residual against 2.4 pC is exact.
    first, second = readings_for(2.4e-6, 1e-6, 12, 0.0)
    assert measure.conversion_error_pct(2.4e-6, first, second, 2e-12) == pytest.approx(0, abs=1e-9)
    # One count short with no residual is -1/12.
    first, second = readings_for(2.4e-6, 1e-6, 11, 0.0)
    assert measure.conversion_error_pct(2.4e-6, first, second, 2e-12) == pytest.approx(-100 / 12)
    # The residual makes up the missing count: VA fell 100 mV.
    first, second = readings_for(2.4e-6, 1e-6, 11, -0.100)
    assert measure.conversion_error_pct(2.4e-6, first, second, 2e-12) == pytest.approx(0, abs=1e-9)


def test_conversion_error_negative_current():
    first, second = readings_for(-2.4e-6, 1e-6, -11, 0.100)
    assert measure.conversion_error_pct(-2.4e-6, first, second, 2e-12) == pytest.approx(0, abs=1e-9)
    first, second = readings_for(-2.4e-6, 1e-6, -11, 0.0)
    assert measure.conversion_error_pct(-2.4e-6, first, second, 2e-12) == pytest.approx(-100 / 12)


# Integrator capacitance and drift
def test_integrator_capacitance_known_ramp():
    time = np.linspace(0, 100e-9, 101)
    va = 0.9 - 1.2e-6 / 2e-12 * time
    assert measure.integrator_capacitance(time, va, 1.2e-6, 10e-9, 90e-9) == pytest.approx(2e-12)


def test_integrator_capacitance_rejects_wrong_direction():
    time = np.linspace(0, 100e-9, 101)
    va = 0.9 + 1.2e-6 / 2e-12 * time
    with pytest.raises(MeasureError):
        measure.integrator_capacitance(time, va, 1.2e-6, 10e-9, 90e-9)


# Trim search
LEVELS = dict(vsl=0.985, vsh=1.241, vql=0.30)


def test_pulse_swing_law():
    assert measure.pulse_swing(0, **LEVELS) == pytest.approx(0.685)
    assert measure.pulse_swing(29, **LEVELS) == pytest.approx(0.685 + 0.004 * 29)


def test_trim_code_at_target_stays():
    assert measure.trim_code(29, 200e-15, 200e-15, **LEVELS) == 29


def test_trim_code_steps_by_law():
    # 2% high at code 29 asks for a swing of 0.801/1.02 = 0.78529 V, code 25.07.
    assert measure.trim_code(29, 204e-15, 204e-15, **LEVELS) == 25
    # 2% low asks for 0.81735 V, code 33.09.
    assert measure.trim_code(29, 196e-15, 196e-15, **LEVELS) == 33


def test_trim_code_uses_mean_in_both_orders():
    assert measure.trim_code(29, 202e-15, 206e-15, **LEVELS) == measure.trim_code(29, 206e-15, 202e-15, **LEVELS) == 25


def test_trim_code_clamps():
    assert measure.trim_code(29, 240e-15, 240e-15, **LEVELS) == 0
    assert measure.trim_code(29, 160e-15, 160e-15, **LEVELS) == 63


def test_trim_code_rejects_negative_quantum():
    with pytest.raises(MeasureError):
        measure.trim_code(29, -200e-15, 200e-15, **LEVELS)


def test_offset_code_at_null_stays():
    assert measure.offset_code(16, 200e-15, 200e-15) == 16


def test_offset_code_steps_against_asymmetry():
    # Q+ 0.75 fC above Q- is five steps of 0.15 fC, so the code falls by five.
    assert measure.offset_code(16, 200.375e-15, 199.625e-15) == 11
    # The other sign raises it.
    assert measure.offset_code(16, 199.625e-15, 200.375e-15) == 21


def test_offset_code_clamps():
    assert measure.offset_code(16, 205e-15, 195e-15) == 0
    assert measure.offset_code(16, 195e-15, 205e-15) == 31


def test_offset_code_rejects_negative_quantum():
    with pytest.raises(MeasureError):
        measure.offset_code(16, 200e-15, -200e-15)


def test_error_pct():
    assert measure.error_pct(201e-15) == pytest.approx(0.5)
    assert measure.error_pct(196e-15) == pytest.approx(-2.0)


def test_worse_keeps_sign_in_both_orders():
    assert measure.worse([0.2, -0.4]) == -0.4
    assert measure.worse([-0.4, 0.2]) == -0.4
    assert measure.worse([0.3, -0.1]) == 0.3
    assert measure.worse([-0.1, 0.3]) == 0.3
    with pytest.raises(MeasureError):
        measure.worse([])


# Power
def test_average_power_sign_and_sum():
    time = np.linspace(0, 1e-6, 11)
    supply = (np.full(11, 1.8), np.full(11, -1e-3))     # delivers 1.8 mW
    level = (np.full(11, 0.9), np.full(11, 0.2e-3))      # absorbs 0.18 mW
    assert measure.average_power(time, [supply], 0, 1e-6) == pytest.approx(1.8e-3)
    assert measure.average_power(time, [supply, level], 0, 1e-6) == pytest.approx(1.62e-3)


def test_average_power_rejects_nan():
    time = np.linspace(0, 1e-6, 11)
    current = np.full(11, -1e-3)
    current[3] = float("nan")
    with pytest.raises(MeasureError):
        measure.average_power(time, [(np.full(11, 1.8), current)], 0, 1e-6)


# Offset step from the lever
def test_lever_step_known_answer_both_directions():
    # Q- falls by 0.6 fC over 8 codes up: Q+ - Q- rises 0.15 fC a code.
    assert measure.lever_step(200.0e-15, 199.4e-15, 8) == pytest.approx(0.15e-15)
    assert measure.lever_step(199.4e-15, 200.0e-15, -8) == pytest.approx(0.15e-15)


def test_lever_step_sign_and_size_held():
    # A step of the wrong sign or four times too large is not believed.
    assert measure.lever_step(199.4e-15, 200.0e-15, 8) == pytest.approx(0.5 * measure.OFFSET_STEP)
    assert measure.lever_step(200.0e-15, 197.6e-15, 8) == pytest.approx(2 * measure.OFFSET_STEP)


def test_lever_step_needs_a_code_change():
    with pytest.raises(MeasureError):
        measure.lever_step(200e-15, 199e-15, 0)


# Readings at every count
def sequence_record(counts, period=10e-9, settle=3):
    """Clock, steering and pulse selects, and VA stepping 0.1 V at each charge
    edge; counts holds (decision cycle, sign)."""
    time = np.arange(0, 80 * period, 0.05e-9)
    clock = np.where((time % period) >= period / 2, 1.8, 0.0)
    steer = np.zeros_like(time)
    pulse_n = np.zeros_like(time)
    va = np.full_like(time, 0.9)
    for cycle, sign in counts:
        decision = (cycle + 0.5) * period
        steer[(time >= decision + 0.5 * period + 1e-9) & (time < decision + 2.5 * period)] = 1.8
        if sign < 0:
            pulse_n[(time >= decision + 0.3e-9) & (time < decision + period)] = 1.8
        va[time >= decision + period] += 0.1 * sign
    return time, steer, pulse_n, clock, va


def test_count_readings_sign_index_and_edge():
    time, steer, pulse_n, clock, va = sequence_record([(4, 1), (14, 1), (30, -1)])
    readings = measure.count_readings(time, steer, pulse_n, clock, va, 0.9)
    assert [r["sign"] for r in readings] == [1, 1, -1]
    assert [r["count"] for r in readings] == [1, 2, 1]
    # Charge edge one clock after the decision, reading three clocks later
    assert readings[0]["charge_edge"] == pytest.approx(5.5 * 10e-9, abs=0.1e-9)
    assert readings[0]["time"] == pytest.approx(8.5 * 10e-9, abs=0.1e-9)
    assert readings[0]["va"] == pytest.approx(1.0)
    assert readings[2]["va"] == pytest.approx(1.0)


def test_count_readings_fail_on_garbled_waveform():
    time, steer, pulse_n, clock, va = sequence_record([(4, 1)])
    steer[100] = float("nan")
    with pytest.raises(MeasureError):
        measure.count_readings(time, steer, pulse_n, clock, va, 0.9)
    with pytest.raises(MeasureError):
        measure.count_readings(time, steer[:-1], pulse_n, clock, va, 0.9)


def test_segment_pair_keeps_one_polarity_inside_window():
    readings = [{"time": t, "charge_edge": t - 30e-9, "sign": s, "count": c, "va": 0.9}
                for t, s, c in [(100e-9, 1, 1), (200e-9, 1, 2), (300e-9, 1, 3),
                                (420e-9, 1, 4), (500e-9, -1, 3), (600e-9, -1, 2)]]
    first, last = measure.segment_pair(readings, 1, 0, 350e-9)
    assert (first["count"], last["count"]) == (1, 3)
    first, last = measure.segment_pair(readings, -1, 400e-9, 700e-9)
    assert (first["count"], last["count"]) == (3, 2)
    with pytest.raises(MeasureError):
        measure.segment_pair(readings, -1, 0, 550e-9)


def test_check_counts_against_latched_step():
    readings = [{"charge_edge": t, "sign": s} for t, s in [(10e-9, 1), (20e-9, 1), (40e-9, -1), (90e-9, 1)]]
    measure.check_counts(readings, {"time": 0.0, "count": 0}, {"time": 50e-9, "count": 1})
    with pytest.raises(MeasureError):
        measure.check_counts(readings, {"time": 0.0, "count": 0}, {"time": 50e-9, "count": 2})
    with pytest.raises(MeasureError):
        measure.check_counts(readings, {"time": 0.0, "count": 0}, {"time": 50e-9, "count": -1})


def test_settled_readings_drop_a_reading_after_the_next_steering_rise():
    period = 10e-9
    readings = [{"time": 40e-9, "charge_edge": 10e-9}, {"time": 80e-9, "charge_edge": 50e-9},
                {"time": 200e-9, "charge_edge": 110e-9}]
    # The first reading, at 40 ns, precedes the second count's steering rise at 45 ns.
    assert measure.settled_readings(readings, period) == readings
    # Read six clocks later, the first two hold part of the count after them.
    late = [dict(r, time=r["time"] + 60e-9) for r in readings]
    assert measure.settled_readings(late, period) == [late[2]]


def test_settled_readings_keep_the_last_and_an_empty_list():
    assert measure.settled_readings([], 10e-9) == []
    only = [{"time": 1e-6, "charge_edge": 0.9e-6}]
    assert measure.settled_readings(only, 10e-9) == only


def test_load_edge_miss_known_decay_and_sign():
    period, tau, step = 10e-9, 14e-9, 3.8e-3
    time = np.linspace(0, 200e-9, 20001)
    charge_edge = 100e-9
    settling = np.where(time < charge_edge, 0.0, np.exp(-(time - charge_edge) / tau))
    load = charge_edge + 2 * period
    expected = 50e-12 * step * math.exp(-2 * period / tau)
    for sign in (1, -1):
        node = 0.9 + sign * step * settling
        miss = measure.load_edge_miss(time, node, load, 50e-12, period)
        assert miss == pytest.approx(sign * expected, rel=1e-3)


def test_load_edge_miss_outside_the_record_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.load_edge_miss(time, np.full(101, 0.9), 20e-9, 50e-12, 10e-9)
