"""Figures of the Sakvel benches from the data their decks leave in SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy

from . import noise, tank, tones, tuning
from .data import MeasureError, print_figure, read_columns, read_complex

SOURCE_OHM = 100.0
TUNING_STEPS = 13
TONES = (("f0/1.5", 4e9), ("f0", 6e9), ("1.5 f0", 9e9))
TONE_WINDOW_S = (50e-9, 80e-9)
POWERDOWN_STATES = [(cal, band, code, tune) for cal in (0, 1) for band in (0, 1) for code in (0, 31)
                    for tune in (0, 1)]
# enabled before the edge at 10 ns, then read over the last half microsecond of a 3 us run,
# after about five time constants of the bias filters
POWERDOWN_ENABLED_S = (2e-9, 9e-9)
POWERDOWN_EARLIER_S = (2.0e-6, 2.5e-6)
POWERDOWN_WINDOW_S = (2.5e-6, 3.0e-6)
POWERDOWN_ENABLED_MIN_A = 1e-3
POWERDOWN_RISE = 0.005


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_temp():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    return float(value)


def center_of(path):
    freq, gain = read_complex(path)
    return tank.analyse(freq, gain)


def tuning_responses(folder, band):
    """Center and loaded Q of the gain at each vtune step of one band."""
    return [center_of(folder / f"tuning_band{band}_{index}.dat") for index in range(TUNING_STEPS)]


def post_tuning(folder):
    bands = []
    for band in (0, 1):
        centers = [response["f0"] for response in tuning_responses(folder, band)]
        print(f"band {band} centers GHz: " + " ".join(f"{f / 1e9:.3f}" for f in centers))
        bands.append(centers)
    # band pin 0 switches the bank in, so it is the low band
    for name, value in tuning.figures(bands[0], bands[1]).items():
        print_figure(name, value)


def post_noise(folder, temp):
    freq, spectrum = read_columns(folder / "noise_input.dat", 2, min_rows=3)
    density = spectrum[len(spectrum) // 2] ** 2
    print(f"input noise at {freq[len(freq) // 2] / 1e9:.3f} GHz: {math.sqrt(density) * 1e9:.3f} nV/rtHz")
    print_figure("nf_db", noise.noise_figure_db(density, SOURCE_OHM, temp))


def tone_gains(folder):
    """Gain from the input pins to the outputs at each tone, over the settled window."""
    time, output, time_again, source = read_columns(folder / "function.dat", 4, min_rows=100)
    if time != time_again:
        raise MeasureError("function.dat: the two vectors have different time scales")
    gains = {}
    for label, frequency in TONES:
        out = tones.amplitude(time, output, frequency, *TONE_WINDOW_S)
        pins = tones.amplitude(time, source, frequency, *TONE_WINDOW_S)
        gains[label] = out / pins
    return gains


def post_function(folder):
    gains = tone_gains(folder)
    for label, gain in gains.items():
        print(f"tone {label}: {20 * math.log10(gain):.2f} dB")
    print_figure("gain_db", 20 * math.log10(gains["f0"]))
    rejected = max(gains["f0/1.5"], gains["1.5 f0"])
    print_figure("selectivity_db", 20 * math.log10(gains["f0"] / rejected))


def window_average(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop], by the trapezoid rule."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(grid, time, values)
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(grid)) / 2 / (stop - start))


def worst_state(currents):
    """The pin state with the highest current, from a mapping of state to current."""
    if not currents:
        raise MeasureError("no pin state was read")
    return max(currents, key=lambda state: currents[state])


def powerdown_state(state):
    cal, band, code, tune = state
    return (f"calibration pins {'high' if cal else 'low'}, band {band}, code {code}, "
            f"vtune {'VDD' if tune else '0 V'}")


def powerdown_current(time, supply):
    """Supply current in uA over the last window of a run that enable takes into power-down.

    A current still falling at the end reads as an upper bound. One that rises between the
    last two windows, or a run that was not enabled before its edge, has no figure."""
    # the supply source reads negative while it delivers current
    enabled = -window_average(time, supply, *POWERDOWN_ENABLED_S)
    if enabled < POWERDOWN_ENABLED_MIN_A:
        raise MeasureError(f"only {enabled * 1e6:.2f} uA before the enable edge, so the run did not start enabled")
    earlier = -window_average(time, supply, *POWERDOWN_EARLIER_S) * 1e6
    later = -window_average(time, supply, *POWERDOWN_WINDOW_S) * 1e6
    if later > earlier * (1 + POWERDOWN_RISE):
        raise MeasureError(f"current still rising at the end of the run ({earlier:.4f} to {later:.4f} uA)")
    return later, earlier


def post_powerdown(folder):
    currents = {}
    for cal, band, code, tune in POWERDOWN_STATES:
        path = folder / f"powerdown_cal{cal}_band{band}_code{code}_vtune{tune}.dat"
        time, supply = read_columns(path, 2, min_rows=100)
        try:
            later, earlier = powerdown_current(time, supply)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        state = (cal, band, code, tune)
        currents[state] = later
        falling = " (still falling, an upper bound)" if later < earlier * (1 - POWERDOWN_RISE) else ""
        print(f"{powerdown_state(state)}: {later:.4f} uA{falling}")
    worst = worst_state(currents)
    print(f"worst state: {powerdown_state(worst)}")
    print_figure("idd_ua", currents[worst])


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: python3 -m meas.bench tuning|noise|powerdown|function")
    folder = run_dir()
    name = argv[1]
    if name == "tuning":
        post_tuning(folder)
    elif name == "noise":
        post_noise(folder, corner_temp())
    elif name == "powerdown":
        post_powerdown(folder)
    elif name == "function":
        post_function(folder)
    else:
        raise MeasureError(f"unknown bench {name!r}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
