"""Q trim search and kick test, run by the sign-off as a command bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import kick, tank, trim
from .data import MeasureError, print_figure, read_columns, read_complex

CODES = range(32)
FULL_SCALE = CODES[-1]
KICK_AT = 1e-9
ROOT = Path(__file__).resolve().parent.parent

# vtune search
VTUNE_START = 0.73
HALF_BRACKET = 4e-3
WIDENINGS = 8
RESOLUTION = 1.2e-3
BISECTIONS = 12

# the three points straddle 6 GHz by 1 MHz, so |Z| falling across them puts the peak below 6 GHz
PROBE_SWEEP = "ac lin 3 5.999g 6.001g"
WIDE_SWEEP = "ac lin 401 5g 7g"
WIDE_CENTER_INDEX = 200

VARACTOR_MODE = "SAKVEL_VARACTOR"
INDUCTOR_MODE = "SAKVEL_INDUCTOR"
# a metal spiral's series resistance, per kelvin from 27 C
METAL_TC = 0.0039

# calibrated mode with the Q-setting resistor held out, for the reach of the bare threshold
SEARCH_MODE = ["alter vqmode dc = $vmax", "alter vsearch dc = $vmax"]


class Bench:
    """What differs between the trim benches: the title, the frame and the tank nodes."""

    def __init__(self, title, frames, extra, tank_nodes, prefix):
        self.title = title
        self.frames = frames
        self.extra = extra
        self.tankp, self.tankn = tank_nodes
        self.prefix = prefix


QTRIM = Bench(
    "Sakvel Q trim",
    ["benches/lib/frame.inc", "benches/lib/enable_high.inc"],
    ["vin sp sn dc 0 ac 0"],
    ("xdut.tankp", "xdut.tankn"),
    "qtrim",
)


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


# RF-mode varactor

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def rf_device(line):
    """One MOS line as `w=W/N ng=1 m=N*M rfmode=1`, the form in which the kit's RF model
    shares the gate resistance correctly among the fingers."""
    fields = line.split()
    params = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
    if "rfmode" in params:
        raise MeasureError(f"varactor device already sets rfmode: {line.strip()}")
    if "w" not in params:
        raise MeasureError(f"varactor device has no width: {line.strip()}")
    fingers = round(spice_number(params.get("ng", "1")))
    copies = round(spice_number(params.get("m", "1")))
    width = spice_number(params["w"]) / fingers
    kept = [field for field in fields if "=" not in field or
            field.split("=", 1)[0].lower() not in ("w", "ng", "m")]
    return " ".join(kept + [f"w={width * 1e6:.6g}u", "ng=1", f"m={fingers * copies}", "rfmode=1"])


def subcircuit(lines, name):
    """Index range of the body of subcircuit `name`."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{name}\s", line, re.IGNORECASE)), None)
    if start is None:
        return None
    for index in range(start + 1, len(lines)):
        if re.match(r"\s*\.ends", lines[index], re.IGNORECASE):
            return range(start + 1, index)
    raise MeasureError(f"the {name} subcircuit has no .ends")


def rf_varactor(text):
    """The netlist with each varactor device in the kit's RF mode, finger by finger.

    On the schematic that is every MOS of the varactor subcircuit. On the extracted core,
    which has no such subcircuit, it is every MOS whose drain and source are both on vtune.
    """
    lines = text.splitlines()
    body = subcircuit(lines, "varactor")
    extracted = body is None
    if extracted:
        body = subcircuit(lines, "core")
        if body is None:
            raise MeasureError("the netlist has neither a varactor nor a core subcircuit")
    rewritten = 0
    for index in body:
        line = lines[index]
        if line.lstrip().startswith("+"):
            raise MeasureError("continued line in the varactor's subcircuit")
        fields = line.split()
        if not fields or fields[0].startswith("*") or "sg13_lv_nmos" not in [f.lower() for f in fields]:
            continue
        if extracted and not (fields[1] == fields[3] == "vtune"):
            continue
        lines[index] = rf_device(line)
        rewritten += 1
    if rewritten == 0:
        raise MeasureError("no varactor device found")
    return "\n".join(lines) + "\n"


def margin_mode(name, known):
    """True when the environment variable `name` asks for its margin case, which is `known`."""
    mode = os.environ.get(name, "")
    if mode not in ("", known):
        raise MeasureError(f"{name}={mode!r}: only {known!r} is known")
    return mode == known


