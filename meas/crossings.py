"""Benches at the corner crossings that the sign-off corners leave out, run outside CI."""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .data import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sakvel.toml"
OUT = ROOT / "build" / "crossings"

# the specification's ranges allow these beside the four sign-off corners
CROSSINGS = {
    "ss_cold_1v32": {"process": "ss", "vdd": 1.32, "temp": -40, "passives": "wcs"},
    "ff_hot_1v08": {"process": "ff", "vdd": 1.08, "temp": 85, "passives": "bcs"},
    "ss_bcs_cold": {"process": "ss", "vdd": 1.08, "temp": -40, "passives": "bcs"},
    "ss_bcs_hot": {"process": "ss", "vdd": 1.08, "temp": 85, "passives": "bcs"},
    "ff_wcs_cold": {"process": "ff", "vdd": 1.32, "temp": -40, "passives": "wcs"},
}
BENCHES = ("tuning", "noise", "powerdown", "wake", "qtrim")
MAX_JOBS = 2
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)
FAILED = re.compile(r"^\s*Error|simulation\(s\) aborted|timestep too small", re.MULTILINE | re.IGNORECASE)


def models_dir():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    return Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def load_config(path=CONFIG):
    config = tomllib.loads(path.read_text())
    limits = tomllib.loads((path.parent.parent / config["include"]).read_text())
    return config, limits


def header(point, temp):
    models = models_dir() / "models"
    process, passives = point["process"], point["passives"]
    return [
        f"* {process}, {point['vdd']} V, {temp} C, passives {passives}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={point['vdd']}",
    ]


def netlist(config):
    stdcells = models_dir().parent.parent / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    pattern = config["library"]["schematic"]
    own = {entry["name"]: entry for entry in config.get("cell", [])}
    files = []
    for cell in config["library"]["cells"]:
        entry = own.get(cell, {})
        if "extracted" in entry:
            files.append(ROOT / entry["extracted"])
        else:
            views = entry.get("schematic", pattern.format(cell=cell))
            files += [ROOT / view for view in ([views] if isinstance(views, str) else views)]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise MeasureError("missing netlists: " + ", ".join(missing))
    files += [ROOT / name for name in config.get("spice", {}).get("include", [])]
    return [f".include {path}" for path in [stdcells] + files]


def spiceinit():
    osdi = sorted((models_dir() / "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasureError("no compiled models in the kit's osdi folder")
    return ["set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi {path}" for path in osdi]


def expand(path, depth=0):
    """A deck with its includes inlined, paths taken from the project's root."""
    if depth > 8:
        raise MeasureError(f"{path}: includes nested too deep")
    path = ROOT / path
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.extend(expand(match.group(1).strip("\"'"), depth + 1))
        else:
            lines.append(line)
    return lines


def bench_temp(name, point, limits):
    """The temperature a bench runs at: a row's own `at` wins over the crossing's."""
    for row in limits.get("spec", []):
        if row["figure"].split(".")[0] == name and "temp" in row.get("at", {}):
            return row["at"]["temp"]
    return point["temp"]


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def judge(name, found, limits):
    """Each row of the bench at every corner, as (row, value, limit text, met or not)."""
    verdicts = []
    for row in limits.get("spec", []):
        bench, figure = row["figure"].split(".")
        if bench != name or row.get("samples") or row.get("corners") or row.get("stretch"):
            continue
        bounds = " to ".join(str(row[key]) for key in ("min", "max") if key in row)
        if figure not in found:
            verdicts.append((row["name"], None, bounds, False))
            continue
        value = found[figure]
        met = row.get("min", value) <= value <= row.get("max", value)
        verdicts.append((row["name"], value, bounds, met))
    return verdicts


def points(limits):
    """The crossings, and the sign-off corners to compare the runs with `signoff sim`."""
    found = dict(CROSSINGS)
    for corner in limits.get("corner", []):
        found[corner["name"]] = {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                                 "passives": corner.get("res", "typ")}
    return found


def run_one(crossing, name, config, limits):
    point = points(limits)[crossing]
    bench = next((entry for entry in config["bench"] if entry["name"] == name), None)
    if bench is None:
        raise MeasureError(f"no bench {name!r} in {CONFIG.name}")
    temp = bench_temp(name, point, limits)
    folder = OUT / crossing / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    (folder / ".spiceinit").write_text("\n".join(spiceinit()) + "\n")
    timeout = 60 * bench.get("minutes", 30)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=crossing,
               SIGNOFF_PROCESS=point["process"], SIGNOFF_VDD=str(point["vdd"]),
               SIGNOFF_TEMP=str(temp), SIGNOFF_SEED="1")
    text = ""

    if "deck" in bench:
        deck = expand(bench["deck"])
        lines = [deck[0]] + header(point, temp) + netlist(config) + deck[1:]
        (folder / "run.sp").write_text("\n".join(lines) + "\n")
        text += simulate(["ngspice", "-b", "run.sp"], folder, env, timeout, "run")
        if "post" in bench:
            text += simulate(bench["post"].split(), folder, env, timeout, "post", cwd=ROOT)
    else:
        (folder / "header.spice").write_text("\n".join(header(point, temp)) + "\n")
        (folder / "netlist.spice").write_text("\n".join(netlist(config)) + "\n")
        env.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "netlist.spice"))
        text += simulate(bench["command"].split(), folder, env, timeout, "command", cwd=ROOT)
    return temp, figures(text)


