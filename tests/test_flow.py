#------------------------------------------------------------------------------
# test_flow.py
# Readings of the flow bench's reports
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

import flow
from flow import FlowError

CASES = Path(__file__).parent / "cases"


# Slack
def test_worst_slack_reads_each_kind():
    text = (CASES / "flow_timing_slow.log").read_text()
    assert flow.worst_slack(text, "max") == pytest.approx(0.7064)
    assert flow.worst_slack(text, "min") == pytest.approx(0.6536)


def test_worst_of_corners_in_both_orders():
    assert flow.worst({"slow": 0.2, "fast": 0.9}) == pytest.approx(0.2)
    assert flow.worst({"slow": 0.9, "fast": -0.3}) == pytest.approx(-0.3)
    with pytest.raises(FlowError):
        flow.worst({})


def test_unconstrained_endpoints_counted():
    assert flow.unconstrained_endpoints((CASES / "flow_timing_unconstrained.log").read_text()) == 28
    assert flow.unconstrained_endpoints((CASES / "flow_timing_slow.log").read_text()) == 0


def test_missing_or_garbled_slack_fails():
    with pytest.raises(FlowError):
        flow.worst_slack("", "max")
    with pytest.raises(FlowError):
        flow.worst_slack("worst slack max INF\n", "max")


def test_clock_period_read_and_missing_or_repeated_fails():
    assert flow.clock_period("clock period clk 8.000\n") == pytest.approx(8.0)
    assert flow.clock_period("clock period clk 10\n") == pytest.approx(10.0)
    with pytest.raises(FlowError):
        flow.clock_period((CASES / "flow_timing_slow.log").read_text())
    with pytest.raises(FlowError):
        flow.clock_period("clock period clk 8.000\nclock period clk 10.000\n")
    with pytest.raises(FlowError):
        flow.clock_period("clock period clk fast\n")


# Routing and antenna
def test_drc_markers_counted_and_cut_report_fails():
    assert flow.drc_violations((CASES / "flow_drc_three.rpt").read_text()) == 3
    assert flow.drc_violations("") == 0
    with pytest.raises(FlowError):
        flow.drc_violations((CASES / "flow_drc_cut.rpt").read_text())


def test_antenna_summary_read_and_missing_fails():
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert flow.antenna_violations(text) == 2
    with pytest.raises(FlowError):
        flow.antenna_violations("[INFO ANT-0002] Found 2 net violations.\n")


# Power
def test_power_total_in_milliwatts():
    text = (CASES / "flow_power.log").read_text()
    assert flow.annotated_activity(text) == 1200
    assert flow.total_power_mw(text) == pytest.approx(0.48684)


def test_unannotated_activity_and_bad_total_fail():
    with pytest.raises(FlowError):
        flow.annotated_activity((CASES / "flow_power_unannotated.log").read_text())
    text = (CASES / "flow_power.log").read_text().replace("4.8684e-04 100.0%", "9.8684e-04 100.0%")
    with pytest.raises(FlowError):
        flow.total_power_mw(text)


def test_power_record_read_and_garbled_fails():
    assert flow.recorded_power_mw(flow.RECORD.read_text()) > 0
    with pytest.raises(FlowError):
        flow.recorded_power_mw("# banner only\n")
    with pytest.raises(FlowError):
        flow.recorded_power_mw("logic_power_mw = 0.48\nlogic_power_mw = 0.49\n")
    with pytest.raises(FlowError):
        flow.recorded_power_mw("logic_power_mw = fast\n")
