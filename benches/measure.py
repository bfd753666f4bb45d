#------------------------------------------------------------------------------
# measure.py
# Count, residual and trim figures from bench waveforms
#------------------------------------------------------------------------------
"""Measurements of the channel benches, in SI units throughout."""

import math

import numpy as np

QUANTUM = 200e-15
COUNT_BITS = 24
STRING_TAPS = 64
TRIM_CODES = 64
OFFSET_CODES = 32

# Change of Q+ - Q- for one offset code: 2 x 324 fF x 0.23 mV
OFFSET_STEP = 0.15e-15


class MeasureError(Exception):
    """A waveform or reading that cannot give the figure."""


def _arrays(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    size = out[0].size
    for a in out:
        if a.ndim != 1 or a.size != size or size < 2:
            raise MeasureError("waveforms of unequal or too short length")
        if not np.all(np.isfinite(a)):
            raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(out[0]) <= 0):
        raise MeasureError("time does not increase")
    return out


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, interpolated."""
    time, value = _arrays(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    """Value interpolated at one instant inside the record."""
    time, value = _arrays(time, value)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"instant {when:.4g} s lies outside the record")
    return float(np.interp(when, time, value))


def decode_count(levels, threshold):
    """Signed counter value from bit levels, most significant bit first."""
    if len(levels) != COUNT_BITS:
        raise MeasureError(f"{len(levels)} count bits, expected {COUNT_BITS}")
    word = 0
    for level in levels:
        if not math.isfinite(level):
            raise MeasureError("count bit is not a number")
        word = (word << 1) | int(level > threshold)
    if word >= 1 << (COUNT_BITS - 1):
        word -= 1 << COUNT_BITS
    return word


def latched_readings(time, latched, clock, va, count_bits, ovr, threshold):
    """Count, OVR and VA for every LATCHED flag.

    VA is taken at the clock edge that loaded COUNT, the last rising clock
    edge before the flag. The count bits and OVR are read halfway between the
    flag and the next clock edge, where they are settled.
    """
    time, latched, clock, va, ovr = _arrays(time, latched, clock, va, ovr)
    bits = _arrays(time, *count_bits)[1:]
    flags = crossings(time, latched, threshold)
    edges = crossings(time, clock, threshold)
    if edges.size < 2:
        raise MeasureError("clock has fewer than two edges")
    period = float(np.median(np.diff(edges)))
    readings = []
    for flag in flags:
        before = edges[edges < flag]
        after = edges[edges > flag]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"LATCHED at {flag:.4g} s has no clock edge around it")
        edge = before[-1]
        if flag - edge > 0.5 * period:
            raise MeasureError(f"LATCHED at {flag:.4g} s is late after its clock edge")
        settled = 0.5 * (flag + after[0])
        levels = [value_at(time, bit, settled) for bit in bits]
        readings.append({
            "time": float(edge),
            "count": decode_count(levels, threshold),
            "ovr": int(value_at(time, ovr, settled) > threshold),
            "va": value_at(time, va, edge),
        })
    return readings


def steering_pulses(time, steer, threshold, start=-math.inf, stop=math.inf):
    """Rise times of the steering select between start and stop: one a count,
    up or down."""
    rises = crossings(time, steer, threshold)
    return rises[(rises >= start) & (rises <= stop)]


def count_readings(time, steer, pulse_n, clock, va, threshold, settle_clocks=3):
    """A reading at every count, from the waveforms of the steering select,
    the pulse select and VA.

    A count is one rise of the steering select. It is a -1 count where the
    pulse select is already high then, a +1 count where it is still low. Its
    charge edge is the next rising clock edge, and its reading is VA at the
    rising clock edge settle_clocks later, where COUNT would load, with the
    signed count up to and including it. Every reading of one polarity thus
    stands at the same state of its own count, and the summing node's
    settling after the charge edge drops out of a difference of two.
    """
    time, steer, pulse_n, clock, va = _arrays(time, steer, pulse_n, clock, va)
    edges = crossings(time, clock, threshold)
    readings = []
    count = 0
    for rise in steering_pulses(time, steer, threshold):
        later = edges[edges > rise]
        if later.size <= settle_clocks:
            break
        sign = -1 if value_at(time, pulse_n, rise) > threshold else 1
        count += sign
        edge = later[settle_clocks]
        readings.append({"time": float(edge), "charge_edge": float(later[0]), "sign": sign,
                         "count": count, "va": value_at(time, va, edge)})
    return readings


def settled_readings(readings, clock_period):
    """Readings taken before the next count's steering rise, half a clock
    ahead of its charge edge; a later reading holds part of that count."""
    kept = []
    for reading, following in zip(readings, readings[1:] + [None]):
        if following is None or reading["time"] < following["charge_edge"] - 0.5 * clock_period:
            kept.append(reading)
    return kept


def load_edge_miss(time, detector_node, load_edge, detector, clock_period):
    """Charge on the detector at a load edge against its level one clock
    before the charge edge two clocks earlier, at sequence time 3: the part
    of the last count that the reading at that edge does not yet hold."""
    charge_edge = load_edge - 2 * clock_period
    before = value_at(time, detector_node, charge_edge - clock_period)
    return detector * (value_at(time, detector_node, load_edge) - before)


def segment_pair(readings, sign, start, stop):
    """First and last reading of one polarity between start and stop."""
    inside = [r for r in readings if r["sign"] == sign and start <= r["time"] <= stop]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two {'+1' if sign > 0 else '-1'} counts "
                           f"between {start:.4g} and {stop:.4g} s")
    return inside[0], inside[-1]


def check_counts(readings, first, second):
    """COUNT between two latched readings must step by the signed counts
    whose charge edges lie between their loading edges."""
    counted = sum(r["sign"] for r in readings if first["time"] < r["charge_edge"] < second["time"])
    if second["count"] - first["count"] != counted:
        raise MeasureError(f"COUNT stepped by {second['count'] - first['count']} between "
                           f"{first['time']:.4g} and {second['time']:.4g} s, "
                           f"the steering select by {counted}")


def reading_pair(readings, start, stop):
    """First reading after start and last reading before stop."""
    inside = [r for r in readings if start <= r["time"] <= stop]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two readings between {start:.4g} and {stop:.4g} s")
    return inside[0], inside[-1]


def _slope(time, value, start, stop):
    """Least-squares slope of value over a window of the record."""
    time, value = _arrays(time, value)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds fewer than three points")
    return np.polyfit(time[window], value[window], 1)[0]


def integrator_capacitance(time, va, current, start, stop):
    """Cint from the VA ramp under a known current, before any count."""
    slope = _slope(time, va, start, stop)
    if current == 0 or slope == 0:
        raise MeasureError("no ramp to measure")
    capacitance = -current / slope
    if capacitance <= 0:
        raise MeasureError("VA ramps the wrong way for the input current")
    return capacitance


def quantum(current, first, second, cint):
    """Charge per count between two readings: (I T + Cint dVA) / N."""
    counts = second["count"] - first["count"]
    if counts == 0:
        raise MeasureError("no count between the readings")
    interval = second["time"] - first["time"]
    charge = current * interval + cint * (second["va"] - first["va"])
    return charge / counts


def conversion_error_pct(current, first, second, cint, charge_per_count=QUANTUM):
    """Counts plus residual against the input charge, in percent."""
    interval = second["time"] - first["time"]
    expected = current * interval
    if expected == 0:
        raise MeasureError("no input charge in the window")
    counts = second["count"] - first["count"]
    measured = charge_per_count * counts - cint * (second["va"] - first["va"])
    return 100.0 * (measured - expected) / expected


def pulse_swing(code, vsl, vsh, vql):
    """Pulse swing VTAP - VQL at a trim code, by the linear law of the string."""
    return vsl - vql + code * (vsh - vsl) / STRING_TAPS


def trim_code(code, q_pos, q_neg, vsl, vsh, vql, target=QUANTUM):
    """Code that brings the mean of Q+ and Q- to the target, clamped."""
    if not (q_pos > 0 and q_neg > 0):
        raise MeasureError("charge per count must be positive for both polarities")
    mean = 0.5 * (q_pos + q_neg)
    swing = pulse_swing(code, vsl, vsh, vql) * target / mean
    step = (vsh - vsl) / STRING_TAPS
    wanted = round((swing - (vsl - vql)) / step)
    return min(max(wanted, 0), TRIM_CODES - 1)


def offset_code(offset, q_pos, q_neg, step=OFFSET_STEP):
    """Offset code that nulls Q+ - Q-, clamped; a higher code raises Q+ - Q-."""
    if not (q_pos > 0 and q_neg > 0):
        raise MeasureError("charge per count must be positive for both polarities")
    wanted = offset - round((q_pos - q_neg) / step)
    return min(max(wanted, 0), OFFSET_CODES - 1)


def lever_step(q_neg, q_neg_lever, codes, nominal=OFFSET_STEP):
    """Change of Q+ - Q- per offset code, from Q- before and after the code
    moved by codes at one gain code: Q- = Qc - e falls as e rises. Held
    within a factor of 2 of the nominal step."""
    if codes == 0:
        raise MeasureError("the offset lever moved no code")
    step = -2.0 * (q_neg_lever - q_neg) / codes
    return min(max(step, 0.5 * nominal), 2.0 * nominal)


def error_pct(charge_per_count, target=QUANTUM):
    """Charge per count against the target, in percent."""
    return 100.0 * (charge_per_count - target) / target


def worse(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to compare")
    return max(values, key=abs)


def average_power(time, pairs, start, stop):
    """Mean power delivered by sources, each a (voltage, current) pair.

    ngspice gives a source's current into its positive node, so the power
    it delivers is -v i.
    """
    time = np.asarray(time, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError("power window holds fewer than three points")
    total = np.zeros(np.count_nonzero(window))
    for voltage, current in pairs:
        voltage, current = _arrays(time, voltage, current)[1:]
        total -= voltage[window] * current[window]
    span = time[window][-1] - time[window][0]
    return float(np.trapezoid(total, time[window]) / span)


# Model windows and the tester's figures
TRIM_REJECT_PCT = 0.45


def model_windows(text, expected):
    """Reading pairs from the model bench's 'window' lines, times in seconds."""
    pairs = []
    for line in text.splitlines():
        if not line.startswith("window "):
            continue
        words = line.split()
        if len(words) != 11:
            raise MeasureError(f"model window line has {len(words)} words: {line!r}")
        try:
            index = int(words[1])
            first = {"time": float(words[5]) * 1e-9, "count": int(words[6]), "va": float(words[7])}
            second = {"time": float(words[8]) * 1e-9, "count": int(words[9]), "va": float(words[10])}
        except ValueError:
            raise MeasureError(f"model window line is garbled: {line!r}") from None
        if index != len(pairs):
            raise MeasureError(f"model window {index} out of order")
        if not second["time"] > first["time"]:
            raise MeasureError(f"model window {index} does not move forward in time")
        pairs.append((first, second))
    if len(pairs) != expected:
        raise MeasureError(f"model gave {len(pairs)} windows, expected {expected}")
    return pairs


