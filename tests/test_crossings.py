import pytest

from meas import crossings
from meas.data import MeasureError

LIMITS = {
    "spec": [
        {"name": "noise_figure", "figure": "noise.nf_db", "max": 15},
        {"name": "q_trimmed", "figure": "qtrim.q_loaded", "min": 25, "max": 40},
        {"name": "q_trimmed_mismatch", "figure": "qtrim.q_loaded", "min": 25, "max": 40, "samples": 10},
        {"name": "powerdown_current", "figure": "powerdown.idd_ua", "max": 5, "at": {"temp": 85}},
        {"name": "power", "figure": "power.power_mw", "max": 12, "corners": ["tt"]},
    ],
    "corner": [{"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs"}],
}


def test_header_takes_process_and_passives_apart(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = crossings.header(crossings.CROSSINGS["ss_bcs_cold"], -40)
    text = "\n".join(lines)
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert ".temp -40" in text and ".param vdd=1.08" in text
    lines = crossings.header(crossings.CROSSINGS["ff_wcs_cold"], -40)
    assert "mos_ff" in "\n".join(lines) and "res_wcs" in "\n".join(lines)


def test_header_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError):
        crossings.header(crossings.CROSSINGS["ss_cold_1v32"], -40)


def test_a_row_at_85_c_moves_only_its_bench():
    point = crossings.CROSSINGS["ss_cold_1v32"]
    assert crossings.bench_temp("powerdown", point, LIMITS) == 85
    assert crossings.bench_temp("noise", point, LIMITS) == -40


def test_sign_off_corners_can_be_run_beside_the_crossings():
    found = crossings.points(LIMITS)
    assert found["ss_hot"] == {"process": "ss", "vdd": 1.08, "temp": 85, "passives": "wcs"}
    assert "ff_hot_1v08" in found


def test_figures_read_only_whole_numbers():
    text = "nf_db = 11.04\nq_loaded = 3x\nvtune for 6 GHz: 0.7 V\n  kick_ratio = 1.5e-4  \n"
    assert crossings.figures(text) == {"nf_db": 11.04, "kick_ratio": 1.5e-4}


@pytest.mark.parametrize("value, met", [(24.9, False), (25.1, True), (39.9, True), (40.2, False)])
def test_judge_holds_both_bounds(value, met):
    verdicts = crossings.judge("qtrim", {"q_loaded": value}, LIMITS)
    assert verdicts == [("q_trimmed", value, "25 to 40", met)]


def test_judge_fails_a_missing_figure():
    assert crossings.judge("noise", {}, LIMITS) == [("noise_figure", None, "15", False)]


def test_expand_fails_on_a_missing_include(tmp_path):
    with pytest.raises(MeasureError):
        crossings.expand(tmp_path / "nothing.sp")


def test_netlist_takes_a_drawn_cell_from_its_extracted_view(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "spice").mkdir()
    for name in ("gm.sp", "core_extracted.spice"):
        (tmp_path / "spice" / name).write_text("*\n")
    config = {"library": {"cells": ["gm", "core"], "schematic": "spice/{cell}.sp"},
              "cell": [{"name": "core", "schematic": ["spice/core.sp"],
                        "extracted": "spice/core_extracted.spice"}]}
    lines = crossings.netlist(config)
    assert lines[1].endswith("spice/gm.sp")
    assert lines[2].endswith("spice/core_extracted.spice")

    (tmp_path / "spice" / "core_extracted.spice").unlink()
    with pytest.raises(MeasureError):
        crossings.netlist(config)


def test_slow_devices_with_fast_passives_run_hot_too():
    assert crossings.CROSSINGS["ss_bcs_hot"] == {"process": "ss", "vdd": 1.08, "temp": 85, "passives": "bcs"}


@pytest.mark.parametrize("value, met", [(5.419, False), (5.39, True)])
def test_cover_low_is_held_to_the_locked_limit(value, met):
    _, limits = crossings.load_config()
    found = {"cover_low_ghz": value, "cover_high_ghz": 6.6, "overlap_mhz": 150, "low_tuning_pct": 12,
             "high_tuning_pct": 15}
    verdicts = {row: ok for row, _, _, ok in crossings.judge("tuning", found, limits)}
    assert verdicts["cover_low"] is met
    assert all(ok for row, ok in verdicts.items() if row != "cover_low")
