#------------------------------------------------------------------------------
# trim.py
# Gain and offset trim search shared by the command benches
#------------------------------------------------------------------------------
"""Trim at 27 C and 1.8 V for the process corner, as on the tester."""

from dataclasses import dataclass

import harness
import measure

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TRIM_CURRENT = 2.4e-6
RAMP_SWING = 0.06
TRIM_STEPS = 2

# Quantum run: reset release, then +I and -I windows each read by two latches
RELEASE = 50e-9
FIRST_LATCH = 0.3e-6
WINDOW = 0.5e-6
SETTLE = 0.1e-6


@dataclass
class QuantumRun:
    code: int
    offset: int
    q_pos: float
    q_neg: float
    cint: float


def ramp_window(release, clock_period, current, cint_nominal=2e-12):
    """Stretch after the reset release where VA ramps with no count."""
    start = release + 4 * clock_period
    return start, start + RAMP_SWING * cint_nominal / abs(current)


def quantum_stimulus(current=TRIM_CURRENT, window=WINDOW):
    """+I then -I, each with two latches one window apart."""
    turn = FIRST_LATCH + window + SETTLE
    second = turn + FIRST_LATCH
    stop = second + window + SETTLE
    stimulus = harness.Stimulus(
        tstop=stop,
        current=[(0.0, current), (turn, -current)],
        reset=[(RELEASE, 0)],
        latches=[FIRST_LATCH, FIRST_LATCH + window, second, second + window],
    )
    windows = {"pos": (RELEASE, turn), "neg": (turn, stop)}
    return stimulus, windows


def measure_quanta(corner, name, code, offset, header, current=TRIM_CURRENT, window=WINDOW):
    """Q+ and Q- at one pair of codes, from counts and residual between LATCHED edges."""
    period = 1.0 / corner.fclk
    stimulus, windows = quantum_stimulus(current, window)
    deck = harness.channel_deck(corner, stimulus, code, harness.RECORD_NODES, header, offset=offset)
    record = harness.run(corner, name, deck, stimulus.tstop)
    threshold = 0.5 * float(record["vdd"].mean())
    readings = harness.readings(record, threshold)
    start, stop = ramp_window(RELEASE, period, current)
    cint = measure.integrator_capacitance(record["time"], record["va"], current, start, stop)
    first, second = measure.reading_pair(readings, *windows["pos"])
    q_pos = measure.quantum(current, first, second, cint)
    first, second = measure.reading_pair(readings, *windows["neg"])
    q_neg = measure.quantum(-current, first, second, cint)
    return QuantumRun(code, offset, q_pos, q_neg, cint)


def search(corner):
    """Measure at the nominal codes, step both codes by their laws, then
    measure at the new codes and step once more from them.

    The second step takes out what the linear law of the string misses at
    the ends of the range, where the bench source resistance of VSL and VSH
    bends it, and what the nominal offset step misses at the corner.
    Returns the final codes and the runs at the trim condition by codes.
    """
    header = harness.header_text(corner, temp=TRIM_TEMP, vdd=TRIM_VDD)
    levels = harness.LEVELS
    runs = {}
    codes = (harness.NOMINAL_CODE, harness.NOMINAL_OFFSET)
    previous = None
    for step in range(TRIM_STEPS):
        run = measure_quanta(corner, f"trim{step}", *codes, header)
        runs[codes] = run
        offset_step = measure.offset_step(previous, run)
        codes = (measure.trim_code(run.code, run.q_pos, run.q_neg,
                                   levels["VSL"], levels["VSH"], levels["VQL"]),
                 measure.offset_code(run.offset, run.q_pos, run.q_neg, offset_step))
        previous = run
        if codes in runs:
            break
    return codes, runs