def simulate(command, folder, env, timeout, label, cwd=None):
    log, errors = folder / f"{label}.log", folder / f"{label}.err"
    with open(log, "w") as out, open(errors, "w") as err:
        try:
            result = subprocess.run(command, cwd=cwd or folder, env=env, stdout=out, stderr=err,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{label} timed out after {timeout} s, see {log}") from None
    text = log.read_text()
    if result.returncode != 0 or FAILED.search(text + errors.read_text()):
        raise MeasureError(f"{label} failed, see {log} and {errors}")
    return text


def table(results):
    lines = ["| Crossing | Bench | Temp (C) | Row | Value | Limit | Verdict |", "|---|---|---|---|---|---|---|"]
    for entry in results:
        if entry["error"]:
            lines.append(f"| {entry['crossing']} | {entry['bench']} | {entry['temp']} | | | | failed to run: {entry['error']} |")
            continue
        for row, value, bounds, met in entry["verdicts"]:
            shown = "missing" if value is None else f"{value:.4g}"
            lines.append(f"| {entry['crossing']} | {entry['bench']} | {entry['temp']} | {row} | {shown} | {bounds} | "
                         f"{'met' if met else 'MISSED'} |")
        others = {key: value for key, value in entry["figures"].items()
                  if key in ("trim_code", "step_ms", "codes_in_window", "pulse_ns")}
        if others:
            shown = ", ".join(f"{key} {value:.4g}" for key, value in others.items())
            lines.append(f"| {entry['crossing']} | {entry['bench']} | {entry['temp']} | ({shown}) | | | |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.crossings")
    parser.add_argument("--crossing", default=",".join(CROSSINGS))
    parser.add_argument("--bench", default=",".join(BENCHES))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv)
    crossings = args.crossing.split(",")
    names = args.bench.split(",")
    jobs = max(1, min(args.jobs, MAX_JOBS))
    config, limits = load_config()
    unknown = [name for name in crossings if name not in points(limits)]
    if unknown:
        raise MeasureError("unknown crossing: " + ", ".join(unknown))

    runs = [(crossing, name) for crossing in crossings for name in names]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, crossing, name, config, limits): (crossing, name) for crossing, name in runs}
        for future in concurrent.futures.as_completed(futures):
            crossing, name = futures[future]
            entry = {"crossing": crossing, "bench": name, "temp": None, "figures": {}, "verdicts": [], "error": None}
            try:
                entry["temp"], entry["figures"] = future.result()
                entry["verdicts"] = judge(name, entry["figures"], limits)
            except MeasureError as error:
                entry["error"] = str(error)
            results.append(entry)
            print(f"{crossing} {name}: " + (entry["error"] or ", ".join(
                f"{key} = {value:.6g}" for key, value in entry["figures"].items())), flush=True)

    # a partial run replaces its own entries in the record and keeps the others
    record = OUT / "results.json"
    kept = json.loads(record.read_text()) if record.is_file() else []
    kept = [entry for entry in kept if (entry["crossing"], entry["bench"]) not in runs]
    order = {key: index for index, key in enumerate(list(CROSSINGS) + list(BENCHES))}
    merged = sorted(kept + results, key=lambda entry: (order.get(entry["crossing"], len(order)), entry["crossing"],
                                                       order.get(entry["bench"], len(order))))
    OUT.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(merged, indent=1) + "\n")
    text = table(merged)
    (OUT / "table.md").write_text(text)
    print(text)
    bad = [entry for entry in merged if entry["error"] or not all(verdict[3] for verdict in entry["verdicts"])]
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
