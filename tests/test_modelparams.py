import math
from pathlib import Path

import pytest

from meas import modelparams
from meas.data import MeasureError
from tests.test_model import ideal_parameters

CASES = Path(__file__).parent / "cases"


def test_capacitance_and_center_are_inverse():
    # 0.5 nH and 1.4 pF per side resonate at 6.0154 GHz
    f0 = modelparams.center(1.4e-12, 0.5e-9)
    assert f0 == pytest.approx(6.0154e9, rel=1e-4)
    assert modelparams.capacitance(f0, 0.5e-9) == pytest.approx(1.4e-12)
    assert modelparams.capacitance(2 * f0, 0.5e-9) == pytest.approx(0.35e-12)


def test_side_admittance_of_a_differential_impedance():
    # 200 ohm across the tank is 100 ohm a side to the virtual ground
    assert modelparams.side_admittance(200 + 0j) == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        modelparams.side_admittance(0j)


def test_interpolate_inside_only():
    assert modelparams.interpolate([5e9, 6e9, 7e9], [1.0, 2.0, 4.0], 6.5e9) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        modelparams.interpolate([5e9, 6e9], [1.0, 2.0], 6.5e9)


def test_refinement_halves_steep_intervals_only():
    nodes = [0.0, 0.1, 0.2, 0.3]
    centers = [6.0e9, 6.01e9, 6.2e9, 6.21e9]
    assert modelparams.refinement(nodes, centers, 0.004, 0.01) == [pytest.approx(0.15)]
    # unequal steps either way round give the same interval
    assert modelparams.refinement(nodes, centers[::-1], 0.004, 0.01) == [pytest.approx(0.15)]
    # an interval already at the least gap is left alone
    assert modelparams.refinement(nodes, centers, 0.004, 0.2) == []


def test_refinement_refuses_falling_nodes():
    with pytest.raises(MeasureError):
        modelparams.refinement([0.0, 0.2, 0.1], [6e9, 6.1e9, 6.2e9], 0.004, 0.01)


def test_parameter_file_round_trip(tmp_path):
    scalars, tables = ideal_parameters()
    path = tmp_path / "ideal.params"
    modelparams.write(path, scalars, tables, notes=["round trip"])
    read_scalars, read_tables = modelparams.read(path)
    assert read_scalars == pytest.approx(scalars)
    assert read_tables["gm_pair"][31] == pytest.approx((31, 7.75e-3))
    assert read_tables["c_core_high"] == [pytest.approx(row) for row in tables["c_core_high"]]


def test_garbled_parameter_file_fails():
    with pytest.raises(MeasureError):
        modelparams.read(CASES / "garbled_model.params")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelparams.read(tmp_path / "none.params")


@pytest.mark.parametrize("change", ["drop_scalar", "unknown", "falling", "short_codes", "nan", "zero_l"])
def test_write_refuses_a_bad_set(tmp_path, change):
    scalars, tables = ideal_parameters()
    if change == "drop_scalar":
        del scalars["wake_s"]
    elif change == "unknown":
        scalars["vdd"] = 1.2
    elif change == "falling":
        tables["c_core_low"] = tables["c_core_low"][::-1]
    elif change == "short_codes":
        tables["c_code"] = tables["c_code"][:31]
    elif change == "nan":
        tables["g_core"][0] = (4e9, math.nan)
    else:
        scalars["l_half"] = 0.0
    with pytest.raises(MeasureError):
        modelparams.write(tmp_path / "bad.params", scalars, tables)


def test_compression_law_file(tmp_path):
    path = tmp_path / "good.law"
    good = "law_knee 0.1\nlaw_sat 0.6\nlaw_smooth 1.4\n"
    path.write_text("# generated\n" + good + "# point -40.0 dBm 0.01 V\n")
    assert modelparams.read_law(path) == {"law_knee": 0.1, "law_sat": 0.6, "law_smooth": 1.4}
    for text in (good.replace("law_knee 0.1\n", ""), good.replace("1.4", "x"), good.replace("0.6", "-0.6"),
                 good + "law_smooth 1\n", good + "law_share 0.2\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            modelparams.read_law(path)
    with pytest.raises(MeasureError):
        modelparams.read_law(tmp_path / "none.law")
