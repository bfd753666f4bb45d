#!/usr/bin/env python3
#------------------------------------------------------------------------------
# results_tables.py
# Writes README and datasheet tables from a sign-off run
#------------------------------------------------------------------------------
"""Copies the specification tables of a CI run into README.md, and writes the
generated sections of doc/datasheet.rst from the same run and signoff/pending.

Arguments: the checkout that made the run, and the wall time of its .ci/run."""

import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README_BEGIN = "<!-- results begin -->"
README_END = "<!-- results end -->"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Where each bench's figures come from
SOURCES = {
    "conversion":   "channel, extracted core",
    "full_scale":   "channel, extracted core",
    "quantum":      "channel, extracted core",
    "leakage":      "channel analog blocks, extracted core, operating point",
    "loop_gain":    "extracted core",
    "ota":          "extracted core",
    "ota_offset":   "extracted core",
    "steering_injection": "extracted core",
    "comparator_offset":  "schematic block",
    "offset_dac":   "extracted core",
    "steering":     "extracted core",
    "reset_switch": "extracted core",
    "comparator":   "schematic block",
    "comparator_low": "schematic block",
    "comparator_low_offset": "schematic block",
    "pulse_driver": "schematic block",
    "trim_string":  "schematic block",
    "model":        "model, from block runs on the extracted core",
    "logic":        "RTL",
    "flow":         "routed logic",
}


class RunError(Exception):
    pass


# Run outputs
def read(path):
    if not path.is_file():
        raise RunError(f"missing {path}")
    return path.read_text()


def specification_table(run_root, config):
    """Report and specification table of one configuration's run."""
    run_folder = run_root / "build" / "signoff" / config
    report_path = run_folder / "report.json"
    report = json.loads(read(report_path))
    table = read(run_folder / "spec" / "table.md").strip()
    if not table.startswith("| Row"):
        raise RunError(f"{run_folder}/spec/table.md holds no specification table")
    return report, report_path, table


def table_rows(table):
    """Cells of each row of a markdown table, header and rule left out."""
    rows = []
    for line in table.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RunError(f"table row not understood: {line}")
        rows.append(cells)
    return rows


def printed_figures(path):
    """Figures printed as 'name = number' in a command bench's log."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", read(path), flags=re.M):
        figures[name] = float(value)
    return figures


def run_name(run_root, report_path):
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=run_root,
                            capture_output=True, text=True).stdout.strip()
    if not commit:
        raise RunError(f"{run_root} is not a git checkout")
    return commit, stamp


# Rows of the configuration
def row_benches():
    """Bench, locked flag and name of each row, by its 'about' text."""
    locked = tomllib.loads(read(ROOT / "signoff" / "channel.limits.toml"))
    own = tomllib.loads(read(ROOT / "signoff" / "channel.toml"))
    rows = {}
    for spec, is_locked in [(spec, True) for spec in locked.get("spec", [])] + \
                           [(spec, False) for spec in own.get("spec", [])]:
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCES:
            raise RunError(f"no source named for bench {bench}")
        if spec["about"] in rows:
            raise RunError(f"two rows share the text '{spec['about']}'")
        rows[spec["about"]] = (bench, is_locked, spec["name"])
    return rows


def pending_keys():
    keys = {}
    for line in read(ROOT / "signoff" / "pending").splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


# reStructuredText
def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell if cell else '..'}")
    return lines


def status_text(status, name, pending):
    """signoff's status without its netlist label, which the source column gives."""
    word = status.split(" on the ")[0].replace(" (stretch)", "")
    if "(stretch)" in status:
        word += ", stretch"
    if f"channel:spec:{name}" in pending:
        word += ", pending"
    return word


