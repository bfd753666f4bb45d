#------------------------------------------------------------------------------
# model.py
# Block runs, then the channel model against transistors
#------------------------------------------------------------------------------
"""Sets the real-number model from block runs at the corner, trims it by the
tester's procedure, and compares it with a whole-channel transistor run at
the same corner and codes, which sets no figure of the model."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import harness
import logic
import measure
import trim

MODEL_BINARY = Path("build/model/model_bench")

# Block decks, each run through the corner's header and netlist
BLOCK_DECKS = ("steering", "ota", "comparator", "comparator_low", "reset_switch", "taps")

# Tester's trim: two known currents, one counting window
TRIM_CURRENT = 2.4e-6
TRIM_WINDOW = 250e-6
SETTLE = 2e-6

# Linearity: both polarities, at least LINEARITY_COUNTS a window
LINEARITY_CURRENTS = (2e-9, 5e-9, 20e-9, 100e-9, 500e-9, 1.2e-6, 2.4e-6, 4.8e-6)
LINEARITY_COUNTS = 400
LINEARITY_LEAST_WINDOW = 20e-6

# Agreement window of the model, counts and residual as on transistors,
# at the trim current and at full scale. Each transistor run reads one
# count a polarity, about 0.03% of scatter against the 1% limit.
AGREEMENT_WINDOW = 20e-6
AGREEMENT_READINGS = 2
FULL_SCALE = 4.8e-6

# Population of model dies: spreads of the figures that mismatch moves
POPULATION = 100
POPULATION_SEED = 7
SPREADS = {
    "vsum_centre": 0.7e-3,     # amplifier offset, the plan's sigma
    "q_steer": 0.3e-15,        # steering charge, near the measured sigma
    "offset_high": 5e-3,       # comparator offsets, the plan's sigma
    "offset_low": 5e-3,
    "cinj": 0.001,             # relative, MIM match of the 2-unit Cinj
    "cint": 0.001,             # relative
}


# Block runs
def flat_probes(body, netlist_text):
    """Inner probes of a flattened cell: an extracted core names the net
    xcore.xsteer.ref_ngate as xcore.xsteer_ref_ngate."""
    tokens = set(re.findall(r"[\w.]+", netlist_text))

    def rename(match):
        cell, path = match.group(1), match.group(2)
        flat = path.replace(".", "_")
        return f"{cell}.{flat}" if "." in path and flat in tokens else match.group(0)

    return re.sub(r"\b(x\w+)\.([\w.]+\w)", rename, body)


def block_deck(corner, name, header):
    """A plain block deck with the corner's header and netlist after its title,
    and its own includes found from the benches folder."""
    folder = corner.root / "benches"
    text = (folder / f"{name}.sp").read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"^(\.include\s+)([^/\s]\S*)", lambda match: f"{match.group(1)}{folder / match.group(2)}",
                  body, flags=re.M | re.I)
    body = flat_probes(body, corner.netlist.read_text())
    return "\n".join([title, header, f".include {corner.netlist}", body])


def run_block(corner, name, header):
    """Run one block deck in its own folder and return its printed lines."""
    return harness.run_deck(corner, f"block_{name}", block_deck(corner, name, header))


def printed(log, names, block):
    """Figures printed as 'name = number'; each must appear with one value."""
    found = {}
    for name in names:
        values = set(re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, flags=re.M))
        if len(values) != 1:
            raise measure.MeasureError(f"{block}: {len(values)} values of {name}")
        found[name] = float(values.pop())
    return found


def tap_levels(log):
    """High top-plate level of every gain code from the taps deck."""
    levels = {}
    for code, value in re.findall(r"^top_high\s+(\d+)\s+(\S+)", log, flags=re.M):
        levels[int(code)] = float(value)
    if sorted(levels) != list(range(measure.TRIM_CODES)):
        raise measure.MeasureError(f"taps: {len(levels)} of {measure.TRIM_CODES} codes")
    return [levels[code] for code in range(measure.TRIM_CODES)]


def comparator_figures(logs):
    """Offset and decision time of each comparator from its own deck: the
    high one trips with VA above VTHP, the low one with VA below VTHN."""
    high = printed(logs["comparator"], ("offset_mv", "decision_ns"), "comparator")
    low = printed(logs["comparator_low"], ("offset_mv", "decision_ns"), "comparator_low")
    return {
        "offset_high": high["offset_mv"] * 1e-3,
        "offset_low": low["offset_mv"] * 1e-3,
        "decision_high_ns": high["decision_ns"],
        "decision_low_ns": low["decision_ns"],
    }


def block_figures(logs):
    """Model figures from the block runs, in SI units."""
    steering = printed(logs["steering"], (
        "cint_pf", "cb_ff", "vsum_offset_mv", "injection_fc", "extra_charge_fc", "q_plus_fc",
        "polarity_term_fc", "vsum_step_mv", "ramp_offset_mv", "ramp_va_mv"), "steering")
    ota = printed(logs["ota"], ("gain_090_db", "output_low_v", "output_high_v", "leak_pa"), "ota")
    reset = printed(logs["reset_switch"], ("resistance_kohm",), "reset_switch")
    low = printed(logs["taps"], ("top_low_v",), "taps")["top_low_v"]
    high = tap_levels(logs["taps"])

    gain = 10 ** (ota["gain_090_db"] / 20)
    # The calibration ramp moves V_SUM by r I, less the gain error of the
    # VA step that the ramp makes: dx = r I - dy / A.
    ramp = 1e-6
    r_sum = (steering["ramp_offset_mv"] + steering["ramp_va_mv"] / gain) * 1e-3 / ramp
    qc = (steering["q_plus_fc"] - steering["extra_charge_fc"]) * 1e-15
    return {
        "cint": steering["cint_pf"] * 1e-12,
        "csum": harness.DETECTOR_FARADS,
        "gain": gain,
        "va_low": ota["output_low_v"],
        "va_high": ota["output_high_v"],
        "r_reset": reset["resistance_kohm"] * 1e3,
        "i_leak": ota["leak_pa"] * 1e-12,
        "vsum_centre": steering["vsum_offset_mv"] * 1e-3,
        "vsum_step": steering["vsum_step_mv"] * 1e-3,
        "r_sum": r_sum,
        "cinj": qc / (high[harness.NOMINAL_CODE] - low),
        "vql": low,
        "c_bottom": steering["cb_ff"] * 1e-15,
        "q_steer": steering["injection_fc"] * 1e-15,
        "fall_deficit": steering["polarity_term_fc"] * 1e-15 / qc,
        "vref": harness.LEVELS["VREF"],
        "vthp": harness.LEVELS["VTHP"],
        "vthn": harness.LEVELS["VTHN"],
        **comparator_figures(logs),
        "vtap": high,
    }


# Model runs
def write_figures(path, figures):
    lines = [f"{name} {value:.12e}" for name, value in figures.items() if name != "vtap"]
    lines += [f"vtap {code} {level:.12e}" for code, level in enumerate(figures["vtap"])]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, figures, windows):
    """Run the model over windows (gain, offset, current, settle, length) and
    return the two readings of each."""
    if not MODEL_BINARY.is_file():
        raise harness.SimulationError(f"no model binary at {MODEL_BINARY}; run make model")
    folder.mkdir(parents=True, exist_ok=True)
    write_figures(folder / "figures.txt", figures)
    (folder / "windows.txt").write_text("".join(
        f"{gain} {offset} {current:.9e} {settle * 1e9:.3f} {length * 1e9:.3f}\n"
        for gain, offset, current, settle, length in windows))
    result = subprocess.run([str(MODEL_BINARY.resolve()), "+figures=figures.txt", "+windows=windows.txt"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise harness.SimulationError(f"model in {folder} exited {result.returncode}")
    return measure.model_windows(result.stdout, len(windows))


def tester_quanta(readings):
    """Q+ and Q- from counts alone, as the tester sees them."""
    positive, negative = readings
    return (measure.counted_quantum(TRIM_CURRENT, *positive),
            measure.counted_quantum(-TRIM_CURRENT, *negative))


def tester_trim(folder, figures):
    """The written trim procedure: measure, set the offset code, then the
    gain code, and once more from the new codes."""
    levels = harness.LEVELS
    gain, offset = harness.NOMINAL_CODE, harness.NOMINAL_OFFSET
    for step in range(trim.TRIM_STEPS):
        windows = [(gain, offset, TRIM_CURRENT, SETTLE, TRIM_WINDOW),
                   (gain, offset, -TRIM_CURRENT, SETTLE, TRIM_WINDOW)]
        q_pos, q_neg = tester_quanta(run_model(folder / f"trim{step}", figures, windows))
        offset = measure.offset_code(offset, q_pos, q_neg)
        gain = measure.trim_code(gain, q_pos, q_neg, levels["VSL"], levels["VSH"], levels["VQL"])
    windows = [(gain, offset, TRIM_CURRENT, SETTLE, TRIM_WINDOW),
               (gain, offset, -TRIM_CURRENT, SETTLE, TRIM_WINDOW),
               (gain, offset, 0.0, SETTLE, TRIM_WINDOW)]
    readings = run_model(folder / "verify", figures, windows)
    q_pos, q_neg = tester_quanta(readings[:2])
    zero_counts = abs(readings[2][1]["count"] - readings[2][0]["count"])
    return gain, offset, q_pos, q_neg, zero_counts


def die_figures(figures, generator):
    """One die of the population: the spread figures drawn about the corner's."""
    die = dict(figures)
    for name, sigma in SPREADS.items():
        if name in ("cinj", "cint"):
            die[name] = figures[name] * (1 + sigma * generator.standard_normal())
        else:
            die[name] = figures[name] + sigma * generator.standard_normal()
    return die