def varactor_netlist(netlist, folder):
    """The netlist to simulate: the sign-off's own, or a copy with the RF-mode varactor."""
    if not margin_mode(VARACTOR_MODE, "rf"):
        print("varactor: quasi-static model")
        return netlist
    copy = folder / "cells_rf_varactor.spice"
    copy.write_text(rf_varactor(netlist.read_text()))
    print("varactor: RF mode finger by finger")
    return copy


def metal_inductor(text):
    """The inductor model with a metal temperature coefficient on its series resistors."""
    lines = text.splitlines()
    body = subcircuit(lines, "tankind")
    if body is None:
        raise MeasureError("no tankind subcircuit")
    changed = 0
    for index in body:
        fields = lines[index].split()
        if fields and fields[0].lower().startswith("r"):
            if any("=" in field for field in fields):
                raise MeasureError(f"inductor resistor already has parameters: {lines[index].strip()}")
            lines[index] = " ".join(fields[:4] + [f"tc1={METAL_TC}"])
            changed += 1
    if changed != 2:
        raise MeasureError(f"expected two series resistors in tankind, found {changed}")
    return "\n".join(lines) + "\n"


def inductor_header(header, folder):
    """The header to simulate: the sign-off's own, or a copy whose inductor has the metal coefficient."""
    if not margin_mode(INDUCTOR_MODE, "metal"):
        print("inductor: fixed series resistance")
        return header
    lines = []
    replaced = 0
    for line in header.read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"]*tankind\.sp)"?\s*$', line, re.IGNORECASE)
        if match:
            copy = folder / "tankind_metal.sp"
            copy.write_text(metal_inductor(Path(match.group(1)).read_text()))
            lines.append(f".include {copy}")
            replaced += 1
        else:
            lines.append(line)
    if replaced != 1:
        raise MeasureError("the header does not include the inductor model exactly once")
    copy = folder / "header_metal_inductor.spice"
    copy.write_text("\n".join(lines) + "\n")
    print(f"inductor: series resistance with {METAL_TC} /K from 27 C")
    return copy


# decks

def circuit(bench, header, netlist):
    lines = [bench.title, f".include {header}", f".include {netlist}"]
    for frame in bench.frames:
        lines += expand(frame)
    lines += bench.extra
    # current into tankp and out of tankn, so v(tankp, tankn) is +Z
    lines.append(f"itest {bench.tankn} {bench.tankp} dc 0 ac 1")
    return lines


def code_lines(code):
    return [f"alter vq{bit} dc = {((code >> bit) & 1)} * $vmax" for bit in range(5)]


def control_start():
    return [".control", "set num_threads=1", "let top = @vsupply[dc]", 'set vmax = "$&top"']


def probe(bench, at):
    """Set vtune to the vector `at`; leaves $below at 1 when the tank peaks below 6 GHz."""
    return [
        f'set at = "$&{at}"',
        "alter vtune_set dc = $at",
        PROBE_SWEEP,
        f"let zmag = mag(v({bench.tankp}) - v({bench.tankn}))",
        "let below = zmag[0] gt zmag[2]",
        'set below = "$&below"',
        "destroy all",
    ]


def search_lines(bench, code, data="z_code"):
    """vtune for a 6 GHz center, from a narrow bracket around the previous code's vtune.

    The bracket is widened toward the side that misses 6 GHz, doubling each time, at most
    WIDENINGS times, and then bisected to RESOLUTION. A code with no bracket echoes a
    failure and sets `failed`, which stops the scan.
    """
    lines = [
        f"let half = {HALF_BRACKET}",
        "let lo = $start - half",
        "if lo < 0",
        "  let lo = 0",
        "end",
        "let hi = $start + half",
        "if hi > top",
        "  let hi = top",
        "end",
    ]
    lines += probe(bench, "lo") + ["let lowok = $below"]
    lines += probe(bench, "hi") + ["let highok = 1 - $below"]

    # widening
    lines += [
        "let widen = 0",
        f"while widen < {WIDENINGS} & (lowok = 0 | highok = 0)",
        "  let half = half * 2",
        "  if lowok = 0",
        "    let hi = lo",
        "    let highok = 1",
        "    let lo = lo - half",
        "    if lo < 0",
        "      let lo = 0",
        "    end",
    ]
    lines += ["    " + line for line in probe(bench, "lo")]
    lines += [
        "    let lowok = $below",
        "  else",
        "    let lo = hi",
        "    let lowok = 1",
        "    let hi = hi + half",
        "    if hi > top",
        "      let hi = top",
        "    end",
    ]
    lines += ["    " + line for line in probe(bench, "hi")]
    lines += [
        "    let highok = 1 - $below",
        "  end",
        "  let widen = widen + 1",
        "end",
    ]

    # bisection
    lines += [
        "if lowok = 1 & highok = 1",
        "  let count = 0",
        f"  while hi - lo > {RESOLUTION} & count < {BISECTIONS}",
        "    let mid = (lo + hi) / 2",
    ]
    lines += ["    " + line for line in probe(bench, "mid")]
    lines += [
        "    if $below = 1",
        "      let lo = mid",
        "    else",
        "      let hi = mid",
        "    end",
        "    let count = count + 1",
        "  end",
        "  let final = (lo + hi) / 2",
        '  set start = "$&final"',
        "  alter vtune_set dc = $start",
        f'  echo "vtune code {code}: $start"',
        f"  {WIDE_SWEEP}",
        f"  wrdata {data}{code}.dat v({bench.tankp},{bench.tankn})",
        f"  let zreal = real(v({bench.tankp}) - v({bench.tankn}))",
        f"  let negative = zreal[{WIDE_CENTER_INDEX}] lt 0",
        '  set negative = "$&negative"',
        "  destroy all",
        "  if $negative = 1",
        "    let unstable = 1",
        "  end",
        "else",
        f'  echo "no bracket for code {code}"',
        "  let failed = 1",
        "end",
    ]
    return lines


