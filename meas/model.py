"""Model bench: block benches give the model's parameters, Icarus runs the model, and its
center is compared with the whole circuit's."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from . import compress, modelparams, tank, trim
from .data import MeasureError, print_figure, read_columns, read_complex, read_sweep, read_table
from .qtrim import code_lines, environment, expand, ngspice

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/sakvel_model.sv", "model/sweep_tb.sv", "rtl/drive.sv"]
LAW = ROOT / "model" / "compression.law"
PARAMS = "sakvel_model.params"

# frequency tables, inside every sweep below
FREQ_NODES = [4.75e9 + 0.25e9 * k for k in range(11)]
PORT_SWEEP = "ac lin 11 4.75g 7.25g"

# AC sweeps as (points, start, stop) in Hz. A run that needs only the peak takes a window of
# its sweep's own points, so its center is the one the whole sweep would give.
CORE_SWEEP = (401, 4.5e9, 8.5e9)
CIRCUIT_SWEEP = (301, 4.5e9, 7.5e9)
MIN_WINDOW = 11
MIDPOINT_MARGIN = 0.01
CODE_MARGIN = 0.02
CIRCUIT_MARGIN = 0.03

# C(vtune) table: a uniform start, then halved where the center moves more than 0.4 %
BASE_STEPS = 24
MAX_STEP = 0.004
MIN_GAP_STEPS = 384
REFINE_PASSES = 4

# gm's temperature exponent from the pair's conductance at two temperatures
WARM_DELTA = 20.0
WARM_CODE = 16

# supply and wake
CURRENT_CODES = (0, 8)
LINE_TOLERANCE = 0.03
CURRENT_LINES = ("nbias", "sbias", "dbias")
EDGE_S = 2.025e-9
WAKE_STOP_S = 48e-9
OFF_WINDOW_S = (0.5e-6, 1e-6)

# model runs
GRID_STEPS = 120
SIX_GHZ = 6e9
COMPRESSION_DBM = [-60 + 0.25 * k for k in range(281)]
OUTPUTS = ("f0", "q_loaded", "stable", "gain_db", "aout", "ready", "idd")
CIRCUIT_POINTS_PER_BAND = 12
STEEPEST_POINTS = 4


# corner and design settings

def corner():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def bench_settings(path=ROOT / "benches" / "lib" / "codes.inc"):
    """qcode10, band6g and vtune0 from the benches' own settings."""
    found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", Path(path).read_text(), re.MULTILINE))
    missing = [name for name in ("qcode10", "band6g", "vtune0") if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return int(found["qcode10"]), int(found["band6g"]), float(found["vtune0"])


SCALE = {"p": 1e-12, "n": 1e-9}


def series_inductance(path):
    """The l_p element's inductance in a subcircuit file, written in pH or nH."""
    match = re.search(r"^l_p\s+\S+\s+\S+\s+([0-9.]+)([pn])\b", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{path}: no l_p line in pH or nH")
    return float(match.group(1)) * SCALE[match.group(2)]


def half_inductance(inductor=ROOT / "spice" / "tankind.sp", rails=ROOT / "spice" / "core_rails.sp"):
    """Inductance in series with one side of the tank: half the inductor model and the
    drawn rail between it and the core, where every load of the tank hangs."""
    return series_inductance(inductor) + series_inductance(rails)


def bandsel_level(band, vdd):
    """Level of the core's bandsel for a band pin: the drive inverts it."""
    return 0.0 if band else vdd


# decks

NOOPITER = re.compile(r"\s*\.options?\s+noopiter\s*$", re.IGNORECASE)
NODESETS_PER_LINE = 8


def deck(title, header, netlist, frames, extra=(), control=(), nodesets=None):
    """A deck with the corner's models and cells first, so their subcircuits win."""
    lines = [title, f".include {header}", f".include {netlist}", *extra]
    for frame in frames:
        lines += [line for line in expand(frame) if not (nodesets and NOOPITER.match(line))]
    if nodesets:
        # Newton from the node voltages of a nearby bias converges in 5 to 40 iterations,
        # where gmin stepping from zero takes about 350 on the whole circuit
        lines += nodeset_lines(nodesets)
        lines += [".control", "set num_threads=1"]
    else:
        # Newton from the zero state fails on every deck here and falls back to gmin stepping
        # after 100 iterations, so each operating point starts with gmin stepping
        lines += [".control", "set num_threads=1", "option noopiter"]
    lines += [*control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodeset_lines(voltages):
    names = sorted(voltages)
    return [".nodeset " + " ".join(f"v({name})={voltages[name]:.10g}" for name in names[k:k + NODESETS_PER_LINE])
            for k in range(0, len(names), NODESETS_PER_LINE)]


def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    return ngspice(path, folder / f"{name}.log")


def control_start():
    return ["let top = @vsupply[dc]", 'set vmax = "$&top"']


# operating point to start from

def operating_point_control(name):
    return ["op", f"print all > {name}.txt"]


def read_node_voltages(path):
    """Node voltages of an op printed with `print all`, without branch currents and the
    models' internal nodes, whose names hold a #."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no operating point")
    voltages = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([^\s=#]+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            voltages[match.group(1)] = float(match.group(2))
    if not voltages or not all(math.isfinite(v) for v in voltages.values()):
        raise MeasureError(f"{path}: no node voltages")
    return voltages


# AC windows

def ac_line(sweep, low=None, high=None):
    """An ac line over the points of `sweep` from `low` to `high` Hz, at least MIN_WINDOW of
    them, or over all of them."""
    count, start, stop = sweep
    step = (stop - start) / (count - 1)
    first = 0 if low is None else math.floor((low - start) / step + 1e-6)
    last = count - 1 if high is None else math.ceil((high - start) / step - 1e-6)
    if last - first + 1 < MIN_WINDOW:
        middle = (first + last) // 2
        first, last = middle - MIN_WINDOW // 2, middle + MIN_WINDOW // 2
    first = min(max(first, 0), count - MIN_WINDOW)
    last = max(min(last, count - 1), first + MIN_WINDOW - 1)
    return f"ac lin {last - first + 1} {start + first * step:.12g} {start + last * step:.12g}"


def window_beyond(path, sweep):
    """The rest of `sweep` past the edge of a window on which the response peaks, overlapping
    the window by two points so that edge point becomes an inner one. None for a peak inside
    the window, or on an end of the sweep itself, which the center then refuses."""
    freq, values = read_complex(path, min_rows=MIN_WINDOW)
    magnitude = [abs(value) for value in values]
    index = max(range(len(magnitude)), key=magnitude.__getitem__)
    count, start, stop = sweep
    step = (stop - start) / (count - 1)
    if index == 0 and freq[0] > start + step / 2:
        return None, freq[0] + 2 * step
    if index == len(magnitude) - 1 and freq[-1] < stop - step / 2:
        return freq[-1] - 2 * step, None
    return None


def windowed_runs(run, folder, label, sweep, probe, runs, before=()):
    """AC runs (setup lines, data name, lowest and highest frequency wanted) in one deck,
    after the control lines `before`.

    A window whose response peaks on its edge has missed the resonance. That run is repeated
    in a second deck from the edge on to the end of the sweep, where the whole sweep would
    have found its peak.
    """
    def control(items):
        lines = []
        for setup, name, low, high in items:
            lines += [*setup, ac_line(sweep, low, high), f"wrdata {name}.dat {probe}", "destroy all"]
        return lines

    run(label, [*before, *control(runs)])
    again = []
    for setup, name, low, high in runs:
        if ac_line(sweep, low, high) != ac_line(sweep):
            beyond = window_beyond(folder / f"{name}.dat", sweep)
            if beyond:
                again.append((setup, name, *beyond))
    if again:
        print(f"{label}: {len(again)} of {len(runs)} windows peak on their edge, swept again beyond it")
        run(f"{label}_again", control(again))


# port bench: gm and follower seen from the tank

def port_control():
    return control_start() + [
        PORT_SWEEP,
        "let y_gm = -i(vgm_p) / v(gm_p)",
        "let y_follower = -i(vfol_p) / v(fol_p)",
        "let a_follower = v(outp, outn) / v(fol_p, fol_n)",
        "wrdata ports_tank.dat y_gm y_follower a_follower",
        "destroy all",
        "alter vgm_p ac = 0",
        "alter vgm_n ac = 0",
        "alter vfol_p ac = 0",
        "alter vfol_n ac = 0",
        "alter vin ac = 1",
        PORT_SWEEP,
        "let gm_in = i(vgm_p) / v(sp, sn)",
        "wrdata ports_input.dat gm_in",
        "destroy all",
        "op",
        "let drain = -i(vgm_p)",
        'echo "gm drain current: $&drain"',
    ]


def read_ports(folder, log):
    freq, (y_gm, y_follower, a_follower) = read_sweep(folder / "ports_tank.dat", len(FREQ_NODES))
    freq_in, (gm_in,) = read_sweep(folder / "ports_input.dat", len(FREQ_NODES))
    if freq != freq_in or len(freq) != len(FREQ_NODES):
        raise MeasureError("the port sweeps do not share their frequencies")
    match = re.search(r"^gm drain current: ([-+0-9.eE]+)$", log, re.MULTILINE)
    if not match:
        raise MeasureError("the port bench did not print the gain stage's drain current")
    drain = float(match.group(1))
    if not 0 < drain < 10e-3:
        raise MeasureError(f"gain stage drain current {drain} A per side is implausible")
    omega = [2 * math.pi * f for f in freq]
    tables = {
        "c_gm": [(f, y.imag / w) for f, y, w in zip(freq, y_gm, omega)],
        "g_gm": [(f, y.real) for f, y in zip(freq, y_gm)],
        "c_follower": [(f, y.imag / w) for f, y, w in zip(freq, y_follower, omega)],
        "g_follower": [(f, y.real) for f, y in zip(freq, y_follower)],
        "a_follower": [(f, abs(a)) for f, a in zip(freq, a_follower)],
        "gm_in": [(f, abs(g)) for f, g in zip(freq, gm_in)],
    }
    return tables, drain


# core alone: C(vtune), G(code), dC(code)

def band_setup(vdd, band, code):
    return [f"alter vbandsel dc = {bandsel_level(band, vdd)}"] + code_lines(code)


def midpoint_window(centers, level):
    """Frequencies the center at a new vtune node can take: between its neighbours' centers,
    with a margin, or the whole sweep where it has no neighbours yet."""
    below = [v for v in centers if v < level]
    above = [v for v in centers if v > level]
    if not below or not above:
        return None, None
    low, high = sorted((centers[max(below)], centers[min(above)]))
    return low * (1 - MIDPOINT_MARGIN), high * (1 + MIDPOINT_MARGIN)


def code_runs(vdd, band, vtune, codes, prefix, window, setup=()):
    fixed = [*setup, f"alter vbandsel dc = {bandsel_level(band, vdd)}", f"alter vtune_set dc = {vtune}"]
    return [(fixed + code_lines(code), f"{prefix}_{code}", *window) for code in codes]


def core_center(path):
    freq, z_diff = read_complex(path, min_rows=10)
    return tank.center_frequency(freq, [abs(z) for z in z_diff])


def core_conductance(path, at):
    """Net conductance per side at frequency `at`."""
    freq, z_diff = read_complex(path, min_rows=10)
    return modelparams.interpolate(freq, [modelparams.side_admittance(z).real for z in z_diff], at)


def vtune_tables(folder, run, vdd, code, l_half):
    """C(vtune) of the core alone in both bands, refined where the center moves fast. Each
    pass of the refinement runs both bands in one deck."""
    centers = {0: {}, 1: {}}
    pending = {band: [vdd * k / BASE_STEPS for k in range(BASE_STEPS + 1)] for band in centers}
    for attempt in range(REFINE_PASSES + 1):
        runs = []
        for band, levels in pending.items():
            for index, level in enumerate(levels):
                runs.append((band_setup(vdd, band, code) + [f"alter vtune_set dc = {level:.9g}"],
                             f"band{band}_pass{attempt}_{index}", *midpoint_window(centers[band], level)))
        windowed_runs(run, folder, f"core_pass{attempt}", CORE_SWEEP, "v(tankp, tankn)", runs)
        for band, levels in pending.items():
            for index, level in enumerate(levels):
                centers[band][level] = core_center(folder / f"band{band}_pass{attempt}_{index}.dat")
            ordered = sorted(centers[band])
            pending[band] = modelparams.refinement(ordered, [centers[band][v] for v in ordered], MAX_STEP,
                                                   vdd / MIN_GAP_STEPS)
        pending = {band: levels for band, levels in pending.items() if levels}
        if not pending:
            break

    tables = {}
    for band, found in centers.items():
        ordered = sorted(found)
        steps = [abs(found[b] / found[a] - 1) for a, b in zip(ordered, ordered[1:])]
        print(f"band {band}: {len(ordered)} vtune nodes, core alone {found[ordered[0]] / 1e9:.4f} to "
              f"{found[ordered[-1]] / 1e9:.4f} GHz, largest step {100 * max(steps):.2f} %")
        tables[band] = [(v, modelparams.capacitance(found[v], l_half)) for v in ordered]
    return tables, centers


# supply and wake

def supply_control(vdd, qcode10):
    # The deck runs transients only, so it can use KLU, which took about a quarter off it.
    lines = control_start() + ["option reltol=1e-4 method=gear", "option klu"]
    lines.append(f"alter @ven[pwl] = [ 0 {vdd} 1 {vdd} ]")
    for code in sorted(set(CURRENT_CODES + (qcode10,))):
        lines += code_lines(code) + ["tran 0.25n 20n 0 0.25n",
                                   f"wrdata settled_{code}.dat v(nbias) v(sbias) v(dbias) i(vsupply)",
                                   "destroy all"]
    lines += code_lines(qcode10)
    lines += [f"alter @ven[pwl] = [ 0 0 2n 0 2.05n {vdd} ]",
              f"tran 0.1n {WAKE_STOP_S * 1e9:g}n 0 0.1n",
              "wrdata wake.dat v(nbias) v(sbias) v(dbias) v(fast)",
              "destroy all",
              "alter @ven[pwl] = [ 0 0 1 0 ]",
              "tran 5n 1u",
              "wrdata off.dat i(vsupply)",
              "destroy all"]
    return lines


def window_mean(time, values, start, stop):
    picked = [v for t, v in zip(time, values) if start <= t <= stop]
    if len(picked) < 5:
        raise MeasureError("fewer than 5 samples in the averaging window")
    return sum(picked) / len(picked)


def settled(path):
    columns = read_columns(path, 8, min_rows=50)
    time = columns[0]
    lines = {name: columns[2 * k + 1][-1] for k, name in enumerate(CURRENT_LINES)}
    current = -window_mean(time, columns[7], 10e-9, 20e-9)
    return lines, current


def wake_time(time, lines, finals, fast, vdd, edge=EDGE_S, tolerance=LINE_TOLERANCE):
    """Delay from the enable edge to the later of the fast-settle pulse's end and the last time
    a current line leaves its band of `tolerance` around the final value."""
    if time[-1] <= edge:
        raise MeasureError("the run ends before the enable edge")
    pulse_end = None
    for index in range(1, len(time)):
        if time[index] > edge and fast[index - 1] >= vdd / 2 > fast[index]:
            pulse_end = time[index]
    if pulse_end is None:
        raise MeasureError("the fast-settle pulse does not end inside the run")
    last_out = edge
    for name, values in lines.items():
        final = finals[name]
        for t, v in zip(time, values):
            if t >= edge and abs(v - final) > tolerance * abs(final):
                last_out = max(last_out, t)
        if abs(values[-1] - final) > tolerance * abs(final):
            raise MeasureError(f"{name} is not within {100 * tolerance:.0f} % at the end of the run")
    return max(pulse_end, last_out) - edge, pulse_end - edge


def read_supply(folder, vdd, qcode10):
    currents = {}
    for code in CURRENT_CODES:
        currents[code] = settled(folder / f"settled_{code}.dat")[1]
    finals, _ = settled(folder / f"settled_{qcode10}.dat")
    columns = read_columns(folder / "wake.dat", 8, min_rows=100)
    time = columns[0]
    lines = {name: columns[2 * k + 1] for k, name in enumerate(CURRENT_LINES)}
    wake, pulse = wake_time(time, lines, finals, columns[7], vdd)
    off_time, off_current = read_columns(folder / "off.dat", 2, min_rows=50)
    idd_off = -window_mean(off_time, off_current, *OFF_WINDOW_S)
    low, high = CURRENT_CODES
    lsb = (currents[high] - currents[low]) / (high - low)
    print(f"supply: {currents[low] * 1e3:.3f} mA at code {low}, {currents[high] * 1e3:.3f} mA at code {high}, "
          f"{idd_off * 1e6:.3f} uA off; wake {wake * 1e9:.2f} ns, fast-settle pulse {pulse * 1e9:.2f} ns")
    return {"idd_code0": currents[low] - lsb * low, "idd_lsb": lsb, "idd_off": idd_off, "wake_s": wake}


# model in Icarus

def compile_model(folder):
    folder = Path(folder).resolve()
    binary = folder / "sakvel_model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    run_tool(["iverilog", "-g2012", "-o", str(binary)] + sources, folder, "iverilog")
    return binary


def run_tool(command, folder, label, timeout=300):
    log = folder / f"{label}.log"
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"\b(error|fatal)\b", text, re.IGNORECASE):
        raise MeasureError(f"{label} failed, see {log}")
    return text


def run_model(binary, params, points, folder, label):
    """Outputs of the model at each point (en, band, code, vtune, temp, ain)."""
    folder = Path(folder).resolve()
    params = Path(params).resolve()
    points_path = folder / f"{label}_points.txt"
    out_path = folder / f"{label}_out.txt"
    points_path.write_text("".join(f"{en} {band} {code} {vtune:.9g} {temp:.6g} {ain:.9g}\n"
                                   for en, band, code, vtune, temp, ain in points))
    if out_path.exists():
        out_path.unlink()
    run_tool(["vvp", "-n", str(binary), f"+sakvel_params={params}", f"+points={points_path}",
              f"+out={out_path}"], folder, label)
    return read_model_output(out_path, len(points))


def read_model_output(path, count):
    rows = [dict(zip(OUTPUTS, row)) for row in read_table(path, len(OUTPUTS), min_rows=1)]
    if len(rows) != count:
        raise MeasureError(f"{path}: {len(rows)} outputs for {count} points")
    return rows


def six_ghz_vtunes(grid, rows):
    """vtune for a 6 GHz model center at each code, interpolated on a vtune grid."""
    found = {}
    for code in range(modelparams.CODES):
        points = [(vtune, row) for (c, vtune), row in zip(grid, rows) if c == code]
        for (v1, r1), (v2, r2) in zip(points, points[1:]):
            if r1["f0"] <= SIX_GHZ <= r2["f0"]:
                share = (SIX_GHZ - r1["f0"]) / (r2["f0"] - r1["f0"])
                found[code] = v1 + share * (v2 - v1)
                break
        else:
            raise MeasureError(f"the model does not reach 6 GHz in band 1 at code {code}")
    return found


def six_ghz_codes(binary, params, folder, band):
    """vtune for a 6 GHz model center at every code, and the model's outputs there."""
    scalars, tables = modelparams.read(params)
    top = tables["c_core_high"][-1][0]
    temp = scalars["temp_c"]
    codes = list(range(modelparams.CODES))
    grid = [(code, top * k / GRID_STEPS) for code in codes for k in range(GRID_STEPS + 1)]
    rows = run_model(binary, params, [(1, band, c, v, temp, 0.0) for c, v in grid], folder, "model_grid")
    vtune6 = six_ghz_vtunes(grid, rows)
    rows = run_model(binary, params, [(1, band, c, vtune6[c], temp, 0.0) for c in codes], folder, "model_6g")
    return vtune6, dict(zip(codes, rows))


def model_compression(binary, params, folder, band, code, vtune, temp, levels_dbm=COMPRESSION_DBM):
    """Model outputs, gains in dB and input P1dB over source levels in dBm of available power."""
    amplitudes = [compress.emf_amplitude(dbm) for dbm in levels_dbm]
    rows = run_model(binary, params, [(1, band, code, vtune, temp, a) for a in amplitudes], folder,
                     "model_compression")
    if any(row["ready"] < 0.5 or row["aout"] <= 0 for row in rows):
        raise MeasureError("the model gave no output in the compression sweep")
    gains = [20 * math.log10(row["aout"] / a) for row, a in zip(rows, amplitudes)]
    return rows, gains, compress.p1db(list(levels_dbm), gains)


def model_trim_code(codes_q):
    """Among the codes below the first unstable one, the one whose Q is nearest the target."""
    scan = []
    for code in sorted(codes_q):
        q, stable = codes_q[code]
        scan.append({"code": code, "q": abs(q), "re_z": 1.0 if stable else -1.0})
    return trim.choose(scan)


# whole circuit

def worst_error(pairs):
    """Worst |model / circuit - 1| in percent over (model, circuit) pairs, and its index."""
    if not pairs:
        raise MeasureError("no points to compare")
    worst, where = -1.0, None
    for index, (model, circuit) in enumerate(pairs):
        if not (math.isfinite(model) and math.isfinite(circuit)) or circuit <= 0 or model <= 0:
            raise MeasureError(f"point {index}: model {model}, circuit {circuit}")
        error = abs(model / circuit - 1) * 100
        if error > worst:
            worst, where = error, index
    return worst, where


def circuit_points(table, vdd, band, centers):
    """vtune midpoints of table intervals, spread over the range and at the steepest steps."""
    nodes = [v for v, _ in table]
    intervals = list(zip(nodes, nodes[1:]))
    chosen = []
    for k in range(CIRCUIT_POINTS_PER_BAND):
        target = (k + 0.5) * vdd / CIRCUIT_POINTS_PER_BAND
        low, high = next((a, b) for a, b in intervals if a <= target <= b)
        chosen.append((low + high) / 2)
    steep = sorted(intervals, key=lambda pair: -abs(centers[pair[1]] / centers[pair[0]] - 1))
    for low, high in steep[:STEEPEST_POINTS]:
        chosen.append((low + high) / 2)
    return sorted(set(round(v, 9) for v in chosen))


def circuit_runs(points, expected):
    """AC runs of the whole circuit at (band, code, vtune), each in a window about the model's
    center there."""
    runs = []
    for index, ((band, code, vtune), f0) in enumerate(zip(points, expected)):
        setup = [f"alter vband dc = {band} * $vmax"] + code_lines(code) + [f"alter vtune_set dc = {vtune:.9g}"]
        window = (f0 * (1 - CIRCUIT_MARGIN), f0 * (1 + CIRCUIT_MARGIN)) if f0 > 0 else (None, None)
        runs.append((setup, f"circuit_{index}", *window))
    return runs


def circuit_center(path):
    freq, gain = read_complex(path, min_rows=10)
    return tank.center_frequency(freq, [abs(g) for g in gain])


# the bench

def run():
    header, netlist, folder = environment()
    name, vdd, temp = corner()
    qcode10, band6g, vtune0 = bench_settings()
    l_half = half_inductance()
    law = modelparams.read_law(LAW)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    print(f"corner {name}: {vdd} V, {temp} C; Q-of-10 code {qcode10}, L per side {l_half * 1e9:.3f} nH")

    # gm and follower ports
    text = run_deck(folder, "ports", deck("Sakvel model: tank ports of gm and follower", header, netlist,
                                          ["benches/lib/codes.inc", "benches/lib/model_bias.inc",
                                           "benches/lib/model_ports.inc"], control=port_control()))
    tables, drain = read_ports(folder, text)
    at6 = {key: modelparams.interpolate([f for f, _ in rows], [y for _, y in rows], SIX_GHZ)
           for key, rows in tables.items()}
    print(f"ports at 6 GHz: gm {at6['c_gm'] * 1e15:.1f} fF {at6['g_gm'] * 1e3:.3f} mS, follower "
          f"{at6['c_follower'] * 1e15:.1f} fF {at6['g_follower'] * 1e3:.3f} mS per side; "
          f"gm {at6['gm_in'] * 1e3:.2f} mS from the source, follower gain {at6['a_follower']:.3f}; "
          f"drain {drain * 1e3:.3f} mA per side")

    # core alone
    core_extra = [f".param itank={drain:.9g}"]
    core_frames = ["benches/lib/codes.inc", "benches/lib/model_bias.inc", "benches/lib/model_core.inc"]

    def core_runner(nodesets=None):
        return lambda label, control: run_deck(folder, label, deck(
            "Sakvel model: core alone", header, netlist, core_frames, core_extra, control_start() + control,
            nodesets=nodesets))

    # The vtune table starts every point from the core's own operating point at the Q-of-10
    # code. The pair's tail node converges only to within reltol, and a start at code 0 moved
    # the centers by 6 ppm.
    core_runner()("core_op", band_setup(vdd, band6g, qcode10) + operating_point_control("core_op"))
    by_band, centers = vtune_tables(folder, core_runner(read_node_voltages(folder / "core_op.txt")), vdd,
                                    qcode10, l_half)
    tables["c_core_low"], tables["c_core_high"] = by_band[0], by_band[1]

    # The code runs keep gmin stepping from zero. Started from the op at the Q-of-10 code
    # instead, the net conductance at code 16 moved by 14 uS at tt and the temperature
    # exponent by a sixth.
    codes = list(range(modelparams.CODES))
    warm = temp + WARM_DELTA
    ordered = sorted(centers[band6g])
    expected = modelparams.interpolate(ordered, [centers[band6g][v] for v in ordered], vtune0)
    window = (min(expected, SIX_GHZ) * (1 - CODE_MARGIN), max(expected, SIX_GHZ) * (1 + CODE_MARGIN))
    # Code 0 also gives the core's own loss at every frequency node. The warm runs come last,
    # so a second deck also keeps them after the runs at the corner's temperature.
    runs = code_runs(vdd, band6g, vtune0, codes, "code", window)
    runs[0] = runs[0][:2] + (min(window[0], FREQ_NODES[0]), max(window[1], FREQ_NODES[-1]))
    runs += code_runs(vdd, band6g, vtune0, [0, WARM_CODE], "warm", window, setup=[f"option temp={warm}"])
    windowed_runs(core_runner(), folder, "core_codes", CORE_SWEEP, "v(tankp, tankn)", runs)
    g_code = [core_conductance(folder / f"code_{code}.dat", SIX_GHZ) for code in codes]
    c_code = [modelparams.capacitance(core_center(folder / f"code_{code}.dat"), l_half) for code in codes]
    freq, z_diff = read_complex(folder / "code_0.dat", min_rows=10)
    g_core = [modelparams.side_admittance(z).real for z in z_diff]
    tables["g_core"] = [(f, modelparams.interpolate(freq, g_core, f)) for f in FREQ_NODES]
    tables["gm_pair"] = [(code, g_code[0] - g) for code, g in zip(codes, g_code)]
    tables["c_code"] = [(code, c - c_code[qcode10]) for code, c in zip(codes, c_code)]
    gm_cold = g_code[0] - g_code[WARM_CODE]
    gm_warm = (core_conductance(folder / "warm_0.dat", SIX_GHZ)
               - core_conductance(folder / f"warm_{WARM_CODE}.dat", SIX_GHZ))
    if gm_cold <= 0 or gm_warm <= 0:
        raise MeasureError(f"pair conductance at code {WARM_CODE} is not positive")
    exponent = -math.log(gm_warm / gm_cold) / math.log((warm + 273.15) / (temp + 273.15))
    print(f"core alone at 6 GHz: {g_code[0] * 1e3:.3f} mS at code 0, pair {gm_cold * 1e3:.3f} mS at code "
          f"{WARM_CODE}, {gm_warm * 1e3:.3f} mS at {warm:g} C, so gm follows T^-{exponent:.3f}")

    # supply and wake
    run_deck(folder, "supply", deck("Sakvel model: supply and wake", header, netlist,
                                    ["benches/lib/codes.inc", "benches/lib/model_supply.inc"],
                                    control=supply_control(vdd, qcode10)))
    scalars = read_supply(folder, vdd, qcode10)
    scalars.update(temp_c=temp, l_half=l_half, gm_temp_exp=exponent, **law)

    params = folder / PARAMS
    modelparams.write(params, scalars, tables, notes=[
        f"Written by the model bench (python3 -m meas.model) at corner {name}, {vdd} V, {temp} C,",
        "from the block benches of gm, core, follower, bias and drive; the compression law is",
        f"copied from {LAW.relative_to(ROOT)}.",
    ])
    binary = compile_model(folder)

    # the model's 6 GHz tuning at each code, and its trim code
    vtune6, by_code = six_ghz_codes(binary, params, folder, band6g)
    choice = model_trim_code({c: (row["q_loaded"], row["stable"] > 0.5) for c, row in by_code.items()})
    trim_code = choice["code"]
    print("model Q at 6 GHz: " + ", ".join(f"{c} {row['q_loaded']:.1f}{'' if row['stable'] > 0.5 else ' (oscillates)'}"
                                           for c, row in by_code.items()))
    print(f"model trim code {trim_code} (Q {choice['q']:.1f}), first oscillating code "
          f"{choice['first_unstable'] if choice['first_unstable'] is not None else 'none'}")

    # whole circuit between the table's nodes, and at the trim code
    points = []
    for band, key in ((0, "c_core_low"), (1, "c_core_high")):
        points += [(band, qcode10, v) for v in circuit_points(tables[key], vdd, band, centers[band])]
    points.append((band6g, trim_code, vtune6[trim_code]))
    rows = run_model(binary, params, [(1, band, code, vtune, temp, 0.0) for band, code, vtune in points],
                     folder, "model_points")

    def circuit_runner(nodesets=None):
        return lambda label, control: run_deck(folder, label, deck(
            "Sakvel model: whole-circuit centers", header, netlist,
            ["benches/lib/frame.inc", "benches/lib/enable_high.inc"], extra=["vin sp sn dc 0 ac 1"],
            control=control_start() + control, nodesets=nodesets))

    # The points at the Q-of-10 code start from the circuit's operating point at the benches'
    # 6 GHz settings. The trim code's point keeps gmin stepping from zero, because a start at
    # another code can move the center by tens of ppm.
    runs = circuit_runs(points, [row["f0"] for row in rows])
    windowed_runs(circuit_runner(), folder, "circuit_op", CIRCUIT_SWEEP, "v(outp, outn)", runs[-1:],
                  before=operating_point_control("circuit_op"))
    windowed_runs(circuit_runner(read_node_voltages(folder / "circuit_op.txt")), folder, "circuit",
                  CIRCUIT_SWEEP, "v(outp, outn)", runs[:-1])
    circuit = [circuit_center(folder / f"circuit_{index}.dat") for index in range(len(points))]

    # the model at the same points, and its compression at 6 GHz and the Q-of-10 code
    pairs = []
    for (band, code, vtune), row, measured in zip(points, rows, circuit):
        if row["ready"] < 0.5:
            raise MeasureError("the model was not ready at a comparison point")
        pairs.append((row["f0"], measured))
        print(f"band {band}, code {code}, vtune {vtune:.4f} V: circuit {measured / 1e9:.4f} GHz, "
              f"model {row['f0'] / 1e9:.4f} GHz, {100 * (row['f0'] / measured - 1):+.3f} %")
    worst, where = worst_error(pairs)
    band, code, vtune = points[where]
    print(f"worst point: band {band}, code {code}, vtune {vtune:.4f} V")

    rows, gains, p1 = model_compression(binary, params, folder, band6g, qcode10, vtune6[qcode10], temp)
    print(f"model at 6 GHz, code {qcode10}: gain {rows[0]['gain_db']:.2f} dB from the source's open-circuit "
          f"voltage; input P1dB is the available power of the 100 ohm differential source")

    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"CPU time of the bench: {sum(u.ru_utime + u.ru_stime for u in used):.1f} s")
    print_figure("f0_error_pct", worst)
    print_figure("p1db_dbm", p1)


def main():
    try:
        run()
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
