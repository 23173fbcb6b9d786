from pathlib import Path

import pytest

from meas import qtrim
from meas.data import MeasureError


def scan_log(values):
    return "\n".join(f"vtune code {code}: {value}" for code, value in values.items()) + "\n"


def test_vtunes_read_every_code():
    values = {code: 0.7 + code * 1e-3 for code in qtrim.CODES}
    assert qtrim.vtunes(scan_log(values)) == pytest.approx(values)


def test_vtunes_refuse_a_line_split_by_a_note():
    values = {code: 0.7 for code in qtrim.CODES}
    text = scan_log(values).replace("vtune code 27: 0.7", "vtune code 27: 0.7Note: Starting dynamic gmin stepping")
    with pytest.raises(MeasureError):
        qtrim.vtunes(text)


def test_code_lines_set_each_bit():
    lines = qtrim.code_lines(0b10110)
    assert lines == [f"alter vq{bit} dc = {value} * $vmax" for bit, value in enumerate([0, 1, 1, 0, 1])]


def test_scan_deck_has_every_code_and_no_nested_include():
    deck = qtrim.scan_deck(Path("/h.spice"), Path("/n.spice"))
    assert all(f"wrdata z_code{code}.dat" in deck for code in qtrim.CODES)
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == [".include /h.spice", ".include /n.spice"]
    assert "itest xdut.tankn xdut.tankp" in deck


def test_environment_must_be_set(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        qtrim.environment()
