#------------------------------------------------------------------------------
# test_trim_record.py
# Trim record: its writer, reader and check
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

import trim
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import trim_record  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Corner:
    def __init__(self, name, fclk=100e6, header="header_nominal.spice"):
        self.name = name
        self.fclk = fclk
        self.header = CASES / header


def test_writer_keeps_both_codes_of_each_corner():
    codes = trim_record.codes_by_corner([(CASES / "trim_values_good.csv").read_text()])
    assert codes == {"tt": (30, 15), "ss_cold": (6, 16)}
    text = trim_record.record_text(codes)
    assert trim.read_record(text) == codes


def test_writer_takes_corners_from_several_runs():
    good = (CASES / "trim_values_good.csv").read_text()
    other = "row,where,value,unit,netlist\ntrim_record_offset,ff_hot,16,code,x\ntrim_record_code,ff_hot,60,code,x\n"
    assert trim_record.codes_by_corner([good, other])["ff_hot"] == (60, 16)


@pytest.mark.parametrize("case", ["trim_values_no_offset.csv", "trim_values_garbled.csv"])
def test_writer_refuses_a_missing_or_garbled_code(case):
    with pytest.raises(trim_record.RecordError):
        trim_record.codes_by_corner([(CASES / case).read_text()])


def test_writer_refuses_a_code_given_twice_and_no_code():
    good = (CASES / "trim_values_good.csv").read_text()
    with pytest.raises(trim_record.RecordError):
        trim_record.codes_by_corner([good, good])
    with pytest.raises(trim_record.RecordError):
        trim_record.codes_by_corner(["row,where,value,unit,netlist\n"])


def test_reader_known_answer():
    text = "# comment\n\ntt 30 15\nss_cold 6 16\n"
    assert trim.recorded_codes(Corner("ss_cold"), text) == (6, 16)
    assert trim.recorded_codes(Corner("tt"), text) == (30, 15)


@pytest.mark.parametrize("text", [
    "tt 30\n",
    "tt 30 15 2\n",
    "tt thirty 15\n",
    "tt 30 15\ntt 31 15\n",
    "tt 64 15\n",
    "tt 30 32\n",
    "# only a comment\n",
    "",
])
def test_reader_refuses_a_garbled_record(text):
    with pytest.raises(MeasureError):
        trim.read_record(text)


def test_record_serves_only_its_clock_and_its_corners():
    with pytest.raises(MeasureError):
        trim.recorded_codes(Corner("tt", fclk=125e6), "tt 30 15\n")
    with pytest.raises(MeasureError):
        trim.recorded_codes(Corner("ff_hot"), "tt 30 15\n")
    with pytest.raises(MeasureError):
        trim.recorded_codes(Corner("tt", header="header_sample.spice"), "tt 30 15\n")


def test_committed_record_names_every_signoff_corner():
    codes = trim.read_record(trim.RECORD.read_text())
    assert set(codes) == {"tt", "ss_cold", "ff_hot"}


def test_codes_off_counts_both_codes_in_either_order():
    assert trim.record_codes_off((30, 15), (30, 15)) == 0
    assert trim.record_codes_off((30, 15), (31, 13)) == 3
    assert trim.record_codes_off((31, 13), (30, 15)) == 3
    assert trim.record_codes_off((30, 15), (28, 16)) == 3


def test_committed_record_is_in_the_writer_form():
    text = trim.RECORD.read_text()
    assert trim_record.record_text(trim.read_record(text)) == text
