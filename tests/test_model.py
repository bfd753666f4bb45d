#------------------------------------------------------------------------------
# test_model.py
# Known answers for the model bench's readings and fits
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

import harness
import measure
import model
from measure import MeasureError

CASES = Path(__file__).parent / "cases"


# Model window lines
def test_model_windows_read_times_in_seconds():
    pairs = measure.model_windows((CASES / "model_windows_good.txt").read_text(), 2)
    first, second = pairs[0]
    assert first["time"] == pytest.approx(305e-9)
    assert second["count"] - first["count"] == 12
    assert pairs[1][1]["count"] == -14


def test_model_windows_reject_garbled_and_missing():
    with pytest.raises(MeasureError):
        measure.model_windows((CASES / "model_windows_garbled.txt").read_text(), 1)
    with pytest.raises(MeasureError):
        measure.model_windows((CASES / "model_windows_good.txt").read_text(), 3)
    with pytest.raises(MeasureError):
        measure.model_windows("", 1)


# Charge per count from counts alone
def test_counted_quantum_known_answer_and_sign():
    first = {"time": 0.0, "count": 0, "va": 0.9}
    second = {"time": 1e-3, "count": 12000, "va": 0.85}
    assert measure.counted_quantum(2.4e-6, first, second) == pytest.approx(200e-15)
    with pytest.raises(MeasureError):
        measure.counted_quantum(-2.4e-6, first, second)
    with pytest.raises(MeasureError):
        measure.counted_quantum(2.4e-6, first, first)


def test_count_rate_adds_the_residual():
    # 10 counts in 1 us, VA 50 mV lower at the end: a quarter count still held
    first = {"time": 0.0, "count": 0, "va": 0.90}
    second = {"time": 1e-6, "count": 10, "va": 0.875}
    rate = measure.count_rate(first, second, 2e-12)
    assert rate == pytest.approx(10.25e6)


# Linearity against a line with offset
def test_linearity_of_a_straight_line_is_zero():
    currents = [2e-9, -2e-9, 1e-6, -1e-6, 4.8e-6, -4.8e-6]
    rates = [5e12 * current + 30.0 for current in currents]
    errors = measure.linearity_error_pct(currents, rates)
    assert max(abs(error) for error in errors) < 1e-9


def test_linearity_finds_a_bend_at_full_scale():
    currents = [2e-9, -2e-9, 1e-7, -1e-7, 1e-6, -1e-6, 4.8e-6, -4.8e-6]
    rates = [5e12 * current for current in currents]
    rates[6] *= 0.98
    errors = measure.linearity_error_pct(currents, rates)
    worst = measure.worse(errors)
    assert -2.5 < worst < -1.0
    assert errors.index(worst) == 6


def test_linearity_rejects_a_zero_current_and_short_input():
    with pytest.raises(MeasureError):
        measure.linearity_error_pct([0.0, 1e-6, 2e-6], [0.0, 5e6, 1e7])
    with pytest.raises(MeasureError):
        measure.linearity_error_pct([1e-6, 2e-6], [5e6, 1e7])


# Tester's rejection
def test_trim_rejected_by_each_figure():
    assert not measure.trim_rejected(30, 16, 0.2, 0)
    assert measure.trim_rejected(63, 16, 0.2, 0)
    assert measure.trim_rejected(30, 0, 0.2, 0)
    assert measure.trim_rejected(30, 16, -0.5, 0)
    assert measure.trim_rejected(30, 16, 0.2, 1)


# Block logs
def test_printed_figures_and_repeated_names():
    log = (CASES / "block_log_steering.txt").read_text()
    figures = model.printed(log, ("cint_pf", "cb_ff"), "steering")
    assert figures["cint_pf"] == pytest.approx(2.0095655319)
    with pytest.raises(MeasureError):
        model.printed(log, ("va_0",), "steering")
    with pytest.raises(MeasureError):
        model.printed(log, ("q_plus_fc",), "steering")


