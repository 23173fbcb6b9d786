"""Slack and violation figures of the stock flow's run on drive."""

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .data import MeasureError, print_figure

CORNERS = ("slow", "fast")
STAGE_DIR = Path("ihp-sg13g2") / "drive" / "base"

# The kit's density rules hold over the whole chip (global figures and 800 um windows),
# so a 95 um block fails them all before chip fill. They are printed and not counted.
DENSITY_RULES = frozenset([
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
])

TIMING_LINES = {
    "setup": r"worst slack max",
    "hold": r"worst slack min",
    "untimed": r"untimed outputs",
    "max_slew": r"max slew violations",
    "max_capacitance": r"max capacitance violations",
    "max_fanout": r"max fanout violations",
}


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such report")
    return path.read_text(errors="replace")


def one_value(text, label, source):
    """The number after `label` on exactly one line of the report."""
    values = re.findall(rf"^{label} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"{source}: {len(values)} lines of '{label}', expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"{source}: '{label}' is not a number: {values[0]!r}") from None
    # OpenSTA gives an unconstrained design a slack of 1e30
    if not math.isfinite(value) or abs(value) > 1e6:
        raise MeasureError(f"{source}: '{label}' is {values[0]}, no timed path")
    return value


def parse_timing(text, source="timing report"):
    """Slacks and design-rule counts of one corner's report written by flow/sta.tcl."""
    figures = {key: one_value(text, label, source) for key, label in TIMING_LINES.items()}
    for key in ("untimed", "max_slew", "max_capacitance", "max_fanout"):
        if figures[key] < 0 or figures[key] != int(figures[key]):
            raise MeasureError(f"{source}: {key} count {figures[key]} is not a count")
        figures[key] = int(figures[key])
    if figures["untimed"]:
        raise MeasureError(f"{source}: {figures['untimed']} outputs have no timed path")
    return figures


def worst_slacks(corners):
    """Worse setup and hold slack over corners, a dict of corner name to parse_timing()."""
    if not corners:
        raise MeasureError("no corner timed")
    setup = min(corners.values(), key=lambda figures: figures["setup"])["setup"]
    hold = min(corners.values(), key=lambda figures: figures["hold"])["hold"]
    return setup, hold


def route_violations(log_text, report_text, source="route"):
    """Detailed router's final violation count, held to the entries of its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise MeasureError(f"{source}: the log has no final violation count (DRT-0199)")
    count = int(counts[-1])
    entries = len(re.findall(r"^violation type:", report_text, re.MULTILINE))
    if entries != count:
        raise MeasureError(f"{source}: log counts {count} violations, report lists {entries}")
    return count


def antenna_violations(log_text, source="route"):
    """Nets that break the antenna rule at the last check after detailed routing."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    if not counts:
        raise MeasureError(f"{source}: the log has no antenna check (ANT-0002)")
    return int(counts[-1])


def drc_items(lyrdb_text, source="drc"):
    """Items of the kit's KLayout deck by category: (counted, density)."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"{source}: not a report database ({error})") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise MeasureError(f"{source}: no items in the report database")
    counted = {}
    density = {}
    for item in root.find("items"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise MeasureError(f"{source}: an item has no category")
        table = density if category in DENSITY_RULES else counted
        table[category] = table.get(category, 0) + 1
    return counted, density


def figures(out_dir):
    """Figures of a flow/run.sh output folder, with a line on each source."""
    out_dir = Path(out_dir)
    corners = {}
    for corner in CORNERS:
        path = out_dir / "sta" / f"{corner}.rpt"
        corners[corner] = parse_timing(read_text(path), str(path))
    setup, hold = worst_slacks(corners)

    log_path = out_dir / "logs" / STAGE_DIR / "5_2_route.log"
    reports = out_dir / "reports" / STAGE_DIR
    log_text = read_text(log_path)
    routing = route_violations(log_text, read_text(reports / "5_route_drc.rpt"), str(log_path))
    read_text(reports / "drt_antennas.log")
    antenna = antenna_violations(log_text, str(log_path))
    counted, density = drc_items(read_text(reports / "6_drc.lyrdb"), str(reports / "6_drc.lyrdb"))

    notes = []
    electrical = 0
    for corner, values in corners.items():
        drv = values["max_slew"] + values["max_capacitance"] + values["max_fanout"]
        electrical += drv
        notes.append(f"{corner}: setup slack {values['setup']:.4f} ns, hold slack {values['hold']:.4f} ns, "
                     f"slew, capacitance and fanout violations {drv}")
    notes.append(f"detailed routing violations {routing}, antenna nets {antenna}")
    for category, count in sorted(counted.items()):
        notes.append(f"kit DRC {category}: {count}")
    notes.append(f"kit DRC density rules not counted (chip level): {sum(density.values())} items"
                 + (f" in {', '.join(sorted(density))}" if density else ""))
    total = routing + antenna + sum(counted.values()) + electrical
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": total}, notes


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m meas.flowreport OUTDIR", file=sys.stderr)
        return 2
    try:
        values, notes = figures(argv[0])
    except MeasureError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    print_figure("setup_slack_ns", values["setup_slack_ns"])
    print_figure("hold_slack_ns", values["hold_slack_ns"])
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
