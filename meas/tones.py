"""Amplitude of a tone over a window of whole cycles."""

import math

import numpy

from .data import MeasureError


def amplitude(time, voltage, frequency, start, stop, per_cycle=64):
    """Single-bin DFT of `voltage` at `frequency` over [start, stop], resampled evenly."""
    time = numpy.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the window lies outside the run")
    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < 10:
        raise MeasureError("fewer than 10 cycles in the window")
    count = cycles * per_cycle
    grid = start + numpy.arange(count) / (frequency * per_cycle)
    samples = numpy.interp(grid, time, voltage)
    phasor = numpy.exp(-2j * math.pi * frequency * grid)
    return float(abs(2 * numpy.mean(samples * phasor)))
