import math

import pytest

from meas import trim
from meas.data import MeasureError


def entry(code, g_ms, c=1.4e-12, f0=6e9):
    return {"code": code, "q": abs(2 * math.pi * f0 * c / (g_ms * 1e-3)), "re_z": 2 / (g_ms * 1e-3)}


def linear_scan(g_zero, step, codes):
    return [entry(code, g_zero - step * code) for code in codes]


def test_spare_gm_of_a_linear_dac():
    # 0.25 mS a code from 8 mS; Q 40 needs 2 pi 6 GHz 1.4 pF / 40 = 1.32 mS, so 6.68 mS of gm
    scan = linear_scan(8.0, 0.25, range(31))
    full = entry(31, 8.0 - 0.25 * 31)
    result = trim.spare_gm(scan, full)
    needed = 8.0 - 2 * math.pi * 6e9 * 1.4e-12 / 40 * 1e3
    assert result["gm_full_ms"] == pytest.approx(7.75)
    assert result["gm_needed_ms"] == pytest.approx(needed, rel=1e-6)
    assert result["spare_ms"] == pytest.approx(7.75 - needed, rel=1e-6)
    assert result["ratio"] == pytest.approx(7.75 / needed, rel=1e-6)


def test_spare_gm_counts_an_oscillating_full_scale():
    scan = linear_scan(8.0, 0.3, range(28))
    full = entry(31, 8.0 - 0.3 * 31)
    assert full["re_z"] < 0
    assert trim.spare_gm(scan, full)["gm_full_ms"] == pytest.approx(9.3)


def test_spare_gm_short_of_q40_is_negative():
    scan = linear_scan(8.0, 0.18, range(32))
    result = trim.spare_gm(scan, scan[-1])
    assert result["spare_ms"] < 0
    assert result["ratio"] < 1


def test_spare_gm_needs_a_stable_code_zero():
    scan = [entry(0, -1.0), entry(1, -1.2)]
    with pytest.raises(MeasureError):
        trim.spare_gm(scan, scan[-1])
    with pytest.raises(MeasureError):
        trim.spare_gm(linear_scan(8.0, 0.25, range(1, 31)), entry(31, 0.25))
