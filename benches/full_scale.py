#------------------------------------------------------------------------------
# full_scale.py
# Full-scale conversion and power at the corner's trim code
#------------------------------------------------------------------------------
"""Takes the corner's trim codes, then converts +-96% of the maximum rate.

At the 100 MHz clock the codes come from the trim record, which the quantum
bench checks against its own search at every corner; at any other clock the
bench trims at 27 C and 1.8 V at that clock."""

import os

import flow
import harness
import measure
import trim

FULL_SCALE_SHARE = 0.96
COUNT_CLOCKS = 4

# The logic runs in d_cosim and draws nothing in ngspice. Its routed power
# comes from the flow bench's record, flow/logic_power.txt, which that bench
# checks against a fresh run.


def logic_power():
    try:
        return flow.recorded_power_mw(flow.RECORD.read_text()) * 1e-3
    except (OSError, flow.FlowError) as error:
        raise measure.MeasureError(f"logic power record: {error}") from None


def full_scale_current(fclk):
    return FULL_SCALE_SHARE * fclk / COUNT_CLOCKS * measure.QUANTUM


# Windows a polarity: 2 us for the rows at the 100 MHz clock, 1 us at any
# other clock, 0.6 us (about 14 counts) in the detector runs
WINDOW = 2e-6
STRETCH_WINDOW = 1e-6
DETECTOR_WINDOW = 0.6e-6
RELEASE = 50e-9


def stimulus(current, window):
    """+I, then -I from turn, with a latched reading at each end of a window
    of each polarity."""
    turn = 0.2e-6 + window
    return harness.Stimulus(
        tstop=turn + 0.25e-6 + window,
        current=[(0.0, current), (turn, -current)],
        reset=[(RELEASE, 0)],
        latches=[0.1e-6, 0.1e-6 + window, turn + 0.15e-6, turn + 0.15e-6 + window],
    ), turn


def window_pairs(readings, turn, stop):
    """First and last reading of the positive and of the negative window."""
    return [measure.reading_pair(readings, 0.05e-6, turn), measure.reading_pair(readings, turn + 0.05e-6, stop)]


def load_edge_miss(record, reading, detector, clock_period):
    """Detector charge not yet through the amplifier at a reading's load edge."""
    try:
        return measure.load_edge_miss(record["time"], record["det"], reading["time"], detector, clock_period)
    except KeyError as missing:
        raise measure.MeasureError(f"record lacks {missing}") from None


# Over-range run: a step above full scale, one window that ends after the
# 16th back-to-back count, which comes about 0.7 us after the step at 6 uA
OVER_RANGE_WINDOW = (0.1e-6, 1.15e-6)


def over_range_figures(corner, code, offset, current):
    """OVR and the charge lost in one window above full scale."""
    bench = harness.Stimulus(tstop=OVER_RANGE_WINDOW[1] + 0.1e-6, current=[(0.0, current)],
                             reset=[(RELEASE, 0)], latches=list(OVER_RANGE_WINDOW))
    nodes = harness.RECORD_NODES
    deck = harness.channel_deck(corner, bench, code, nodes, harness.header_text(corner), offset=offset)
    record = harness.run(corner, "over_range", deck, bench.tstop)
    readings = harness.readings(record, 0.5 * corner.vdd)
    if len(readings) != 2:
        raise measure.MeasureError(f"over-range run: {len(readings)} latched readings, expected 2")
    first, second = readings
    cint = measure.integrator_capacitance(record["time"], record["va"], current,
                                          *trim.ramp_window(RELEASE, 1.0 / corner.fclk, current))
    harness.print_figure("over_range_ovr", second["ovr"])
    harness.print_figure("over_range_error_pct", measure.conversion_error_pct(current, first, second, cint))


def detector_figures(corner, code, offset, detectors):
    """Counts plus residual at +-full scale with each detector."""
    current = full_scale_current(corner.fclk)
    bench, turn = stimulus(current, DETECTOR_WINDOW)
    period = 1.0 / corner.fclk
    header = harness.header_text(corner)
    errors = []
    for farads in detectors:
        name = harness.detector_name(farads)
        nodes = harness.RECORD_NODES + ["det"]
        deck = harness.channel_deck(corner, bench, code, nodes, header, offset=offset, detector=farads)
        record = harness.run(corner, f"detector_{name}", deck, bench.tstop)
        readings = harness.readings(record, 0.5 * corner.vdd)
        start, stop = trim.ramp_window(RELEASE, period, current)
        cint = measure.integrator_capacitance(record["time"], record["va"], current, start, stop)
        for sign, label, (first, second) in zip((1, -1), ("pos", "neg"), window_pairs(readings, turn, bench.tstop)):
            errors.append(measure.conversion_error_pct(sign * current, first, second, cint))
            harness.print_figure(f"detector_{name}_error_{label}_pct", errors[-1])
            miss = load_edge_miss(record, second, farads, period)
            harness.print_figure(f"detector_{name}_load_miss_{label}_fc", miss * 1e15)
    harness.print_figure("detector_error_pct", measure.worse(errors))


def main():
    corner = harness.Corner.from_environment()
    detectors = harness.detectors_from_environment(os.environ)
    over_range = harness.over_range_from_environment(os.environ)
    if detectors and over_range:
        raise measure.MeasureError("detectors and over range are separate runs")
    if detectors or over_range:
        code, offset = trim.recorded_codes(corner)
        harness.print_figure("trim_code", code)
        harness.print_figure("offset_code", offset)
        if detectors:
            detector_figures(corner, code, offset, detectors)
        else:
            over_range_figures(corner, code, offset, over_range)
        return
    logic = logic_power()
    if corner.fclk == trim.RECORD_CLOCK:
        code, offset = trim.recorded_codes(corner)
    else:
        (code, offset), _, _ = trim.search(corner)
    harness.print_figure("trim_code", code)
    harness.print_figure("offset_code", offset)

    current = full_scale_current(corner.fclk)
    window = WINDOW if corner.fclk == trim.RECORD_CLOCK else STRETCH_WINDOW
    bench, turn = stimulus(current, window)
    nodes = harness.RECORD_NODES + harness.power_nodes() + ["det"]
    header = harness.header_text(corner)
    record = harness.run(corner, "full_scale", harness.channel_deck(corner, bench, code, nodes, header, offset=offset),
                         bench.tstop)
    readings = harness.readings(record, 0.5 * corner.vdd)

    period = 1.0 / corner.fclk
    start, stop = trim.ramp_window(RELEASE, period, current)
    cint = measure.integrator_capacitance(record["time"], record["va"], current, start, stop)
    harness.print_figure("cint_pf", cint * 1e12)

    windows = []
    for sign, label, (first, second) in zip((1, -1), ("pos", "neg"), window_pairs(readings, turn, bench.tstop)):
        harness.print_figure(f"error_{label}_pct", measure.conversion_error_pct(sign * current, first, second, cint))
        miss = load_edge_miss(record, second, harness.DETECTOR_FARADS, period)
        harness.print_figure(f"load_miss_{label}_fc", miss * 1e15)
        windows.append((first["time"], second["time"]))
    # OVR of every window, start-up included
    harness.print_figure("ovr_full_scale", max(reading["ovr"] for reading in readings))

    pairs = harness.power_pairs(record)
    power = 0.5 * sum(measure.average_power(record["time"], pairs, *window) for window in windows)
    harness.print_figure("transistor_power_mw", power * 1e3)
    harness.print_figure("logic_power_mw", logic * 1e3)
    harness.print_figure("power_mw", (power + logic) * 1e3)


if __name__ == "__main__":
    harness.bench_main("full_scale", main)
