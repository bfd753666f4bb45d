#------------------------------------------------------------------------------
# test_harness.py
# Record reading and header handling of the bench runner
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

import harness

CASES = Path(__file__).parent / "cases"


def corner_with(header):
    return harness.Corner("tt", 1.8, 27, CASES / header, CASES / "none", CASES, CASES)


def test_read_record_good():
    record = harness.read_record(CASES / "record_good.txt")
    assert list(record) == ["time", "va", "clk"]
    assert record["va"][1] == pytest.approx(0.8)


def test_read_record_keeps_later_of_equal_times():
    record = harness.read_record(CASES / "record_repeated_time.txt")
    assert list(record["time"]) == [0.0, 1e-9, 2e-9]
    assert record["va"][1] == pytest.approx(0.79)


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_short_row.txt", "record_missing.txt",
                                  "record_time_back.txt"])
def test_read_record_bad(name):
    with pytest.raises(harness.SimulationError):
        harness.read_record(CASES / name)


def test_header_override():
    text = harness.header_text(corner_with("header_tt.spice"), temp=27, vdd=1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".temp 85" not in text and "vdd=1.98" not in text
    assert ".option seed=1" in text


def test_header_untouched_without_override():
    text = harness.header_text(corner_with("header_tt.spice"))
    assert ".temp 85" in text and "vdd=1.98" in text


def test_header_drops_drift_lists_only():
    text = harness.header_text(corner_with("header_drift.spice"), temp=85, vdd=1.62)
    assert "drift_temps" not in text.split("\n", 1)[1] and ".param drift_vdds" not in text
    assert ".param cdet=10p" in text and ".temp 85\n" in text and ".param vdd=1.62\n" in text


def test_mismatch_sample_from_header():
    assert harness.is_mismatch_sample(corner_with("header_sample.spice"))
    assert not harness.is_mismatch_sample(corner_with("header_nominal.spice"))
    with pytest.raises(harness.SimulationError):
        harness.is_mismatch_sample(corner_with("header_tt.spice"))


def test_header_without_temperature_fails():
    with pytest.raises(harness.SimulationError):
        harness.header_text(corner_with("header_no_temp.spice"), temp=27)


def test_corner_needs_signoff_variables(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(harness.SimulationError):
        harness.Corner.from_environment()


# Runs of small decks
RC_DECK = """rc
V1 a 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 0.1n {stop}
wrdata record.txt b
quit
.endc
.end
"""


def corner_in(folder):
    return harness.Corner("tt", 1.8, 27, CASES / "header_tt.spice", CASES / "none", folder, folder)


def test_run_reads_a_whole_record(tmp_path):
    record = harness.run(corner_in(tmp_path), "rc", RC_DECK.format(stop="20n"), 20e-9)
    assert record["time"][-1] == pytest.approx(20e-9)
    assert max(record["b"]) == pytest.approx(1.0, abs=0.01)


def test_run_fails_on_a_short_record(tmp_path):
    with pytest.raises(harness.SimulationError):
        harness.run(corner_in(tmp_path), "rc", RC_DECK.format(stop="10n"), 20e-9)


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(harness.SimulationError):
        harness.run(corner_in(tmp_path), "rc", RC_DECK.format(stop="20n").replace("R1 a b 1k", "R1 a b"), 20e-9)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 2.55e-07",
                                  "tran simulation(s) aborted", "Error: no such vector x"])
def test_failure_words(line):
    assert harness.FAILURE_WORDS.search(line)


# Bench controls follow the run's supply
def test_controls_swing_to_the_supply_parameter():
    stimulus = harness.Stimulus(tstop=1e-6, reset=[(50e-9, 0)], latches=[0.5e-6])
    reset = stimulus.digital(stimulus.reset, start=1)
    assert reset == "pwl(0 {vdd} 5e-08 {vdd} 5.02e-08 0)"
    latch = stimulus.digital(stimulus.latch_changes(10e-9))
    assert latch.startswith("pwl(0 0 5e-07 0 5.002e-07 {vdd}")
    assert "1.8" not in latch


