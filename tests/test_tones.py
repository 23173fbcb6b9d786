import math

import numpy
import pytest

from meas import tones
from meas.data import MeasureError


def three_tones(step=2e-12, end=81e-9):
    time = numpy.arange(0, end, step)
    voltage = (0.2 * numpy.cos(2 * math.pi * 6e9 * time + 0.4)
               + 0.05 * numpy.sin(2 * math.pi * 4e9 * time)
               + 0.01 * numpy.cos(2 * math.pi * 9e9 * time - 1.0))
    return time, voltage


@pytest.mark.parametrize("frequency, expected", [(6e9, 0.2), (4e9, 0.05), (9e9, 0.01)])
def test_each_tone_is_separated(frequency, expected):
    time, voltage = three_tones()
    assert tones.amplitude(time, voltage, frequency, 50e-9, 80e-9) == pytest.approx(expected, rel=5e-3)


def test_window_outside_the_run_fails():
    time, voltage = three_tones(end=40e-9)
    with pytest.raises(MeasureError):
        tones.amplitude(time, voltage, 6e9, 50e-9, 80e-9)
    with pytest.raises(MeasureError):
        tones.amplitude(time, voltage, 6e9, 20e-9, 20.5e-9)
