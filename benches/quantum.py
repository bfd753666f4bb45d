#------------------------------------------------------------------------------
# quantum.py
# Charge per count, trimmed and untrimmed, both polarities
#------------------------------------------------------------------------------
"""Trims at 27 C and 1.8 V, checks the trim record, then measures Q+ and Q-
at the row's conditions and at full scale; or, at the recorded codes, at
every pairing of the drift temperatures and supplies."""

import os
from concurrent.futures import ThreadPoolExecutor

import harness
import measure
import trim

FULL_SCALE_CURRENT = 4.8e-6

# One count a polarity at each drift pairing: about 0.03% of scatter
# against the 1.5% limit.
DRIFT_READINGS = 2


# Detector runs read VA seven clocks after a charge edge, five time
# constants of the summing node at 50 pF, and only where no count follows
# sooner: there, at 2.4 uA, counts come in pairs four clocks apart, so half
# of them read.
DETECTOR_READINGS = 6
DETECTOR_SETTLE_CLOCKS = 7


def drift_conditions(environment):
    """Pairings of SIGNOFF_DRIFT_TEMPS and SIGNOFF_DRIFT_VDDS, or none if both are unset."""
    temps = environment.get("SIGNOFF_DRIFT_TEMPS")
    vdds = environment.get("SIGNOFF_DRIFT_VDDS")
    if temps is None and vdds is None:
        return []
    if temps is None or vdds is None:
        raise measure.MeasureError("drift needs both SIGNOFF_DRIFT_TEMPS and SIGNOFF_DRIFT_VDDS")
    try:
        temps = [float(word) for word in temps.split()]
        vdds = [float(word) for word in vdds.split()]
    except ValueError:
        raise measure.MeasureError("drift temperatures or supplies are not numbers") from None
    if not temps or not vdds:
        raise measure.MeasureError("drift temperature or supply list is empty")
    return [(temp, vdd) for temp in temps for vdd in vdds]


def worse_polarity_pct(run):
    return measure.worse([measure.error_pct(run.q_pos), measure.error_pct(run.q_neg)])


def main():
    corner = harness.Corner.from_environment()
    drift = drift_conditions(os.environ)
    detectors = harness.detectors_from_environment(os.environ)
    if drift and detectors:
        raise measure.MeasureError("drift pairings and detectors are separate runs")
    if detectors:
        code, offset = trim.recorded_codes(corner)
        harness.print_figure("trim_code", code)
        harness.print_figure("offset_code", offset)
        detector_figures(corner, code, offset, detectors)
        return
    if drift:
        # The run at the trim condition checks the record at every corner.
        code, offset = trim.recorded_codes(corner)
        harness.print_figure("trim_code", code)
        harness.print_figure("offset_code", offset)
        drift_figures(corner, code, offset, drift)
        return

    (code, offset), runs, step = trim.search(corner)
    nominal = runs[(harness.NOMINAL_CODE, harness.NOMINAL_OFFSET)]
    harness.print_figure("trim_code", code)
    harness.print_figure("offset_code", offset)
    if not harness.is_mismatch_sample(corner):
        harness.print_figure("record_codes_off", trim.record_codes_off(trim.recorded_codes(corner), (code, offset)))
    harness.print_figure("offset_step_fc", step * 1e15)
    harness.print_figure("untrimmed_error_pct",
                         measure.error_pct(0.5 * (nominal.q_pos + nominal.q_neg)))
    harness.print_figure("untrimmed_asymmetry_pct",
                         measure.error_pct(nominal.q_pos) - measure.error_pct(nominal.q_neg))
    condition_figures(corner, code, offset, runs, step)


def condition_figures(corner, code, offset, runs, step):
    """Q+ and Q- at the row's temperature and supply, and at full scale."""
    # A full trim run at the final codes and the trim condition serves.
    at_trim = (corner.temp, corner.vdd) == (trim.TRIM_TEMP, trim.TRIM_VDD)
    trimmed = runs.get((code, offset))
    header = harness.header_text(corner)
    with ThreadPoolExecutor(max_workers=harness.SIMULATIONS_AT_ONCE) as pool:
        measured = None
        if not (at_trim and trimmed and trimmed.readings == trim.READINGS):
            measured = pool.submit(trim.measure_quanta, corner, "quantum", code, offset, header)
        # Mismatch samples skip the full-scale run to save time.
        full_scale = None
        if not harness.is_mismatch_sample(corner):
            full_scale = pool.submit(trim.measure_quanta, corner, "full_scale", code, offset, header,
                                     FULL_SCALE_CURRENT)
        run = measured.result() if measured else trimmed
        full_scale = full_scale.result() if full_scale else None

    error_pos = measure.error_pct(run.q_pos)
    error_neg = measure.error_pct(run.q_neg)
    harness.print_figure("q_pos_fc", run.q_pos * 1e15, 6)
    harness.print_figure("q_neg_fc", run.q_neg * 1e15, 6)
    harness.print_figure("asymmetry_pct", error_pos - error_neg)
    harness.print_figure("asymmetry_steps", (run.q_pos - run.q_neg) / step)
    harness.print_figure("error_pct", measure.worse([error_pos, error_neg]))
    if full_scale is not None:
        harness.print_figure("q_full_scale_pos_fc", full_scale.q_pos * 1e15, 6)
        harness.print_figure("q_full_scale_neg_fc", full_scale.q_neg * 1e15, 6)
        harness.print_figure("full_scale_error_pct", worse_polarity_pct(full_scale))


def drift_figures(corner, code, offset, drift):
    """Worse polarity at every pairing of drift temperature and supply."""
    with ThreadPoolExecutor(max_workers=harness.SIMULATIONS_AT_ONCE) as pool:
        futures = [pool.submit(trim.measure_quanta, corner, f"drift_{temp:g}C_{vdd:g}V", code, offset,
                               harness.header_text(corner, temp=temp, vdd=vdd), readings=DRIFT_READINGS)
                   for temp, vdd in drift]
        drift_runs = [future.result() for future in futures]
    errors = []
    for (temp, vdd), drift_run in zip(drift, drift_runs):
        errors.append(worse_polarity_pct(drift_run))
        harness.print_figure(f"drift_{temp:g}C_{vdd:g}V_error_pct".replace(".", "p"), errors[-1])
    harness.print_figure("drift_error_pct", measure.worse(errors))


def detector_figures(corner, code, offset, detectors):
    """Q+ and Q- with each detector, at the codes trimmed with 10 pF."""
    header = harness.header_text(corner)
    with ThreadPoolExecutor(max_workers=harness.SIMULATIONS_AT_ONCE) as pool:
        futures = [pool.submit(trim.measure_quanta, corner, f"detector_{harness.detector_name(farads)}", code,
                               offset, header, readings=DETECTOR_READINGS, detector=farads,
                               settle_clocks=DETECTOR_SETTLE_CLOCKS)
                   for farads in detectors]
        runs = [future.result() for future in futures]
    errors = []
    for farads, run in zip(detectors, runs):
        name = harness.detector_name(farads)
        harness.print_figure(f"detector_{name}_q_pos_fc", run.q_pos * 1e15, 6)
        harness.print_figure(f"detector_{name}_q_neg_fc", run.q_neg * 1e15, 6)
        errors.append(worse_polarity_pct(run))
        harness.print_figure(f"detector_{name}_error_pct", errors[-1])
    harness.print_figure("detector_error_pct", measure.worse(errors))


if __name__ == "__main__":
    harness.bench_main("quantum", main)
