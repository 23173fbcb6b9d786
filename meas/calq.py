"""Start-up Q calibration on transistors, run by the sign-off as a command bench."""

import os
import re

import numpy

from . import bracket, demod, kick, qtrim, tank, trim
from .data import MeasureError, print_figure, read_columns, read_complex, run_command

BITS = 5
CODES = range(2 ** BITS)

# trial timing in ns: the code step with the resistor in, then the resistor out and the
# kick; the detector tracks until its clock rises shortly after the kick, and decides on
# the falling edge at the end of the wait
SETTLE_NS = 50.0
KICK_AFTER_RELEASE_NS = 2.0
TRACK_AFTER_KICK_NS = 10.0
WAIT_NS = 100.0
EDGE_NS = 0.1
SOURCE_OHM = 100.0
# maximum steps of the kick and decision transients, trapezoidal so the ringing is not
# damped; the kicks were checked against 2 ps and 8 ps, the decisions against 8 ps
KICK_STEP = qtrim.KICK_STEP
DECISION_STEP = "10p"
# KLU is kept out of AC runs, where it breaks the noise analysis, and used only in the
# transients.
TRANSIENT_OPTIONS = "option klu"
TEMPERATURE_SPAN_K = 25.0
GROWING, DECAYING = 1, 0

# wake-up into the kept code, run by `make calwake` at the corners where the bias lines
# are slowest; no row judges it, so it stays out of the sign-off's runs
WAKE_MODE = "SAKVEL_CALQ_WAKE"
WAKE_EDGE_NS = 5.0
WAKE_RUN_NS = 200.0
# the step at which its recorded figures were taken
WAKE_STEP = "8p"

CALQ = qtrim.Bench(
    "Sakvel Q calibration",
    ["benches/lib/frame.inc", "benches/lib/enable_high.inc"],
    ["vin sp sn dc 0 ac 0"],
    ("xdut.tankp", "xdut.tankn"),
    "calq",
)

# calibrated mode: the search holds the Q-setting resistor out, the kept code has it in
SEARCH_MODE = qtrim.SEARCH_MODE
KEPT_MODE = ["alter vqmode dc = $vmax", "alter vsearch dc = 0"]


def successive_approximation(threshold):
    """Trial codes and the decisions that find `threshold`, the first oscillating code.

    The register keeps the highest code that decays. Each trial sets the next bit below
    the register's bits and keeps it when that code decays. A threshold of 2**BITS
    (nothing oscillates) ends with the register at full scale.
    """
    if not 1 <= threshold <= 2 ** BITS:
        raise MeasureError(f"threshold code {threshold} is outside 1 to {2 ** BITS}")
    register = 0
    trials = []
    for bit in reversed(range(BITS)):
        code = register | (1 << bit)
        growing = code >= threshold
        trials.append((code, GROWING if growing else DECAYING))
        if not growing:
            register = code
    if register != threshold - 1:
        raise MeasureError(f"the search ended at {register}, not {threshold - 1}")
    return trials


def entry_code(trials, target):
    """The trial code just before `target` in the search, or None when it is the first.

    A target that the search never tries (code 0, when every trial oscillates) is
    entered from the last trial.
    """
    codes = [code for code, _ in trials]
    if target not in codes:
        return codes[-1]
    index = codes.index(target)
    return codes[index - 1] if index > 0 else None


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4g}n {value}" for time, value in points) + ")"


def levels(start, changes, vmax):
    """PWL points of a logic pin: `start` level, then (time in ns, level) edges."""
    points = [(0.0, start * vmax)]
    level = start
    for time, new in changes:
        if new != level:
            points += [(time, level * vmax), (time + EDGE_NS, new * vmax)]
            level = new
    return points


def trial_timing():
    """Times in ns of the target trial's events, from the code step at 1 ns."""
    step = 1.0
    release = step + SETTLE_NS
    kick_at = release + KICK_AFTER_RELEASE_NS
    track_end = kick_at + TRACK_AFTER_KICK_NS
    clock = kick_at + WAIT_NS
    return {"step": step, "release": release, "kick": kick_at, "track_end": track_end,
            "clock": clock, "stop": clock + 3.0}


