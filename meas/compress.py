"""Compression law, its fit to measured levels, and the input 1 dB compression point."""

import math

from .data import MeasureError

SOURCE_OHM = 100.0
# the gain at the lowest level and 6 dB above it must agree this closely to count as small-signal
SMALL_SIGNAL_DB = 0.02
SMALL_SIGNAL_SPAN_DB = 6.0


def emf_amplitude(dbm, source_ohm=SOURCE_OHM):
    """Peak open-circuit amplitude of a source whose available power is `dbm`."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def available_dbm(amplitude, source_ohm=SOURCE_OHM):
    """Available power of a source with peak open-circuit amplitude `amplitude`."""
    if amplitude <= 0:
        raise MeasureError("the amplitude must be positive")
    return 10 * math.log10(amplitude ** 2 / (8 * source_ohm) / 1e-3)


def p1db(levels_dbm, gains_db):
    """Input level at which the gain has fallen 1 dB below its small-signal value.

    The levels must rise, and the gain must move less than SMALL_SIGNAL_DB over the first
    SMALL_SIGNAL_SPAN_DB of the sweep, so that the first gain is the small-signal one. The
    point is interpolated linearly in dB.
    """
    if len(levels_dbm) != len(gains_db) or len(levels_dbm) < 3:
        raise MeasureError("a P1dB search needs three or more levels with their gains")
    if any(b <= a for a, b in zip(levels_dbm, levels_dbm[1:])):
        raise MeasureError("the input levels do not rise")
    above = next((index for index, level in enumerate(levels_dbm)
                  if level >= levels_dbm[0] + SMALL_SIGNAL_SPAN_DB), None)
    if above is None or abs(gains_db[above] - gains_db[0]) > SMALL_SIGNAL_DB:
        raise MeasureError("the sweep does not start in the small-signal region")
    target = gains_db[0] - 1.0
    for index in range(1, len(levels_dbm)):
        if gains_db[index] <= target:
            above, below = gains_db[index - 1], gains_db[index]
            share = (above - target) / (above - below)
            return levels_dbm[index - 1] + share * (levels_dbm[index] - levels_dbm[index - 1])
    raise MeasureError("the gain never falls 1 dB inside the sweep")


def law(amplitude, gain, share, knee, saturation, smoothness):
    """Output amplitude of the model's compression law for a source amplitude.

    The linear output is gain times amplitude. The first factor takes `share` of the gain
    away above `knee` (an output amplitude), as the cross-coupled pair's conductance falls at
    large swing and leaves the rest of the tank's loss. The second is a Rapp limit on the
    source amplitude, at `saturation`, for the gain stage.
    """
    linear = gain * amplitude
    falloff = 1 - share + share / math.sqrt(1 + (linear / knee) ** 2)
    power = 2 * smoothness
    return linear * falloff / (1 + (amplitude / saturation) ** power) ** (1 / power)


def simplex(function, start, steps, iterations=600):
    """Nelder-Mead minimum of `function` from `start`, for a fixed number of iterations."""
    points = [list(start)]
    for index, step in enumerate(steps):
        point = list(start)
        point[index] += step
        points.append(point)
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = sorted(range(len(points)), key=values.__getitem__)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centroid = [sum(column) / (len(points) - 1) for column in zip(*points[:-1])]
        worst = points[-1]
        reflected = [2 * c - w for c, w in zip(centroid, worst)]
        value = function(reflected)
        if value < values[0]:
            expanded = [3 * c - 2 * w for c, w in zip(centroid, worst)]
            expanded_value = function(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = [(c + w) / 2 for c, w in zip(centroid, worst)]
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0]] + [[(a + b) / 2 for a, b in zip(points[0], point)] for point in points[1:]]
                values = [values[0]] + [function(point) for point in points[1:]]
    best = min(range(len(points)), key=values.__getitem__)
    return points[best], values[best]


def fit_law(amplitudes, outputs, gain, share):
    """knee, saturation and smoothness of `law` that best fit the outputs in dB.

    The small-signal gain and the pair's share are held. The fit works on the logarithm of
    each parameter, so every parameter stays positive.
    """
    if len(amplitudes) != len(outputs) or len(amplitudes) < 5:
        raise MeasureError("a fit needs five or more levels")
    if min(amplitudes) <= 0 or min(outputs) <= 0 or gain <= 0:
        raise MeasureError("the fit needs positive amplitudes and gain")
    if not 0 <= share < 1:
        raise MeasureError(f"the pair's share {share} lies outside 0 to 1")

    def error(vector):
        try:
            parameters = [math.exp(value) for value in vector]
            return sum((20 * math.log10(law(a, gain, share, *parameters) / out)) ** 2
                       for a, out in zip(amplitudes, outputs))
        except (OverflowError, ValueError, ZeroDivisionError):
            return math.inf

    # a few starts, because a knee far above the outputs is a local minimum
    top, largest = max(outputs), max(amplitudes)
    results = []
    for knee in (top / 16, top / 4, top):
        for saturation in (largest / 2, largest, 2 * largest):
            start = [math.log(knee), math.log(saturation), math.log(1.5)]
            results.append(simplex(error, start, [0.5] * 3))
    best, value = min(results, key=lambda result: result[1])
    best, value = simplex(error, best, [0.2] * 3)
    if not math.isfinite(value):
        raise MeasureError("the compression fit did not converge")
    return tuple(math.exp(value) for value in best), math.sqrt(value / len(amplitudes))
