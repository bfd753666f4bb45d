#------------------------------------------------------------------------------
# conversion.py
# Typical-corner conversion of +-1.2 uA and zero
#------------------------------------------------------------------------------
"""Trims, then converts zero, +1.2 uA, a reset with current, and -1.2 uA."""

import harness
import measure
import trim

CURRENT = 1.2e-6
ZERO_END = 0.6e-6
RESET = (1.9e-6, 2.3e-6)
NEGATIVE = 2.4e-6
STOP = 3.65e-6


def stimulus():
    """Windows of 1 us, six counts at 1.2 uA: the reading's residual is
    good to about 0.1% of their charge."""
    return harness.Stimulus(
        tstop=STOP,
        current=[(0.0, 0.0), (ZERO_END, CURRENT), (NEGATIVE, -CURRENT)],
        reset=[(0.1e-6, 0), (RESET[0], 1), (RESET[1], 0)],
        latches=[0.5e-6, 0.75e-6, 1.75e-6, 2.55e-6, 3.55e-6],
    )


def main():
    corner = harness.Corner.from_environment()
    (code, offset), runs, _ = trim.search(corner)
    nominal = runs[(harness.NOMINAL_CODE, harness.NOMINAL_OFFSET)]
    harness.print_figure("trim_code", code)
    harness.print_figure("offset_code", offset)
    harness.print_figure("untrimmed_q_pos_fc", nominal.q_pos * 1e15)
    harness.print_figure("untrimmed_q_neg_fc", nominal.q_neg * 1e15)

    header = harness.header_text(corner)
    nodes = harness.RECORD_NODES + harness.SEQUENCE_NODES + ["vref"]
    bench = stimulus()
    record = harness.run(corner, "conversion", harness.channel_deck(corner, bench, code, nodes, header, offset=offset), bench.tstop)
    threshold = 0.5 * corner.vdd
    readings = harness.readings(record, threshold)

    # Every count with zero input, up or down, not only the net count
    zero = [r for r in readings if r["time"] < ZERO_END]
    if not zero:
        raise measure.MeasureError("no reading in the zero-input window")
    harness.print_figure("zero_net_count", zero[-1]["count"])
    pulses = measure.steering_pulses(record["time"], record["xchannel.steer"], threshold, 0.0, ZERO_END)
    harness.print_figure("zero_counts", pulses.size)

    start, stop = trim.ramp_window(ZERO_END, 1.0 / corner.fclk, CURRENT)
    cint = measure.integrator_capacitance(record["time"], record["va"], CURRENT, start, stop)
    harness.print_figure("cint_pf", cint * 1e12)

    first, second = measure.reading_pair(readings, ZERO_END, RESET[0])
    harness.print_figure("error_pos_pct", measure.conversion_error_pct(CURRENT, first, second, cint))

    closed = RESET[1] - 50e-9
    reset_offset = (measure.value_at(record["time"], record["va"], closed)
                    - measure.value_at(record["time"], record["vref"], closed))
    harness.print_figure("reset_offset_mv", reset_offset * 1e3)

    first, second = measure.reading_pair(readings, NEGATIVE, STOP)
    harness.print_figure("error_neg_pct", measure.conversion_error_pct(-CURRENT, first, second, cint))


if __name__ == "__main__":
    harness.bench_main("conversion", main)
