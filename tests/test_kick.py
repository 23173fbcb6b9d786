import math

import numpy
import pytest

from meas import kick
from meas.data import MeasureError, read_columns


def ringing(q, amplitude=5e-3, frequency=6e9, kick_at=1e-9, end=30e-9, step=2e-12):
    time = numpy.arange(0, end, step)
    decay = math.pi * frequency / q
    after = time >= kick_at
    voltage = numpy.zeros_like(time)
    voltage[after] = amplitude * numpy.exp(-decay * (time[after] - kick_at)) * numpy.sin(
        2 * math.pi * frequency * (time[after] - kick_at))
    return time, voltage + 0.01


def test_decay_ratio_of_known_q():
    q = 200.0
    time, voltage = ringing(q)
    value, _ = kick.ratio(time, voltage, 1e-9, 6e9)
    assert value == pytest.approx(math.exp(-math.pi * 6e9 / q * 20e-9), rel=0.02)


def test_growing_ringing_reads_above_one():
    time, voltage = ringing(-400.0, amplitude=1e-3)
    value, _ = kick.ratio(time, voltage, 1e-9, 6e9)
    assert value > 1


def test_saturating_tank_reads_above_one(run_case):
    # 3.5 fC into one side is 7 fC differential, about 2.5 mV on this half-tank
    time, voltage = read_columns(run_case("saturating_tank.sp", KICK_CHARGE=3.5e-15), 2)
    value, first = kick.ratio(time, voltage, 1e-9, 6.0e9)
    assert first < 20e-3
    assert value > 1


def test_large_kick_is_void(run_case):
    # 0.45 pC leaves about 0.3 V, which settles onto the 0.23 V limit cycle
    time, voltage = read_columns(run_case("saturating_tank.sp", KICK_CHARGE=0.45e-12), 2)
    with pytest.raises(MeasureError, match="void"):
        kick.ratio(time, voltage, 1e-9, 6.0e9)


def test_missing_kick_and_short_run_fail():
    time = numpy.arange(0, 30e-9, 2e-12)
    with pytest.raises(MeasureError):
        kick.ratio(time, numpy.zeros_like(time), 1e-9, 6e9)
    time, voltage = ringing(50.0, end=20e-9)
    with pytest.raises(MeasureError):
        kick.ratio(time, voltage, 1e-9, 6e9)