def population(corner, figures):
    """Trimmed worse-polarity error over the model dies, and the rejects."""
    generator = np.random.default_rng(POPULATION_SEED)
    dies = [die_figures(figures, generator) for _ in range(POPULATION)]
    folder = corner.workdir / "population"

    def trim_die(index):
        return tester_trim(folder / f"die{index:03d}", dies[index])

    with ThreadPoolExecutor(max_workers=harness.SIMULATIONS_AT_ONCE) as pool:
        results = list(pool.map(trim_die, range(POPULATION)))
    errors, rejects = [], 0
    for gain, offset, q_pos, q_neg, zero_counts in results:
        error = measure.worse([measure.error_pct(q_pos), measure.error_pct(q_neg)])
        errors.append(error)
        if measure.trim_rejected(gain, offset, error, zero_counts):
            rejects += 1
    return np.array(errors), rejects


def linearity(corner, figures, gain, offset):
    """Counts plus residual a second against a fitted line with offset."""
    currents = [sign * current for current in LINEARITY_CURRENTS for sign in (1, -1)]
    windows = [(gain, offset, current, SETTLE,
                max(LINEARITY_LEAST_WINDOW, LINEARITY_COUNTS * measure.QUANTUM / abs(current)))
               for current in currents]
    readings = run_model(corner.workdir / "linearity", figures, windows)
    rates = [measure.count_rate(first, second, figures["cint"]) for first, second in readings]
    error_pct = measure.linearity_error_pct(currents, rates)
    with (corner.workdir / "linearity.csv").open("w") as handle:
        handle.write("current_a,rate_per_s,error_pct\n")
        for current, rate, error in zip(currents, rates, error_pct):
            handle.write(f"{current:.6e},{rate:.9e},{error:.6f}\n")
    return measure.worse(error_pct)


