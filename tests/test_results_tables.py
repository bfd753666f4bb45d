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
