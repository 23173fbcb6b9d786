"""Compression law of the model, fitted to the whole circuit at tt and the Q-of-10 code."""

import argparse
import concurrent.futures
import math
import sys
from pathlib import Path

from . import compress, crossings, model, tones
from .data import MeasureError, read_columns, read_complex
from .qtrim import code_lines

OUT = crossings.ROOT / "build" / "law"
LAW = crossings.ROOT / "model" / "compression.law"
CORNER = "tt"
LEVELS_DBM = [-50 + 2 * k for k in range(26)]
STOP_S = 12e-9
WINDOW_S = (6e-9, 12e-9)
JOBS = 2
SHARE_SWEEP = "ac lin 201 5.7g 6.3g"


def level_deck(header, netlist, levels, share):
    """The whole circuit at 6 GHz and the Q-of-10 code, one transient per source level.

    With `share`, the peak gain at code 0 and at the Q-of-10 code is written first: the
    pair's share of the tank's loss is one less their ratio.
    """
    qcode10, _, _ = model.bench_settings()
    lines = ["Sakvel compression at 6 GHz", *header, *netlist]
    lines += crossings.expand("benches/lib/frame.inc") + crossings.expand("benches/lib/enable_high.inc")
    lines.append("vin sp sn dc 0 ac 1 sin(0 0.01 6g)")
    lines += crossings.expand("benches/lib/center6g.inc")
    lines += [".control", "set num_threads=1"]
    if share:
        lines += model.control_start()
        for code, name in ((qcode10, "share_code"), (0, "share_zero")):
            lines += code_lines(code) + [SHARE_SWEEP, f"wrdata {name}.dat v(outp, outn)", "destroy all"]
        lines += code_lines(qcode10)
    lines.append("option method=trap")
    for dbm in levels:
        amplitude = compress.emf_amplitude(dbm)
        lines += [f"alter @vin[sin] = [ 0 {amplitude:.9g} 6g ]",
                  f"tran 4p {STOP_S * 1e9:g}n 0 4p",
                  f"wrdata level_{dbm:+.0f}.dat v(outp, outn)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_part(folder, index, header, netlist, levels):
    part = folder / f"part{index}"
    part.mkdir(parents=True, exist_ok=True)
    (part / ".spiceinit").write_text("\n".join(crossings.spiceinit()) + "\n")
    deck = part / "levels.sp"
    deck.write_text(level_deck(header, netlist, levels, share=index == 0))
    model.ngspice(deck, part / "levels.log")
    outputs = {}
    for dbm in levels:
        time, voltage = read_columns(part / f"level_{dbm:+.0f}.dat", 2, min_rows=100)
        outputs[dbm] = tones.amplitude(time, voltage, 6e9, *WINDOW_S)
    if index == 0:
        peaks = [max(abs(value) for value in read_complex(part / f"{name}.dat", min_rows=10)[1])
                 for name in ("share_code", "share_zero")]
        outputs["share"] = pair_share(*peaks)
    return outputs


def pair_share(peak_code, peak_zero):
    """The pair's share of the tank's loss from the peak gains with and without it."""
    if peak_code <= 0 or not 0 < peak_zero <= peak_code:
        raise MeasureError(f"peak gains {peak_code} and {peak_zero} do not show the pair's conductance")
    return 1 - peak_zero / peak_code


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.law")
    parser.add_argument("--corner", default=CORNER, help="another corner writes a check of the law, not the law")
    parser.add_argument("--out", type=Path, help="default: the model's law at tt, and the run's "
                        "folder in build/law for another corner")
    args = parser.parse_args(argv)
    config, limits = crossings.load_config()
    points = crossings.points(limits)
    if args.corner not in points:
        raise MeasureError(f"unknown corner {args.corner}")
    point = points[args.corner]
    header = crossings.header(point, point["temp"])
    netlist = crossings.netlist(config)
    folder = OUT / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    if args.out is None:
        args.out = LAW if args.corner == CORNER else folder / "compression.law"

    parts = [LEVELS_DBM[index::JOBS] for index in range(JOBS)]
    outputs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run_part, folder, index, header, netlist, levels) for index, levels in enumerate(parts)]
        for future in futures:
            outputs.update(future.result())

    share = outputs.pop("share")
    levels = sorted(outputs)
    amplitudes = [compress.emf_amplitude(dbm) for dbm in levels]
    measured = [outputs[dbm] for dbm in levels]
    gains = [20 * math.log10(out / a) for out, a in zip(measured, amplitudes)]
    circuit_p1db = compress.p1db(levels, gains)
    small = measured[0] / amplitudes[0]
    (knee, saturation, smoothness), rms = compress.fit_law(amplitudes, measured, small, share)
    fine = [-70 + 0.05 * k for k in range(1401)]
    law_gains = [20 * math.log10(compress.law(compress.emf_amplitude(dbm), small, share, knee, saturation,
                                              smoothness) / compress.emf_amplitude(dbm)) for dbm in fine]
    law_p1db = compress.p1db(fine, law_gains)

    made = "`make law` (python3 -m meas.law)" if args.corner == CORNER else f"python3 -m meas.law --corner {args.corner}"
    lines = [
        f"# Generated by {made}; do not edit.",
        f"# Compression law fitted to the whole circuit (extracted core) at {args.corner}, 6 GHz, the",
        "# Q-of-10 code and band pin 1, one transient per level with the output amplitude taken from",
        "# 6 to 12 ns. Input is the available power of the 100 ohm differential source; output is",
        "# the peak differential voltage at outp, outn.",
        "# The model takes the pair's share of the tank's loss from its own parameters; the fit held",
        f"# the whole circuit's own share, {share:.4f} (one less the peak gain at code 0 over the",
        "# Q-of-10 code's).",
        f"# small-signal gain from the source's open-circuit voltage {20 * math.log10(small):.3f} dB",
        f"# input P1dB: {circuit_p1db:.2f} dBm measured, {law_p1db:.2f} dBm from the law; fit error {rms:.3f} dB rms",
        f"law_knee {knee:.6g}",
        f"law_sat {saturation:.6g}",
        f"law_smooth {smoothness:.6g}",
    ]
    lines += [f"# point {dbm:+.1f} dBm {out:.6g} V" for dbm, out in zip(levels, measured)]
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"law failed: {error}", file=sys.stderr)
        sys.exit(1)
