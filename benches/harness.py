#------------------------------------------------------------------------------
# harness.py
# Channel deck writer and ngspice runner
#------------------------------------------------------------------------------
"""Whole-channel transient runs for the command benches."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import COUNT_BITS, MeasureError

NOMINAL_CODE = 29
NOMINAL_OFFSET = 16
OFFSET_BITS = 5
CHANNEL_CELLS = "channel.spice"

# signoff runs as many benches side by side as there are cores, so each
# bench runs its own simulations one at a time: more would oversubscribe
# the cores and cost CPU time in cache and memory contention.
SIMULATIONS_AT_ONCE = 1


class SimulationError(Exception):
    """An ngspice run that failed or left no usable record."""


# Bench levels and their impedances, shared with every bench deck
LEVELS_FILE = Path(__file__).resolve().parent / "levels.spice"
LEVEL_NAMES = ("VREF", "VTHP", "VTHN", "VQL", "VSL", "VSH")


def read_levels(text):
    """The .param values of the levels file, by name."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise SimulationError(f"levels file sets {name} twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise SimulationError(f"levels file: {name} = {value} is not a plain number") from None
    missing = [f"level_{name.lower()}" for name in LEVEL_NAMES if f"level_{name.lower()}" not in values]
    if missing:
        raise SimulationError(f"levels file lacks {', '.join(missing)}")
    return values


LEVEL_VALUES = read_levels(LEVELS_FILE.read_text())
LEVELS = {name: LEVEL_VALUES[f"level_{name.lower()}"] for name in LEVEL_NAMES}
DETECTOR_FARADS = 10e-12
DETECTOR_OHMS = 100.0
CLOCK_OHMS = 50.0
EDGE = 200e-12
RELEASE = 5e-9

COUNT_NODES = [f"cnt{bit}" for bit in range(COUNT_BITS - 1, -1, -1)]
RECORD_NODES = ["va", "clk", "latched", "ovr", "vdd"] + COUNT_NODES
SEQUENCE_NODES = ["xchannel.steer", "xchannel.pulseb"]

# Every source that feeds the channel, the detector aside
POWER_SOURCES = ["vdd", "bias", "vref", "vthp", "vthn", "vql", "vsl", "vsh", "clk", "rst",
                 "reset", "latch"]


def power_nodes():
    """Source voltages and branch currents that the power figure needs."""
    return ([f"{name}_source" for name in POWER_SOURCES]
            + [f"v{name}#branch" for name in POWER_SOURCES])


def power_pairs(record):
    return [(record[f"{name}_source"], record[f"v{name}#branch"]) for name in POWER_SOURCES]


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path
    root: Path
    fclk: float = 100e6

    @classmethod
    def from_environment(cls):
        try:
            env = os.environ
            return cls(
                name=env["SIGNOFF_CORNER"],
                vdd=float(env["SIGNOFF_VDD"]),
                temp=float(env["SIGNOFF_TEMP"]),
                header=Path(env["SIGNOFF_HEADER"]),
                netlist=Path(env["SIGNOFF_NETLIST"]),
                workdir=Path(env["SIGNOFF_DIR"]),
                root=Path.cwd(),
                fclk=float(env.get("SIGNOFF_FCLK", "100e6")),
            )
        except KeyError as missing:
            raise SimulationError(f"signoff variable {missing} is not set") from None


# Bench conditions that reach the command through its environment. signoff
# also writes them into the header as .param lines, which ngspice cannot
# parse when they hold a list, so the header drops them.
BENCH_PARAMETERS = ("drift_temps", "drift_vdds", "detectors", "over_range")