def characteristics(run_root):
    report, report_path, table = specification_table(run_root, "channel")
    commit, stamp = run_name(run_root, report_path)
    benches = row_benches()
    pending = pending_keys()
    groups = {True: [], False: []}
    for about, limit, worst, unit, where, _, _, status in table_rows(table):
        if about not in benches:
            raise RunError(f"row not in the configuration: {about}")
        bench, is_locked, name = benches[about]
        groups[is_locked].append([about, limit, worst, unit, where, SOURCES[bench],
                                  status_text(status, name, pending)])
    header = ["Parameter", "Limit", "Worst", "Unit", "Corner", "Source", "Status"]
    widths = (32, 14, 9, 7, 14, 14, 10)
    lines = [f"The figures below come from ``signoff run signoff/channel.toml`` in the CI run "
             f"of commit {commit} on {stamp:%Y-%m-%d}, whose verdict was SIGNOFF "
             f"{report['verdict']}. Each row gives its worst figure over the corners and "
             f"samples, and the source of the figure. The rows of the specification come first.",
             ""]
    lines += list_table(header, groups[True], widths)
    lines += ["", "The block budgets of the design plan, rows of the project's own, follow from "
              "the same run.", ""]
    lines += list_table(header, groups[False], widths)
    return lines


def trim_figures(run_root):
    _, report_path, _ = specification_table(run_root, "channel")
    commit, _ = run_name(run_root, report_path)
    rows = []
    for corner in CORNERS:
        figures = printed_figures(run_root / "build/signoff/channel/spec/model" / corner / "command.log")
        try:
            rows.append([corner, f"{figures['trim_code']:.0f}", f"{figures['offset_code']:.0f}",
                         f"{figures['trimmed_error_pct']:+.3f}", f"{figures['zero_counts']:.0f}",
                         f"{figures['population_sigma_pct']:.3f}",
                         f"{figures['population_worst_pct']:+.3f}",
                         f"{figures['population_rejects']:.0f}"])
        except KeyError as missing:
            raise RunError(f"model bench at {corner} printed no {missing}") from None
    lines = [f"The table below gives the procedure run on the model at each corner, from the "
             f"model bench of the CI run of commit {commit}. The population is 100 model dies "
             f"with fixed-seed spreads, each trimmed by the same procedure.", ""]
    lines += list_table(["Corner", "Gain code", "Offset code", "Trimmed error (%)",
                         "Zero-input counts", "Population sigma (%)", "Population worst (%)",
                         "Rejected dies"], rows, (10, 10, 10, 14, 12, 14, 14, 10))
    return lines


def power_split(run_root):
    _, report_path, _ = specification_table(run_root, "channel")
    commit, _ = run_name(run_root, report_path)
    figures = printed_figures(run_root / "build/signoff/channel/spec/full_scale/tt/command.log")
    try:
        transistors = figures["transistor_power_mw"]
        logic = figures["logic_power_mw"]
        total = figures["power_mw"]
    except KeyError as missing:
        raise RunError(f"full_scale bench at tt printed no {missing}") from None
    if abs(transistors + logic - total) > 2e-3 * total:
        raise RunError("the power split does not add up")
    rows = [["Analog blocks, interface cells and bench sources", f"{transistors:.3f}",
             "channel transient at full scale, extracted core"],
            ["Logic, routed, full-scale activity", f"{logic:.3f}",
             "flow bench record, typical library"],
            ["Total", f"{total:.3f}", "limit 2.2 mW"]]
    lines = [f"The table below splits the power at full scale and the typical corner, from the "
             f"full_scale bench of the CI run of commit {commit}.", ""]
    lines += list_table(["Part", "Power (mW)", "Source"], rows, (45, 15, 40))
    return lines


def single_run(folder, pattern):
    """The one run folder of a bench that matches a glob."""
    runs = sorted(folder.glob(pattern))
    if len(runs) != 1:
        raise RunError(f"{len(runs)} runs match {folder}/{pattern}, expected 1")
    return runs[0]


