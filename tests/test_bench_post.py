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


def powerdown_run(current, enabled=5e-3, tail=0.0):
    """Supply source current of a run enabled until 10 ns, then `current` plus tail / t."""
    import numpy
    time = numpy.concatenate([numpy.linspace(0, 10e-9, 21), numpy.linspace(10.05e-9, 3e-6, 600)])
    drawn = numpy.where(time < 10e-9, enabled, current + tail / numpy.maximum(time, 1e-9))
    # the supply source reads negative while it delivers current
    return time, -drawn


def write_powerdown_case(folder, currents, skip=None):
    import numpy
    for state in bench.POWERDOWN_STATES:
        if state == skip:
            continue
        cal, band, code, tune = state
        time, supply = powerdown_run(currents.get(state, 1e-6))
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


def test_powerdown_reads_the_last_window_after_the_edge():
    import numpy
    time, supply = powerdown_run(3e-6)
    # 10 uA from the edge until the last window, 3 uA in it
    supply = numpy.where((time > 10e-9) & (time < bench.POWERDOWN_WINDOW_S[0]), -10e-6, supply)
    later, earlier = bench.powerdown_current(time, supply)
    assert later == pytest.approx(3.0, rel=0.02)
    assert earlier == pytest.approx(10.0, rel=0.02)


def test_powerdown_falling_tail_reads_as_an_upper_bound(capsys, tmp_path):
    # 0.1 uA settled, with 1e-13 A s / t on top: 0.1365 uA over the last window
    time, supply = powerdown_run(0.1e-6, tail=1e-13)
    later, earlier = bench.powerdown_current(time, supply)
    expected = 0.1 + 1e-13 * math.log(3.0 / 2.5) / 0.5e-6 * 1e6
    assert later == pytest.approx(expected, rel=1e-3)
    assert earlier > later
    write_powerdown_case(tmp_path, {})
    import numpy
    numpy.savetxt(tmp_path / "powerdown_cal0_band1_code31_vtune0.dat", numpy.column_stack([time, supply]))
    bench.post_powerdown(tmp_path)
    out = capsys.readouterr().out
    assert "band 1, code 31, vtune 0 V: 0.1365 uA (still falling, an upper bound)" in out


def test_powerdown_rising_current_has_no_figure():
    time, supply = powerdown_run(1e-6)
    # a path that turns on late: 1 uA rising by 2 % from the earlier window to the last
    supply = supply - 1e-6 * 0.04 * (time > 2.5e-6) * (time - 2.5e-6) / 0.5e-6
    with pytest.raises(MeasureError, match="rising"):
        bench.powerdown_current(time, supply)


@pytest.mark.parametrize("enabled", [0.0, 50e-6])
def test_powerdown_run_without_an_enable_edge_has_no_figure(enabled):
    time, supply = powerdown_run(1e-6, enabled=enabled)
    with pytest.raises(MeasureError, match="enable"):
        bench.powerdown_current(time, supply)


def test_powerdown_post_fails_on_a_missing_state(tmp_path):
    write_powerdown_case(tmp_path, {}, skip=(1, 1, 31, 0))
    with pytest.raises(MeasureError):
        bench.post_powerdown(tmp_path)


def test_powerdown_post_fails_on_a_garbled_line(tmp_path):
    write_powerdown_case(tmp_path, {})
    path = tmp_path / "powerdown_cal0_band0_code31_vtune1.dat"
    lines = path.read_text().splitlines()
    assert "e-06" in lines[300]
    lines[300] = lines[300].replace("e-06", "e-0x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bench.post_powerdown(tmp_path)


def test_worst_state_of_nothing_fails():
    with pytest.raises(MeasureError):
        bench.worst_state({})
