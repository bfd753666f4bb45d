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


def test_quantum_stimulus_windows_hold_two_latches_each():
    stimulus, windows = trim.quantum_stimulus(window=0.5e-6)
    (turn, _), = [change for change in stimulus.current[1:]]
    assert stimulus.current[0][1] > 0 and stimulus.current[1][1] < 0
    for start, stop in windows.values():
        inside = [latch for latch in stimulus.latches if start <= latch <= stop]
        assert len(inside) == 2
        assert inside[1] - inside[0] == pytest.approx(0.5e-6)
    assert windows["pos"][1] == pytest.approx(turn)
    assert stimulus.tstop >= max(stimulus.latches) + 2 * 10e-9
