import math

import pytest

from meas import demo, runfolder
from meas.data import MeasureError

DECK = """* run at tt, 1.2 V, 27 C
.temp 27
.param vdd=1.2
.param qcode10=2
.param qcode=qcode10
.param band6g=1
.param vdd=1.2
"""

CELLS = """* The cells of bench tuning
* core, extracted by the project
* core
.subckt core vdd vss tankp tankn vtune bandsel dq0 dq1 dq2 dq3 dq4 dbias
.ends core
"""


def write_rlc(path, center, q, points=301, low=4.5e9, high=7.5e9):
    """Voltage of a parallel RLC driven by a current, normalised to R."""
    with open(path, "w") as handle:
        for k in range(points):
            f = low + (high - low) * k / (points - 1)
            h = 1 / complex(1, q * (f / center - center / f))
            handle.write(f"{f:.6e} {h.real:.9e} {h.imag:.9e}\n")


def write_tuning(folder, low_centers, high_centers, q=10.0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    for band, centers in enumerate((low_centers, high_centers)):
        for index, center in enumerate(centers):
            write_rlc(folder / f"tuning_band{band}_{index}.dat", center, q)


def ramp(start, step):
    return [start + index * step for index in range(13)]


def test_center_and_q_of_a_parallel_rlc(tmp_path):
    folder = tmp_path / "spec" / "tuning" / "tt"
    write_tuning(folder, ramp(5.2e9, 70e6), ramp(5.6e9, 90e6), q=12.0)
    low, high = runfolder.tuning_curves(folder)
    step = demo.nearest_step(low)
    assert step == 11
    assert low[step]["f0"] == pytest.approx(5.97e9, rel=1e-3)
    # 10 MHz points over a 500 MHz bandwidth: a few per mil
    assert low[step]["q"] == pytest.approx(12.0, rel=0.01)
    assert high[demo.nearest_step(high)]["f0"] == pytest.approx(5.96e9, rel=1e-3)
    assert low[step]["vtune"] == pytest.approx(1.1)


@pytest.mark.parametrize("q", [5.0, 20.0])
def test_q_follows_the_bandwidth(tmp_path, q):
    folder = tmp_path / "run"
    write_tuning(folder, ramp(5.2e9, 70e6), ramp(5.6e9, 90e6), q=q)
    low, _ = runfolder.tuning_curves(folder)
    assert low[0]["q"] == pytest.approx(q, rel=0.02)


def test_nearest_step_in_either_order():
    rising = [{"f0": 5.8e9}, {"f0": 5.95e9}, {"f0": 6.1e9}]
    assert demo.nearest_step(rising) == 1
    assert demo.nearest_step(rising[::-1]) == 1
    assert demo.nearest_step([{"f0": 6.2e9}, {"f0": 5.9e9}]) == 1
    assert demo.nearest_step([{"f0": 5.9e9}, {"f0": 6.2e9}]) == 0
    with pytest.raises(MeasureError):
        demo.nearest_step([])


def test_missing_step_fails(tmp_path):
    folder = tmp_path / "run"
    write_tuning(folder, ramp(5.2e9, 70e6), ramp(5.6e9, 90e6))
    (folder / "tuning_band1_7.dat").unlink()
    with pytest.raises(MeasureError, match="tuning_band1_7"):
        runfolder.tuning_curves(folder)


def test_garbled_step_fails(tmp_path):
    folder = tmp_path / "run"
    write_tuning(folder, ramp(5.2e9, 70e6), ramp(5.6e9, 90e6))
    path = folder / "tuning_band0_3.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:20]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="tuning_band0_3"):
        runfolder.tuning_curves(folder)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such run folder"):
        demo.summary(tmp_path, "tt")


def test_function_vtune_needs_exactly_one_line(tmp_path):
    (tmp_path / "run.log").write_text("vtune for 6 GHz: 0.6745 V\n")
    assert demo.function_vtune(tmp_path) == pytest.approx(0.6745)
    (tmp_path / "run.log").write_text("vtune for 6 GHz: 0.6745 V\nvtune for 6 GHz: 0.7 V\n")
    with pytest.raises(MeasureError):
        demo.function_vtune(tmp_path)
    (tmp_path / "run.log").write_text("vtune for 6 GHz: 0.67Note: gmin stepping V\n")
    with pytest.raises(MeasureError):
        demo.function_vtune(tmp_path)


def test_summary_reads_both_benches(tmp_path):
    write_tuning(tmp_path / "spec" / "tuning" / "tt", ramp(5.2e9, 70e6), ramp(5.6e9, 90e6))
    function = tmp_path / "spec" / "function" / "tt"
    function.mkdir(parents=True)
    (function / "run.sp").write_text(DECK)
    (function / "cells.spice").write_text(CELLS)
    (function / "run.log").write_text("vtune for 6 GHz: 0.6745 V\n")
    import numpy
    time = numpy.arange(0, 81e-9, 2e-12)
    source = sum(0.005 * numpy.cos(2 * math.pi * f * time) for f in (4e9, 6e9, 9e9))
    output = sum(0.005 * g * numpy.cos(2 * math.pi * f * time) for f, g in ((4e9, 0.25), (6e9, 2.0), (9e9, 0.1)))
    numpy.savetxt(function / "function.dat", numpy.column_stack([time, output, time, source]))
    result = demo.summary(tmp_path, "tt")
    assert result["view"] == "extracted core"
    assert result["code"] == 2
    assert result["gains"]["f0"] == pytest.approx(2.0, rel=1e-3)
    assert result["gains"]["f0/1.5"] == pytest.approx(0.25, rel=1e-3)
    assert result["gains"]["1.5 f0"] == pytest.approx(0.1, rel=1e-3)
