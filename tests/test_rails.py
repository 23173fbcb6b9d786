import math

import pytest

from layout.rails import (Ledger, filament_mutual, mutual_gmd, read_itf, read_parasitic_tc, self_gmd)

ITF = """\
DIELECTRIC ox5 {THICKNESS=1.34 ER=4.1 }
CONDUCTOR TopMetal2 {THICKNESS=3.0 WMIN=2.0 SMIN=2.0 RPSQ=0.011 }
CONDUCTOR Metal5 {THICKNESS=0.490 WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
VIA TopVia2 { FROM=TopMetal1 TO=TopMetal2 AREA=0.81 RPV=1.1 }
VIA Via4 { FROM=Metal4 TO=Metal5 AREA=0.0361 RPV=9 }
"""


def test_itf_figures(tmp_path):
    path = tmp_path / "stack.itf"
    path.write_text(ITF)
    sheet, thickness, cut = read_itf(path, ["TopMetal2", "Metal5"], ["TopVia2", "Via4"])
    assert sheet == {"TopMetal2": 0.011, "Metal5": 0.088}
    assert thickness == {"TopMetal2": 3.0, "Metal5": 0.49}
    assert cut == {"TopVia2": 1.1, "Via4": 9.0}


def test_itf_without_a_thickness_fails(tmp_path):
    path = tmp_path / "stack.itf"
    path.write_text(ITF.replace("THICKNESS=3.0 ", ""))
    with pytest.raises(ValueError, match="thickness for TopMetal2"):
        read_itf(path, ["TopMetal2", "Metal5"], ["Via4"])


def test_itf_without_a_via_fails(tmp_path):
    path = tmp_path / "stack.itf"
    path.write_text(ITF.replace("RPV=9", "AREA=1"))
    with pytest.raises(ValueError, match="Via4"):
        read_itf(path, ["Metal5"], ["Via4"])


def test_itf_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_itf(tmp_path / "none.itf", ["Metal5"], [])


def test_one_load_sees_its_whole_path():
    ledger = Ledger()
    ledger.load("a", 1e-12)
    ledger.cuts({"Via4": 4}, ["a"], {"Via4": 9.0})
    ledger.path(0.5, ["a"])
    assert ledger.resistance() == pytest.approx(9.0 / 4 + 0.5)


def test_equal_loads_in_parallel_halve_it():
    ledger = Ledger()
    for name in ("a", "b"):
        ledger.load(name, 1e-12)
        ledger.path(2.0, [name])
    assert ledger.resistance() == pytest.approx(1.0)


@pytest.mark.parametrize("order", [[(1.0, ["near"]), (3.0, ["far"])], [(3.0, ["far"]), (1.0, ["near"])]])
def test_line_carries_the_loads_beyond_each_tap(order):
    # 1 pF at 1 um and 3 pF at 3 um from the feed, 1 ohm per um:
    # the first um carries all of it, the next two carry 3/4
    ledger = Ledger()
    ledger.load("near", 1e-12)
    ledger.load("far", 3e-12)
    ledger.line(0.0, order, 1.0)
    assert ledger.resistance() == pytest.approx(1.0 + 2.0 * 0.75 ** 2)


def test_line_fed_from_the_far_end():
    ledger = Ledger()
    ledger.load("near", 1e-12)
    ledger.load("far", 3e-12)
    ledger.line(4.0, [(1.0, ["near"]), (3.0, ["far"])], 1.0)
    assert ledger.resistance() == pytest.approx(1.0 + 2.0 * 0.25 ** 2)


def test_unknown_load_and_empty_ledger_fail():
    ledger = Ledger()
    with pytest.raises(ValueError):
        ledger.resistance()
    ledger.load("a", 1e-12)
    ledger.path(1.0, ["b"])
    with pytest.raises(KeyError):
        ledger.resistance()


