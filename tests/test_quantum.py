#------------------------------------------------------------------------------
# test_quantum.py
# Drift conditions and stimulus of the quantum bench
#------------------------------------------------------------------------------
import pytest

import quantum
import trim
from measure import MeasureError


def test_drift_pairings_in_order():
    environment = {"SIGNOFF_DRIFT_TEMPS": "0 85", "SIGNOFF_DRIFT_VDDS": "1.62 1.98"}
    assert quantum.drift_conditions(environment) == [(0, 1.62), (0, 1.98), (85, 1.62), (85, 1.98)]


def test_no_drift_without_both_lists():
    assert quantum.drift_conditions({}) == []


@pytest.mark.parametrize("environment", [
    {"SIGNOFF_DRIFT_TEMPS": "0 85"},
    {"SIGNOFF_DRIFT_VDDS": "1.62 1.98"},
    {"SIGNOFF_DRIFT_TEMPS": "0 hot", "SIGNOFF_DRIFT_VDDS": "1.62 1.98"},
    {"SIGNOFF_DRIFT_TEMPS": "0,85", "SIGNOFF_DRIFT_VDDS": "1.62 1.98"},
    {"SIGNOFF_DRIFT_TEMPS": " ", "SIGNOFF_DRIFT_VDDS": "1.62 1.98"},
])
def test_drift_lists_missing_or_garbled_fail(environment):
    with pytest.raises(MeasureError):
        quantum.drift_conditions(environment)


@pytest.mark.parametrize("current", [trim.TRIM_CURRENT, quantum.FULL_SCALE_CURRENT])
@pytest.mark.parametrize("trimmed, quantum_limit", [(True, trim.TRIMMED_QUANTUM), (False, trim.SLOWEST_QUANTUM)])
def test_quantum_plan_fits_three_slowest_counts_a_polarity(current, trimmed, quantum_limit):
    period = 10e-9
    plan = trim.Plan.for_current(current, period, trimmed=trimmed)
    count = quantum_limit / current
    assert trim.RELEASE < plan.turn < plan.stop < plan.lever_stop
    assert plan.turn - trim.RELEASE > 2 * count + plan.settle
    assert plan.stop - plan.turn > 2 * count + plan.settle
    assert plan.lever_stop - plan.stop > 2 * count + plan.settle


def test_quantum_plan_known_answer():
    # 2.4 uA near the trimmed codes: counts of 87.5 ns, a window swing of 182 ns
    plan = trim.Plan.for_current(2.4e-6, 10e-9)
    assert plan.turn == pytest.approx(386.0e-9, abs=0.1e-9)
    assert plan.stop == pytest.approx(813.1e-9, abs=0.1e-9)
    assert plan.lever_stop == pytest.approx(1058.1e-9, abs=0.1e-9)
    # At the nominal codes, two readings: counts of 100 ns
    plan = trim.Plan.for_current(2.4e-6, 10e-9, readings=2, trimmed=False)
    assert plan.turn == pytest.approx(311.0e-9, abs=0.1e-9)
    assert plan.stop == pytest.approx(663.1e-9, abs=0.1e-9)


def test_quantum_stimulus_turns_once_and_latches_at_the_end():
    period = 10e-9
    plan = trim.Plan.for_current(trim.TRIM_CURRENT, period)
    stimulus = trim.quantum_stimulus(plan, 16, False, period)
    assert stimulus.current == [(0.0, trim.TRIM_CURRENT), (plan.turn, -trim.TRIM_CURRENT)]
    assert stimulus.offsets == []
    (latch,) = stimulus.latches
    assert plan.turn < latch and latch + 6 * period < stimulus.tstop


@pytest.mark.parametrize("offset, lever", [(16, 28), (19, 31), (20, 8), (31, 19), (0, 12)])
def test_lever_code_stays_in_range(offset, lever):
    period = 10e-9
    plan = trim.Plan.for_current(trim.TRIM_CURRENT, period)
    stimulus = trim.quantum_stimulus(plan, offset, True, period)
    assert stimulus.offsets == [(plan.stop, lever)]
    assert stimulus.tstop > plan.lever_stop
