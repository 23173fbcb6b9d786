import math

import numpy
import pytest

from meas import demod
from meas.data import MeasureError

F = 6e9


def tone(envelope, phase=0.3, end=150e-9, step=1e-12):
    time = numpy.arange(0, end, step)
    return time, envelope(time) * numpy.cos(2 * math.pi * F * time + phase)


def test_amplitude_and_phase_of_steady_tone():
    time, voltage = tone(lambda t: 0.2 + 0 * t, phase=0.7)
    ends, amplitude, phase = demod.sliding(time, voltage, F)
    assert amplitude[-1] == pytest.approx(0.2, rel=5e-4)
    assert phase[-1] == pytest.approx(0.7, abs=1e-3)


def test_slow_tail_is_caught_against_a_settled_final():
    # 2 dB low at 14 ns, decaying with 300 ns: the true error stays above 1 dB past 60 ns
    edge, tau = 0.0, 300e-9
    k = (1 - 10 ** (-2 / 20)) * math.exp(14e-9 / tau)
    time, voltage = tone(lambda t: 1 - k * numpy.exp(-(t - edge) / tau), end=400e-9)
    ends, amplitude, phase = demod.sliding(time, voltage, F)
    # the final values come from a separate settled run through the same demodulator
    steady_time, steady = tone(lambda t: 1 + 0 * t, end=20e-9)
    _, final_amplitude, final_phase = demod.sliding(steady_time, steady, F)
    settled, inside = demod.settle_time(ends, amplitude, phase, final_amplitude[-1], final_phase[-1],
                                        edge, 1.0, math.radians(11))
    assert inside
    expected = tau * math.log(k / (1 - 10 ** (-1 / 20)))
    assert settled == pytest.approx(expected, rel=0.02)
    assert settled > 60e-9


def test_phase_error_sets_the_time():
    # amplitude right at once, phase settles exponentially from 0.5 rad with 5 ns
    time = numpy.arange(0, 100e-9, 5e-12)
    phase = 0.3 + 0.5 * numpy.exp(-time / 5e-9)
    voltage = numpy.cos(2 * math.pi * F * time + phase)
    ends, amplitude, measured = demod.sliding(time, voltage, F)
    tolerance = demod.phase_tolerance(10)
    settled, _ = demod.settle_time(ends, amplitude, measured, 1.0, 0.3, 0.0, 1.0, tolerance)
    assert settled == pytest.approx(5e-9 * math.log(0.5 / tolerance), abs=1.5e-9)


def test_unsettled_run_gives_its_length_as_a_lower_bound():
    time, voltage = tone(lambda t: 0.5 + 0 * t)
    ends, amplitude, phase = demod.sliding(time, voltage, F)
    settled, inside = demod.settle_time(ends, amplitude, phase, 1.0, 0.3, 0.0, 1.0, 0.2)
    assert not inside
    assert settled == pytest.approx(ends[-1])


def test_no_window_after_the_edge_fails():
    time, voltage = tone(lambda t: 1 + 0 * t, end=10e-9)
    ends, amplitude, phase = demod.sliding(time, voltage, F)
    with pytest.raises(MeasureError):
        demod.settle_time(ends, amplitude, phase, 1.0, 0.3, 20e-9, 1.0, 0.2)


def test_phase_tolerance_value():
    assert demod.phase_tolerance(10) == pytest.approx(math.atan(0.2))
    with pytest.raises(MeasureError):
        demod.phase_tolerance(0)