def test_offset_pins_step_with_the_code():
    stimulus = harness.Stimulus(tstop=1e-6, offsets=[(0.5e-6, 24)])
    # 16 to 24: bit 3 rises, bit 4 stays high, the others stay low
    assert stimulus.offset_bit(16, 3) == "pwl(0 0 5e-07 0 5.002e-07 {vdd})"
    assert stimulus.offset_bit(16, 4) == "{vdd}"
    assert stimulus.offset_bit(16, 0) == "0"
    # 24 to 16 the other way
    stimulus = harness.Stimulus(tstop=1e-6, offsets=[(0.5e-6, 16)])
    assert stimulus.offset_bit(24, 3) == "pwl(0 {vdd} 5e-07 {vdd} 5.002e-07 0)"


# Levels file
LEVELS_TEXT = """* levels
.param level_vref = 0.90
.param level_vthp = 0.99
.param level_vthn = 0.81
.param level_vql  = 0.30
.param level_vsl  = 0.985
.param level_vsh  = 1.241
.param level_ohms = 50
Vvref vref_source 0 {level_vref}
"""


def test_levels_read_as_numbers():
    values = harness.read_levels(LEVELS_TEXT)
    assert values["level_vsl"] == pytest.approx(0.985)
    assert values["level_vsh"] == pytest.approx(1.241)
    assert values["level_ohms"] == 50


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".param level_vql  = 0.30\n", ""),
    lambda text: text.replace("0.30", "300m"),
    lambda text: text + ".param level_vref = 0.95\n",
])
def test_levels_missing_garbled_or_repeated_fail(change):
    with pytest.raises(harness.SimulationError):
        harness.read_levels(change(LEVELS_TEXT))


def test_project_levels_and_deck_include():
    assert harness.LEVELS["VQL"] == pytest.approx(0.30)
    assert harness.LEVELS["VSH"] > harness.LEVELS["VSL"] > harness.LEVELS["VREF"]
    corner = harness.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."), Path("."))
    deck = harness.channel_deck(corner, harness.Stimulus(tstop=1e-6), 29, ["va"], "* header")
    assert f".include {harness.LEVELS_FILE}" in deck
    assert "Vvref" not in deck


def test_deck_runs_to_the_whole_stop_time():
    # A stop time of 1.239125 us at a 125 MHz clock once lost its last digit.
    corner = harness.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."), Path("."),
                            fclk=125e6)
    stimulus = harness.Stimulus(tstop=1.239125e-6, latches=[1.149125e-6])
    deck = harness.channel_deck(corner, stimulus, 29, ["va"], "* header")
    (line,) = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert float(line.split()[2]) >= stimulus.tstop
    assert "1.149125e-06" in deck


# Channel ports
def spice_statement(text, first):
    """One SPICE statement, its continuation lines joined, as a word list."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    words = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_deck_meets_every_channel_port_in_order():
    corner = harness.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."), Path("."))
    deck = harness.channel_deck(corner, harness.Stimulus(tstop=1e-6), 29, ["va"], "* header")
    instance = spice_statement(deck, "Xchannel")[1:-1]
    channel = (Path(harness.__file__).resolve().parents[1] / "circuits" / harness.CHANNEL_CELLS).read_text()
    ports = spice_statement(channel, ".subckt channel")[2:]
    assert len(instance) == len(ports)
    assert [node.lower() for node in instance[-27:-24]] == ["latch", "latched", "ovr"]
    assert [port.lower() for port in ports[-27:-24]] == ["latch", "latched", "ovr"]
    assert instance[-24:] == harness.COUNT_NODES


def test_readings_need_the_flag_in_the_record():
    time = [0.0, 1e-9, 2e-9]
    record = {"time": time, "latched": time, "clk": time, "va": time}
    record.update({node: time for node in harness.COUNT_NODES})
    with pytest.raises(harness.MeasureError):
        harness.readings(record, 0.9)
