import pytest

from meas import noise
from meas.data import MeasureError, read_columns

K = 1.380649e-23


def test_noiseless_circuit_reads_zero_db_at_any_temperature():
    for temp in (-40.0, 27.0, 85.0):
        source = 4 * K * (temp + 273.15) * 100
        assert noise.noise_figure_db(source, 100, temp) == pytest.approx(0.0, abs=1e-9)


def test_equal_added_noise_reads_three_db():
    source = 4 * K * 290 * 100
    assert noise.noise_figure_db(2 * source, 100, 290 - 273.15) == pytest.approx(3.0103, abs=1e-3)


def test_matched_load_through_ngspice(run_case):
    _, spectrum = read_columns(run_case("matched_load_noise.sp"), 2)
    # the 100 ohm load at 300.15 K refers to the input as an equal resistor: F = 1 + 300.15/290
    nf = noise.noise_figure_db(spectrum[1] ** 2, 100, 27.0)
    assert nf == pytest.approx(10 * 0.3077, abs=0.02)


def test_impossible_inputs_fail():
    with pytest.raises(MeasureError):
        noise.noise_figure_db(1e-19, 100, 27.0)
    with pytest.raises(MeasureError):
        noise.noise_figure_db(1e-17, 0, 27.0)