def agreement_pct(model_pos, model_neg, transistor_pos, transistor_neg):
    """Model charge per count against transistors, worse polarity, in percent."""
    charges = (model_pos, model_neg, transistor_pos, transistor_neg)
    if not all(np.isfinite(charge) and charge > 0 for charge in charges):
        raise measure.MeasureError(f"agreement: charges per count {charges} must be positive")
    return measure.worse([100.0 * (model_pos - transistor_pos) / transistor_pos,
                          100.0 * (model_neg - transistor_neg) / transistor_neg])


def gain_code_quanta(corner, figures, offset):
    """Model charge per count at every gain code, for the datasheet."""
    windows = []
    for code in range(measure.TRIM_CODES):
        windows += [(code, offset, TRIM_CURRENT, SETTLE, AGREEMENT_WINDOW),
                    (code, offset, -TRIM_CURRENT, SETTLE, AGREEMENT_WINDOW)]
    readings = run_model(corner.workdir / "gain_codes", figures, windows)
    with (corner.workdir / "gain_codes.csv").open("w") as handle:
        handle.write("code,q_pos_fc,q_neg_fc\n")
        for code in range(measure.TRIM_CODES):
            positive, negative = readings[2 * code], readings[2 * code + 1]
            q_pos = measure.quantum(TRIM_CURRENT, *positive, figures["cint"])
            q_neg = measure.quantum(-TRIM_CURRENT, *negative, figures["cint"])
            handle.write(f"{code},{q_pos * 1e15:.5f},{q_neg * 1e15:.5f}\n")


