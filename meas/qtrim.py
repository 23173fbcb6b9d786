"""Q trim search and kick test, run by the sign-off as a command bench.

Codes are scanned upward from 0. At each code vtune is set for a 6 GHz center and the
tank impedance seen by a small differential test current gives Q (3 dB bandwidth) and
the sign of its real part. The choice among the stable codes is in trim.choose; the
chosen code and the next one up are then kicked with 7 fC in a transient.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import kick, tank, trim
from .data import MeasureError, print_figure, read_columns, read_complex

CODES = range(32)
KICK_AT = 1e-9
ROOT = Path(__file__).resolve().parent.parent


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]))


def expand(path):
    """A bench include with its own includes inlined, as the sign-off does for decks."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.extend(expand(match.group(1)))
        else:
            lines.append(line)
    return lines


def circuit(header, netlist):
    lines = ["Sakvel Q trim", f".include {header}", f".include {netlist}"]
    lines += expand("benches/lib/frame.inc")
    lines += expand("benches/lib/enable_high.inc")
    lines += [
        "vin sp sn dc 0 ac 0",
        # current into tankp and out of tankn, so v(tankp, tankn) is +Z
        "itest xdut.tankn xdut.tankp dc 0 ac 1",
    ]
    return lines


def code_lines(code):
    return [f"alter vq{bit} dc = {((code >> bit) & 1)} * $vmax" for bit in range(5)]


def control_start():
    return [".control", "set num_threads=1", "let top = @vsupply[dc]", 'set vmax = "$&top"']


def scan_deck(header, netlist):
    lines = circuit(header, netlist) + control_start()
    for code in CODES:
        lines += code_lines(code)
        lines += [
            "set lo = 0",
            "set hi = $vmax",
            "let step = 0",
            "while step < 9",
            "  let mid = ($lo + $hi) / 2",
            '  set mid = "$&mid"',
            "  alter vtune_set dc = $mid",
            "  ac lin 101 5.5g 6.5g",
            "  let z = mag(v(xdut.tankp) - v(xdut.tankn))",
            "  meas ac fpeak max_at z",
            "  if fpeak < 6e9",
            "    set lo = $mid",
            "  else",
            "    set hi = $mid",
            "  end",
            "  destroy all",
            "  let step = step + 1",
            "end",
            "let final = ($lo + $hi) / 2",
            'set final = "$&final"',
            "alter vtune_set dc = $final",
            f'echo "vtune code {code}: $final"',
            "ac lin 401 5g 7g",
            f"wrdata z_code{code}.dat v(xdut.tankp,xdut.tankn)",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_deck(header, netlist, runs):
    lines = circuit(header, netlist)
    # 70 uA for 100 ps puts 7 fC across the tank, about 10 mV differential
    lines.append("ikick xdut.tankp xdut.tankn pulse(0 70u 1n 10p 10p 90p 1)")
    lines += control_start() + ["option method=trap"]
    for code, vtune in runs:
        lines += code_lines(code)
        lines += [
            f"alter vtune_set dc = {vtune}",
            "tran 2p 27n 0 2p",
            f"wrdata kick_code{code}.dat v(xdut.tankp,xdut.tankn)",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(deck_path, log_path):
    # stderr goes to its own file because ngspice's notes there split the echo lines
    error_path = log_path.with_suffix(".err")
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=errors, timeout=1500)
    text = log_path.read_text()
    both = text + error_path.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|timestep too small",
                                           both, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed, see {log_path} and {error_path}")
    return text


def vtunes(log_text):
    found = {int(code): float(value) for code, value in
             re.findall(r"^vtune code (\d+): ([-+0-9.eE]+)$", log_text, re.MULTILINE)}
    if sorted(found) != list(CODES):
        raise MeasureError("the scan log lacks the vtune of some codes")
    return found


def main():
    header, netlist, folder = environment()
    deck = folder / "qtrim_scan.sp"
    deck.write_text(scan_deck(header, netlist))
    log = ngspice(deck, folder / "qtrim_scan.log")
    settings = vtunes(log)

    scan = []
    for code in CODES:
        result = tank.analyse(*read_complex(folder / f"z_code{code}.dat"))
        entry = {"code": code, "q": result["q"], "re_z": result["re_z"], "f0": result["f0"]}
        scan.append(entry)
        verdict = "stable" if result["stable"] else "oscillates"
        print(f"code {code}: vtune {settings[code]:.3f} V, center {result['f0'] / 1e9:.4f} GHz, "
              f"Q {result['q']:.2f}, Re(Z) {result['re_z']:.1f} ohm, "
              f"G {trim.net_conductance_ms(result['re_z']):.3f} mS, {verdict}")
        if not result["stable"]:
            break
    choice = trim.choose(scan)
    if choice["step_ms"] is None:
        raise MeasureError("no code above the chosen one was scanned")
    code = choice["code"]
    kicked = [code, code + 1]

    deck = folder / "qtrim_kick.sp"
    deck.write_text(kick_deck(header, netlist, [(c, settings[c]) for c in kicked]))
    ngspice(deck, folder / "qtrim_kick.log")
    ratios = []
    for kicked_code in kicked:
        time, voltage = read_columns(folder / f"kick_code{kicked_code}.dat", 2, min_rows=100)
        center = next(entry["f0"] for entry in scan if entry["code"] == kicked_code)
        value, first = kick.ratio(time, voltage, KICK_AT, center)
        print(f"kick at code {kicked_code}: {first * 1e3:.3f} mV at 5 ns, ratio {value:.3g}")
        ratios.append(value)

    print_figure("q_loaded", choice["q"])
    print_figure("kick_ratio", max(ratios))
    print_figure("trim_code", code)
    print_figure("step_ms", choice["step_ms"])
    print_figure("codes_in_window", choice["codes_in_window"])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
