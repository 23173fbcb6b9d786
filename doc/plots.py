#!/usr/bin/env python3
"""Datasheet plots from the output folder of a sign-off run."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import bench, demod, runfolder, tank, trim, wake  # noqa: E402
from meas.data import MeasureError, read_columns, read_complex  # noqa: E402

DOC = ROOT / "doc"
BAND_STYLES = (("low band", "-"), ("high band", "--"))
DPI = 90


def colors(names):
    palette = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    return {name: palette[index % len(palette)] for index, name in enumerate(names)}


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def read_tuning(run, corners):
    curves, views = {}, []
    for corner in corners:
        folder = runfolder.bench_dir(run, "tuning", corner)
        curves[corner] = runfolder.tuning_curves(folder)
        views.append(runfolder.core_view(folder))
        print(f"read {folder}: 2 bands of {bench.TUNING_STEPS} steps, {views[-1]}")
    return curves, runfolder.one_view(views)


def tuning_plot(corners, curves, view):
    figure, ax = pyplot.subplots(figsize=(7.6, 4.0))
    palette = colors(corners)
    ax.axhspan(5.4, 6.4, color="0.92", zorder=0, label="5.4 to 6.4 GHz")
    for corner in corners:
        for (band, style), curve in zip(BAND_STYLES, curves[corner]):
            ax.plot([point["vtune"] for point in curve], [point["f0"] / 1e9 for point in curve],
                    style, marker=".", markersize=4, color=palette[corner], label=f"{corner}, {band}")
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("Center frequency (GHz)")
    ax.set_title(f"Tuning curves, Q-of-10 code, tuning bench, {view}", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    save(figure, "tuning_curves.png")


def read_q(run, corners):
    scans, views = {}, []
    for corner in corners:
        folder = runfolder.bench_dir(run, "qtrim", corner)
        scans[corner] = runfolder.q_scan(folder)
        views.append(runfolder.core_view(folder))
        scan, first, chosen = scans[corner]
        print(f"read {folder}: codes {', '.join(str(entry['code']) for entry in scan)}, trim code {chosen}, "
              f"first oscillating code {first}, {views[-1]}")
    return scans, runfolder.one_view(views)


def q_plot(corners, scans, view):
    figure, ax = pyplot.subplots(figsize=(6.4, 4.0))
    palette = colors(corners)
    ax.axhspan(*trim.Q_WINDOW, color="0.92", zorder=0, label="Q 25 to 40")
    for corner in corners:
        scan, first, chosen = scans[corner]
        stable = [entry for entry in scan if entry["stable"]]
        color = palette[corner]
        label = corner if first is None else f"{corner}, oscillates from code {first}"
        ax.semilogy([entry["code"] for entry in stable], [entry["q"] for entry in stable],
                    marker=".", markersize=4, color=color, label=label)
        trimmed = next(entry for entry in stable if entry["code"] == chosen)
        ax.plot(trimmed["code"], trimmed["q"], "o", markersize=7, markerfacecolor="none", color=color)
        if first is not None:
            ax.axvline(first, color=color, linestyle=":", linewidth=1.2)
    ax.plot([], [], "o", markerfacecolor="none", color="black", label="trim code")
    ax.plot([], [], ":", color="black", label="first oscillating code")
    ax.set_xlabel("Q code")
    ax.set_ylabel("Loaded Q of the tank at 6 GHz")
    ax.set_ylim(5, 1000)
    ax.set_title(f"Q against code, qtrim bench, {view}", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="upper left")
    save(figure, "q_code.png")


def read_wake(run, corner):
    folder = runfolder.bench_dir(run, "wake", corner)
    view = runfolder.core_view(folder)
    response = tank.analyse(*read_complex(folder / "wake_ac.dat"))
    tolerance = demod.phase_tolerance(response["q"])
    _, final_amplitude, final_phase = demod.sliding(*read_columns(folder / "wake_settled.dat", 2, 100), 6e9)
    ends, amplitude, phase = demod.sliding(*read_columns(folder / "wake_off.dat", 2, 100), 6e9)
    settle, settled = demod.settle_time(ends, amplitude, phase, final_amplitude[-1], final_phase[-1],
                                        wake.WAKE_EDGE_S, 1.0, tolerance)
    if not settled:
        raise MeasureError(f"{folder}: wake_off.dat does not settle inside the run")
    print(f"read {folder}: wake_off.dat and wake_settled.dat, settled {settle * 1e9:.2f} ns after the edge, {view}")

    after = ends >= wake.WAKE_EDGE_S
    return {
        "corner": corner,
        "view": view,
        "settle": settle,
        "tolerance": tolerance,
        "time": (ends[after] - wake.WAKE_EDGE_S) * 1e9,
        "gain_error": [20 * math.log10(max(value, 1e-12) / final_amplitude[-1]) for value in amplitude[after]],
        "phase_error": [math.degrees(math.remainder(value - final_phase[-1], 2 * math.pi))
                        for value in phase[after]],
    }


def wake_plot(wake):
    time, settle = wake["time"], wake["settle"]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(time, wake["gain_error"], color="C0", linewidth=1)
    top.axhspan(-1, 1, color="0.92", zorder=0)
    top.set_ylim(-10, 3)
    top.set_ylabel("Gain error (dB)")
    bottom.plot(time, wake["phase_error"], color="C1", linewidth=1)
    degrees = math.degrees(wake["tolerance"])
    bottom.axhspan(-degrees, degrees, color="0.92", zorder=0)
    bottom.set_ylim(-4 * degrees, 4 * degrees)
    bottom.set_ylabel("Phase error (deg)")
    bottom.set_xlabel("Time after the enable edge (ns)")
    for ax in (top, bottom):
        ax.axvline(settle * 1e9, color="black", linestyle=":", linewidth=1)
        ax.grid(alpha=0.3)
    top.annotate(f"settled at {settle * 1e9:.1f} ns", (settle * 1e9, -8), xytext=(4, 0),
                 textcoords="offset points", fontsize=8)
    top.set_title(f"Wake-up from power-down at 6 GHz, {wake['corner']}, wake bench, {wake['view']}", fontsize=9)
    save(figure, "wake_up.png")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="output folder of signoff run or signoff sim, such as build/signoff/sakvel")
    args = parser.parse_args(argv)
    if not (args.run / "spec").is_dir():
        raise MeasureError(f"{args.run}: no spec folder, so not a sign-off run folder")
    corners = runfolder.corners()

    # every input is read before the first plot is written, so a bad run leaves doc/ as it was
    tuning = read_tuning(args.run, corners)
    scans = read_q(args.run, corners)
    wake = read_wake(args.run, "tt")

    tuning_plot(corners, *tuning)
    q_plot(corners, *scans)
    wake_plot(wake)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
