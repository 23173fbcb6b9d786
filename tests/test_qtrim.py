import math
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


def test_vtunes_accept_a_scan_cut_short_with_full_scale():
    values = {code: 0.7 for code in range(25)}
    values[31] = 0.71
    assert qtrim.vtunes(scan_log(values)) == pytest.approx(values)


@pytest.mark.parametrize("codes", [[0, 1, 3], [1, 2, 3], [31], [0, 1, 32]])
def test_vtunes_refuse_a_gap(codes):
    with pytest.raises(MeasureError):
        qtrim.vtunes(scan_log({code: 0.7 for code in codes}))


def test_vtunes_refuse_a_missing_bracket():
    text = scan_log({0: 0.7, 1: 0.7}) + "no bracket for code 2\n"
    with pytest.raises(MeasureError, match="code 2"):
        qtrim.vtunes(text)


def test_vtunes_refuse_a_repeated_code():
    text = scan_log({0: 0.7, 1: 0.7}) + "vtune code 1: 0.8\n"
    with pytest.raises(MeasureError):
        qtrim.vtunes(text)


def test_code_lines_set_each_bit():
    lines = qtrim.code_lines(0b10110)
    assert lines == [f"alter vq{bit} dc = {value} * $vmax" for bit, value in enumerate([0, 1, 1, 0, 1])]


def test_scan_deck_has_every_code_and_no_nested_include():
    deck = qtrim.scan_deck(qtrim.QTRIM, Path("/h.spice"), Path("/n.spice"))
    assert all(f"wrdata z_code{code}.dat" in deck for code in qtrim.CODES)
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == [".include /h.spice", ".include /n.spice"]
    assert "itest xdut.tankn xdut.tankp" in deck


