#------------------------------------------------------------------------------
# test_results_tables.py
# CI split of the results script
#------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_tables  # noqa: E402


def command_run(folder, cpu):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd . && python3 bench.py\n")
    (folder / "command.log").write_text(f"figure = 1\ncpu_s = {cpu}\n")


def deck_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("figure = 1\n")
    start = 1_000_000.0
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))


def test_split_sums_printed_cpu_and_deck_spans(tmp_path):
    spec = tmp_path / "build/signoff/channel/spec"
    command_run(spec / "quantum/tt", 120)
    command_run(spec / "quantum/ss_cold", 60)
    deck_run(spec / "ota/tt", 30)
    fault = tmp_path / "build/signoff/channel/faults/slip/run/spec"
    deck_run(fault / "ota/tt", 90)
    table = results_tables.ci_split(tmp_path)
    rows = {line.split("|")[1].strip(): line for line in table.splitlines() if line.startswith("| ")}
    assert "| 2 | 3.0 | 60% | the bench's cpu_s |" in rows["quantum"]
    assert "| 1 | 0.5 | 10% | run folder times |" in rows["ota"]
    assert "| 1 | 1.5 | 30% | run folder times |" in rows["fault slip: ota"]
    assert "| 4 | 5.0 | 100% |" in rows["all benches of `signoff/channel.toml`"]
    # Largest first
    names = [name for name in rows if name not in ("Bench", "all benches of `signoff/channel.toml`")]
    assert names == ["quantum", "fault slip: ota", "ota"]


def test_split_fails_on_a_run_without_log(tmp_path):
    spec = tmp_path / "build/signoff/channel/spec"
    (spec / "quantum/tt").mkdir(parents=True)
    with pytest.raises(results_tables.RunError):
        results_tables.ci_split(tmp_path)


def test_split_fails_without_the_run(tmp_path):
    with pytest.raises(results_tables.RunError):
        results_tables.ci_split(tmp_path)


def write_log(folder, figures):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def detector_runs(spec, corner, q_pos_50p):
    write_log(spec / "quantum" / f"{corner}_temp_27_vdd_1.8", {"q_pos_fc": 200.1, "q_neg_fc": 199.9})
    write_log(spec / "full_scale" / corner, {"error_pos_pct": 0.07, "error_neg_pct": -0.01,
                                             "load_miss_pos_fc": -9.5, "load_miss_neg_fc": 7.4})
    write_log(spec / "quantum" / f"{corner}_detectors_1p_50p_temp_27_vdd_1.8", {
        "detector_1p_q_pos_fc": 199.9, "detector_1p_q_neg_fc": 199.7,
        "detector_50p_q_pos_fc": q_pos_50p, "detector_50p_q_neg_fc": 199.5})
    write_log(spec / "full_scale" / f"{corner}_detectors_1p_50p", {
        "detector_1p_error_pos_pct": -0.05, "detector_1p_error_neg_pct": 0.002,
        "detector_1p_load_miss_pos_fc": 0.01, "detector_1p_load_miss_neg_fc": 0.06,
        "detector_50p_error_pos_pct": 0.32, "detector_50p_error_neg_pct": 0.28,
        "detector_50p_load_miss_pos_fc": -42.9, "detector_50p_load_miss_neg_fc": 37.9})


def test_detector_rows_in_order_of_detector_with_sizes_of_the_miss(tmp_path):
    detector_runs(tmp_path, "tt", 199.36)
    rows = results_tables.detector_rows(tmp_path, "tt")
    assert [row[1] for row in rows] == ["1", "10", "50"]
    assert rows[2][2:] == ["199.36", "199.50", "+0.320", "+0.280", "42.9", "37.9"]
    assert rows[1][6:] == ["9.5", "7.4"]


def test_detector_rows_fail_on_a_missing_figure_or_run(tmp_path):
    detector_runs(tmp_path, "tt", 199.36)
    (tmp_path / "quantum" / "tt_detectors_1p_50p_temp_27_vdd_1.8" / "command.log").write_text("trim_code = 30\n")
    with pytest.raises(results_tables.RunError):
        results_tables.detector_rows(tmp_path, "tt")
    with pytest.raises(results_tables.RunError):
        results_tables.detector_rows(tmp_path, "ss_cold")
