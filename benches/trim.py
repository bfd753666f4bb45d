#------------------------------------------------------------------------------
# trim.py
# Gain and offset trim search shared by the command benches
#------------------------------------------------------------------------------
"""Trim at 27 C and 1.8 V for the process corner, as on the tester."""

import re
from dataclasses import dataclass
from pathlib import Path

import harness
import measure

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TRIM_CURRENT = 2.4e-6
RAMP_SWING = 0.06
TRIM_STEPS = 2

# Trim record: the codes of the search at each process corner, at the trim
# condition and the 100 MHz clock. The quantum bench trims afresh at every
# corner and checks the record; benches that only need the codes read it.
RECORD = Path(__file__).resolve().parent / "trim_codes.txt"
RECORD_CLOCK = 100e6

# Quantum run timing. Each polarity lasts long enough for READINGS counts
# at the slowest count, with the largest Cint. Runs at the nominal codes
# allow for the whole trim range, runs near the trimmed codes for 5%. The
# first trim run only brings the codes near their final values, and reads two.
RELEASE = 50e-9
READINGS = 3
FIRST_READINGS = 2
SLOWEST_QUANTUM = 1.2 * measure.QUANTUM
TRIMMED_QUANTUM = 1.05 * measure.QUANTUM
LARGEST_CINT = 2.3e-12
WINDOW_SWING = 0.19
LATENCY_CLOCKS = 3
SETTLE_CLOCKS = 3

# The second trim run moves the offset code by OFFSET_LEVER codes while the
# negative input goes on, and reads the offset step from the change of Q-
# over one count there, 0.9 fC against about 0.05 fC of reading scatter.
OFFSET_LEVER = 12
LEVER_READINGS = 2


@dataclass
class QuantumRun:
    code: int
    offset: int
    q_pos: float
    q_neg: float
    cint: float
    readings: int
    offset_step: float = None


@dataclass
class Plan:
    """Times of one quantum run: +I until turn, then -I until stop, and -I
    at the lever code until lever_stop where the run has a lever."""
    current: float
    turn: float
    stop: float
    lever_stop: float
    settle: float

    @classmethod
    def for_current(cls, current, clock_period, readings=READINGS, trimmed=True):
        count = (TRIMMED_QUANTUM if trimmed else SLOWEST_QUANTUM) / current
        ramp = WINDOW_SWING * LARGEST_CINT / current
        latency = LATENCY_CLOCKS * clock_period
        settle = SETTLE_CLOCKS * clock_period

        def counts(number):
            return (number - 1) * count + settle + clock_period

        turn = RELEASE + 0.5 * ramp + latency + counts(readings)
        stop = turn + ramp + latency + counts(readings)
        lever_stop = stop + settle + count + counts(LEVER_READINGS)
        return cls(current, turn, stop, lever_stop, settle)

    def end(self, lever):
        return (self.lever_stop if lever else self.stop) + self.settle


def ramp_window(release, clock_period, current, cint_nominal=2e-12):
    """Stretch after the reset release where VA ramps with no count."""
    start = release + 4 * clock_period
    return start, start + RAMP_SWING * cint_nominal / abs(current)


def lever_code(offset):
    return offset + OFFSET_LEVER if offset + OFFSET_LEVER < measure.OFFSET_CODES else offset - OFFSET_LEVER


def quantum_stimulus(plan, offset, lever, clock_period):
    """+I, then -I, then -I at the lever code; one latch at the end."""
    end = plan.end(lever)
    return harness.Stimulus(
        tstop=end,
        current=[(0.0, plan.current), (plan.turn, -plan.current)],
        reset=[(RELEASE, 0)],
        latches=[end - 10 * clock_period],
        offsets=[(plan.stop, lever_code(offset))] if lever else [],
    )


