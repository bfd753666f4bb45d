#------------------------------------------------------------------------------
# test_logic.py
# Readings of the logic bench and reset test
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

import logic
from logic import LogicError

CASES = Path(__file__).parent / "cases"


def test_failures_read_from_a_finished_bench():
    text = (CASES / "logic_bench_two_failures.log").read_text()
    assert logic.final_figure(text, "failures") == 2


def test_unfinished_reset_test_fails():
    with pytest.raises(LogicError):
        logic.final_figure((CASES / "logic_reset_unfinished.log").read_text(), "unknown_outputs")


def test_garbled_and_missing_figures_fail():
    with pytest.raises(LogicError):
        logic.final_figure((CASES / "logic_reset_garbled.log").read_text(), "unknown_outputs")
    with pytest.raises(LogicError):
        logic.final_figure((CASES / "logic_bench_two_failures.log").read_text(), "unknown_outputs")
    with pytest.raises(LogicError):
        logic.final_figure("", "failures")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.run([str(tmp_path / "logic_bench")], "logic_bench.log")


def test_findings_keep_listed_cases_and_leave_the_figure():
    lines = logic.findings((CASES / "logic_bench_listed.log").read_text())
    assert sum(line.startswith("latch case:") for line in lines) == 8
    assert sum(line.startswith("over-range:") for line in lines) == 12
    assert not any(line.startswith("failures") or line.startswith("- ") for line in lines)
    assert logic.final_figure((CASES / "logic_bench_listed.log").read_text(), "failures") == 0