def test_missing_cuts_fail():
    ledger = Ledger()
    ledger.load("a", 1e-12)
    with pytest.raises(ValueError):
        ledger.cuts({"Via4": 0}, ["a"], {"Via4": 9.0})


MODELS = """\
.subckt ntap1 1 2
.param R=262.8 TC1=0.009
R1 1 2 R=R
.ends ntap1
* Parasitic R/C models
.subckt Rparasitic 1 2
.param R=0 w=0 l=0 TC1=0.00353 TC2=0
R1 1 2 R=r*res_rpara TC1=TC1 TC2=TC2
.ends Rparasitic
"""


def test_parasitic_tc_is_read_from_its_own_subcircuit(tmp_path):
    path = tmp_path / "resistors.lib"
    path.write_text(MODELS)
    assert read_parasitic_tc(path) == pytest.approx(0.00353)


def test_parasitic_tc_missing_fails(tmp_path):
    path = tmp_path / "resistors.lib"
    path.write_text(MODELS.replace("TC1=0.00353 ", ""))
    with pytest.raises(ValueError, match="no TC1"):
        read_parasitic_tc(path)
    path.write_text(MODELS.replace("Rparasitic", "Rwire"))
    with pytest.raises(ValueError, match="no subcircuit"):
        read_parasitic_tc(path)


def neumann(first, second, distance, steps=2000):
    """Neumann's integral by the midpoint rule, for the closed form to be checked against."""
    (a1, a2), (b1, b2) = first, second
    da, db = (a2 - a1) / steps, (b2 - b1) / steps
    total = 0.0
    for i in range(steps):
        x = a1 + (i + 0.5) * da
        for j in range(0, steps, 4):
            y = b1 + (j + 2) * db
            total += 4 * db * da / math.hypot(x - y, distance)
    return 1e-7 * 1e-6 * total


def test_filament_mutual_of_offset_filaments_matches_the_integral():
    # filaments 3 um and 4 um long, 2 um apart along their length and 2 um aside
    closed = filament_mutual((0.0, 3.0), (5.0, 9.0), 2.0)
    assert closed == pytest.approx(neumann((0.0, 3.0), (5.0, 9.0), 2.0, steps=400), rel=1e-3)
    assert filament_mutual((5.0, 9.0), (0.0, 3.0), 2.0) == pytest.approx(closed)
    assert filament_mutual((3.0, 0.0), (9.0, 5.0), 2.0) == pytest.approx(closed)


def test_filament_self_adds_up_over_halves():
    # L(0..2l) = L(0..l) + L(l..2l) + 2 M(0..l, l..2l), at one distance
    whole = filament_mutual((0.0, 100.0), (0.0, 100.0), 5.0)
    half = filament_mutual((0.0, 50.0), (0.0, 50.0), 5.0)
    across = filament_mutual((0.0, 50.0), (50.0, 100.0), 5.0)
    assert whole == pytest.approx(2 * half + 2 * across)


def test_long_filament_tends_to_the_textbook_limit():
    # mu0 l / 2 pi (ln(2 l / d) - 1) for l much longer than d: 1 cm at 1 um
    length, distance = 1e4, 1.0
    assert filament_mutual((0.0, length), (0.0, length), distance) == pytest.approx(
        2e-7 * length * 1e-6 * (math.log(2 * length / distance) - 1), rel=1e-4)


def test_filament_distance_must_be_open():
    with pytest.raises(ValueError):
        filament_mutual((0.0, 1.0), (0.0, 1.0), 0.0)


def test_self_gmd_of_a_square():
    assert self_gmd(1.0, 1.0) == pytest.approx(0.447, abs=1e-3)
    with pytest.raises(ValueError):
        self_gmd(1.0, 0.0)


