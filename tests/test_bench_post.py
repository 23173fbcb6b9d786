import math

import pytest

from meas import bench
from meas.data import MeasureError
from signals import write_gain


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


def write_function_case(path, gains):
    import numpy
    time = numpy.arange(0, 81e-9, 2e-12)
    source = sum(0.005 * numpy.cos(2 * math.pi * f * time) for f in gains)
    output = sum(0.005 * g * numpy.cos(2 * math.pi * f * time + 0.5) for f, g in gains.items())
    numpy.savetxt(path, numpy.column_stack([time, output, time, source]))


@pytest.mark.parametrize("low, high", [(0.1, 0.2), (0.2, 0.1)])
def test_function_post_takes_the_worse_rejection(tmp_path, capsys, low, high):
    write_function_case(tmp_path / "function.dat", {4e9: low, 6e9: 2.0, 9e9: high})
    bench.post_function(tmp_path)
    out = capsys.readouterr().out
    assert float(out.split("gain_db = ")[1].split()[0]) == pytest.approx(6.02, abs=0.05)
    assert float(out.split("selectivity_db = ")[1].split()[0]) == pytest.approx(20.0, abs=0.05)


def test_function_post_refuses_a_garbled_file(tmp_path):
    (tmp_path / "function.dat").write_text("0 1 0\n1 2 1\n")
    with pytest.raises(MeasureError):
        bench.post_function(tmp_path)


def write_powerdown_case(folder, currents, skip=None):
    import numpy
    time = numpy.linspace(0, 1e-6, 201)
    for state in bench.POWERDOWN_STATES:
        if state == skip:
            continue
        cal, band, code, tune = state
        # the supply source reads negative while it delivers current
        supply = -currents.get(state, 1e-6) * numpy.ones_like(time)
        numpy.savetxt(folder / f"powerdown_cal{cal}_band{band}_code{code}_vtune{tune}.dat",
                      numpy.column_stack([time, supply]))


def powerdown_figure(out):
    return float(out.split("idd_ua = ")[1].split()[0])


@pytest.mark.parametrize("first, second", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_powerdown_post_takes_the_worst_state(tmp_path, capsys, first, second):
    write_powerdown_case(tmp_path, {(0, 0, 0, 0): first, (1, 1, 31, 1): second})
    bench.post_powerdown(tmp_path)
    out = capsys.readouterr().out
    assert powerdown_figure(out) == pytest.approx(4.0, abs=1e-6)
    worst = ("calibration pins low, band 0, code 0, vtune 0 V" if first > second
             else "calibration pins high, band 1, code 31, vtune VDD")
    assert f"worst state: {worst}" in out


def test_powerdown_post_averages_over_the_window(tmp_path, capsys):
    import numpy
    write_powerdown_case(tmp_path, {})
    time = numpy.linspace(0, 1e-6, 201)
    # 10 uA before the window and 3 uA in it
    supply = numpy.where(time < bench.POWERDOWN_WINDOW_S[0], -10e-6, -3e-6)
    numpy.savetxt(tmp_path / "powerdown_cal1_band1_code0_vtune1.dat", numpy.column_stack([time, supply]))
    bench.post_powerdown(tmp_path)
    assert powerdown_figure(capsys.readouterr().out) == pytest.approx(3.0, rel=0.02)


def test_powerdown_post_fails_on_a_missing_state(tmp_path):
    write_powerdown_case(tmp_path, {}, skip=(1, 1, 31, 0))
    with pytest.raises(MeasureError):
        bench.post_powerdown(tmp_path)


def test_powerdown_post_fails_on_a_garbled_line(tmp_path):
    write_powerdown_case(tmp_path, {})
    path = tmp_path / "powerdown_cal0_band0_code31_vtune1.dat"
    lines = path.read_text().splitlines()
    assert "e-07" in lines[150]
    lines[150] = lines[150].replace("e-07", "e-0x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bench.post_powerdown(tmp_path)


def test_worst_state_of_nothing_fails():
    with pytest.raises(MeasureError):
        bench.worst_state({})
