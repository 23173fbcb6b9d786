"""Ring-down of the tank after a small differential charge kick."""

import numpy

from .data import MeasureError

VOID_MV = 20.0


def envelope_at(time, voltage, at, period):
    """Peak |v| within one period centred on `at`."""
    time = numpy.asarray(time)
    voltage = numpy.asarray(voltage)
    mask = (time >= at - period / 2) & (time <= at + period / 2)
    if mask.sum() < 8:
        raise MeasureError(f"fewer than 8 samples in the period around {at * 1e9:.1f} ns")
    return float(numpy.max(numpy.abs(voltage[mask])))


def ratio(time, voltage, kick_at, frequency, early=5e-9, late=25e-9):
    """Envelope 25 ns after the kick over the envelope 5 ns after it.

    The pre-kick level is taken off first so that a differential offset does not count
    as ringing. A run whose early envelope exceeds 20 mV is void: a large kick can
    settle onto the limit cycle of an oscillating tank and read as a decay.
    """
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    if time[-1] < kick_at + late + 0.5 / frequency:
        raise MeasureError("the run ends before the late envelope point")
    before = (time >= kick_at - 1e-9) & (time < kick_at)
    if before.sum() < 4:
        raise MeasureError("too few samples before the kick")
    ringing = voltage - numpy.mean(voltage[before])
    period = 1.0 / frequency
    first = envelope_at(time, ringing, kick_at + early, period)
    last = envelope_at(time, ringing, kick_at + late, period)
    if first > VOID_MV * 1e-3:
        raise MeasureError(f"void run: {first * 1e3:.1f} mV at {early * 1e9:.0f} ns exceeds {VOID_MV:.0f} mV")
    if first < 1e-9:
        raise MeasureError("no ringing seen: the kick did not reach the tank")
    return last / first, first