def detector_rows(spec, corner):
    """Charge per count, full-scale error and load-edge miss of one corner
    with each detector, 10 pF from the bench's own runs."""
    try:
        quantum = printed_figures(spec / "quantum" / f"{corner}_temp_27_vdd_1.8" / "command.log")
        full_scale = printed_figures(spec / "full_scale" / corner / "command.log")
        rows = [[corner, "10", f"{quantum['q_pos_fc']:.2f}", f"{quantum['q_neg_fc']:.2f}",
                 f"{full_scale['error_pos_pct']:+.3f}", f"{full_scale['error_neg_pct']:+.3f}",
                 f"{abs(full_scale['load_miss_pos_fc']):.1f}", f"{abs(full_scale['load_miss_neg_fc']):.1f}"]]
        quantum = printed_figures(single_run(spec / "quantum", f"{corner}_*detectors*") / "command.log")
        full_scale = printed_figures(single_run(spec / "full_scale", f"{corner}_*detectors*") / "command.log")
        for name in ("1p", "50p"):
            prefix = f"detector_{name}_"
            rows.append([corner, name[:-1], f"{quantum[prefix + 'q_pos_fc']:.2f}",
                         f"{quantum[prefix + 'q_neg_fc']:.2f}",
                         f"{full_scale[prefix + 'error_pos_pct']:+.3f}",
                         f"{full_scale[prefix + 'error_neg_pct']:+.3f}",
                         f"{abs(full_scale[prefix + 'load_miss_pos_fc']):.1f}",
                         f"{abs(full_scale[prefix + 'load_miss_neg_fc']):.1f}"])
    except KeyError as missing:
        raise RunError(f"no figure {missing} at {corner}") from None
    rows.sort(key=lambda row: float(row[1]))
    return rows


def detector_table(run_root):
    _, report_path, _ = specification_table(run_root, "channel")
    commit, _ = run_name(run_root, report_path)
    spec = run_root / "build" / "signoff" / "channel" / "spec"
    rows = [row for corner in CORNERS for row in detector_rows(spec, corner)]
    lines = [f"The table below gives, for each detector, the charge per count at 2.4 uA and 27 C, "
             f"1.8 V with the codes trimmed with 10 pF, the full-scale error at +-4.8 uA at the "
             f"corner's own supply and temperature, and the charge that a reading at the load "
             f"edge misses, from the quantum and full_scale benches of the CI run of commit "
             f"{commit} (whole channel, extracted core). The 10 pF rows come from the "
             f"windows of 2 us, the others from windows of 0.6 us.", ""]
    lines += list_table(["Corner", "Detector (pF)", "Q+ (fC)", "Q- (fC)", "Full scale + (%)",
                         "Full scale - (%)", "Load-edge miss + (fC)", "Load-edge miss - (fC)"],
                        rows, (10, 10, 10, 10, 14, 14, 16, 16))
    return lines


def pending_table():
    rows = [[f"``{key}``", reason] for key, reason in pending_keys().items()]
    lines = ["The table below is ``signoff/pending`` as committed with this datasheet. Keys with "
             "a colon are rows of the sign-off configuration, the others parts or checks of "
             "the project.", ""]
    lines += list_table(["Item", "Reason and best figure"], rows, (25, 75))
    return lines


def replace_section(text, name, lines):
    begin = f".. generated {name} begin"
    end = f".. generated {name} end"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), flags=re.S)
    if not pattern.search(text):
        raise RunError(f"doc/datasheet.rst has no '{name}' markers")
    body = "\n".join([begin, ".. Written by scripts/results_tables.py from the run named below.",
                      ""] + lines + ["", end])
    return pattern.sub(lambda _: body, text)


def datasheet(run_root):
    path = ROOT / "doc" / "datasheet.rst"
    text = read(path)
    text = replace_section(text, "characteristics", characteristics(run_root))
    text = replace_section(text, "trim", trim_figures(run_root))
    text = replace_section(text, "power", power_split(run_root))
    text = replace_section(text, "detectors", detector_table(run_root))
    text = replace_section(text, "pending", pending_table())
    path.write_text(text)


