"""The vtune search that brackets the peak of |Z| between 5.999 and 6.001 GHz, code by code
upward from code 0. The calibration bench keeps it until the detector's dead zone is closed
(design notes, section "Simulation cost on two cores")."""

import re

from . import qtrim
from .data import MeasureError
from .qtrim import CODES, FULL_SCALE, VTUNE_START, WIDE_CENTER_INDEX, WIDE_SWEEP, circuit, code_lines, control_start

HALF_BRACKET = 4e-3
WIDENINGS = 8
RESOLUTION = 1.2e-3
BISECTIONS = 12

# the three points straddle 6 GHz by 1 MHz, so |Z| falling across them puts the peak below 6 GHz
PROBE_SWEEP = "ac lin 3 5.999g 6.001g"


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


def vtunes(log_text, first=0):
    """vtune of each scanned code. Code `first` and an unbroken run of codes upward are required."""
    failed = re.search(r"^no bracket for code (\d+)$", log_text, re.MULTILINE)
    if failed:
        raise MeasureError(f"no vtune brackets 6 GHz at code {failed.group(1)}")
    found = qtrim.vtunes(log_text)
    codes = sorted(found)
    upward = [code for code in codes if code != FULL_SCALE]
    if first not in found or upward != list(range(first, first + len(upward))):
        raise MeasureError(f"the scan log holds codes {codes}, not a run upward from code {first}")
    return found
