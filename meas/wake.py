"""Wake-up from an enable edge, run by the sign-off as a command bench."""

import math
import re

from . import demod, qtrim, tank
from .data import MeasureError, print_figure, read_columns, read_complex, run_command

MAIN_DECK = "benches/wake.sp"
SHORT_DECK = "benches/wake_short.sp"
FREQUENCY = 6e9
# middle of each 50 ps enable ramp; the one after a power-down starts 1.05 ns plus the off time in
RAMP_S = 50e-12
WAKE_EDGE_S = 1e-9 + RAMP_S / 2
OFF_TIMES_NS = (10, 50)
EDGE_AFTER_OFF_S = 1.05e-9 + RAMP_S / 2
# An unsettled run reports its own length after the edge as a lower bound, so it must
# reach past the specification's 60 ns. The run from power-down goes on to 200 ns, so a
# drift that starts after the 60 ns point still fails.
MIN_WAKE_RUN_S = 65e-9
MIN_WAKE_RUN_FROM_OFF_S = 195e-9
# A short power-down's run ends 70.1 ns after its edge starts, so its wake reads at most this.
SHORT_STOP_S = 70.1e-9
SHORT_RUN_S = SHORT_STOP_S - RAMP_S / 2
# The run from power-down pauses 71.1 ns after its edge starts and ends there when its
# output is far off the settled run's (benches/wake.sp); a run stopped there reads longer
# than a short power-down's run can.
STOP_AFTER_EDGE_S = 71.1e-9

NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


def deck(path, header, netlist, vtune=None):
    """A bench deck behind the corner's models and cells, its includes inlined. With
    `vtune` the tuning pin is set at the start of the control block."""
    lines = qtrim.expand(path)
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        text.append(line)
        if vtune is not None and line.strip() == 'set vmax = "$&top"':
            text.append(f"alter vtune_set dc = {vtune:.6g}")
    if vtune is not None and f"alter vtune_set dc = {vtune:.6g}" not in text:
        raise MeasureError(f"{path}: no place to set vtune")
    return "\n".join(text) + "\n"


def logged(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"expected one {what} in the log, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not a number")
    return value


def early_stop(text):
    """Whether the deck ended the run from power-down at its check 71.1 ns after the edge."""
    found = re.findall(r"^run from power-down: (stopped|resumed)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"expected one early-stop verdict in the log, found {len(found)}")
    logged(text, rf"^amplitude 71.1 ns after the edge: {NUMBER} dB off the settled run$",
           "amplitude at the early check")
    return found[0] == "stopped"


def reference(folder):
    """Final amplitude and phase from the settled run, and the phase tolerance of a 1 %
    center shift at the settled response's Q."""
    response = tank.analyse(*read_complex(folder / "wake_ac.dat"))
    tolerance = demod.phase_tolerance(response["q"])
    print(f"settled response: center {response['f0'] / 1e9:.4f} GHz, Q {response['q']:.2f}, "
          f"phase tolerance {math.degrees(tolerance):.1f} deg")
    time, voltage = read_columns(folder / "wake_settled.dat", 2, min_rows=100)
    _, amplitude, phase = demod.sliding(time, voltage, FREQUENCY)
    return (amplitude[-1], phase[-1]), tolerance


def wake_time(path, edge, min_run, final, tolerance, label, max_run=None):
    """Edge to gain within 1 dB and center within 1 %, or the run's length as a lower bound,
    and whether the run settled. A run shorter than `min_run` after the edge, or longer than
    `max_run`, is refused."""
    time, voltage = read_columns(path, 2, min_rows=100)
    if max_run is not None and time[-1] - edge > max_run:
        raise MeasureError(f"{path.name}: the run goes on {(time[-1] - edge) * 1e9:.1f} ns after the edge")
    ends, amplitude, phase = demod.sliding(time, voltage, FREQUENCY)
    if ends[-1] - edge < min_run:
        raise MeasureError(f"{path.name}: the run ends {(ends[-1] - edge) * 1e9:.1f} ns after the edge")
    settle, settled = demod.settle_time(ends, amplitude, phase, final[0], final[1], edge, 1.0, tolerance)
    if settled:
        print(f"wake {label}: {settle * 1e9:.2f} ns")
    else:
        print(f"wake {label}: not settled by the end of the run, at least {settle * 1e9:.2f} ns")
    return settle, settled


def short_wakes_needed(worst):
    """The short power-downs can only raise the worst wake while it is under the longest
    that their runs can read."""
    return worst < SHORT_RUN_S


def short_wakes(folder, final, tolerance):
    worst = 0.0
    for off in OFF_TIMES_NS:
        edge = EDGE_AFTER_OFF_S + off * 1e-9
        worst = max(worst, wake_time(folder / f"wake_off{off}.dat", edge, MIN_WAKE_RUN_S, final, tolerance,
                                     f"after {off} ns off")[0])
    return worst


def measure(folder, pulse, run_short, stopped=False):
    """Figures from the settled run and the wake from power-down; `run_short` leaves the
    short power-downs' runs in `folder` when they can still change the worst. `stopped`
    says that the deck ended the run from power-down at its early check, which only a
    response that is still unsettled there may do."""
    final, tolerance = reference(folder)
    min_run, max_run = (MIN_WAKE_RUN_S, STOP_AFTER_EDGE_S + 1e-9) if stopped else \
        (MIN_WAKE_RUN_FROM_OFF_S, None)
    worst, settled = wake_time(folder / "wake_off.dat", WAKE_EDGE_S, min_run, final, tolerance,
                               "from power-down", max_run)
    if stopped and settled:
        raise MeasureError("the run from power-down was stopped early but reads settled, so its wake-up is "
                           "undecided")
    if short_wakes_needed(worst):
        run_short()
        worst = max(worst, short_wakes(folder, final, tolerance))
    else:
        print(f"wake after {' and '.join(map(str, OFF_TIMES_NS))} ns off: not run, because a run of "
              f"{SHORT_RUN_S * 1e9:.2f} ns cannot read longer than the wake from power-down")
    print_figure("pulse_ns", pulse)
    print_figure("wake_ns", worst * 1e9)


def run():
    header, netlist, folder = qtrim.environment()
    path = folder / "wake.sp"
    path.write_text(deck(MAIN_DECK, header, netlist))
    text = qtrim.ngspice(path, folder / "wake.log")
    vtune = logged(text, rf"^vtune for 6 GHz: {NUMBER} V$", "vtune for 6 GHz")
    pulse = logged(text, rf"^pulse from power-down: {NUMBER} ns$", "fast-settle pulse")
    stopped = early_stop(text)

    def run_short():
        path = folder / "wake_short.sp"
        path.write_text(deck(SHORT_DECK, header, netlist, vtune))
        text = qtrim.ngspice(path, folder / "wake_short.log")
        for off in OFF_TIMES_NS:
            value = logged(text, rf"^pulse after {off} ns off: {NUMBER} ns$", f"pulse after {off} ns off")
            print(f"pulse after {off} ns off: {value:.3f} ns")

    measure(folder, pulse, run_short, stopped)


if __name__ == "__main__":
    run_command(run)
