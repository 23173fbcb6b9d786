"""Noise figure from ngspice .noise, referred to 290 K."""

import math

from .data import MeasureError

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0


def noise_figure_db(input_noise, source_ohm, temp_celsius):
    """Noise figure from the input-referred noise density (V^2/Hz) at the source.

    The simulator holds the source resistance at the run's temperature, so its excess
    over 290 K is taken off before the ratio.
    """
    if source_ohm <= 0:
        raise MeasureError("source resistance must be positive")
    kelvin = temp_celsius + 273.15
    if kelvin <= 0:
        raise MeasureError("temperature below absolute zero")
    source_run = 4 * BOLTZMANN * kelvin * source_ohm
    source_reference = 4 * BOLTZMANN * T_REFERENCE * source_ohm
    added = input_noise - source_run
    if added < -0.01 * source_run:
        raise MeasureError("input noise below the source's own: wrong source or units")
    return 10 * math.log10((max(added, 0.0) + source_reference) / source_reference)
