"""Q trim search and kick test, run by the sign-off as a command bench."""

import os
import re
import subprocess
from pathlib import Path

from . import kick, tank, trim
from .data import MeasureError, print_figure, read_columns, read_complex, run_command

CODES = range(32)
FULL_SCALE = CODES[-1]
KICK_AT = 1e-9
ROOT = Path(__file__).resolve().parent.parent

# Each code is read from one wide sweep around 6 GHz. vtune is moved by Newton steps on
# the peak of |Z| until the peak is within CENTER_TOLERANCE of 6 GHz, starting from an
# interpolation between the codes already read.
VTUNE_START = 0.73
CENTER_TOLERANCE = 1e6
PROBES = 12
FIRST_SLOPE_STEP = 5e-3
LARGEST_STEP = 0.3
WIDE_SWEEP = "ac lin 401 5g 7g"
WIDE_CENTER_INDEX = 200
WIDE_SPACING = 5e6
TARGET = 6e9

# The window below the threshold is read downward until a code's Q falls under this. It
# sits 4 % under the window's floor because the deck's estimate comes from three points
# and the figures from the 3 dB bandwidth.
WINDOW_STOP_Q = 24.0

VARACTOR_MODE = "SAKVEL_VARACTOR"
INDUCTOR_MODE = "SAKVEL_INDUCTOR"
# a metal spiral's series resistance, per kelvin from 27 C
METAL_TC = 0.0039

# kick transients: trapezoidal so the ringing is not damped, at a step checked against 2 ps
# and 8 ps; KLU only in transients, because it breaks the noise analysis
KICK_STEP = "10p"
TRANSIENT_OPTIONS = "option klu"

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


def table_lines():
    """Per-code tables in the const plot: vtune, stability (1, 0, or -1 not read) and Q estimate."""
    size = len(CODES) + 1
    return [
        "let failed = 0",
        "let slope = 0",
        f"let vt = vector({size}) * 0 - 1",
        f"let st = vector({size}) * 0 - 1",
        f"let qe = vector({size}) * 0",
    ]


def guess_lines(start):
    """vtune to try first for `code`: between the nearest codes read on either side, else
    the nearest one, else `start`."""
    top = len(CODES)
    return [
        "let below = -1",
        "let look = code - 1",
        "while look ge 0 & below lt 0",
        "  if vt[look] ge 0",
        "    let below = look",
        "  end",
        "  let look = look - 1",
        "end",
        "let above = -1",
        "let look = code + 1",
        f"while look lt {top} & above lt 0",
        "  if vt[look] ge 0",
        "    let above = look",
        "  end",
        "  let look = look + 1",
        "end",
        f"let guess = {start}",
        "if below ge 0 & above ge 0",
        "  let guess = vt[below] + (vt[above] - vt[below]) * (code - below) / (above - below)",
        "else",
        "  if below ge 0",
        "    let guess = vt[below]",
        "  end",
        "  if above ge 0",
        "    let guess = vt[above]",
        "  end",
        "end",
    ]


def secant_lines():
    """One vtune step toward a peak at 6 GHz from the vector `offset` (the peak's distance
    above 6 GHz) at the vector `at`: a secant step once two probes exist and the slope is
    positive, else a fixed first step that measures it, no step over LARGEST_STEP and vtune
    kept within 0 to `top`. `before` (-1 at the first probe), `offset_before` and `slope`
    carry over from probe to probe; a step that cannot move sets `done` to -1."""
    return [
        "if before ge 0 & abs(at - before) gt 1e-9",
        "  let turn = (offset - offset_before) / (at - before)",
        "  if turn gt 0",
        "    let slope = turn",
        "  end",
        "end",
        "let before = at",
        "let offset_before = offset",
        "if slope gt 0",
        "  let move = -offset / slope",
        "else",
        f"  let move = {FIRST_SLOPE_STEP:g}",
        "  if offset gt 0",
        f"    let move = -{FIRST_SLOPE_STEP:g}",
        "  end",
        "end",
        f"if abs(move) gt {LARGEST_STEP:g}",
        f"  let move = {LARGEST_STEP:g} * move / abs(move)",
        "end",
        "let next = at + move",
        "if next lt 0",
        "  let next = 0",
        "end",
        "if next gt top",
        "  let next = top",
        "end",
        "if abs(next - at) lt 1e-9",
        "  let done = -1",
        "end",
        "let at = next",
    ]