def test_mutual_gmd_of_thin_strips_matches_the_closed_form():
    # two coplanar strips of width w at pitch s: ln GMD = (F(s + w) - 2 F(s) + F(s - w)) / w^2,
    # F(u) = u^2 ln(u) / 2 - 3 u^2 / 4
    def big_f(u):
        return u * u * math.log(u) / 2 - 0.75 * u * u

    width, gap = 20.0, 5.0
    pitch = width + gap
    exact = math.exp((big_f(pitch + width) - 2 * big_f(pitch) + big_f(gap)) / width ** 2)
    assert mutual_gmd(width, 1e-6, gap) == pytest.approx(exact, rel=1e-3)


def test_mutual_gmd_of_far_rails_is_their_pitch():
    assert mutual_gmd(2.0, 1.0, 1000.0) == pytest.approx(1002.0, rel=1e-5)
    with pytest.raises(ValueError):
        mutual_gmd(2.0, 1.0, 0.0)


RAIL = (20.0, 3.0, 5.0)  # width, thickness, gap


def bare_pair(length):
    width, thickness, gap = RAIL
    return (filament_mutual((0.0, length), (0.0, length), self_gmd(width, thickness))
            - filament_mutual((0.0, length), (0.0, length), mutual_gmd(width, thickness, gap)))


def test_one_load_at_the_far_end_sees_the_whole_pair():
    ledger = Ledger()
    ledger.load("a", 1e-12)
    assert ledger.pair_inductance(100.0, [(0.0, ["a"])], *RAIL) == pytest.approx(bare_pair(100.0))
    # a 100 um pair of 20 um rails 5 um apart: a few tens of pH per side
    assert 20e-12 < bare_pair(100.0) < 40e-12


def test_load_at_the_feed_adds_no_inductance():
    ledger = Ledger()
    ledger.load("a", 1e-12)
    assert ledger.pair_inductance(100.0, [(100.0, ["a"])], *RAIL) == 0.0


@pytest.mark.parametrize("order", [[(100.0, ["near"]), (0.0, ["far"])], [(0.0, ["far"]), (100.0, ["near"])]])
def test_half_the_current_to_the_far_end_gives_a_quarter(order):
    ledger = Ledger()
    ledger.load("near", 1e-12)
    ledger.load("far", 1e-12)
    assert ledger.pair_inductance(100.0, order, *RAIL) == pytest.approx(bare_pair(100.0) / 4)


def test_unequal_loads_weigh_by_their_share():
    # 3 pF at the far end and 1 pF half-way: the first 50 um carry all, the rest 3/4
    ledger = Ledger()
    ledger.load("mid", 1e-12)
    ledger.load("far", 3e-12)
    first, second = (0.0, 50.0), (50.0, 100.0)
    width, thickness, gap = RAIL
    own, twin = self_gmd(width, thickness), mutual_gmd(width, thickness, gap)

    def m(a, b):
        return filament_mutual(a, b, own) - filament_mutual(a, b, twin)

    expected = m(first, first) + 0.75 ** 2 * m(second, second) + 2 * 0.75 * m(first, second)
    got = ledger.pair_inductance(0.0, [(50.0, ["mid"]), (100.0, ["far"])], *RAIL)
    assert got == pytest.approx(expected)
    swapped = Ledger()
    swapped.load("mid", 3e-12)
    swapped.load("far", 1e-12)
    assert swapped.pair_inductance(0.0, [(50.0, ["mid"]), (100.0, ["far"])], *RAIL) < got


def test_pair_inductance_of_a_long_pair_per_length():
    # per unit length mu0 / 2 pi ln(GMD between the rails / GMD of a rail)
    ledger = Ledger()
    ledger.load("a", 1e-12)
    width, thickness, gap = RAIL
    length = 1e5
    per_m = 2e-7 * math.log(mutual_gmd(width, thickness, gap) / self_gmd(width, thickness))
    assert ledger.pair_inductance(0.0, [(length, ["a"])], *RAIL) == pytest.approx(per_m * length * 1e-6, rel=1e-3)


def test_pair_inductance_without_loads_fails():
    with pytest.raises(ValueError):
        Ledger().pair_inductance(0.0, [(1.0, [])], *RAIL)
