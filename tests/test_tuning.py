import pytest

from meas import tuning
from meas.data import MeasureError


def test_figures_of_known_bands():
    low = [5.15e9, 5.5e9, 5.95e9]
    high = [6.70e9, 6.1e9, 5.61e9]
    result = tuning.figures(low, high)
    assert result["cover_low_ghz"] == pytest.approx(5.15)
    assert result["cover_high_ghz"] == pytest.approx(6.70)
    assert result["overlap_mhz"] == pytest.approx(340)
    assert result["low_tuning_pct"] == pytest.approx(100 * 0.8 / 5.55)
    assert result["high_tuning_pct"] == pytest.approx(100 * 1.09 / 6.155)


def test_gap_between_bands_is_negative():
    result = tuning.figures([5.2e9, 5.6e9], [5.8e9, 6.5e9])
    assert result["overlap_mhz"] == pytest.approx(-200)


def test_swapped_bands_give_other_figures():
    a = tuning.figures([5.2e9, 5.9e9], [5.7e9, 6.5e9])
    b = tuning.figures([5.7e9, 6.5e9], [5.2e9, 5.9e9])
    assert a["cover_low_ghz"] == b["cover_low_ghz"]
    assert a["overlap_mhz"] != b["overlap_mhz"]


def test_short_or_bad_band_fails():
    with pytest.raises(MeasureError):
        tuning.figures([5.2e9], [5.7e9, 6.5e9])
    with pytest.raises(MeasureError):
        tuning.figures([0.0, 5.9e9], [5.7e9, 6.5e9])