def evaluate_lines(bench, start, data):
    """Read the vector `code`: set its bits, bring the peak of |Z| to 6 GHz, keep its sweep.

    The peak comes from a parabola through 1/|Z|^2 at 6 GHz and its two neighbours, which is
    exact for a tank whose conductance and susceptance are linear in frequency, so it holds
    tens of MHz away. Each probe's sweep is kept only once the peak is within the tolerance.
    A code that vtune cannot bring to 6 GHz echoes a failure and sets `failed`.
    """
    h = WIDE_SPACING
    i = WIDE_CENTER_INDEX
    lines = [f"let bit{bit} = floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})"
             for bit in range(5)]
    for bit in range(5):
        lines += [f"let level = bit{bit} * top", 'set level = "$&level"', f"alter vq{bit} dc = $level"]
    lines += ['set codename = "$&code"']
    lines += guess_lines(start)
    lines += [
        "let at = guess",
        "let before = -1",
        "let missed = 0",
        "let probes = 0",
        "let done = 0",
        f"while done = 0 & probes < {PROBES}",
        "  let probes = probes + 1",
        '  set atname = "$&at"',
        "  alter vtune_set dc = $atname",
        f"  {WIDE_SWEEP}",
        f"  let zdiff = v({bench.tankp}) - v({bench.tankn})",
        "  let inverse = 1 / (mag(zdiff) * mag(zdiff))",
        f"  let wlow = inverse[{i - 1}]",
        f"  let wmid = inverse[{i}]",
        f"  let whigh = inverse[{i + 1}]",
        f"  let curve = (whigh - 2 * wmid + wlow) / {2 * h * h:g}",
        f"  let tilt = (whigh - wlow) / {2 * h:g}",
        "  let offset = 0",
        "  let quality = 1e6",
        "  if curve > 0",
        "    let offset = -tilt / (2 * curve)",
        "    let floor_w = wmid - tilt * tilt / (4 * curve)",
        "    if floor_w > 0",
        f"      let quality = ({TARGET:g} + offset) / (2 * sqrt(floor_w / curve))",
        "    end",
        "  else",
        "    let missed = 1",
        "  end",
        "  let zreal = real(zdiff)",
        f"  let stable = zreal[{i}] gt 0",
        "  let near = abs(offset) le " + f"{CENTER_TOLERANCE:g}",
        '  set offsetname = "$&offset"',
        '  set qualityname = "$&quality"',
        '  set stablename = "$&stable"',
        '  set nearname = "$&near"',
        '  set missedname = "$&missed"',
        "  if near = 1 & missed = 0",
        f"    wrdata {data}{{$codename}}.dat v({bench.tankp},{bench.tankn})",
        "  end",
        "  destroy all",
        "  let offset = $offsetname",
        "  let missed = $missedname",
        "  if missed = 1",
        "    let done = -1",
        "  end",
        "  if done = 0 & $nearname = 1",
        "    let done = 1",
        "    let vt[code] = at",
        "    let st[code] = $stablename",
        "    let qe[code] = $qualityname",
        '    echo "vtune code $codename: $atname"',
        "  end",
        "  if done = 0",
    ] + indent(secant_lines(), 2) + [
        "  end",
        "end",
        "if done ne 1",
        '  echo "no vtune puts code $codename at 6 GHz"',
        "  let failed = 1",
        "end",
    ]
    return lines


def indent(lines, depth=1):
    return ["  " * depth + line for line in lines]


