import pytest

from meas import compression, law, qsweep
from meas.data import MeasureError


def test_law_points_are_read(tmp_path):
    path = tmp_path / "compression.law"
    lines = ["# Generated", "law_knee 0.1"] + [f"# point {level:+.1f} dBm {0.01 * (k + 1):.6g} V"
                                                 for k, level in enumerate(range(-50, -40, 2))]
    path.write_text("\n".join(lines) + "\n")
    points = compression.law_points(path)
    assert points[0] == (-50.0, pytest.approx(0.01))
    assert points[-1] == (-42.0, pytest.approx(0.05))


def test_law_points_fail_when_too_few(tmp_path):
    path = tmp_path / "compression.law"
    path.write_text("# point -50.0 dBm 0.01 V\n# point -48.0 dBm 0.0126 V\n")
    with pytest.raises(MeasureError):
        compression.law_points(path)


def test_qsweep_lists_a_corner_without_parameters(tmp_path):
    with pytest.raises(MeasureError, match="ss_hot"):
        qsweep.corner_sweep(tmp_path, "ss_hot", 1)
    rows = [{"q_loaded": 10.0 + code, "stable": 1.0 if code < 20 else 0.0} for code in range(32)]
    text = qsweep.document({"tt": (rows, {"f0_error_pct": 0.05, "p1db_dbm": -14.8})},
                           {"ss_hot": "the model bench left no parameters at ss_hot"})
    assert "- ss_hot: the model bench left no parameters at ss_hot" in text
    assert "     - 29.0" in text and "oscillates" in text
    # the first oscillating code at tt
    assert "   * - tt\n     - 20\n" in text


def test_pair_share_from_peak_gains():
    # the gain rises from 1.0 to 1.25 with the pair on, so it cancels a fifth of the loss
    assert law.pair_share(1.25, 1.0) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        law.pair_share(1.0, 1.25)
    with pytest.raises(MeasureError):
        law.pair_share(0.0, 0.0)