# README
def readme_section(run_root, wall_time=None):
    channel, report_path, channel_table = specification_table(run_root, "channel")
    core, _, core_table = specification_table(run_root, "core")
    commit, stamp = run_name(run_root, report_path)
    lines = [
        README_BEGIN,
        "<!-- Generated by scripts/results_tables.py; rerun it after a full sign-off run. -->",
        "",
        f"The tables below are the specification tables of the runs `signoff run "
        f"signoff/channel.toml` and `signoff run signoff/core.toml` made with signoff "
        f"{channel['version']} on {stamp:%Y-%m-%d %H:%M} UTC, from commit {commit}, whose "
        f"verdicts were SIGNOFF {channel['verdict']} and SIGNOFF {core['verdict']}.",
        "Every channel transistor figure comes from the whole channel or a block bench with",
        "the core extracted from its layout (capacitance only) and the other blocks as",
        "schematics with estimated wire loads. The model rows come from the model set by",
        "block runs on the extracted core, the logic rows from RTL and the flow rows from",
        "the routed logic. The figure of the core's own row comes from the extracted core alone.",
    ]
    if wall_time:
        lines.append(f"The whole of `.ci/run` around them, on a fresh clone with an empty HOME, took "
                     f"{wall_time}.")
    lines += ["", "The channel's rows are listed first.", "", channel_table, "",
              "The drawn core's row follows.", "", core_table, "", README_END]
    return "\n".join(lines)


SPLIT_BEGIN = "<!-- split begin -->"
SPLIT_END = "<!-- split end -->"


def run_seconds(run):
    """CPU seconds of one bench run: the cpu_s that a command bench prints,
    else the span from the run's command file to its log, which is about the
    CPU time of a deck's single ngspice thread."""
    for log, start in (("command.log", "command.log.cmd"), ("run.log", "run.sp")):
        if (run / log).is_file() and (run / start).is_file():
            figures = printed_figures(run / log)
            if "cpu_s" in figures:
                return figures["cpu_s"], True
            return (run / log).stat().st_mtime - (run / start).stat().st_mtime, False
    raise RunError(f"{run} holds no bench log")


def ci_split(run_root):
    """CPU minutes of the channel run by bench, the planted faults' reruns
    in rows of their own."""
    base = run_root / "build" / "signoff" / "channel"
    groups = [("", base / "spec")] + [(f"fault {path.name}: ", path / "run" / "spec")
                                       for path in sorted((base / "faults").glob("*"))]
    rows = []
    for prefix, spec in groups:
        if not spec.is_dir():
            raise RunError(f"missing {spec}")
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            runs = [run for run in bench.iterdir() if run.is_dir()]
            measured = [run_seconds(run) for run in runs]
            minutes = sum(seconds for seconds, _ in measured) / 60
            how = "printed" if all(printed for _, printed in measured) else "span"
            rows.append([f"{prefix}{bench.name}", len(runs), minutes, how])
    total = sum(row[2] for row in rows)
    rows.sort(key=lambda row: -row[2])
    lines = [SPLIT_BEGIN,
             "<!-- Generated by scripts/results_tables.py from the run named in section 1. -->",
             "",
             "| Bench | Runs | CPU minutes | Share | Taken from |",
             "|---|---|---|---|---|"]
    for name, runs, minutes, how in rows:
        source = "the bench's cpu_s" if how == "printed" else "run folder times"
        lines.append(f"| {name} | {runs} | {minutes:.1f} | {100 * minutes / total:.0f}% | {source} |")
    lines += [f"| all benches of `signoff/channel.toml` | {sum(row[1] for row in rows)} | {total:.1f} | 100% | |",
              "", SPLIT_END]
    return "\n".join(lines)


def readme(run_root, wall_time):
    path = ROOT / "README.md"
    text = read(path)
    pattern = re.compile(re.escape(README_BEGIN) + ".*?" + re.escape(README_END), flags=re.S)
    if not pattern.search(text):
        raise RunError("README.md has no results markers")
    text = pattern.sub(lambda _: readme_section(run_root, wall_time), text)
    split = re.compile(re.escape(SPLIT_BEGIN) + ".*?" + re.escape(SPLIT_END), flags=re.S)
    if not split.search(text):
        raise RunError("README.md has no split markers")
    path.write_text(split.sub(lambda _: ci_split(run_root), text))


def main():
    run_root = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT
    wall_time = sys.argv[2] if len(sys.argv) > 2 else None
    readme(run_root, wall_time)
    datasheet(run_root)


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError, ValueError) as error:
        raise SystemExit(f"results_tables: {error}")