def measure_quanta(corner, name, code, offset, header, current=TRIM_CURRENT, lever=False,
                   readings=READINGS, trimmed=True, detector=harness.DETECTOR_FARADS,
                   settle_clocks=SETTLE_CLOCKS):
    """Q+ and Q- at one pair of codes, from the counts of each polarity read
    settle_clocks after their charge edges and before the next count, and the
    offset step where the run has a lever."""
    period = 1.0 / corner.fclk
    plan = Plan.for_current(current, period, readings, trimmed)
    stimulus = quantum_stimulus(plan, offset, lever, period)
    nodes = harness.RECORD_NODES + harness.SEQUENCE_NODES
    deck = harness.channel_deck(corner, stimulus, code, nodes, header, offset=offset, detector=detector)
    record = harness.run(corner, name, deck, stimulus.tstop)
    threshold = 0.5 * float(record["vdd"].mean())

    # COUNT is checked against every count; a late reading drops the last ones.
    latched = harness.readings(record, threshold)
    if len(latched) != 1:
        raise measure.MeasureError(f"{name}: {len(latched)} latched readings, expected 1")
    measure.check_counts(harness.count_readings(record, threshold), {"time": 0.0, "count": 0}, latched[0])
    counts = measure.settled_readings(harness.count_readings(record, threshold, settle_clocks), period)

    cint = measure.integrator_capacitance(record["time"], record["va"], current,
                                          *ramp_window(RELEASE, period, current))
    q_pos = measure.quantum(current, *measure.segment_pair(counts, 1, 0.0, plan.turn), cint)
    q_neg = measure.quantum(-current, *measure.segment_pair(counts, -1, plan.turn, plan.stop), cint)
    step = None
    if lever:
        pair = measure.segment_pair(counts, -1, plan.stop + plan.settle, plan.lever_stop)
        q_lever = measure.quantum(-current, *pair, cint)
        step = measure.lever_step(q_neg, q_lever, lever_code(offset) - offset)
    return QuantumRun(code, offset, q_pos, q_neg, cint, readings, step)


def next_codes(run, step):
    levels = harness.LEVELS
    return (measure.trim_code(run.code, run.q_pos, run.q_neg, levels["VSL"], levels["VSH"], levels["VQL"]),
            measure.offset_code(run.offset, run.q_pos, run.q_neg, step))


def search(corner):
    """Measure briefly at the nominal codes and step both codes by their
    laws with the nominal offset step, then measure at the new codes with
    the offset lever and step once more with the offset step measured there.

    The second step takes out what the linear law of the string misses at
    the ends of the range, where the bench source resistance of VSL and VSH
    bends it. Its offset step is read at one gain code, never across two.
    Returns the final codes, the runs by codes and the measured offset step.
    """
    header = harness.header_text(corner, temp=TRIM_TEMP, vdd=TRIM_VDD)
    first = measure_quanta(corner, "trim0", harness.NOMINAL_CODE, harness.NOMINAL_OFFSET, header,
                           readings=FIRST_READINGS, trimmed=False)
    codes = next_codes(first, measure.OFFSET_STEP)
    second = measure_quanta(corner, "trim1", *codes, header, lever=True)
    runs = {(first.code, first.offset): first, codes: second}
    return next_codes(second, second.offset_step), runs, second.offset_step


def read_record(text):
    """Codes by corner name from the lines 'corner code offset'."""
    codes = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+)\s+(\d+)\s+(\d+)", line)
        if not match:
            raise measure.MeasureError(f"trim record not understood: {line}")
        name, code, offset = match.group(1), int(match.group(2)), int(match.group(3))
        if name in codes:
            raise measure.MeasureError(f"trim record names {name} twice")
        if code >= measure.TRIM_CODES or offset >= measure.OFFSET_CODES:
            raise measure.MeasureError(f"trim record: codes of {name} out of range")
        codes[name] = (code, offset)
    if not codes:
        raise measure.MeasureError("trim record holds no codes")
    return codes


def recorded_codes(corner, text=None):
    """The corner's (code, offset) from the record, which serves only the
    record's clock and a corner without mismatch."""
    if corner.fclk != RECORD_CLOCK:
        raise measure.MeasureError(f"trim record holds codes at {RECORD_CLOCK:g} Hz, not {corner.fclk:g} Hz")
    if harness.is_mismatch_sample(corner):
        raise measure.MeasureError("trim record holds no codes for a mismatch sample")
    if text is None:
        try:
            text = RECORD.read_text()
        except OSError as error:
            raise measure.MeasureError(f"trim record: {error}") from None
    codes = read_record(text)
    if corner.name not in codes:
        raise measure.MeasureError(f"trim record has no codes for {corner.name}")
    return codes[corner.name]


def record_codes_off(recorded, codes):
    """Codes by which the record misses a fresh search: gain plus offset."""
    return abs(recorded[0] - codes[0]) + abs(recorded[1] - codes[1])


def main():
    corner = harness.Corner.from_environment()
    (code, offset), _, _ = search(corner)
    harness.print_figure("trim_code", code)
    harness.print_figure("offset_code", offset)


if __name__ == "__main__":
    harness.bench_main("trim_record", main)
