#------------------------------------------------------------------------------
# test_detectors.py
# Detector and over-range conditions of the channel runs
#------------------------------------------------------------------------------
import pytest

import harness
from measure import MeasureError


def test_detectors_in_farads_and_order():
    farads = harness.detectors_from_environment({"SIGNOFF_DETECTORS": "50p 1p 2.2n"})
    assert farads == pytest.approx([50e-12, 1e-12, 2.2e-9])


def test_no_detectors_when_unset():
    assert harness.detectors_from_environment({}) == []


@pytest.mark.parametrize("text", ["", " ", "50", "50pF", "p", "-1p", "1p,50p", "1e-12"])
def test_detector_list_garbled_fails(text):
    with pytest.raises(MeasureError):
        harness.detectors_from_environment({"SIGNOFF_DETECTORS": text})


def test_detector_name():
    assert harness.detector_name(50e-12) == "50p"
    assert harness.detector_name(1e-12) == "1p"


def test_over_range_current_in_amperes():
    assert harness.over_range_from_environment({"SIGNOFF_OVER_RANGE": "6u"}) == pytest.approx(6e-6)
    assert harness.over_range_from_environment({"SIGNOFF_OVER_RANGE": "5500n"}) == pytest.approx(5.5e-6)
    assert harness.over_range_from_environment({}) is None


@pytest.mark.parametrize("text", ["", "6", "6uA", "-6u", "6p", "six"])
def test_over_range_garbled_fails(text):
    with pytest.raises(MeasureError):
        harness.over_range_from_environment({"SIGNOFF_OVER_RANGE": text})
