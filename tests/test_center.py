"""The bench include that brings the gain's peak to 6 GHz with vtune, on a junction-tuned
tank in ngspice."""

import re
import subprocess
from pathlib import Path

import pytest

import math

from meas import center
from signals import junction

ROOT = Path(__file__).resolve().parent.parent
FOUND = r"^vtune for 6 GHz: ([-+0-9.eE]+) V$"
FAILED = "Error: no vtune puts the gain's peak within 1 MHz of 6 GHz"


def run(tmp_path, c_fixed, cjo, start=0.5, falling=False, search=True):
    """The include on the test tank, then a fine sweep at the vtune it leaves; without
    `search` only the sweep at `start`."""
    tank = (ROOT / "tests" / "cases" / "center_tank.inc").read_text()
    tank = tank.replace("C_FIXED", f"{c_fixed:g}").replace("CJO_TUNE", f"{cjo:g}")
    tank = tank.replace("vtune_set vtune 0 0.5", f"vtune_set vtune 0 {start:g}")
    if falling:
        # the reverse bias falls as vtune rises, so the center falls too
        tank = tank.replace("ebias bias 0 vtune 0 1", "ebias bias 0 vdd vtune 1")
    deck = tmp_path / "center.sp"
    deck.write_text("\n".join([
        "center search on a test tank", tank,
        (ROOT / "benches" / "lib" / "center6g.inc").read_text() if search else "",
        ".control",
        "ac lin 2001 5.99g 6.01g",
        "let gain = mag(v(outp) - v(outn))",
        "meas ac fpeak max_at gain",
        'echo "check peak: $&fpeak Hz"',
        ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    return result.stdout + result.stderr


def vtune_for_6ghz(c_fixed, cjo):
    """vtune that puts the test tank's 1 nH at 6 GHz, by bisection."""
    needed = 1 / ((2 * math.pi * 6e9) ** 2 * 1e-9)
    low, high = 0.0, 1.2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if c_fixed + junction(cjo, middle) > needed else (low, middle)
    return (low + high) / 2


def found(text):
    values = re.findall(FOUND, text, re.MULTILINE)
    assert len(values) == 1, text
    return float(values[0])


def peak(text):
    values = re.findall(r"^check peak: ([-+0-9.eE]+) Hz$", text, re.MULTILINE)
    assert len(values) == 1, text
    return float(values[0])


# with 0.25 pF fixed and a 0.5 pF junction, 6 GHz needs about 0.15 V; 1 mV is about 1.1 MHz
@pytest.mark.parametrize("start", [0.0, 0.5, 1.2])
def test_the_peak_lands_within_1_mhz_of_6_ghz_from_any_start(tmp_path, start):
    text = run(tmp_path, 0.25e-12, 0.5e-12, start)
    assert FAILED not in text
    assert found(text) == pytest.approx(vtune_for_6ghz(0.25e-12, 0.5e-12), abs=1e-3)
    assert peak(text) == pytest.approx(6e9, abs=1.05e6)


def test_the_first_probe_reads_the_peak_off_6_ghz(tmp_path):
    # started 2 mV above the answer, the peak sits about 2 MHz high; the fine sweep of a
    # second run held at that vtune gives the true offset
    start = vtune_for_6ghz(0.25e-12, 0.5e-12) + 2e-3
    probes = re.findall(r"^center probe: vtune ([-+0-9.eE]+) V, peak ([-+0-9.eE]+) Hz from 6 GHz$",
                        run(tmp_path, 0.25e-12, 0.5e-12, start), re.MULTILINE)
    assert float(probes[0][0]) == pytest.approx(start, abs=1e-6)
    held = run(tmp_path, 0.25e-12, 0.5e-12, start, search=False)
    offset = peak(held) - 6e9
    assert 1.5e6 < offset < 3e6
    assert float(probes[0][1]) == pytest.approx(offset, abs=0.03e6)


def test_a_center_out_of_reach_is_an_error_line(tmp_path):
    # 0.8 pF fixed already puts the tank below 6 GHz with the junction at full reverse bias
    text = run(tmp_path, 0.8e-12, 0.5e-12)
    assert FAILED in text
    assert not re.search(FOUND, text, re.MULTILINE)


def test_a_center_that_falls_with_vtune_is_an_error_line(tmp_path):
    # the search steps vtune up from 1.0 V while the center moves away below 6 GHz
    text = run(tmp_path, 0.25e-12, 0.5e-12, start=1.0, falling=True)
    assert FAILED in text
    assert not re.search(FOUND, text, re.MULTILINE)


def test_the_committed_include_is_the_generated_one():
    assert (ROOT / "benches" / "lib" / "center6g.inc").read_text() == center.text()
