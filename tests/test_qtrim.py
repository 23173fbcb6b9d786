import re
from pathlib import Path

import pytest

from meas import qtrim, trim
from meas.data import MeasureError
from signals import vtune_for_6ghz


def scan_log(values):
    return "\n".join(f"vtune code {code}: {value}" for code, value in values.items()) + "\n"


def test_vtunes_keep_the_order_read():
    values = {0: 0.70, 31: 0.72, 15: 0.71, 23: 0.715}
    found = qtrim.vtunes(scan_log(values))
    assert list(found) == [0, 31, 15, 23]
    assert found == pytest.approx(values)


def test_vtunes_refuse_a_line_split_by_a_note():
    text = scan_log({0: 0.7, 27: 0.7}).replace("vtune code 27: 0.7", "vtune code 27: 0.7Note: Starting dynamic gmin stepping")
    with pytest.raises(MeasureError):
        qtrim.vtunes(text)


@pytest.mark.parametrize("text", ["", "vtune code 32: 0.7\n", scan_log({0: 0.7, 1: 0.7}) + "vtune code 1: 0.8\n"])
def test_vtunes_refuse_an_empty_log_a_code_outside_the_dac_and_a_repeat(text):
    with pytest.raises(MeasureError):
        qtrim.vtunes(text)


def test_vtunes_refuse_a_code_that_missed_6ghz():
    text = scan_log({0: 0.7, 1: 0.7}) + "no vtune puts code 2 at 6 GHz\n"
    with pytest.raises(MeasureError, match="code 2"):
        qtrim.vtunes(text)


def test_code_lines_set_each_bit():
    lines = qtrim.code_lines(0b10110)
    assert lines == [f"alter vq{bit} dc = {value} * $vmax" for bit, value in enumerate([0, 1, 1, 0, 1])]


def test_scan_deck_probes_the_tank_and_brings_no_include_of_its_own():
    deck = qtrim.scan_deck(qtrim.QTRIM, Path("/h.spice"), Path("/n.spice"))
    assert "wrdata z_code{$codename}.dat v(xdut.tankp,xdut.tankn)" in deck
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == [".include /h.spice", ".include /n.spice"]
    assert "itest xdut.tankn xdut.tankp" in deck


