#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plots.py
# Datasheet curves from a sign-off run's outputs
#------------------------------------------------------------------------------
"""Draws the datasheet's curves into doc/ from build/signoff/channel of a
whole sign-off run: python3 scripts/plots.py [RUN_ROOT] [RUN_NAME]."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.0, 3.6)


def figures_of(log_path):
    """Printed 'name = number' lines of one command run."""
    text = Path(log_path).read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.M)}


def save(figure, name, run_name, source):
    figure.text(0.99, 0.01, f"{source}, {run_name}", ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / name, dpi=110)
    plt.close(figure)


def linearity(spec, run_name):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = np.genfromtxt(spec / "model" / corner / "linearity.csv", delimiter=",", names=True)
        for sign, style in ((1, "-o"), (-1, "--s")):
            chosen = np.sign(data["current_a"]) == sign
            axis.semilogx(np.abs(data["current_a"][chosen]), data["error_pct"][chosen], style,
                          markersize=3, label=f"{corner}, {'+' if sign > 0 else '-'}I")
    axis.axhline(1, color="0.5", linewidth=0.8)
    axis.axhline(-1, color="0.5", linewidth=0.8)
    axis.set_xlabel("input current |I| (A)")
    axis.set_ylabel("error against fitted line (%)")
    axis.set_title("Linearity, counts plus residual")
    axis.legend(fontsize=6, ncol=3)
    save(figure, "linearity.png", run_name, "model")


def gain_codes(spec, run_name):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = np.genfromtxt(spec / "model" / corner / "gain_codes.csv", delimiter=",", names=True)
        axis.plot(data["code"], 0.5 * (data["q_pos_fc"] + data["q_neg_fc"]), label=corner)
    axis.axhline(200, color="0.5", linewidth=0.8)
    axis.set_xlabel("gain code")
    axis.set_ylabel("mean charge per count (fC)")
    axis.set_title("Charge per count against gain code, offset code trimmed")
    axis.legend(fontsize=7)
    save(figure, "quantum_gain_code.png", run_name, "model")


def drift(spec, run_name):
    figure, axis = plt.subplots(figsize=SIZE)
    pattern = re.compile(r"^drift_(\d+)C_(\d+)p(\d+)V_error_pct$")
    for corner in CORNERS:
        folders = list((spec / "quantum").glob(f"{corner}_drift_*"))
        if len(folders) != 1:
            raise SystemExit(f"{len(folders)} drift runs of {corner}")
        points = []
        for name, value in figures_of(folders[0] / "command.log").items():
            match = pattern.match(name)
            if match:
                temp, volts = int(match.group(1)), float(f"{match.group(2)}.{match.group(3)}")
                points.append((f"{temp} C, {volts:g} V", value))
        if len(points) != 4:
            raise SystemExit(f"{len(points)} drift pairings of {corner}")
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], "o-", label=corner)
    axis.axhline(1.5, color="0.5", linewidth=0.8)
    axis.axhline(-1.5, color="0.5", linewidth=0.8)
    axis.set_ylabel("worse polarity against 200 fC (%)")
    axis.set_title("Charge per count over supply and temperature, trimmed at 27 C, 1.8 V")
    axis.legend(fontsize=7)
    save(figure, "quantum_drift.png", run_name, "extracted core in the whole channel")


def full_scale(spec, run_name):
    path = spec / "full_scale" / "tt" / "full_scale" / "record.txt"
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    column = {name: index for index, name in enumerate(names)}
    time = data[:, column["time"]] * 1e6
    bits = [name for name in names if name.startswith("cnt")]
    count = np.zeros(len(time), dtype=np.int64)
    threshold = 0.5 * data[:, column["vdd"]]
    for name in sorted(bits, key=lambda n: -int(n[3:])):
        count = (count << 1) | (data[:, column[name]] > threshold)
    count = np.where(count >= 1 << 23, count - (1 << 24), count)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    top.plot(time, data[:, column["va"]], linewidth=0.7)
    top.set_ylabel("VA (V)")
    top.set_title("Full scale at tt, +4.8 uA then -4.8 uA")
    bottom.step(time, count, where="post", linewidth=0.8)
    bottom.set_ylabel("COUNT (latched)")
    bottom.set_xlabel("time (us)")
    save(figure, "full_scale.png", run_name, "extracted core in the whole channel")


def main():
    run_root = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT
    run_name = sys.argv[2] if len(sys.argv) > 2 else "last sign-off run"
    spec = run_root / "build" / "signoff" / "channel" / "spec"
    linearity(spec, run_name)
    gain_codes(spec, run_name)
    drift(spec, run_name)
    full_scale(spec, run_name)


if __name__ == "__main__":
    main()