def scan_deck(bench, header, netlist, setup=(), extra_codes=(), window_q=WINDOW_STOP_Q,
              start=VTUNE_START, data="z_code"):
    """Code 0, any extra codes, full scale, then the threshold by bisection and the codes
    below it.

    The threshold is the first code whose tank has a negative real part at 6 GHz, found by
    bisection between code 0 and full scale, which assumes that the net conductance falls
    with every code; the analysis checks that on the codes read. Below the threshold the
    codes are read downward while their Q is at least `window_q`, so every code in the Q
    window and the first one under it are read. With `window_q` None only the code below
    the threshold is read. `setup` holds control lines run once before the scan, such as
    the calibration pins' settings, and `data` names the impedance files.
    """
    full = FULL_SCALE
    evaluate = evaluate_lines(bench, start, data)
    lines = circuit(bench, header, netlist) + control_start() + list(setup) + table_lines()
    lines += ["* code 0", "let code = 0"] + evaluate
    for code in [code for code in extra_codes if code not in (0, full)]:
        lines += [f"* code {code}", f"let code = {code}", "if failed = 0"] + indent(evaluate) + ["end"]
    lines += ["* full scale", f"let code = {full}", "if failed = 0"] + indent(evaluate) + ["end"]

    # bisection between a stable and an oscillating code
    lines += [
        "* threshold",
        "let low = 0",
        f"let high = {full + 1}",
        f"if st[{full}] = 0",
        f"  let high = {full}",
        "end",
        "while failed = 0 & st[0] = 1 & high - low gt 1",
        "  let code = floor((low + high) / 2)",
        "  if st[code] lt 0",
    ] + indent(evaluate, 2) + [
        "  end",
        "  if st[code] = 1",
        "    let low = code",
        "  else",
        "    let high = code",
        "  end",
        "end",
    ]

    # codes under the threshold
    stop = "1e9" if window_q is None else f"{window_q:g}"
    lines += [
        "* window",
        "let code = high - 1",
        "let more = 1",
        "while failed = 0 & st[0] = 1 & more = 1 & code ge 0",
        "  if st[code] lt 0",
    ] + indent(evaluate, 2) + [
        "  end",
        f"  if code = 0 | qe[code] lt {stop} | st[code] ne 1",
        "    let more = 0",
        "  end",
        "  let code = code - 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def codes_deck(bench, header, netlist, codes, setup=(), start=VTUNE_START, data="z_code",
               until_unstable=False):
    """The listed codes only, each brought to 6 GHz, in the order given. With
    `until_unstable` the codes after the first oscillating one are skipped, except full
    scale."""
    evaluate = evaluate_lines(bench, start, data)
    lines = circuit(bench, header, netlist) + control_start() + list(setup) + table_lines()
    lines.append("let halted = 0")
    for code in codes:
        condition = "failed = 0" if code == FULL_SCALE or not until_unstable else "failed = 0 & halted = 0"
        lines += [f"* code {code}", f"let code = {code}", f"if {condition}"] + indent(evaluate) + [
            "  if st[code] = 0",
            "    let halted = 1",
            "  end",
            "end",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_deck(bench, header, netlist, runs, setup=(), step=KICK_STEP):
    lines = circuit(bench, header, netlist)
    # 70 uA for 100 ps puts 7 fC across the tank, about 10 mV differential
    lines.append(f"ikick {bench.tankp} {bench.tankn} pulse(0 70u 1n 10p 10p 90p 1)")
    lines += control_start() + list(setup) + ["option method=trap", TRANSIENT_OPTIONS]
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


def scan_ngspice(deck_path, log_path):
    """ngspice on a scan deck, refusing an operating point that only a transient found."""
    text = ngspice(deck_path, log_path)
    if re.search(r"transient op", text + log_path.with_suffix(".err").read_text(), re.IGNORECASE):
        raise MeasureError(f"an operating point of the scan fell back to a transient one, see {log_path}")
    return text


def vtunes(log_text):
    """vtune of each code read, in the order read."""
    failed = re.search(r"^no vtune puts code (\d+) at 6 GHz$", log_text, re.MULTILINE)
    if failed:
        raise MeasureError(f"no vtune puts the peak of code {failed.group(1)} at 6 GHz")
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
        if code > FULL_SCALE:
            raise MeasureError(f"the scan log holds code {code}, outside the DAC")
        found[code] = float(match.group(2))
    if not found:
        raise MeasureError("the scan log holds no code")
    return found


def read_codes(folder, settings, data="z_code", label="code", echo=True):
    """Tank results of every code read, in code order."""
    return [analyse_code(folder, code, settings[code], label, data, echo) for code in sorted(settings)]


def threshold_scan(entries, window=True):
    """The codes read, checked as a threshold scan.

    Returns the codes up to the first oscillating one, and full scale. Code 0 and full
    scale must be there, every code read above the first oscillating one must oscillate
    too, and the net conductance must fall from code to code among the stable ones, which
    is what the bisection relies on. Below the first oscillating code every code must be
    read down to the first whose Q is under the window (or code 0), so that no code of
    the window is missed; without `window` only the code below it is needed.
    """
    by_code = {entry["code"]: entry for entry in entries}
    for needed in (0, FULL_SCALE):
        if needed not in by_code:
            raise MeasureError(f"code {needed} was not read")
    codes = sorted(by_code)
    unstable = [code for code in codes if by_code[code]["re_z"] <= 0]
    first = unstable[0] if unstable else None
    if first is not None:
        stable_above = [code for code in codes if code > first and by_code[code]["re_z"] > 0]
        if stable_above:
            raise NotMonotonic(f"code {stable_above[0]} is stable above the oscillating code {first}")
    stable = [by_code[code] for code in codes if by_code[code]["re_z"] > 0]
    for lower, upper in zip(stable, stable[1:]):
        if upper["re_z"] <= lower["re_z"]:
            raise NotMonotonic(f"the net conductance does not fall from code {lower['code']} "
                               f"to code {upper['code']}")
    top = FULL_SCALE if first is None else first - 1
    if top < 0:
        return [by_code[code] for code in codes if code <= first], by_code[FULL_SCALE]
    if top not in by_code:
        raise MeasureError(f"code {top}, below the threshold, was not read")
    if window:
        floor = trim.Q_WINDOW[0]
        foot = top
        while foot > 0 and foot - 1 in by_code and by_code[foot]["q"] >= floor:
            foot -= 1
        if foot > 0 and by_code[foot]["q"] >= floor:
            raise MeasureError(f"the scan stops at code {foot} with Q {by_code[foot]['q']:.2f}, "
                               f"inside the window")
    last = FULL_SCALE if first is None else first
    return [by_code[code] for code in codes if code <= last], by_code[FULL_SCALE]


class NotMonotonic(MeasureError):
    """The codes read do not fall in net conductance code by code."""


def analyse_code(folder, code, vtune, label=None, data="z_code", echo=True):
    result = tank.analyse(*read_complex(folder / f"{data}{code}.dat"))
    verdict = "stable" if result["stable"] else "oscillates"
    if echo:
        print(f"{label or 'code'} {code}: vtune {vtune:.4f} V, center {result['f0'] / 1e9:.4f} GHz, "
              f"Q {result['q']:.2f}, Re(Z) {result['re_z']:.1f} ohm, "
              f"G {trim.net_conductance_ms(result['re_z']):.3f} mS, {verdict}")
    return {"code": code, "vtune": vtune, **result}


def upward_scan(entries):
    """Codes read upward from 0: the run to the first oscillating code, and full scale."""
    codes = [entry["code"] for entry in entries]
    upward = [code for code in codes if code != FULL_SCALE]
    if upward != list(range(len(upward))) or FULL_SCALE not in codes:
        raise MeasureError(f"the upward scan holds codes {codes}")
    scan = []
    for entry in entries:
        scan.append(entry)
        if entry["re_z"] <= 0:
            break
    return scan, entries[-1]


def run_scan(bench, header, netlist, folder, name, setup=(), extra_codes=(), window_q=WINDOW_STOP_Q,
             data="z_code", label="code"):
    """The threshold scan, read back and checked. If the codes read do not fall in net
    conductance code by code, every code is read upward to the first oscillating one and
    full scale, as a bisection could then miss the first oscillating code."""
    deck = folder / f"{name}.sp"
    deck.write_text(scan_deck(bench, header, netlist, setup=setup, extra_codes=extra_codes,
                              window_q=window_q, data=data))
    settings = vtunes(scan_ngspice(deck, folder / f"{name}.log"))
    print(f"{name}: codes read in the order {', '.join(map(str, settings))}")
    try:
        return threshold_scan(read_codes(folder, settings, data, label), window_q is not None)
    except NotMonotonic as error:
        print(f"{name}: {error}, so every code is read upward")
    deck = folder / f"{name}_upward.sp"
    deck.write_text(codes_deck(bench, header, netlist, list(CODES), setup=setup, data=data,
                               until_unstable=True))
    settings = vtunes(scan_ngspice(deck, folder / f"{name}_upward.log"))
    return upward_scan(read_codes(folder, settings, data, label))


def read_scan(folder, name, data="z_code", window_q=WINDOW_STOP_Q):
    """A finished scan read back from its run folder, quietly, as run_scan left it."""
    folder = Path(folder)
    upward = folder / f"{name}_upward.log"
    log = upward if upward.is_file() else folder / f"{name}.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such scan log")
    entries = read_codes(folder, vtunes(log.read_text()), data, echo=False)
    return upward_scan(entries) if upward.is_file() else threshold_scan(entries, window_q is not None)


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
    scan, full = run_scan(bench, header, netlist, folder, f"{bench.prefix}_search", setup=SEARCH_MODE,
                          window_q=None, data="z_search", label="search code")
    loss = trim.net_conductance_ms(manual_scan[0]["re_z"])
    gm_full = loss - trim.net_conductance_ms(full["re_z"])
    words = [f"bare loss {loss:.2f} mS", f"gm at full scale {gm_full:.2f} mS ({gm_full / loss:.2f} times)"]
    if scan[-1]["re_z"] <= 0:
        threshold = scan[-1]["code"]
        step = trim.net_conductance_ms(scan[-2]["re_z"]) - trim.net_conductance_ms(
            scan[-1]["re_z"]) if threshold > 0 else float("nan")
        words.insert(0, f"threshold code {threshold}, step there {step:.3f} mS")
    else:
        words.insert(0, "no code oscillates")
    print("reach: " + "; ".join(words))


