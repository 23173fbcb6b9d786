import math

import pytest

from meas import runfolder
from meas.data import MeasureError


def test_deck_param(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=1.08\n.PARAM qcode10=2 band6g=1\n.param qcode=qcode10\n.param vdd=1.08\n")
    assert runfolder.deck_param(deck, "vdd") == pytest.approx(1.08)
    assert runfolder.deck_param(deck, "band6g") == 1
    with pytest.raises(MeasureError, match="not a number"):
        runfolder.deck_param(deck, "qcode")
    with pytest.raises(MeasureError, match="no .param"):
        runfolder.deck_param(deck, "temp")
    with pytest.raises(MeasureError, match="no such deck"):
        runfolder.deck_param(tmp_path / "absent.sp", "vdd")


def test_disagreeing_param_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=1.2\n.param vdd=1.32\n")
    with pytest.raises(MeasureError, match="1.2, 1.32"):
        runfolder.deck_param(deck, "vdd")


def test_deck_temp(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".temp -40\n")
    assert runfolder.deck_temp(deck) == -40
    deck.write_text(".temp -40\n.temp 85\n")
    with pytest.raises(MeasureError):
        runfolder.deck_temp(deck)


@pytest.mark.parametrize("text, view", [
    ("* core, extracted by the project\n* core\n.subckt core vdd vss tankp tankn\n.ends\n", "extracted core"),
    ("* gm\n* core\n.subckt xcp tankp tankn tail vss\n.ends\n.subckt core vdd vss tankp tankn\n.ends\n", "schematic"),
])
def test_core_view(tmp_path, text, view):
    (tmp_path / "cells.spice").write_text(text)
    assert runfolder.core_view(tmp_path) == view


def test_core_view_needs_the_core(tmp_path):
    with pytest.raises(MeasureError, match="no such cell file"):
        runfolder.core_view(tmp_path)
    (tmp_path / "cells.spice").write_text("* gm\n.subckt gm vdd vss\n.ends\n")
    with pytest.raises(MeasureError, match="no core"):
        runfolder.core_view(tmp_path)


def test_one_view():
    assert runfolder.one_view(["schematic", "schematic"]) == "schematic"
    with pytest.raises(MeasureError):
        runfolder.one_view(["schematic", "extracted core"])
    with pytest.raises(MeasureError):
        runfolder.one_view([])


def test_corners_of_the_limits_file(tmp_path):
    assert runfolder.corners() == ["tt", "ss_cold", "ss_hot", "ff_cold"]
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "models"\n')
    with pytest.raises(MeasureError):
        runfolder.corners(limits)
    with pytest.raises(MeasureError):
        runfolder.corners(tmp_path / "absent.toml")


def write_tank(path, g_ms, c=1.4e-12, l=0.5e-9):
    # differential impedance of a tank with net conductance g_ms per side
    with open(path, "w") as handle:
        for k in range(401):
            f = 5e9 + k * 5e6
            y = complex(g_ms * 1e-3, 2 * math.pi * f * c - 1 / (2 * math.pi * f * l)) / 2
            z = 1 / y
            handle.write(f"{f:.6e} {z.real:.9e} {z.imag:.9e}\n")


def write_scan(folder, conductances, full_scale=-3.0):
    lines = ["varactor: quasi-static model"]
    for code, g_ms in enumerate(conductances):
        write_tank(folder / f"z_code{code}.dat", g_ms)
        lines.append(f"vtune code {code}: {0.67 + code * 0.001:.4f}")
    write_tank(folder / "z_code31.dat", full_scale)
    lines.append("vtune code 31: 0.6960")
    (folder / "qtrim_scan.log").write_text("\n".join(lines) + "\n")


def test_q_scan_stops_at_the_first_oscillating_code(tmp_path):
    write_scan(tmp_path, [6.4, 4.0, 1.75, 1.2, -0.5])
    scan, first, chosen = runfolder.q_scan(tmp_path)
    assert [entry["code"] for entry in scan] == [0, 1, 2, 3, 4]
    assert first == 4
    assert not scan[-1]["stable"]
    # Q = 2 pi f0 C / G per side, 30.2 at 1.75 mS and 44.0 at 1.2 mS
    f0 = 1 / (2 * math.pi * math.sqrt(0.5e-9 * 1.4e-12))
    assert scan[2]["q"] == pytest.approx(2 * math.pi * f0 * 1.4e-12 / 1.75e-3, rel=0.02)
    assert chosen == 2
    assert scan[1]["vtune"] == pytest.approx(0.671)


def test_q_scan_needs_the_code_below_the_threshold(tmp_path):
    write_scan(tmp_path, [6.4, 4.0, 2.0])
    with pytest.raises(MeasureError, match="code 30, below the threshold, was not read"):
        runfolder.q_scan(tmp_path)


def test_q_scan_takes_the_upward_scan_when_there_is_one(tmp_path):
    write_scan(tmp_path, [6.4, 4.0, 1.75, 1.2, -0.5])
    (tmp_path / "qtrim_scan.log").write_text("vtune code 0: 0.67\nvtune code 31: 0.69\n")
    text = "\n".join(f"vtune code {code}: 0.67" for code in (0, 1, 2, 3, 4, 31)) + "\n"
    (tmp_path / "qtrim_scan_upward.log").write_text(text)
    scan, first, chosen = runfolder.q_scan(tmp_path)
    assert [entry["code"] for entry in scan] == [0, 1, 2, 3, 4]
    assert (first, chosen) == (4, 2)


def test_q_scan_fails_on_a_missing_or_garbled_file(tmp_path):
    write_scan(tmp_path, [6.4, 4.0, -1.0])
    (tmp_path / "z_code1.dat").unlink()
    with pytest.raises(MeasureError, match="z_code1"):
        runfolder.q_scan(tmp_path)
    write_scan(tmp_path, [6.4, 4.0, -1.0])
    (tmp_path / "qtrim_scan.log").write_text("vtune code 0: 0.67\nvtune code 1: 0.67Note: gmin\n")
    with pytest.raises(MeasureError):
        runfolder.q_scan(tmp_path)
    (tmp_path / "qtrim_scan.log").unlink()
    with pytest.raises(MeasureError, match="no such scan log"):
        runfolder.q_scan(tmp_path)