def pin_sources(entry, target, vmax):
    """Calibration pins as sources behind SOURCE_OHM for one trial at `target`.

    The run starts from the operating point at the entry trial's code in the state that
    trial ends in (resistor out, kick high), so the DAC steps from that code. The entry
    trial's ringing is not simulated, because the resistor is switched in with the code
    step and takes the tank's envelope down with a time constant of about 2 ns. With no
    entry trial the block starts at code 0 with the resistor in, as after the base
    current has settled.
    """
    times = trial_timing()
    start_code = 0 if entry is None else entry
    end_of_trial = 0 if entry is None else 1
    pins = {}
    for bit in range(BITS):
        pins[f"q{bit}"] = levels((start_code >> bit) & 1, [(times["step"], (target >> bit) & 1)], vmax)
    pins["search"] = levels(end_of_trial, [(times["step"], 0), (times["release"], 1)], vmax)
    pins["kick"] = levels(end_of_trial, [(times["step"], 0), (times["kick"], 1)], vmax)
    pins["clk"] = levels(0, [(times["track_end"], 1), (times["clock"], 0)], vmax)
    pins["qmode"] = [(0.0, vmax)]
    pins["deten"] = [(0.0, vmax)]
    return pins, times


def driven_frame(lines, pins):
    """The frame with each calibration pin's static source replaced by its PWL source."""
    names = {f"v{pin}" for pin in pins}
    kept = [line for line in lines if not (line.split() and line.split()[0] in names)]
    if len(lines) - len(kept) != len(names):
        raise MeasureError("the frame does not hold exactly one source for each calibration pin")
    for pin, points in pins.items():
        kept.append(f"v{pin} {pin}_src 0 {pwl(points)}")
        kept.append(f"r{pin} {pin}_src {pin} {SOURCE_OHM:g}")
    return kept


