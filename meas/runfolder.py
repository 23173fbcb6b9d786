"""Reading a sign-off run folder: bench runs, their deck parameters, tuning curves and trim scans."""

import re
import tomllib
from pathlib import Path

from . import bench, qtrim, trim
from .data import MeasureError, read_complex

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sakvel.limits.toml"


def bench_dir(run, name, corner):
    folder = Path(run) / "spec" / name / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def corners(limits=LIMITS):
    """Names of the sign-off corners, in the order of the limits file."""
    limits = Path(limits)
    if not limits.is_file():
        raise MeasureError(f"{limits}: no such limits file")
    with open(limits, "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not names:
        raise MeasureError(f"{limits}: no corners")
    return names


def deck_param(path, name):
    """Value of `.param name=value` in a deck. Every setting of the name must agree."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    values = set()
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(.*)", line, re.IGNORECASE)
        if not match:
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1)):
            if key.lower() == name.lower():
                values.add(value)
    if not values:
        raise MeasureError(f"{path}: no .param {name}")
    if len(values) > 1:
        raise MeasureError(f"{path}: .param {name} is set to {', '.join(sorted(values))}")
    value = values.pop()
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{path}: .param {name}={value} is not a number") from None


def deck_temp(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    found = re.findall(r"^\s*\.temp\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE)
    if len(set(found)) != 1:
        raise MeasureError(f"{path}: expected one .temp, found {found or 'none'}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: .temp {found[0]} is not a number") from None


def core_view(folder):
    """'extracted core' or 'schematic', from the cells that the sign-off gave the run."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no such cell file")
    text = path.read_text()
    if not re.search(r"^\.subckt\s+core\s", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{path}: no core subcircuit")
    if re.search(r"^\*\s*core, extracted", text, re.MULTILINE):
        return "extracted core"
    return "schematic"


def one_view(views):
    """The view shared by the runs behind one figure."""
    views = set(views)
    if len(views) != 1:
        raise MeasureError(f"the runs mix views: {', '.join(sorted(views)) or 'none'}")
    return views.pop()


def tuning_curves(folder):
    """vtune, center and Q of each step of both bands, low band (band pin 0) first."""
    vdd = deck_param(folder / "run.sp", "vdd")
    steps = bench.TUNING_STEPS
    curves = []
    for band in (0, 1):
        responses = bench.tuning_responses(folder, band)
        curves.append([{"vtune": index * vdd / (steps - 1), **response}
                       for index, response in enumerate(responses)])
    return curves


def tuning_gains(folder, band):
    """Frequency and gain magnitude of each vtune step of one band."""
    curves = []
    for index in range(bench.TUNING_STEPS):
        freq, gain = read_complex(folder / f"tuning_band{band}_{index}.dat")
        curves.append((freq, [abs(value) for value in gain]))
    return curves


def q_scan(folder):
    """Tank Q of a qtrim run at each code it read, up to the first oscillating code.

    Returns the scan (code, vtune, q, re_z, f0, stable), the first oscillating code or
    None, and the trim code that the scan gives.
    """
    scan, _ = qtrim.read_scan(folder, "qtrim_scan")
    choice = trim.choose(scan)
    return scan, choice["first_unstable"], choice["code"]
