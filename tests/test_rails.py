import pytest

from layout.rails import Ledger, read_itf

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
    sheet, cut = read_itf(path, ["TopMetal2", "Metal5"], ["TopVia2", "Via4"])
    assert sheet == {"TopMetal2": 0.011, "Metal5": 0.088}
    assert cut == {"TopVia2": 1.1, "Via4": 9.0}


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