def scan_deck(bench, header, netlist, codes=CODES, setup=(), full_scale=True, start=VTUNE_START,
              data="z_code"):
    """Codes upward to the first with a negative real part at 6 GHz, then full scale.

    Full scale is scanned even past oscillation because its small-signal conductance
    gives the spare gm. `setup` holds control lines run once before the scan, such as
    the calibration pins' settings, and `data` names the impedance files.
    """
    lines = circuit(bench, header, netlist) + control_start() + list(setup)
    lines += [f"set start = {start}", "let failed = 0", "let unstable = 0"]
    for code in codes:
        condition = "failed = 0" if full_scale and code == FULL_SCALE else "failed = 0 & unstable = 0"
        lines += [f"* code {code}", f"if {condition}"]
        lines += ["  " + line for line in code_lines(code) + search_lines(bench, code, data)]
        lines.append("end")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_deck(bench, header, netlist, runs, setup=(), step="2p"):
    lines = circuit(bench, header, netlist)
    # 70 uA for 100 ps puts 7 fC across the tank, about 10 mV differential
    lines.append(f"ikick {bench.tankp} {bench.tankn} pulse(0 70u 1n 10p 10p 90p 1)")
    lines += control_start() + list(setup) + ["option method=trap"]
    for code, vtune in runs:
        lines += code_lines(code)
        lines += [
            f"alter vtune_set dc = {vtune}",
            f"tran {step} 27n 0 {step}",
            f"wrdata kick_code{code}.dat v({bench.tankp},{bench.tankn})",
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


def vtunes(log_text, first=0):
    """vtune of each scanned code. Code `first` and an unbroken run of codes upward are required."""
    failed = re.search(r"^no bracket for code (\d+)$", log_text, re.MULTILINE)
    if failed:
        raise MeasureError(f"no vtune brackets 6 GHz at code {failed.group(1)}")
    found = {}
    for line in log_text.splitlines():
        if not line.startswith("vtune code"):
            continue
        match = re.fullmatch(r"vtune code (\d+): ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", line)
        if not match:
            raise MeasureError(f"unreadable scan log line: {line!r}")
        code = int(match.group(1))
        if code in found:
            raise MeasureError(f"code {code} appears twice in the scan log")
        found[code] = float(match.group(2))
    codes = sorted(found)
    upward = [code for code in codes if code != FULL_SCALE]
    if first not in found or upward != list(range(first, first + len(upward))):
        raise MeasureError(f"the scan log holds codes {codes}, not a run upward from code {first}")
    if codes[-1] > FULL_SCALE:
        raise MeasureError(f"the scan log holds code {codes[-1]}, outside the DAC")
    return found


def analyse_codes(folder, settings):
    """Tank results upward from code 0 to the first unstable code, and at full scale."""
    scan = []
    for code in CODES:
        if code not in settings:
            raise MeasureError(f"code {code} was not scanned, and no code below it oscillates")
        entry = analyse_code(folder, code, settings[code])
        scan.append(entry)
        if entry["re_z"] <= 0:
            break
    full = scan[-1] if scan[-1]["code"] == FULL_SCALE else None
    if full is None and FULL_SCALE in settings:
        full = analyse_code(folder, FULL_SCALE, settings[FULL_SCALE], "full scale")
    return scan, full


def analyse_code(folder, code, vtune, label=None):
    result = tank.analyse(*read_complex(folder / f"z_code{code}.dat"))
    verdict = "stable" if result["stable"] else "oscillates"
    print(f"{label or 'code'} {code}: vtune {vtune:.4f} V, center {result['f0'] / 1e9:.4f} GHz, "
          f"Q {result['q']:.2f}, Re(Z) {result['re_z']:.1f} ohm, "
          f"G {trim.net_conductance_ms(result['re_z']):.3f} mS, {verdict}")
    return {"code": code, "q": result["q"], "re_z": result["re_z"], "f0": result["f0"]}


def report_margin(scan, choice, full):
    window = [entry["code"] for entry in scan if entry["re_z"] > 0
              and trim.Q_WINDOW[0] <= entry["q"] <= trim.Q_WINDOW[1]]
    first = choice["first_unstable"]
    words = [f"codes in window {','.join(map(str, window)) or 'none'}",
             "Q " + ",".join(f"{entry['q']:.1f}" for entry in scan if entry["code"] in window),
             f"first oscillating code {first if first is not None else 'none'}"]
    if full is None:
        raise MeasureError("full scale was not scanned")
    spare = trim.spare_gm(scan, full)
    words.append(f"gm at full scale {spare['gm_full_ms']:.2f} mS, {spare['gm_needed_ms']:.2f} mS "
                 f"needed for Q {trim.Q_WINDOW[1]:.0f}, spare {spare['spare_ms']:.2f} mS "
                 f"({spare['ratio']:.2f} times)")
    print("margin: " + "; ".join(words))


def report_reach(bench, header, netlist, folder, manual_scan):
    """Bare threshold in the calibrated mode, the step there, and full scale against the loss.

    The bare loss is the manual mode's code 0 (pair off). The search mode adds the base
    current, so its full scale is the most gm that a calibration can reach.
    """
    deck = folder / f"{bench.prefix}_search.sp"
    deck.write_text(scan_deck(bench, header, netlist, setup=SEARCH_MODE, data="z_search"))
    settings = vtunes(ngspice(deck, folder / f"{bench.prefix}_search.log"))
    scan = []
    for code in CODES:
        if code not in settings:
            break
        result = tank.analyse(*read_complex(folder / f"z_search{code}.dat"))
        scan.append({"code": code, **result})
        if result["re_z"] <= 0:
            break
    full = scan[-1] if scan[-1]["code"] == FULL_SCALE else \
        {"code": FULL_SCALE, **tank.analyse(*read_complex(folder / f"z_search{FULL_SCALE}.dat"))}
    loss = trim.net_conductance_ms(manual_scan[0]["re_z"])
    gm_full = loss - trim.net_conductance_ms(full["re_z"])
    unstable = [entry["code"] for entry in scan if entry["re_z"] <= 0]
    words = [f"bare loss {loss:.2f} mS", f"gm at full scale {gm_full:.2f} mS ({gm_full / loss:.2f} times)"]
    if unstable:
        threshold = unstable[0]
        step = trim.net_conductance_ms(scan[threshold - 1]["re_z"]) - trim.net_conductance_ms(
            scan[threshold]["re_z"]) if threshold > 0 else float("nan")
        words.insert(0, f"threshold code {threshold}, step there {step:.3f} mS")
    else:
        words.insert(0, "no code oscillates")
    print("reach: " + "; ".join(words))


def run(bench):
    header, netlist, folder = environment()
    netlist = varactor_netlist(netlist, folder)
    header = inductor_header(header, folder)
    deck = folder / f"{bench.prefix}_scan.sp"
    deck.write_text(scan_deck(bench, header, netlist))
    settings = vtunes(ngspice(deck, folder / f"{bench.prefix}_scan.log"))

    scan, full = analyse_codes(folder, settings)
    choice = trim.choose(scan)
    report_margin(scan, choice, full)
    if margin_mode(INDUCTOR_MODE, "metal"):
        report_reach(bench, header, netlist, folder, scan)
    if choice["step_ms"] is None:
        raise MeasureError("no code above the chosen one was scanned")
    code = choice["code"]
    kicked = [code, code + 1]

    deck = folder / f"{bench.prefix}_kick.sp"
    deck.write_text(kick_deck(bench, header, netlist, [(c, settings[c]) for c in kicked]))
    ngspice(deck, folder / f"{bench.prefix}_kick.log")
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


def main(bench=QTRIM):
    try:
        run(bench)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
