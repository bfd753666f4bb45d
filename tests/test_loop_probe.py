#------------------------------------------------------------------------------
# test_loop_probe.py
# Known loops through the phase-margin probe of loop_gain.sp
#------------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "loop_gain.sp"


def probe_section():
    text = BENCH.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, flags=re.S | re.M)
    assert match, "loop_gain.sp has no control section"
    return match.group(0)


def two_pole_deck(cout, rfb, cfb):
    """Transconductor into Rout || Cout, fed back through an RC low-pass.

    The probe sits between the amplifier output va and vfb. The return ratio
    is gm Z H, with Z the output node's impedance including the RC load and H
    the low-pass ratio.
    """
    return f"""known loop
.param probe=0
Gamp va 0 in 0 1m
Rout va 0 1Meg
Cout va 0 {cout}
Vprobe vfb va dc 0 ac {{1-probe}}
Iprobe 0 va dc 0 ac {{probe}}
Rfb vfb in {rfb}
Cfb in 0 {cfb}
{probe_section()}.end
"""


def return_ratio(frequency, cout, rfb, cfb, gm=1e-3, rout=1e6):
    s = 2j * math.pi * frequency
    feedback = rfb + 1 / (s * cfb)
    output = 1 / (1 / rout + s * cout + 1 / feedback)
    return gm * output * (1 / (s * cfb)) / feedback


def expected_margin(cout, rfb, cfb, rout=1e6):
    ratio = lambda frequency: return_ratio(frequency, cout, rfb, cfb, rout=rout)
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(ratio(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(math.atan2(ratio(low).imag, ratio(low).real))


def level_deck(shift, rout):
    """The loop of two_pole_deck around a 0.9 V reference, its output level
    moved by a DC source in series with the feedback resistor."""
    return f"""known loop at an output level
.param probe=0
Vreference reference 0 0.9
Gamp va 0 in reference 1m
Rout va 0 {rout}
Cout va 0 1p
Vprobe vfb va dc 0 ac {{1-probe}}
Iprobe 0 va dc 0 ac {{probe}}
Vlevel vfb shift dc {shift}
Rfb shift in 1k
Cfb in 0 1p
{probe_section()}.end
"""


def run(tmp_path, deck, figure="pm_deg"):
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path)
    found = re.search(rf"^{figure}\s*=\s*(\S+)", result.stdout, flags=re.M)
    return found and float(found.group(1))


@pytest.mark.parametrize("cout, rfb, cfb", [("1p", "1k", "1p"), ("1p", "1k", "0.2p"), ("2p", "1k", "1p")])
def test_margin_of_known_loop(tmp_path, cout, rfb, cfb):
    scale = {"p": 1e-12, "k": 1e3}
    value = lambda text: float(text[:-1]) * scale[text[-1]]
    expected = expected_margin(value(cout), value(rfb), value(cfb))
    assert run(tmp_path, two_pole_deck(cout, rfb, cfb)) == pytest.approx(expected, abs=1.0)


def test_margin_moves_with_second_pole(tmp_path):
    # A five times faster feedback pole must raise the margin, not lower it.
    slow = run(tmp_path, two_pole_deck("1p", "1k", "1p"))
    fast = run(tmp_path, two_pole_deck("1p", "1k", "0.2p"))
    assert fast > slow + 4


def test_loop_without_crossover_gives_no_margin(tmp_path):
    # A loop gain under 0 dB everywhere has no crossover; the probe must not report one.
    deck = two_pole_deck("1p", "1k", "1p").replace("Gamp va 0 in 0 1m", "Gamp va 0 in 0 1n")
    assert run(tmp_path, deck) is None


@pytest.mark.parametrize("shift, rout", [(0.19, 1e6), (-0.20, 1e6), (0.19, 2e5), (-0.20, 2e5)])
def test_level_source_moves_output_only(tmp_path, shift, rout):
    # The level source sets the output's DC point and is a short at AC, so the
    # margin is that of the loop without it, at 60 dB and at 46 dB of gain.
    gain = 1e-3 * rout
    level = gain * (0.9 + shift) / (1 + gain)
    assert run(tmp_path, level_deck(shift, rout), "va_level_v") == pytest.approx(level, abs=1e-4)
    expected = expected_margin(1e-12, 1e3, 1e-12, rout)
    assert run(tmp_path, level_deck(shift, rout)) == pytest.approx(expected, abs=1.0)