def test_environment_must_be_set(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        qtrim.environment()


# the threshold scan's checks, on tables of codes read

def entry(code, g_ms, q=None):
    re_z = 2e3 / g_ms
    return {"code": code, "vtune": 0.7, "q": q if q is not None else 2.0 * 31.6 / max(abs(g_ms), 1e-3),
            "re_z": re_z, "f0": 6e9}


def table(conductances):
    return [entry(code, g_ms) for code, g_ms in conductances.items()]


# net conductance falling by 0.28 mS a code from 6.5 mS, so code 24 is the first below zero
# and code 14 (Q 24.5) the last under the window
FALLING = {code: 6.5 - 0.28 * code for code in range(32)}


def test_threshold_scan_returns_the_codes_to_the_first_oscillating_one():
    read = {code: FALLING[code] for code in (0, 2, 31, 15, 23, 27, 25, 24) + tuple(range(22, 14, -1))}
    read.update({14: FALLING[14]})
    scan, full = qtrim.threshold_scan(table(read))
    assert [item["code"] for item in scan] == [0, 2] + list(range(14, 25))
    assert scan[-1]["re_z"] < 0 and full["code"] == 31
    assert trim.choose(scan)["first_unstable"] == 24


def test_threshold_scan_with_nothing_oscillating_keeps_full_scale():
    read = {code: 9.0 - 0.27 * code for code in range(32)}
    scan, full = qtrim.threshold_scan(table(read))
    assert scan[-1]["code"] == 31 and full["code"] == 31
    assert trim.choose(scan)["first_unstable"] is None


@pytest.mark.parametrize("missing", [0, 31, 23])
def test_threshold_scan_needs_code_0_full_scale_and_the_code_below_the_threshold(missing):
    read = {code: FALLING[code] for code in range(32) if code != missing}
    with pytest.raises(MeasureError, match=f"code {missing}"):
        qtrim.threshold_scan(table(read))


def test_threshold_scan_refuses_a_stable_code_above_the_threshold():
    read = dict(FALLING)
    read[27] = 0.3
    with pytest.raises(qtrim.NotMonotonic, match="code 27"):
        qtrim.threshold_scan(table(read))


@pytest.mark.parametrize("first, second", [(10, 11), (11, 10)])
def test_threshold_scan_refuses_a_conductance_that_rises(first, second):
    read = dict(FALLING)
    read[first], read[second] = FALLING[10], FALLING[11]
    read[11] = FALLING[9]
    with pytest.raises(qtrim.NotMonotonic, match="from code 10 to code 11"):
        qtrim.threshold_scan(table(read))


def test_threshold_scan_needs_the_window_read_to_a_code_under_q_25():
    read = {code: FALLING[code] for code in (0, 31, 15, 23, 24, 22, 21, 20)}
    scan_q = {item["code"]: item for item in table(read)}
    scan_q[20]["q"] = 26.0
    with pytest.raises(MeasureError, match="stops at code 20 with Q 26.00"):
        qtrim.threshold_scan(list(scan_q.values()))
    scan_q[20]["q"] = 24.9
    scan, _ = qtrim.threshold_scan(list(scan_q.values()))
    assert [item["code"] for item in scan] == [0, 15, 20, 21, 22, 23, 24]
    # without the window only the code below the threshold is needed
    del scan_q[20], scan_q[21], scan_q[22]
    scan, _ = qtrim.threshold_scan(list(scan_q.values()), window=False)
    assert [item["code"] for item in scan] == [0, 15, 23, 24]


def test_upward_scan_needs_an_unbroken_run_and_full_scale():
    scan, full = qtrim.upward_scan(table({code: FALLING[code] for code in list(range(25)) + [31]}))
    assert scan[-1]["code"] == 24 and full["code"] == 31
    with pytest.raises(MeasureError):
        qtrim.upward_scan(table({code: FALLING[code] for code in [0, 1, 3, 31]}))
    with pytest.raises(MeasureError):
        qtrim.upward_scan(table({code: FALLING[code] for code in range(25)}))


# the scan deck in ngspice, on a junction-tuned tank whose conductance falls with the code

def toy_bench(tmp_path, c_fixed, cjo, g_step, weights=(1, 2, 4, 8, 16)):
    frame = tmp_path / "threshold_tank.inc"
    text = (Path(__file__).parent / "cases" / "threshold_tank.inc").read_text()
    text = text.replace("C_FIXED", str(c_fixed)).replace("CJO_TUNE", str(cjo)).replace("G_STEP", str(g_step))
    terms = " + ".join(f"{weight} * v(q{bit})" for bit, weight in enumerate(weights))
    text = text.replace("v(q0) + 2 * v(q1) + 4 * v(q2) + 8 * v(q3) + 16 * v(q4)", terms)
    frame.write_text(text)
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    return qtrim.Bench("threshold tank", [str(frame)], [], ("a", "b"), "tank"), header, netlist


# 2 kohm is 0.5 mS, so a step of 0.5 mS / 16.5 puts the threshold between codes 16 and 17
STEP_17 = 0.5e-3 / 16.5


def test_scan_finds_the_threshold_and_follows_the_tank_across_codes(tmp_path):
    bench, header, netlist = toy_bench(tmp_path, 0.25e-12, 0.5e-12, STEP_17)
    scan, full = qtrim.run_scan(bench, header, netlist, tmp_path, "scan", extra_codes=(2,))
    codes = [item["code"] for item in scan]
    assert codes[-1] == 17 and scan[-1]["re_z"] < 0 and scan[-2]["re_z"] > 0
    assert full["code"] == 31 and full["re_z"] < 0
    assert 2 in codes
    # code 16 moves the answer by about 0.27 V, far from the interpolated start
    for item in scan + [full]:
        expected = vtune_for_6ghz(0.25e-12, 0.5e-12, item["code"] >> 4)
        assert item["vtune"] == pytest.approx(expected, abs=2e-3)
        assert item["f0"] == pytest.approx(6e9, abs=qtrim.CENTER_TOLERANCE + 0.5e6)
    # every code under 16 has Q of 53 or more here, so the window is read down to code 0
    assert codes == sorted(set(range(18)) | {2})
    assert len(qtrim.vtunes((tmp_path / "scan.log").read_text())) == 21


def test_scan_stops_the_window_under_q_24(tmp_path):
    # 0.8 mS more loss: code 0 reads Q 20 and the threshold sits between codes 26 and 27
    bench, header, netlist = toy_bench(tmp_path, 0.25e-12, 0.5e-12, 1.3e-3 / 26.5)
    text = (tmp_path / "threshold_tank.inc").read_text().replace("r1 a b 2k", "r1 a b 769.2")
    (tmp_path / "threshold_tank.inc").write_text(text)
    scan, _ = qtrim.run_scan(bench, header, netlist, tmp_path, "scan")
    codes = [item["code"] for item in scan]
    assert codes[-1] == 27
    below = [item for item in scan if item["code"] < 27]
    foot = min(item["code"] for item in below if item["code"] > 0 and item["q"] < 25)
    assert all(code in codes for code in range(foot, 27))
    assert 1 not in codes


def test_scan_reads_every_code_upward_when_the_conductance_does_not_fall(tmp_path):
    # Bit 4 weighs 14 LSB, so code 16 has more loss than code 15. With the threshold at
    # 15.5 LSB the window reads codes 17 down to 15 and finds the rise.
    bench, header, netlist = toy_bench(tmp_path, 0.25e-12, 0.5e-12, 0.5e-3 / 15.5, weights=(1, 2, 4, 8, 14))
    scan, full = qtrim.run_scan(bench, header, netlist, tmp_path, "scan")
    assert (tmp_path / "scan_upward.log").is_file()
    assert [item["code"] for item in scan] == list(range(len(scan)))
    assert scan[-1]["code"] == 18 and full["code"] == 31
    again, _ = qtrim.read_scan(tmp_path, "scan")
    assert [item["code"] for item in again] == [item["code"] for item in scan]


def test_scan_fails_when_6ghz_is_out_of_reach(tmp_path):
    bench, header, netlist = toy_bench(tmp_path, 0.6e-12, 0.5e-12, STEP_17)
    with pytest.raises(MeasureError, match="code 0"):
        qtrim.run_scan(bench, header, netlist, tmp_path, "scan")


def test_codes_deck_reads_the_listed_codes_from_the_given_start(tmp_path):
    bench, header, netlist = toy_bench(tmp_path, 0.25e-12, 0.5e-12, STEP_17)
    deck = tmp_path / "codes.sp"
    deck.write_text(qtrim.codes_deck(bench, header, netlist, [12, 13], start=0.69, data="z_kept"))
    found = qtrim.vtunes(qtrim.ngspice(deck, tmp_path / "codes.log"))
    assert list(found) == [12, 13]
    assert found[12] == pytest.approx(vtune_for_6ghz(0.25e-12, 0.5e-12, 0), abs=2e-3)
    assert (tmp_path / "z_kept13.dat").is_file()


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
    assert "wrdata z_code{$codename}.dat v(tankp,tankn)" in deck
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


def test_wide_sweep_puts_its_center_point_at_6ghz():
    count, low, high = re.fullmatch(r"ac lin (\d+) (\d+)g (\d+)g", qtrim.WIDE_SWEEP).groups()
    spacing = (float(high) - float(low)) * 1e9 / (int(count) - 1)
    assert spacing == pytest.approx(qtrim.WIDE_SPACING)
    assert float(low) * 1e9 + qtrim.WIDE_CENTER_INDEX * spacing == pytest.approx(qtrim.TARGET)


def test_scan_refuses_an_operating_point_found_by_a_transient(tmp_path):
    deck = tmp_path / "fallback.sp"
    deck.write_text("fallback\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"Note: Transient op started\"\n.endc\n.end\n")
    assert "Transient op" in qtrim.ngspice(deck, tmp_path / "plain.log")
    with pytest.raises(MeasureError, match="transient one"):
        qtrim.scan_ngspice(deck, tmp_path / "scan.log")