def decision_deck(header, netlist, entry, target, vtune, vmax):
    """One kick-and-detect transient at `target`, entered from the code of the trial at `entry`."""
    pins, times = pin_sources(entry, target, vmax)
    lines = [CALQ.title, f".include {header}", f".include {netlist}"]
    frame = []
    for path in CALQ.frames:
        frame += qtrim.expand(path)
    lines += driven_frame(frame, pins) + CALQ.extra
    lines += qtrim.control_start() + [
        "option method=trap",
        TRANSIENT_OPTIONS,
        f"alter vtune_set dc = {vtune}",
        f"save v(osc) v({CALQ.tankp}) v({CALQ.tankn})",
        f"tran {DECISION_STEP} {times['stop']:.4g}n 0 {DECISION_STEP}",
        f"wrdata decision_code{target}.dat v(osc) v({CALQ.tankp},{CALQ.tankn})",
        "destroy all",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", times


def read_decision(path, at_ns, vmax):
    """Detector output at `at_ns`: 1, 0, or an error when it sits between the rails."""
    time, osc, _, _ = read_columns(path, 4, min_rows=100)
    time = numpy.asarray(time)
    if time[-1] < at_ns * 1e-9:
        raise MeasureError(f"{path.name}: the run ends before {at_ns:.1f} ns")
    value = float(numpy.interp(at_ns * 1e-9, time, osc))
    if value > 0.8 * vmax:
        return GROWING
    if value < 0.2 * vmax:
        return DECAYING
    raise MeasureError(f"{path.name}: detector output {value:.3f} V is not a logic level at {at_ns:.1f} ns")


def envelope_before(path, at_ns):
    """Peak tank voltage over the 2 ns before `at_ns`, in mV."""
    time, _, _, tank_voltage = read_columns(path, 4, min_rows=100)
    time = numpy.asarray(time)
    mask = (time >= (at_ns - 2.0) * 1e-9) & (time <= at_ns * 1e-9)
    if mask.sum() < 8:
        raise MeasureError(f"{path.name}: too few samples before {at_ns:.1f} ns")
    return float(numpy.max(numpy.abs(numpy.asarray(tank_voltage)[mask]))) * 1e3


def word(decision):
    return "growing" if decision == GROWING else "decaying"


# transistor runs

def scan_threshold(header, netlist, folder):
    """AC scan in the search mode, upward from code 0 to the first oscillating code."""
    deck = folder / "calq_scan.sp"
    deck.write_text(bracket.scan_deck(CALQ, header, netlist, setup=SEARCH_MODE, full_scale=False))
    settings = bracket.vtunes(qtrim.scan_ngspice(deck, folder / "calq_scan.log"))
    scan = []
    for code in CODES:
        if code not in settings:
            raise MeasureError(f"code {code} was not scanned, and no code below it oscillates")
        scan.append(qtrim.analyse_code(folder, code, settings[code], "search code"))
        if scan[-1]["re_z"] <= 0:
            break
    if scan[0]["re_z"] <= 0:
        raise MeasureError("code 0 already oscillates in the search mode: calibration fails")
    if scan[-1]["re_z"] > 0:
        raise MeasureError("no code oscillates at full scale in the search mode: calibration fails")
    return scan


def kept_scan(header, netlist, folder, kept, vtune):
    """AC at the kept code and the next one up with the Q-setting resistor in."""
    deck = folder / "calq_kept.sp"
    deck.write_text(bracket.scan_deck(CALQ, header, netlist, codes=[kept, kept + 1], setup=KEPT_MODE,
                                      full_scale=False, start=vtune, data="z_kept"))
    settings = bracket.vtunes(qtrim.scan_ngspice(deck, folder / "calq_kept.log"), first=kept)
    if sorted(settings) != [kept, kept + 1]:
        raise MeasureError(f"codes {kept} and {kept + 1} with the resistor in were not both read")
    entries = qtrim.read_codes(folder, settings, data="z_kept", label="resistor in, code")
    return {entry["code"]: entry for entry in entries}


def decide(header, netlist, folder, entry, target, vtune, vmax):
    text, times = decision_deck(header, netlist, entry, target, vtune, vmax)
    deck = folder / f"calq_decision{target}.sp"
    deck.write_text(text)
    qtrim.ngspice(deck, folder / f"calq_decision{target}.log")
    data = folder / f"decision_code{target}.dat"
    decision = read_decision(data, times["clock"] + 2.0, vmax)
    envelope = envelope_before(data, times["clock"])
    entered = "code 0 with the resistor in" if entry is None else f"code {entry}"
    print(f"decision at code {target}: {word(decision)}, tank {envelope:.2f} mV at the clock edge, "
          f"entered from {entered}")
    return decision


def temperature_q(header, netlist, folder, kept, vtune, temp):
    """AC Q at the kept code, resistor in, with the temperature moved by the span."""
    results = {}
    for sign in (-1, 1):
        moved = temp + sign * TEMPERATURE_SPAN_K
        setup = KEPT_MODE + [f"option temp = {moved:g}"]
        deck = folder / f"calq_temp{sign:+d}.sp"
        data = "z_cooler" if sign < 0 else "z_warmer"
        deck.write_text(bracket.scan_deck(CALQ, header, netlist, codes=[kept], setup=setup, full_scale=False,
                                          start=vtune, data=data))
        settings = bracket.vtunes(qtrim.scan_ngspice(deck, folder / f"calq_temp{sign:+d}.log"), first=kept)
        if list(settings) != [kept]:
            raise MeasureError(f"the run at {moved:g} C read codes {list(settings)}, not {kept}")
        result = tank.analyse(*read_complex(folder / f"{data}{kept}.dat"))
        print(f"kept code {kept} at {moved:g} C: vtune {settings[kept]:.4f} V, Q {result['q']:.2f}, "
              f"Re(Z) {result['re_z']:.1f} ohm")
        results[sign] = result
    return results


def qset_deck(header):
    """The Q-setting resistor's schematic alone across a tank held at the supply, on and off."""
    lines = [
        "Sakvel Q-setting resistor alone",
        f".include {header}",
        f".include {qtrim.ROOT / 'spice/qset.sp'}",
        "vsupply vdd 0 {vdd}",
        "vqres qres 0 {vdd}",
        "rtankp tankp vdd 1meg",
        "rtankn tankn vdd 1meg",
        "xqset tankp tankn qres vdd 0 qset",
        "itest tankn tankp dc 0 ac 1",
    ]
    lines += qtrim.control_start()
    for state, level in (("on", "$vmax"), ("off", "0")):
        lines += [
            f"alter vqres dc = {level}",
            "ac lin 3 5.999g 6.001g",
            # per side, the differential admittance counts twice
            "let side = 2 * real(1 / (v(tankp) - v(tankn))) * 1e3",
            "let center = side[1]",
            f'echo "qset {state} mS: $&center"',
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def qset_conductance(header, folder):
    """G_on and G_off per side at 6 GHz from the schematic's devices."""
    deck = folder / "calq_qset.sp"
    deck.write_text(qset_deck(header))
    text = qtrim.ngspice(deck, folder / "calq_qset.log")
    found = {}
    for state in ("on", "off"):
        match = re.search(rf"^qset {state} mS: ([-+0-9.eE]+)$", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"the Q-setting resistor deck printed no {state} conductance")
        found[state] = float(match.group(1))
    return found


def wake_deck(header, netlist, kept):
    """Enable edge into the kept code in the calibrated mode, with its settled reference."""
    lines = [CALQ.title + ": wake-up", f".include {header}", f".include {netlist}"]
    for path in ("benches/lib/frame.inc",):
        for line in qtrim.expand(path):
            if line.startswith(".param qcode="):
                line = f".param qcode={kept}"
            elif line.startswith(".param qmodepin="):
                line = ".param qmodepin=1"
            lines.append(line)
    if f".param qcode={kept}" not in lines or ".param qmodepin=1" not in lines:
        raise MeasureError("the frame sets no Q code or qmode parameter to replace")
    edge = f"{WAKE_EDGE_NS:g}n"
    lines += [
        f"ven en_src 0 dc {{vdd}} pwl(0 0 {edge} 0 {WAKE_EDGE_NS + EDGE_NS:g}n {{vdd}})",
        "ren en_src en 50",
        "vin sp sn dc 0 ac 1 sin(0 10m 6g)",
    ]
    lines += qtrim.expand("benches/lib/center6g.inc")
    lines += [
        ".control",
        "set num_threads=1",
        "let top = @vsupply[dc]",
        'set vmax = "$&top"',
        "ac lin 401 5g 7g",
        "wrdata wake_cal_ac.dat v(outp,outn)",
        "destroy all",
        "option method=trap",
        TRANSIENT_OPTIONS,
        "save v(outp) v(outn)",
        "alter @ven[pwl] = [ 0 $vmax 1 $vmax ]",
        f"tran {WAKE_STEP} 10n 0 {WAKE_STEP}",
        "wrdata wake_cal_settled.dat v(outp,outn)",
        "destroy all",
        f"alter @ven[pwl] = [ 0 0 {edge} 0 {WAKE_EDGE_NS + EDGE_NS:g}n $vmax ]",
        f"tran {WAKE_STEP} {WAKE_EDGE_NS + WAKE_RUN_NS + 0.1:g}n 0 {WAKE_STEP}",
        "wrdata wake_cal_off.dat v(outp,outn)",
        "destroy all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def wake_time(folder):
    """Enable edge to gain within 1 dB and center within 1 %, from the run and its settled reference."""
    response = tank.analyse(*read_complex(folder / "wake_cal_ac.dat"))
    tolerance = demod.phase_tolerance(response["q"])
    time, voltage = read_columns(folder / "wake_cal_settled.dat", 2, min_rows=100)
    _, amplitude, phase = demod.sliding(time, voltage, 6e9)
    time, voltage = read_columns(folder / "wake_cal_off.dat", 2, min_rows=100)
    ends, run_amplitude, run_phase = demod.sliding(time, voltage, 6e9)
    edge = (WAKE_EDGE_NS + EDGE_NS / 2) * 1e-9
    if ends[-1] - edge < 0.95 * WAKE_RUN_NS * 1e-9:
        raise MeasureError("the calibrated wake-up run ends early")
    settle, settled = demod.settle_time(ends, run_amplitude, run_phase, amplitude[-1], phase[-1], edge,
                                        1.0, tolerance)
    if not settled:
        print(f"calibrated wake-up: not settled by the end of the run, at least {settle * 1e9:.2f} ns")
    return settle * 1e9


def wake_calibrated(header, netlist, folder, kept):
    deck = folder / "calq_wake.sp"
    deck.write_text(wake_deck(header, netlist, kept))
    qtrim.ngspice(deck, folder / "calq_wake.log")
    return wake_time(folder)


def kick_ratios(header, netlist, folder, kept, kept_results):
    runs = [(code, kept_results[code]["vtune"]) for code in (kept, kept + 1)]
    deck = folder / "calq_kick.sp"
    deck.write_text(qtrim.kick_deck(CALQ, header, netlist, runs, setup=KEPT_MODE + [TRANSIENT_OPTIONS],
                                    step=KICK_STEP))
    qtrim.ngspice(deck, folder / "calq_kick.log")
    ratios = []
    for code, _ in runs:
        time, voltage = read_columns(folder / f"kick_code{code}.dat", 2, min_rows=100)
        value, first = kick.ratio(time, voltage, qtrim.KICK_AT, kept_results[code]["f0"])
        print(f"kick at code {code}, resistor in: {first * 1e3:.3f} mV at 5 ns, ratio {value:.3g}")
        ratios.append(value)
    return max(ratios)


def run():
    header, netlist, folder = qtrim.environment()
    vmax = float(os.environ.get("SIGNOFF_VDD", "nan"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not (vmax == vmax and temp == temp):
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not set")

    scan = scan_threshold(header, netlist, folder)
    threshold = scan[-1]["code"]
    kept = threshold - 1
    vtune = scan[-1]["vtune"]
    step = trim.net_conductance_ms(scan[-2]["re_z"]) - trim.net_conductance_ms(scan[-1]["re_z"])
    trials = successive_approximation(threshold)
    print("search trials: " + ", ".join(f"{code} {word(decision)}" for code, decision in trials))

    # The first disagreement ends the bench, with no walk to the detector's own boundary.
    # No code is kept then, so there is no loaded Q to measure. The bench prints a Q of 0
    # rather than none, because the sign-off counts a missing figure as an error of the
    # bench, not as a failed row.
    for target, expected in ((threshold, GROWING), (kept, DECAYING)):
        got = decide(header, netlist, folder, entry_code(trials, target), target, vtune, vmax)
        if got != expected:
            print(f"disagreement: code {target} reads {word(got)} where the AC scan says {word(expected)}")
            print("no code is kept, so the loaded Q is given as 0")
            print_figure("q_loaded", 0.0)
            print_figure("threshold_code", threshold)
            return

    kept_results = kept_scan(header, netlist, folder, kept, vtune)
    if kept_results[kept]["re_z"] <= 0:
        raise MeasureError(f"code {kept} oscillates with the Q-setting resistor in, so its bandwidth is no Q")
    bare = trim.net_conductance_ms(scan[-2]["re_z"])
    loaded = trim.net_conductance_ms(kept_results[kept]["re_z"])
    print(f"kept code {kept}: bare {bare:.3f} mS, resistor in {loaded:.3f} mS, switched increment "
          f"{loaded - bare:.3f} mS, bare step to code {threshold} {step:.3f} mS")
    ratio = kick_ratios(header, netlist, folder, kept, kept_results)
    moved = temperature_q(header, netlist, folder, kept, kept_results[kept]["vtune"], temp)
    switch = qset_conductance(header, folder)
    print(f"Q-setting resistor alone (schematic): {switch['on']:.3f} mS on, {switch['off']:.3f} mS off")

    wake_ns = None
    if qtrim.margin_mode(WAKE_MODE, "yes"):
        wake_ns = wake_calibrated(header, netlist, folder, kept)

    print_figure("q_loaded", kept_results[kept]["q"])
    print_figure("kick_ratio", ratio)
    print_figure("threshold_code", threshold)
    print_figure("kept_code", kept)
    print_figure("gq_ms", loaded - bare)
    print_figure("g_on_ms", switch["on"])
    print_figure("g_off_ms", switch["off"])
    print_figure("step_ms", step)
    print_figure("q_minus25", moved[-1]["q"])
    print_figure("q_plus25", moved[1]["q"])
    if wake_ns is not None:
        print_figure("wake_cal_ns", wake_ns)


if __name__ == "__main__":
    run_command(run)