# Logic bench around the model at the corner's figures and trim
def read_logic_failures(text):
    """The logic bench's 'failures = N' line, after a clean $finish."""
    try:
        return logic.final_figure(text, "failures")
    except logic.LogicError as error:
        raise harness.SimulationError(f"logic bench: {error}") from None


def logic_failures(corner, gain, offset):
    """Run the logic bench with the corner's figures.txt and trim codes, and
    print its failures."""
    if not logic.BENCH.is_file():
        raise harness.SimulationError(f"no logic bench at {logic.BENCH}; run make logic-bench")
    figures = (corner.workdir / "figures.txt").resolve()
    result = subprocess.run([str(logic.BENCH.resolve()), f"+figures={figures}", f"+gain_code={gain}",
                             f"+offset_code={offset}"], capture_output=True, text=True)
    text = result.stdout + result.stderr
    (corner.workdir / "logic_bench.log").write_text(text)
    if result.returncode != 0:
        raise harness.SimulationError(f"logic bench exited {result.returncode}, see {corner.workdir}/logic_bench.log")
    failures = read_logic_failures(text)
    for line in text.splitlines():
        if line.startswith("failed:"):
            print(f"logic bench {line}")
    harness.print_figure("logic_failures", failures)


def main():
    corner = harness.Corner.from_environment()
    header = harness.header_text(corner)

    # Block runs at the corner
    with ThreadPoolExecutor(max_workers=harness.SIMULATIONS_AT_ONCE) as pool:
        futures = {name: pool.submit(run_block, corner, name, header) for name in BLOCK_DECKS}
        logs = {name: future.result() for name, future in futures.items()}
    figures = block_figures(logs)
    write_figures(corner.workdir / "figures.txt", figures)

    # Tester's trim on the model, then the transistors at the same codes
    with ThreadPoolExecutor(max_workers=1) as pool:
        gain, offset, q_pos, q_neg, zero_counts = tester_trim(corner.workdir / "trim", figures)
        transistors = pool.submit(trim.measure_quanta, corner, "agreement", gain, offset, header,
                                  readings=AGREEMENT_READINGS)
        full_scale = pool.submit(trim.measure_quanta, corner, "agreement_full_scale", gain, offset,
                                 header, current=FULL_SCALE, readings=AGREEMENT_READINGS)
        harness.print_figure("trim_code", gain)
        harness.print_figure("offset_code", offset)
        harness.print_figure("trimmed_error_pct",
                             measure.worse([measure.error_pct(q_pos), measure.error_pct(q_neg)]))
        harness.print_figure("zero_counts", zero_counts)

        harness.print_figure("linearity_pct", abs(linearity(corner, figures, gain, offset)))
        gain_code_quanta(corner, figures, offset)
        errors, rejects = population(corner, figures)
        harness.print_figure("population_sigma_pct", float(np.std(errors)))
        harness.print_figure("population_worst_pct", measure.worse(errors))
        harness.print_figure("population_rejects", rejects)

        windows = [(gain, offset, current, SETTLE, AGREEMENT_WINDOW)
                   for current in (TRIM_CURRENT, -TRIM_CURRENT, FULL_SCALE, -FULL_SCALE)]
        readings = run_model(corner.workdir / "agreement_model", figures, windows)
        model = [measure.quantum(current, *reading, figures["cint"])
                 for (_, _, current, _, _), reading in zip(windows, readings)]
        runs = (transistors.result(), full_scale.result())

    parts = []
    for (model_pos, model_neg), run, prefix in zip((model[:2], model[2:]), runs, ("", "full_scale_")):
        harness.print_figure(f"{prefix}q_pos_fc", model_pos * 1e15, 6)
        harness.print_figure(f"{prefix}q_neg_fc", model_neg * 1e15, 6)
        harness.print_figure(f"transistor_{prefix}q_pos_fc", run.q_pos * 1e15, 6)
        harness.print_figure(f"transistor_{prefix}q_neg_fc", run.q_neg * 1e15, 6)
        parts.append(agreement_pct(model_pos, model_neg, run.q_pos, run.q_neg))
    harness.print_figure("agreement_trim_pct", parts[0])
    harness.print_figure("agreement_full_scale_pct", parts[1])
    harness.print_figure("agreement_pct", measure.worse(parts))

    logic_failures(corner, gain, offset)


if __name__ == "__main__":
    harness.bench_main("model", main)