def test_tap_levels_need_every_code():
    log = (CASES / "block_log_steering.txt").read_text()
    with pytest.raises(MeasureError):
        model.tap_levels(log)
    full = "\n".join(f"top_high {code} {1.0 + code * 0.004:.6f}" for code in range(64))
    levels = model.tap_levels(full)
    assert levels[63] == pytest.approx(1.252)


def test_comparator_figures_come_from_each_deck():
    logs = {"comparator": (CASES / "block_log_comparator.txt").read_text(),
            "comparator_low": (CASES / "block_log_comparator_low.txt").read_text()}
    figures = model.comparator_figures(logs)
    assert figures["offset_high"] == pytest.approx(-1.03805e-3)
    assert figures["offset_low"] == pytest.approx(0.5777e-3)
    assert figures["decision_high_ns"] == pytest.approx(0.725)
    assert figures["decision_low_ns"] == pytest.approx(1.0331)


def test_comparator_figures_need_the_low_decision():
    logs = {"comparator": (CASES / "block_log_comparator.txt").read_text(),
            "comparator_low": (CASES / "block_log_comparator_low_no_decision.txt").read_text()}
    with pytest.raises(MeasureError):
        model.comparator_figures(logs)


# Model against transistors
def test_agreement_takes_the_worse_polarity_in_both_orders():
    assert model.agreement_pct(201e-15, 197e-15, 200e-15, 200e-15) == pytest.approx(-1.5)
    assert model.agreement_pct(197e-15, 201e-15, 200e-15, 200e-15) == pytest.approx(-1.5)
    assert model.agreement_pct(202e-15, 199e-15, 200e-15, 200e-15) == pytest.approx(1.0)
    # Relative to the transistors: swapping the two sides changes the figure
    assert model.agreement_pct(200e-15, 200e-15, 201e-15, 197e-15) == pytest.approx(300 / 197)


def test_agreement_rejects_missing_and_garbled_charges():
    for charges in ((201e-15, 197e-15, 0.0, 200e-15), (201e-15, -197e-15, 200e-15, 200e-15),
                    (float("nan"), 197e-15, 200e-15, 200e-15)):
        with pytest.raises(MeasureError):
            model.agreement_pct(*charges)


def test_flat_probes_follow_the_extracted_names():
    body = "meas tran a when v(xcore.xsteer.ref_ngate)=0.9\nlet b = v(xcore.bot)\n"
    flat = model.flat_probes(body, "X96 bot xsteer_ref_ngate VREF VSS nfet")
    assert "v(xcore.xsteer_ref_ngate)" in flat
    assert "v(xcore.bot)" in flat
    kept = model.flat_probes(body, "Xsteer bot ref_ngate steering")
    assert "v(xcore.xsteer.ref_ngate)" in kept


# The model's charge per count against its own equations
NOMINAL = {
    "cint": 2e-12, "csum": 10e-12, "gain": 1e9, "va_low": 0.15, "va_high": 1.65,
    "r_reset": 3e3, "i_leak": 0.0, "vsum_centre": 0.0, "vsum_step": 0.22e-3, "r_sum": 270.0,
    "cinj": 250e-15, "vql": 0.30, "c_bottom": 330e-15, "q_steer": 0.0, "fall_deficit": 0.0,
    "vref": 0.90, "vthp": 0.99, "vthn": 0.81, "offset_high": 0.0, "offset_low": 0.0,
    "decision_high_ns": 1.0, "decision_low_ns": 1.0, "vtap": [0.985 + code * 0.004 for code in range(64)],
}


def model_quanta(tmp_path, figures, offset=16):
    if not model.MODEL_BINARY.is_file():
        pytest.fail(f"no model binary at {model.MODEL_BINARY}; run make model")
    windows = [(29, offset, 2.4e-6, 2e-6, 20e-6), (29, offset, -2.4e-6, 2e-6, 20e-6)]
    positive, negative = model.run_model(tmp_path, figures, windows)
    return (measure.quantum(2.4e-6, *positive, figures["cint"]),
            measure.quantum(-2.4e-6, *negative, figures["cint"]))


