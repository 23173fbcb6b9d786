"""Sliding quadrature demodulation of a tone, and the settling time it gives."""

import math

import numpy

from .data import MeasureError


def resample(time, voltage, step):
    time = numpy.asarray(time, dtype=float)
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    grid = numpy.arange(time[0], time[-1], step)
    return grid, numpy.interp(grid, time, voltage)


def sliding(time, voltage, frequency, cycles=4, per_cycle=64):
    """Amplitude and phase of the tone over a window of whole cycles ending at each time."""
    grid, samples = resample(time, voltage, 1.0 / (frequency * per_cycle))
    length = cycles * per_cycle
    if len(grid) <= length:
        raise MeasureError("the run is shorter than one demodulation window")
    omega = 2 * math.pi * frequency
    in_phase = numpy.concatenate(([0.0], numpy.cumsum(samples * numpy.cos(omega * grid))))
    quadrature = numpy.concatenate(([0.0], numpy.cumsum(samples * numpy.sin(omega * grid))))
    i_sum = (in_phase[length:] - in_phase[:-length]) * 2 / length
    q_sum = (quadrature[length:] - quadrature[:-length]) * 2 / length
    ends = grid[length - 1:]
    return ends, numpy.hypot(i_sum, q_sum), numpy.arctan2(-q_sum, i_sum)


def settle_time(ends, amplitude, phase, final_amplitude, final_phase, edge,
                db_tolerance, phase_tolerance):
    """Time from the edge until gain and phase stay within tolerance of their final values.

    Each window is stamped with its end, so the result is never early. Returns the time
    and whether the response settled inside the run; if it did not, the time is the
    length of the run after the edge, a lower bound.
    """
    if final_amplitude <= 0:
        raise MeasureError("final amplitude is not positive")
    after = ends >= edge
    if not numpy.any(after):
        raise MeasureError("no window ends after the edge")
    ends = ends[after]
    amplitude = numpy.maximum(amplitude[after], 1e-30)
    error_db = 20 * numpy.log10(amplitude / final_amplitude)
    error_phase = numpy.angle(numpy.exp(1j * (phase[after] - final_phase)))
    bad = (numpy.abs(error_db) > db_tolerance) | (numpy.abs(error_phase) > phase_tolerance)
    if bad[-1]:
        return ends[-1] - edge, False
    if not numpy.any(bad):
        return ends[0] - edge, True
    last_bad = numpy.nonzero(bad)[0][-1]
    return ends[last_bad + 1] - edge, True


def phase_tolerance(q_loaded, center_shift=0.01):
    """Phase change at a fixed tone for a given relative shift of a tank's center."""
    if q_loaded <= 0:
        raise MeasureError("Q must be positive")
    return math.atan(2 * q_loaded * center_shift)
