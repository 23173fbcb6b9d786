import math

import pytest

from meas import bench
from meas.data import MeasureError


def write_gain(path, center, q=10.0):
    with open(path, "w") as handle:
        for k in range(301):
            f = 4.5e9 + k * 10e6
            h = 1 / complex(1, q * (f / center - center / f))
            handle.write(f"{f:.6e} {h.real:.9e} {h.imag:.9e}\n")


def test_tuning_post_prints_the_five_figures(tmp_path, capsys):
    for index in range(13):
        write_gain(tmp_path / f"tuning_band0_{index}.dat", 5.1e9 + index * 70e6)
        write_gain(tmp_path / f"tuning_band1_{index}.dat", 5.6e9 + index * 90e6)
    bench.post_tuning(tmp_path)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["cover_low_ghz"]) == pytest.approx(5.1, abs=2e-3)
    assert float(figures["cover_high_ghz"]) == pytest.approx(6.68, abs=2e-3)
    assert float(figures["overlap_mhz"]) == pytest.approx(5940 - 5600, abs=3)


def test_tuning_post_fails_on_a_missing_point(tmp_path):
    for index in range(12):
        write_gain(tmp_path / f"tuning_band0_{index}.dat", 5.1e9 + index * 70e6)
    with pytest.raises(MeasureError):
        bench.post_tuning(tmp_path)


def test_noise_post_uses_the_middle_point(tmp_path, capsys):
    source = 4 * 1.380649e-23 * 290 * 100
    (tmp_path / "noise_input.dat").write_text(
        f"5.99e9 {math.sqrt(10 * source):.6e}\n6e9 {math.sqrt(2 * source):.6e}\n6.01e9 {math.sqrt(10 * source):.6e}\n")
    bench.post_noise(tmp_path, 290 - 273.15)
    assert "nf_db = 3.0103" in capsys.readouterr().out


def test_unknown_bench_and_missing_folder_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        bench.main(["bench", "tuning"])
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    with pytest.raises(MeasureError):
        bench.main(["bench", "nothing"])