def counted_quantum(current, first, second):
    """Charge per count from counts alone over a known window: I T / N."""
    counts = second["count"] - first["count"]
    if counts == 0:
        raise MeasureError("no count in the window")
    charge_per_count = current * (second["time"] - first["time"]) / counts
    if charge_per_count <= 0:
        raise MeasureError("counts run against the input current")
    return charge_per_count


def count_rate(first, second, cint, charge_per_count=QUANTUM):
    """Counts plus residual a second: (N - Cint dVA / Q) / T."""
    interval = second["time"] - first["time"]
    if interval <= 0:
        raise MeasureError("window has no length")
    counts = second["count"] - first["count"]
    return (counts - cint * (second["va"] - first["va"]) / charge_per_count) / interval


def linearity_error_pct(currents, rates):
    """Error of each point against a line with offset fitted in relative terms."""
    currents = np.asarray(currents, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if currents.ndim != 1 or currents.shape != rates.shape or currents.size < 3:
        raise MeasureError("linearity needs three or more points of current and rate")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(rates))) or np.any(currents == 0):
        raise MeasureError("linearity point is zero or not a number")
    slope, intercept = np.polyfit(currents, rates, 1, w=1.0 / np.abs(currents))
    line = slope * currents + intercept
    return list(100.0 * (rates - line) / line)


def trim_rejected(gain, offset, error_pct_value, zero_counts):
    """A die the tester rejects: a code at an end, a trimmed error past the
    guard band, or a count at zero input."""
    return (gain in (0, TRIM_CODES - 1) or offset in (0, OFFSET_CODES - 1)
            or abs(error_pct_value) > TRIM_REJECT_PCT or zero_counts != 0)
