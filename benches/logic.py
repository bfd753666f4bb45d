#------------------------------------------------------------------------------
# logic.py
# Logic bench and reset test, failures and unknowns
#------------------------------------------------------------------------------
"""Runs the self-checking bench around the model (Verilator) and the reset
test (Icarus), and prints logic.failures and logic.unknown_outputs."""

import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path("build/logic_bench/logic_bench")
RESET_TEST = Path("build/logic_bench/logic_reset.vvp")

# Runs end by count of clocks; this bounds a hung simulator only.
RUN_LIMIT_SECONDS = 600


class LogicError(Exception):
    pass


def final_figure(text, name):
    """The one 'name = N' line, after a clean $finish."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"{name} is not a count: {found[0]}")
    if not re.search(r"\$finish", text):
        raise LogicError(f"the run printed {name} but did not reach $finish")
    return int(found[0])


def findings(text):
    """The lines of a log worth printing: failures, summaries and listed cases."""
    return [line for line in text.splitlines()
            if re.match(r"(failed:|unknown after reset:|ran |worst |checked |latch case:|over-range:)", line)]


def run(command, log_name):
    """Run one simulation; its log goes to the run folder, its findings to stdout."""
    if not Path(command[-1]).is_file():
        raise LogicError(f"missing {command[-1]}; run make logic-bench")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[-1]} did not finish") from None
    text = done.stdout + done.stderr
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/logic_bench")
    (work / log_name).write_text(text)
    for line in findings(text):
        print(line)
    if done.returncode != 0:
        raise LogicError(f"{command[-1]} exit status {done.returncode}")
    return text


def main():
    failures = final_figure(run([str(BENCH)], "logic_bench.log"), "failures")
    unknown = final_figure(run(["vvp", "-n", str(RESET_TEST)], "logic_reset.log"),
                           "unknown_outputs")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
