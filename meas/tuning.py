"""Coverage figures from the center frequency of each band over the tuning voltage."""

from .data import MeasureError


def figures(low_band, high_band):
    """low_band and high_band are center frequencies in Hz over the vtune sweep."""
    for name, band in (("low", low_band), ("high", high_band)):
        if len(band) < 2:
            raise MeasureError(f"{name} band has fewer than two points")
        if min(band) <= 0:
            raise MeasureError(f"{name} band has a non-positive center")

    def span(band):
        return 100 * (max(band) - min(band)) / ((max(band) + min(band)) / 2)

    return {
        "cover_low_ghz": min(min(low_band), min(high_band)) / 1e9,
        "cover_high_ghz": max(max(low_band), max(high_band)) / 1e9,
        "overlap_mhz": (max(low_band) - min(high_band)) / 1e6,
        "low_tuning_pct": span(low_band),
        "high_tuning_pct": span(high_band),
    }
