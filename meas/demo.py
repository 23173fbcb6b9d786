"""Response of the whole circuit at one corner, from a run of the tuning and function benches."""

import argparse
import math
import re
import sys
from pathlib import Path

from . import bench, runfolder
from .data import MeasureError

TARGET_HZ = 6e9
BAND_NAMES = ("low", "high")


def nearest_step(curve, target=TARGET_HZ):
    """Index of the tuning step whose center is nearest the target."""
    if not curve:
        raise MeasureError("no tuning steps")
    return min(range(len(curve)), key=lambda index: abs(curve[index]["f0"] - target))


def function_vtune(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such log")
    found = re.findall(r"^vtune for 6 GHz: ([-+0-9.eE]+) V$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{log}: expected one vtune for 6 GHz, found {len(found)}")
    return float(found[0])


def summary(run, corner):
    tuning = runfolder.bench_dir(run, "tuning", corner)
    function = runfolder.bench_dir(run, "function", corner)
    curves = runfolder.tuning_curves(tuning)
    steps = [nearest_step(curve) for curve in curves]
    return {
        "corner": corner,
        "vdd": runfolder.deck_param(tuning / "run.sp", "vdd"),
        "temp": runfolder.deck_temp(tuning / "run.sp"),
        "code": runfolder.deck_param(tuning / "run.sp", "qcode10"),
        "view": runfolder.one_view([runfolder.core_view(tuning), runfolder.core_view(function)]),
        "curves": curves,
        "steps": steps,
        "gains": bench.tone_gains(function),
        "function_vtune": function_vtune(function),
        "function_band": int(runfolder.deck_param(function / "run.sp", "band6g")),
        "tuning": tuning,
    }


def print_summary(result):
    print(f"Sakvel at {result['corner']} ({result['vdd']:g} V, {result['temp']:g} C), "
          f"{result['view']}, Q-of-10 code {result['code']:g}")
    print()
    print("Tuning step nearest 6 GHz (tuning bench, AC)")
    print(f"{'Band':<6}{'Step':>6}{'vtune (V)':>12}{'Center (GHz)':>15}{'Loaded Q':>11}")
    for name, curve, step in zip(BAND_NAMES, result["curves"], result["steps"]):
        point = curve[step]
        print(f"{name:<6}{step:>6}{point['vtune']:>12.3f}{point['f0'] / 1e9:>15.3f}{point['q']:>11.2f}")
    print()
    band = BAND_NAMES[result["function_band"]]
    print(f"Tones after an enable edge (function bench, {band} band, vtune {result['function_vtune']:.3f} V)")
    print(f"{'Tone':<8}{'Frequency (GHz)':>17}{'Gain (dB)':>11}")
    for label, frequency in bench.TONES:
        print(f"{label:<8}{frequency / 1e9:>17.1f}{20 * math.log10(result['gains'][label]):>11.2f}")


def plot_response(result, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8.4, 3.4), sharey=True, layout="constrained")
    for band, (name, ax) in enumerate(zip(BAND_NAMES, axes)):
        curve = result["curves"][band]
        marked = result["steps"][band]
        colors = pyplot.cm.viridis([index / (len(curve) - 1) for index in range(len(curve))])
        for index, (freq, magnitude) in enumerate(runfolder.tuning_gains(result["tuning"], band)):
            decibels = [20 * math.log10(max(value, 1e-12)) for value in magnitude]
            gigahertz = [value / 1e9 for value in freq]
            if index == marked:
                point = curve[index]
                ax.plot(gigahertz, decibels, color="black", linewidth=1.8, zorder=3,
                        label=f"vtune {point['vtune']:.2f} V: {point['f0'] / 1e9:.3f} GHz, Q {point['q']:.1f}")
            else:
                ax.plot(gigahertz, decibels, color=colors[index], linewidth=0.8)
        ax.axvline(TARGET_HZ / 1e9, color="grey", linestyle=":", linewidth=0.8)
        ax.set_title(f"{name} band (band = {band})", fontsize=9)
        ax.set_xlabel("Frequency (GHz)")
        ax.legend(fontsize=7, loc="lower center")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("Gain, inputs to outputs (dB)")
    scale = matplotlib.cm.ScalarMappable(matplotlib.colors.Normalize(0, result["vdd"]), "viridis")
    figure.colorbar(scale, ax=axes, label="vtune (V)", fraction=0.04)
    figure.suptitle(f"Response over vtune in {bench.TUNING_STEPS} steps, {result['corner']}, "
                    f"tuning bench, {result['view']}", fontsize=9)
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.demo")
    parser.add_argument("run", type=Path, help="folder given to signoff sim --out")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    result = summary(args.run, args.corner)
    print_summary(result)
    path = args.run / "response.png"
    plot_response(result, path)
    print()
    print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"demo failed: {error}", file=sys.stderr)
        sys.exit(1)