def test_model_quantum_follows_its_equations(tmp_path):
    # Q = Cinj (VTAP - VQL) + C_B r_sum I on both polarities
    q_pos, q_neg = model_quanta(tmp_path, NOMINAL)
    expected = 250e-15 * 0.801 + 330e-15 * 270.0 * 2.4e-6
    assert q_pos == pytest.approx(expected, rel=2e-4)
    assert q_neg == pytest.approx(expected, rel=2e-4)


def test_model_refuses_a_figure_of_the_old_names(tmp_path):
    figures = {name: value for name, value in NOMINAL.items() if name != "decision_low_ns"}
    figures["decision_ns"] = figures.pop("decision_high_ns")
    with pytest.raises(harness.SimulationError):
        model_quanta(tmp_path, figures)


def test_model_offset_code_and_deficit_move_one_polarity(tmp_path):
    # A higher offset code raises Q+ - Q- by 2 C_B per volt of V_SUM; the
    # fall deficit lowers Q- alone.
    figures = dict(NOMINAL, fall_deficit=0.01)
    q_pos, q_neg = model_quanta(tmp_path / "deficit", figures)
    assert q_pos - q_neg == pytest.approx(0.01 * 250e-15 * 0.801, rel=0.01)
    q_pos, q_neg = model_quanta(tmp_path / "offset", NOMINAL, offset=26)
    assert q_pos - q_neg == pytest.approx(2 * 330e-15 * 10 * 0.22e-3, rel=0.01)


# Logic bench at a corner's figures
def test_logic_failures_read_and_garbled_fail():
    assert model.read_logic_failures((CASES / "logic_bench_two_failures.log").read_text()) == 2
    assert model.read_logic_failures((CASES / "logic_bench_listed.log").read_text()) == 0
    with pytest.raises(harness.SimulationError):
        model.read_logic_failures((CASES / "logic_reset_garbled.log").read_text())
    with pytest.raises(harness.SimulationError):
        model.read_logic_failures("failures = 0\n")


def corner_in(folder):
    return harness.Corner("tt", 1.8, 27, folder / "header.spice", folder / "cells.spice", folder, folder)


def test_logic_failures_pass_the_corner_figures_and_codes(tmp_path, monkeypatch, capsys):
    bench = tmp_path / "logic_bench"
    bench.write_text('#!/bin/sh\necho "$@" > arguments.txt\necho "failures = 3"\n'
                     'echo "- logic_bench.sv:1: Verilog \\$finish"\n')
    bench.chmod(0o755)
    monkeypatch.setattr(model.logic, "BENCH", bench)
    monkeypatch.chdir(tmp_path)
    model.logic_failures(corner_in(tmp_path), 31, 14)
    assert "logic_failures = 3" in capsys.readouterr().out
    arguments = (tmp_path / "arguments.txt").read_text().split()
    assert arguments == [f"+figures={(tmp_path / 'figures.txt').resolve()}", "+gain_code=31", "+offset_code=14"]


def test_logic_failures_fail_without_bench_or_on_a_crash(tmp_path, monkeypatch):
    monkeypatch.setattr(model.logic, "BENCH", tmp_path / "logic_bench")
    with pytest.raises(harness.SimulationError):
        model.logic_failures(corner_in(tmp_path), 29, 16)
    bench = tmp_path / "logic_bench"
    bench.write_text('#!/bin/sh\necho "failures = 0"\necho "- x: Verilog \\$finish"\nexit 2\n')
    bench.chmod(0o755)
    with pytest.raises(harness.SimulationError):
        model.logic_failures(corner_in(tmp_path), 29, 16)