def header_text(corner, temp=None, vdd=None):
    """The corner's model header, with temperature and supply replaced if asked."""
    text = corner.header.read_text()
    for name in BENCH_PARAMETERS:
        text = re.sub(rf"^\.param[ \t]+{name}[ \t]*=.*\n?", "", text, flags=re.M)
    for pattern, value in ((r"^\.temp[ \t]+\S+[ \t]*$", temp), (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", vdd)):
        if not re.search(pattern, text, flags=re.M):
            raise SimulationError(f"model header has no line matching {pattern}")
        if value is not None:
            line = f".temp {value:g}" if pattern.startswith(r"^\.temp") else f".param vdd={value:g}"
            text = re.sub(pattern, line, text, flags=re.M)
    return text


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def detectors_from_environment(environment):
    """Detector capacitances of SIGNOFF_DETECTORS ('1p 50p'), or none if unset."""
    text = environment.get("SIGNOFF_DETECTORS")
    if text is None:
        return []
    farads = []
    for word in text.split():
        match = re.fullmatch(r"(\d+(?:\.\d+)?)([fpnu])", word)
        if not match:
            raise MeasureError(f"detector capacitance not understood: {word}")
        farads.append(float(match.group(1)) * SPICE_SCALE[match.group(2)])
    if not farads:
        raise MeasureError("detector list is empty")
    return farads


def over_range_from_environment(environment):
    """Input current of SIGNOFF_OVER_RANGE ('6u'), or None if unset."""
    text = environment.get("SIGNOFF_OVER_RANGE")
    if text is None:
        return None
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([nu])", text.strip())
    if not match:
        raise MeasureError(f"over-range current not understood: {text}")
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


def detector_name(farads):
    """'50p' for 50e-12 F."""
    return f"{farads * 1e12:g}p"


def is_mismatch_sample(corner):
    """True where the corner's header switches device mismatch on."""
    match = re.search(r"^\.param[ \t]+MC_MM_SWITCH[ \t]*=[ \t]*(\S+)", corner.header.read_text(), flags=re.M)
    if not match:
        raise SimulationError("model header does not set MC_MM_SWITCH")
    return float(match.group(1)) != 0


@dataclass
class Stimulus:
    """Bench waveforms: detector current, RESET_A, LATCH and offset code."""
    tstop: float
    current: list = field(default_factory=lambda: [(0.0, 0.0)])
    reset: list = field(default_factory=list)
    latches: list = field(default_factory=list)
    offsets: list = field(default_factory=list)

    def pwl(self, points):
        text = " ".join(f"{t:.9g} {v}" if isinstance(v, str) else f"{t:.9g} {v:.6g}"
                        for t, v in points)
        return f"pwl({text})"

    def current_source(self):
        points = []
        level = 0.0
        for when, value in self.current:
            if points:
                points.append((when, level))
            points.append((when + EDGE, value))
            level = value
        return self.pwl([(0.0, self.current[0][1])] + points)

    def digital(self, changes, start=0):
        """Levels 0 and 1 as 0 and {vdd}, so a control follows the run's supply."""
        volts = {0: "0", 1: "{vdd}"}
        if not changes:
            return volts[start]
        points = [(0.0, volts[start])]
        level = start
        for when, value in changes:
            points.append((when, volts[level]))
            points.append((when + EDGE, volts[value]))
            level = value
        return self.pwl(points)

    def latch_changes(self, clock_period):
        changes = []
        for when in self.latches:
            changes += [(when, 1), (when + 2 * clock_period, 0)]
        return changes

    def offset_bit(self, code, bit):
        """One offset pin's changes from code, then the (time, code) steps."""
        changes = []
        level = (code >> bit) & 1
        for when, step_code in self.offsets:
            value = (step_code >> bit) & 1
            if value != level:
                changes.append((when, value))
                level = value
        return self.digital(changes, start=(code >> bit) & 1)


def channel_deck(corner, stimulus, code, saves, header, max_step=1e-9, offset=NOMINAL_OFFSET,
                 detector=DETECTOR_FARADS):
    """Whole channel with bench sources, detector and loads."""
    period = 1.0 / corner.fclk
    lines = [
        f"* channel bench {corner.name} code {code} offset {offset}",
        header,
        f".include {corner.netlist}",
        f".include {corner.root / 'circuits' / CHANNEL_CELLS}",
        f'.model channel_logic d_cosim simulation="{corner.root}/build/logic/channel_cosim.so" delay=300p',
        "",
        "* Supply, bias and levels through their bench impedances",
        f".include {LEVELS_FILE}",
        "",
        "* Trim code, static",
    ]
    for bit in range(6):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"Vtrim{bit} trim{bit}_source 0 {level}")
        lines.append(f"Rtrim{bit} trim{bit}_source t{bit} 1k")
    lines += ["", "* Offset code"]
    for bit in range(OFFSET_BITS):
        lines.append(f"Voffset{bit} offset{bit}_source 0 {stimulus.offset_bit(offset, bit)}")
        lines.append(f"Roffset{bit} offset{bit}_source o{bit} 1k")
    clock = (f"pulse(0 {{vdd}} {period / 2:.6g} {EDGE:g} {EDGE:g} "
             f"{period / 2 - EDGE:.6g} {period:.6g})")
    lines += [
        "",
        "* Clock and bench controls, 200 ps edges",
        f"Vclk clk_source 0 {clock}",
        f"Rclk clk_source clk {CLOCK_OHMS:g}",
        f"Vrst rst_source 0 {stimulus.digital([(RELEASE, 1)])}",
        "Rrst rst_source rst_n 50",
        f"Vreset reset_source 0 {stimulus.digital(stimulus.reset, start=1)}",
        "Rreset reset_source reset_a 50",
        f"Vlatch latch_source 0 {stimulus.digital(stimulus.latch_changes(period))}",
        "Rlatch latch_source latch 50",
        "",
        "* Detector: current source and its capacitance, 100 ohm to IN",
        f"Idet 0 det {stimulus.current_source()}",
        f"Cdet det 0 {detector:g}",
        f"Rdet det in {DETECTOR_OHMS:g}",
        "",
        "* Channel",
        "Xchannel in va vdd 0 ibias vref vthp vthn vql vsl vsh",
        "+ t5 t4 t3 t2 t1 t0 o4 o3 o2 o1 o0 clk rst_n reset_a latch latched ovr",
        "+ " + " ".join(COUNT_NODES),
        "+ channel",
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(saves)}",
        f"tran 1n {stimulus.tstop:.12g} 0 {max_step:.6g}",
        f"wrdata record.txt {' '.join(saves)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FAILURE_WORDS = re.compile(r"\berror\b|aborted|timestep too small|singular matrix", flags=re.I)


def run_deck(corner, name, deck):
    """Run one deck in its own folder and return its log; any error fails."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {folder}/ngspice.log")
    for line in log.splitlines():
        if FAILURE_WORDS.search(line) and "no error" not in line.lower():
            raise SimulationError(f"{name}: ngspice reported: {line.strip()}")
    return log


def run(corner, name, deck, tstop):
    """Run one deck in its own folder; the record must reach tstop."""
    run_deck(corner, name, deck)
    record = read_record(corner.workdir / name / "record.txt")
    if record["time"][-1] < tstop * (1 - 1e-6):
        raise SimulationError(f"{name}: record ends at {record['time'][-1]:.4g} s, before {tstop:.4g} s")
    return record


def read_record(path):
    """Columns of a wrdata file written with one time scale and names."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no record at {path}")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: unreadable line ({error})") from None
    if not names or names[0] != "time" or data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path}: record has {len(names)} names and shape {data.shape}")
    # ngspice may accept two time points closer than the printed digits at a
    # breakpoint; the later of two equal times is kept.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"{path}: time goes back")
    data = data[np.append(step > 0, True)]
    return {name: data[:, column] for column, name in enumerate(names)}


def readings(record, threshold):
    """Latched counts and VA of a channel record."""
    from measure import latched_readings
    try:
        return latched_readings(record["time"], record["latched"], record["clk"], record["va"],
                                [record[node] for node in COUNT_NODES], record["ovr"], threshold)
    except KeyError as missing:
        raise MeasureError(f"record lacks {missing}") from None


def count_readings(record, threshold, settle_clocks=3):
    """A reading at every count of a channel record saved with SEQUENCE_NODES."""
    from measure import count_readings as readings_of_counts
    try:
        return readings_of_counts(record["time"], record["xchannel.steer"], record["xchannel.pulseb"],
                                  record["clk"], record["va"], threshold, settle_clocks)
    except KeyError as missing:
        raise MeasureError(f"record lacks {missing}") from None


def bench_main(name, main):
    """Run a bench's main; a failed simulation or measurement exits non-zero.
    The CPU time of its finished simulations is printed for the CI split."""
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figure("cpu_s", children.ru_utime + children.ru_stime)


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)