def qcode10(path=ROOT / "benches" / "lib" / "codes.inc"):
    """The Q-of-10 code of the benches, read so that the scan also reports its Q."""
    found = re.findall(r"^\.param\s+qcode10\s*=\s*(\d+)\s*$", Path(path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one .param qcode10, found {len(found)}")
    return int(found[0])


def run(bench):
    header, netlist, folder = environment()
    netlist = varactor_netlist(netlist, folder)
    header = inductor_header(header, folder)
    scan, full = run_scan(bench, header, netlist, folder, f"{bench.prefix}_scan", extra_codes=(qcode10(),))
    choice = trim.choose(scan)
    report_margin(scan, choice, full)
    if margin_mode(INDUCTOR_MODE, "metal"):
        report_reach(bench, header, netlist, folder, scan)
    if choice["step_ms"] is None:
        raise MeasureError("no code above the chosen one was scanned")
    code = choice["code"]
    kicked = [code, code + 1]
    by_code = {entry["code"]: entry for entry in scan}

    deck = folder / f"{bench.prefix}_kick.sp"
    deck.write_text(kick_deck(bench, header, netlist, [(c, by_code[c]["vtune"]) for c in kicked]))
    ngspice(deck, folder / f"{bench.prefix}_kick.log")
    ratios = []
    for kicked_code in kicked:
        time, voltage = read_columns(folder / f"kick_code{kicked_code}.dat", 2, min_rows=100)
        value, first = kick.ratio(time, voltage, KICK_AT, by_code[kicked_code]["f0"])
        print(f"kick at code {kicked_code}: {first * 1e3:.3f} mV at 5 ns, ratio {value:.3g}")
        ratios.append(value)

    print_figure("q_loaded", choice["q"])
    print_figure("kick_ratio", max(ratios))
    print_figure("trim_code", code)
    print_figure("step_ms", choice["step_ms"])
    print_figure("codes_in_window", choice["codes_in_window"])


def main(bench=QTRIM):
    run_command(run, bench)


if __name__ == "__main__":
    main()
