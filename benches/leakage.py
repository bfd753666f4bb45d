#------------------------------------------------------------------------------
# leakage.py
# Summing-node leakage of the idle channel
#------------------------------------------------------------------------------
"""Stops the clock and reads the leakage from the drift of VA on Cint."""

import harness
import measure

RAMP_CURRENT = 1e-6
RAMP = (100e-9, 150e-9)
CLOCK_STOP = 400e-9
DRIFT = (3e-6, 13e-6)

# Drift of a few hundred microvolts must be resolved.
TOLERANCES = ".options reltol=1e-6 abstol=1e-14 vntol=1e-9"
MAX_STEP = 50e-9


def main():
    corner = harness.Corner.from_environment()
    stimulus = harness.Stimulus(
        tstop=DRIFT[1],
        current=[(0.0, 0.0), (RAMP[0], RAMP_CURRENT), (RAMP[1], 0.0)],
        reset=[(20e-9, 0)],
        clock_stop=CLOCK_STOP,
    )
    header = harness.header_text(corner) + TOLERANCES + "\n"
    deck = harness.channel_deck(corner, stimulus, harness.NOMINAL_CODE, ["va", "clk"], header,
                                max_step=MAX_STEP)
    record = harness.run(corner, "leakage", deck, stimulus.tstop)

    cint = measure.integrator_capacitance(record["time"], record["va"], RAMP_CURRENT,
                                          RAMP[0] + 5e-9, RAMP[1] - 5e-9)
    harness.print_figure("cint_pf", cint * 1e12)
    edges = measure.crossings(record["time"], record["clk"], 0.5 * corner.vdd)
    if edges.size == 0 or edges[-1] > DRIFT[0]:
        raise measure.MeasureError("the clock did not stop before the drift window")
    leak = measure.drift_current(record["time"], record["va"], cint, *DRIFT)
    harness.print_figure("leak_pa", leak * 1e12)


if __name__ == "__main__":
    harness.bench_main("leakage", main)