def test_environment_must_be_set(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        qtrim.environment()


# vtune search on a junction-tuned tank

def junction(cjo, volts):
    return cjo / math.sqrt(1 + volts / 0.7)


def vtune_for_6ghz(c_fixed, cjo, bit4):
    """vtune that puts the tank of tests/cases/tuned_tank.inc at 6 GHz, by bisection."""
    needed = 1 / ((2 * math.pi * 6e9) ** 2 * 1e-9)
    low, high = 0.0, 1.2
    for _ in range(60):
        middle = (low + high) / 2
        total = c_fixed + junction(cjo, middle) + junction(0.1e-12, 1.2 * bit4)
        low, high = (middle, high) if total > needed else (low, middle)
    return (low + high) / 2


def search(tmp_path, c_fixed, cjo):
    frame = tmp_path / "tuned_tank.inc"
    text = (Path(__file__).parent / "cases" / "tuned_tank.inc").read_text()
    frame.write_text(text.replace("C_FIXED", str(c_fixed)).replace("CJO_TUNE", str(cjo)))
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    bench = qtrim.Bench("tuned tank", [str(frame)], [], ("a", "b"), "tank")
    deck = tmp_path / "scan.sp"
    deck.write_text(qtrim.scan_deck(bench, header, netlist))
    return qtrim.vtunes(qtrim.ngspice(deck, tmp_path / "scan.log"))


def test_search_follows_the_tank_across_codes(tmp_path):
    found = search(tmp_path, 0.25e-12, 0.5e-12)
    assert sorted(found) == list(qtrim.CODES)
    # code 16 moves the answer by about 0.27 V, far outside the first bracket
    for code in (0, 15, 16, 31):
        expected = vtune_for_6ghz(0.25e-12, 0.5e-12, code >> 4)
        assert found[code] == pytest.approx(expected, abs=qtrim.RESOLUTION)
    assert found[15] - found[16] > 0.2


def test_search_fails_when_6ghz_is_out_of_reach(tmp_path):
    with pytest.raises(MeasureError, match="code 0"):
        search(tmp_path, 0.6e-12, 0.5e-12)


# RF-mode varactor

VARACTOR = """* varactor
.subckt varactor tankp tankn vtune vss
xm_varp vtune tankp vtune vss sg13_lv_nmos w=256u l=0.25u ng=128
xm_varn vtune tankn vtune vss sg13_lv_nmos w=96u l=0.18u ng=32 m=2
.ends varactor
.subckt bank tankp tankn bandsel vdd vss
xm_bank swp bandsel swn vss sg13_lv_nmos w=480u l=0.13u ng=120
.ends bank
"""


def test_rf_varactor_goes_finger_by_finger():
    lines = qtrim.rf_varactor(VARACTOR).splitlines()
    assert lines[2] == "xm_varp vtune tankp vtune vss sg13_lv_nmos l=0.25u w=2u ng=1 m=128 rfmode=1"
    assert lines[3] == "xm_varn vtune tankn vtune vss sg13_lv_nmos l=0.18u w=3u ng=1 m=64 rfmode=1"
    # devices outside the varactor stay as they were
    assert lines[6] == "xm_bank swp bandsel swn vss sg13_lv_nmos w=480u l=0.13u ng=120"


@pytest.mark.parametrize("text", [
    VARACTOR.replace(".subckt varactor", ".subckt tuner"),
    VARACTOR.replace("ng=128", "ng=128 rfmode=1"),
    ".subckt varactor tankp tankn vtune vss\nc1 tankp vss 1p\n.ends varactor\n",
    ".subckt varactor tankp tankn vtune vss\nxm_varp vtune tankp vtune vss sg13_lv_nmos w=256u l=0.25u ng=128\n",
])
def test_rf_varactor_refuses_what_it_cannot_rewrite(text):
    with pytest.raises(MeasureError):
        qtrim.rf_varactor(text)


def test_varactor_mode_must_be_known(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(VARACTOR)
    monkeypatch.setenv(qtrim.VARACTOR_MODE, "RF")
    with pytest.raises(MeasureError):
        qtrim.varactor_netlist(netlist, tmp_path)
    monkeypatch.setenv(qtrim.VARACTOR_MODE, "rf")
    assert "rfmode=1" in qtrim.varactor_netlist(netlist, tmp_path).read_text()
    monkeypatch.delenv(qtrim.VARACTOR_MODE)
    assert qtrim.varactor_netlist(netlist, tmp_path) == netlist


@pytest.mark.parametrize("text, value", [("256u", 256e-6), ("0.25u", 0.25e-6), ("128", 128.0),
                                         ("1.5meg", 1.5e6), ("2e-6", 2e-6)])
def test_spice_number(text, value):
    assert qtrim.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_garbage():
    with pytest.raises(MeasureError):
        qtrim.spice_number("u2")


def test_core_deck_probes_the_core_rails_and_brings_no_cell_of_its_own():
    from meas import coretrim

    deck = qtrim.scan_deck(coretrim.CORETRIM, Path("/h.spice"), Path("/n.spice"))
    assert "itest tankn tankp dc 0 ac 1" in deck
    assert "wrdata z_code0.dat v(tankp,tankn)" in deck
    assert "xdut." not in deck
    assert not [line for line in deck.splitlines() if line.lower().startswith(".include spice")]
    for pin in ["vtune_set", "vsupply", "idbias"] + [f"vq{bit}" for bit in range(5)]:
        assert any(line.startswith(pin + " ") for line in deck.splitlines())


EXTRACTED = """* core, extracted by the project
.subckt core vdd vss tankp tankn vtune bandsel dq0 dq1 dq2 dq3 dq4 dbias
X0 vtune tankp vtune vss sg13_lv_nmos w=2u l=0.18u pre_layout=0 ad=5.8e-13 pd=5.8e-06 as=5.8e-13 ps=5.8e-06 m=208
X1 tail tankp tankn vss sg13_lv_nmos w=2u l=0.13u pre_layout=0 ad=4.1e-13 pd=2.6e-06 as=3.8e-13 ps=2.4e-06 m=36
X2 vtune tankn vtune vss sg13_lv_nmos w=2u l=0.18u pre_layout=0 ad=1.9e-13 pd=1.2e-06 as=1.9e-13 ps=1.2e-06 m=208
Cw0 tankp vtune 2.1e-14
.ends core
"""


def test_rf_varactor_on_the_extracted_core_takes_the_vtune_devices():
    lines = qtrim.rf_varactor(EXTRACTED).splitlines()
    assert lines[2].endswith("w=2u ng=1 m=208 rfmode=1")
    assert lines[2].startswith("X0 vtune tankp vtune vss sg13_lv_nmos l=0.18u pre_layout=0")
    assert lines[4].endswith("w=2u ng=1 m=208 rfmode=1")
    # the pair and the wiring stay as they were
    assert lines[3] == EXTRACTED.splitlines()[3]
    assert lines[5] == "Cw0 tankp vtune 2.1e-14"


def test_rf_varactor_on_a_core_without_varactor_devices_fails():
    text = "\n".join(line for line in EXTRACTED.splitlines() if "vtune tank" not in line)
    with pytest.raises(MeasureError, match="no varactor"):
        qtrim.rf_varactor(text)


INDUCTOR = """* tankind
.subckt tankind tankp tankn ctap
l_p tankp mid_p 0.5n
l_n tankn mid_n 0.5n
r_p mid_p ctap 1.885
r_n mid_n ctap 1.885
c_p tankp 0 15f
.ends tankind
"""


def test_metal_inductor_gives_both_resistors_the_coefficient():
    lines = qtrim.metal_inductor(INDUCTOR).splitlines()
    assert "r_p mid_p ctap 1.885 tc1=0.0039" in lines
    assert "r_n mid_n ctap 1.885 tc1=0.0039" in lines
    assert "l_p tankp mid_p 0.5n" in lines


@pytest.mark.parametrize("text", [INDUCTOR.replace("r_n mid_n ctap 1.885\n", ""),
                                  INDUCTOR.replace("r_p mid_p ctap 1.885", "r_p mid_p ctap 1.885 tc1=0.001"),
                                  INDUCTOR.replace("tankind", "other")])
def test_metal_inductor_refuses_an_unexpected_model(text):
    with pytest.raises(MeasureError):
        qtrim.metal_inductor(text)


def test_metal_coefficient_in_ngspice(tmp_path):
    """1.23 times the resistance at 85 C and 0.74 times at -40 C, as the margin case needs."""
    (tmp_path / "tankind.sp").write_text(qtrim.metal_inductor(INDUCTOR))
    deck = tmp_path / "metal.sp"
    deck.write_text(f"""metal coefficient
.include {tmp_path / 'tankind.sp'}
xind a 0 c tankind
vc c 0 0
ia 0 a dc 1
.control
foreach temp -40 27 85
  option temp = $temp
  op
  print v(a)
end
.endc
.end
""")
    import subprocess
    text = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("v(a)")]
    assert values == pytest.approx([1.885 * 0.7387, 1.885, 1.885 * 1.2262], rel=2e-3)


def test_inductor_header_copy(tmp_path, monkeypatch):
    (tmp_path / "tankind.sp").write_text(INDUCTOR)
    header = tmp_path / "header.spice"
    header.write_text(f'* tt\n.temp 85\n.include "{tmp_path / "tankind.sp"}"\n')
    monkeypatch.setenv(qtrim.INDUCTOR_MODE, "metal")
    copy = qtrim.inductor_header(header, tmp_path)
    assert copy != header
    assert f".include {tmp_path / 'tankind_metal.sp'}" in copy.read_text()
    assert "tc1=0.0039" in (tmp_path / "tankind_metal.sp").read_text()
    monkeypatch.setenv(qtrim.INDUCTOR_MODE, "copper")
    with pytest.raises(MeasureError):
        qtrim.inductor_header(header, tmp_path)
    monkeypatch.delenv(qtrim.INDUCTOR_MODE)
    assert qtrim.inductor_header(header, tmp_path) == header
