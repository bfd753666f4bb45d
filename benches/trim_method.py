#------------------------------------------------------------------------------
# trim_method.py
# Count readings against latched readings, one corner
#------------------------------------------------------------------------------
"""Trims, then reads Q+ and Q- at the trimmed codes three ways: the count
readings of a trim run, the latched readings 0.5 us apart that the trim
used before, and the count readings of every count of a long record."""

from concurrent.futures import ThreadPoolExecutor

import harness
import measure
import trim

# Long record: +I then -I, each with two latches LATCH_WINDOW apart
FIRST_LATCH = 0.3e-6
LATCH_WINDOW = 0.5e-6
SETTLE = 0.1e-6


def long_stimulus(current):
    turn = FIRST_LATCH + LATCH_WINDOW + SETTLE
    second = turn + FIRST_LATCH
    stimulus = harness.Stimulus(
        tstop=second + LATCH_WINDOW + SETTLE,
        current=[(0.0, current), (turn, -current)],
        reset=[(trim.RELEASE, 0)],
        latches=[FIRST_LATCH, FIRST_LATCH + LATCH_WINDOW, second, second + LATCH_WINDOW],
    )
    return stimulus, turn


def long_record(corner, code, offset, header, current=trim.TRIM_CURRENT):
    """Q+ and Q- of the long record, from its latched pairs and from all its counts."""
    period = 1.0 / corner.fclk
    stimulus, turn = long_stimulus(current)
    nodes = harness.RECORD_NODES + harness.SEQUENCE_NODES
    deck = harness.channel_deck(corner, stimulus, code, nodes, header, offset=offset)
    record = harness.run(corner, "long", deck, stimulus.tstop)
    threshold = 0.5 * float(record["vdd"].mean())
    cint = measure.integrator_capacitance(record["time"], record["va"], current,
                                          *trim.ramp_window(trim.RELEASE, period, current))

    latched = harness.readings(record, threshold)
    latch_pos = measure.quantum(current, *measure.reading_pair(latched, 0.0, turn), cint)
    latch_neg = measure.quantum(-current, *measure.reading_pair(latched, turn, stimulus.tstop), cint)

    counts = harness.count_readings(record, threshold)
    measure.check_counts(counts, {"time": 0.0, "count": 0}, latched[-1])
    long_pos = measure.quantum(current, *measure.segment_pair(counts, 1, 0.0, turn), cint)
    long_neg = measure.quantum(-current, *measure.segment_pair(counts, -1, turn, stimulus.tstop), cint)
    return (latch_pos, latch_neg), (long_pos, long_neg)


def main():
    corner = harness.Corner.from_environment()
    (code, offset), _, step = trim.search(corner)
    harness.print_figure("trim_code", code)
    harness.print_figure("offset_code", offset)
    harness.print_figure("offset_step_fc", step * 1e15)

    header = harness.header_text(corner, temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD)
    with ThreadPoolExecutor(max_workers=2) as pool:
        short = pool.submit(trim.measure_quanta, corner, "short", code, offset, header)
        long = pool.submit(long_record, corner, code, offset, header)
        short = short.result()
        (latch_pos, latch_neg), (long_pos, long_neg) = long.result()

    figures = {"count": (short.q_pos, short.q_neg), "latch": (latch_pos, latch_neg),
               "long": (long_pos, long_neg)}
    for method, (q_pos, q_neg) in figures.items():
        harness.print_figure(f"{method}_q_pos_fc", q_pos * 1e15, 6)
        harness.print_figure(f"{method}_q_neg_fc", q_neg * 1e15, 6)
    for other in ("latch", "long"):
        q_pos, q_neg = figures[other]
        harness.print_figure(f"gap_{other}_pct", measure.worse([
            measure.error_pct(short.q_pos, q_pos), measure.error_pct(short.q_neg, q_neg)]))
        difference = (short.q_pos - short.q_neg) - (q_pos - q_neg)
        harness.print_figure(f"asymmetry_gap_{other}_steps", abs(difference) / step)


if __name__ == "__main__":
    harness.bench_main("trim_method", main)
