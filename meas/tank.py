"""Center frequency, loaded Q and stability of a tank from its AC impedance."""

import math

from .data import MeasureError


def peak_index(magnitude):
    index = max(range(len(magnitude)), key=magnitude.__getitem__)
    if index == 0 or index == len(magnitude) - 1:
        raise MeasureError("the response peaks at the edge of the sweep")
    return index


def center_frequency(freq, magnitude):
    """Frequency of the peak, refined by a parabola through the three highest points."""
    index = peak_index(magnitude)
    x0, x1, x2 = freq[index - 1:index + 2]
    y0, y1, y2 = magnitude[index - 1:index + 2]
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    if a >= 0:
        return x1
    vertex = -b / (2 * a)
    return min(max(vertex, x0), x2)


def _crossing(freq, magnitude, level, start, step):
    index = start
    while 0 <= index + step < len(magnitude):
        nxt = index + step
        if magnitude[nxt] <= level:
            fraction = (magnitude[index] - level) / (magnitude[index] - magnitude[nxt])
            return freq[index] + fraction * (freq[nxt] - freq[index])
        index = nxt
    raise MeasureError("the response does not fall 3 dB inside the sweep")


def bandwidth(freq, magnitude):
    """3 dB bandwidth around the peak, from linear interpolation of |H|."""
    index = peak_index(magnitude)
    level = magnitude[index] / math.sqrt(2)
    low = _crossing(freq, magnitude, level, index, -1)
    high = _crossing(freq, magnitude, level, index, +1)
    return high - low


def analyse(freq, impedance):
    """Center, Q, real part at the center and the stability verdict of a tank impedance.

    The real part of the impedance at the center is positive for a stable tank and
    negative once the net conductance is negative; the magnitude alone cannot tell.
    """
    if len(freq) != len(impedance) or len(freq) < 5:
        raise MeasureError("too few AC points")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasureError("frequencies are not increasing")
    magnitude = [abs(value) for value in impedance]
    center = center_frequency(freq, magnitude)
    q = center / bandwidth(freq, magnitude)
    index = peak_index(magnitude)
    real = impedance[index].real
    return {"f0": center, "q": q, "re_z": real, "stable": real > 0}
