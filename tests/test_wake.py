import math
import re
from pathlib import Path

import numpy
import pytest

from meas import wake
from meas.data import MeasureError
from signals import write_gain

ROOT = Path(__file__).resolve().parent.parent


def write_tone(path, envelope, end, step, phase=0.3):
    time = numpy.arange(0, end, step)
    voltage = envelope(time) * numpy.cos(2 * math.pi * 6e9 * time + phase)
    numpy.savetxt(path, numpy.column_stack([time, voltage]))


def rising(edge, tau):
    return lambda t: numpy.where(t < edge, 0.0, 0.1 * (1 - numpy.exp(-(t - edge) / tau)))


class Case:
    """Synthetic wake runs: a tone whose amplitude rises as 1 - exp(-t / tau) after each edge."""

    def __init__(self, folder, tau, short_taus=None, step=4e-12, from_off_end=200e-9, short_run=70e-9, sag=None):
        self.folder = folder
        self.step = step
        self.short_taus = short_taus or {off: tau for off in wake.OFF_TIMES_NS}
        self.short_run = short_run
        self.short_runs = 0
        write_gain(folder / "wake_ac.dat", 6e9)
        write_tone(folder / "wake_settled.dat", lambda t: 0.1 + 0 * t, 10e-9, step)
        from_off = rising(wake.WAKE_EDGE_S, tau)
        if sag is not None:
            start, depth_db, sag_tau = sag
            settled = from_off
            from_off = lambda t: settled(t) * 10 ** (-depth_db / 20 * numpy.clip(
                1 - numpy.exp(-(t - wake.WAKE_EDGE_S - start) / sag_tau), 0, None))
        write_tone(folder / "wake_off.dat", from_off, wake.WAKE_EDGE_S + from_off_end, step)

    def run_short(self):
        self.short_runs += 1
        for off, tau in self.short_taus.items():
            edge = wake.EDGE_AFTER_OFF_S + off * 1e-9
            write_tone(self.folder / f"wake_off{off}.dat", rising(edge, tau), edge + self.short_run, self.step)

    def measure(self, capsys, stopped=False):
        wake.measure(self.folder, 18.0, self.run_short, stopped)
        out = capsys.readouterr().out
        figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
        return float(figures["wake_ns"]), out


# the amplitude is within 1 dB once exp(-t / tau) < 0.109, that is 2.216 tau after the edge
@pytest.mark.parametrize("step", [4e-12, 8e-12])
def test_wake_reads_a_known_exponential(tmp_path, capsys, step):
    case = Case(tmp_path, 5e-9, step=step)
    value, out = case.measure(capsys)
    assert value == pytest.approx(2.216 * 5, abs=1.0)
    assert case.short_runs == 1
    assert "pulse_ns = 18" in out


@pytest.mark.parametrize("slow", ["from power-down", 10, 50])
def test_wake_takes_the_worst_of_the_three(tmp_path, capsys, slow):
    taus = {off: (15e-9 if off == slow else 5e-9) for off in wake.OFF_TIMES_NS}
    case = Case(tmp_path, 15e-9 if slow == "from power-down" else 5e-9, short_taus=taus)
    value, _ = case.measure(capsys)
    assert value == pytest.approx(2.216 * 15, abs=1.5)


def test_an_unsettled_wake_from_power_down_is_a_lower_bound_that_no_short_run_can_raise(tmp_path, capsys):
    case = Case(tmp_path, 100e-9)
    value, out = case.measure(capsys)
    assert "from power-down: not settled" in out
    assert value > 190
    assert case.short_runs == 0
    assert "not run" in out


def test_short_runs_are_needed_only_under_their_length():
    assert wake.short_wakes_needed(wake.SHORT_RUN_S * 0.999)
    assert not wake.short_wakes_needed(wake.SHORT_RUN_S)
    assert not wake.short_wakes_needed(200e-9)
    assert wake.short_wakes_needed(20e-9)


def test_an_unsettled_short_wake_reports_its_run_as_a_lower_bound(tmp_path, capsys):
    case = Case(tmp_path, 5e-9, short_taus={10: 5e-9, 50: 100e-9})
    value, out = case.measure(capsys)
    assert "after 50 ns off: not settled" in out
    assert 60 < value <= wake.SHORT_RUN_S * 1e9


@pytest.mark.parametrize("short_run", [40e-9, 60e-9])
def test_a_short_run_is_refused(tmp_path, capsys, short_run):
    case = Case(tmp_path, 5e-9, short_run=short_run)
    with pytest.raises(MeasureError):
        case.measure(capsys)


def test_a_run_from_power_down_that_stops_at_70_ns_is_refused(tmp_path, capsys):
    case = Case(tmp_path, 5e-9, from_off_end=70e-9)
    with pytest.raises(MeasureError):
        case.measure(capsys)


# the deck's early stop ends the run from power-down 71.1 ns after its edge starts
STOPPED_END = wake.STOP_AFTER_EDGE_S + wake.RAMP_S / 2


def test_a_run_stopped_early_while_unsettled_is_a_lower_bound_past_the_short_runs(tmp_path, capsys):
    case = Case(tmp_path, 100e-9, from_off_end=STOPPED_END)
    value, out = case.measure(capsys, stopped=True)
    assert "from power-down: not settled" in out
    assert wake.SHORT_RUN_S * 1e9 <= value <= (wake.STOP_AFTER_EDGE_S + 1e-9) * 1e9
    assert case.short_runs == 0


@pytest.mark.parametrize("tau", [5e-9, 30e-9, 31.8e-9])
def test_a_run_stopped_early_that_reads_settled_is_undecided(tmp_path, capsys, tau):
    # 30 ns settles at about 66.5 ns and 31.8 ns at 70.9 ns, inside the stopped run, past
    # the 60 ns limit, and in the second case past the length of a short power-down's run
    case = Case(tmp_path, tau, from_off_end=STOPPED_END)
    with pytest.raises(MeasureError):
        case.measure(capsys, stopped=True)


def test_a_run_that_goes_on_past_the_early_stop_cannot_say_it_stopped(tmp_path, capsys):
    case = Case(tmp_path, 100e-9)
    with pytest.raises(MeasureError):
        case.measure(capsys, stopped=True)


def test_the_early_stop_verdict_is_read_once():
    check = "amplitude 71.1 ns after the edge: 20.3 dB off the settled run\n"
    assert wake.early_stop(check + "run from power-down: stopped\n")
    assert not wake.early_stop(check + "run from power-down: resumed\n")
    for garbled in ("run from power-down: stopped\n",
                    check + "run from power-down: resumed\nrun from power-down: stopped\n",
                    "amplitude 71.1 ns after the edge:  dB off the settled run\nrun from power-down: resumed\n",
                    check):
        with pytest.raises(MeasureError):
            wake.early_stop(garbled)


def test_a_sag_that_starts_after_60_ns_fails(tmp_path, capsys):
    # settled in about 11 ns, then the gain falls 2 dB with a 100 ns time constant from 80 ns
    # on, leaving 1 dB near 150 ns
    value, out = Case(tmp_path, 5e-9, sag=(80e-9, 2.0, 100e-9)).measure(capsys)
    assert "from power-down: not settled" in out
    assert value > 190


def test_a_sag_that_stays_inside_1_db_passes(tmp_path, capsys):
    value, _ = Case(tmp_path, 5e-9, sag=(80e-9, 0.5, 100e-9)).measure(capsys)
    assert value == pytest.approx(2.216 * 5, abs=1.0)


@pytest.mark.parametrize("name", ["wake_settled.dat", "wake_off.dat", "wake_ac.dat"])
def test_a_missing_or_garbled_file_fails(tmp_path, capsys, name):
    case = Case(tmp_path, 5e-9)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        case.measure(capsys)
    case = Case(tmp_path, 5e-9)
    (tmp_path / name).write_text("1e-9 0.1\nnot a number\n")
    with pytest.raises(MeasureError):
        case.measure(capsys)


def test_logged_takes_exactly_one_number():
    text = "vtune for 6 GHz: 0.7085 V\npulse from power-down: 18.07 ns\n"
    assert wake.logged(text, rf"^vtune for 6 GHz: {wake.NUMBER} V$", "vtune") == pytest.approx(0.7085)
    with pytest.raises(MeasureError):
        wake.logged("", rf"^vtune for 6 GHz: {wake.NUMBER} V$", "vtune")
    with pytest.raises(MeasureError):
        wake.logged(text + text, rf"^vtune for 6 GHz: {wake.NUMBER} V$", "vtune")
    with pytest.raises(MeasureError):
        wake.logged("pulse from power-down: nan ns\n", rf"^pulse from power-down: {wake.NUMBER} ns$", "pulse")


def test_deck_sets_vtune_behind_the_models_and_cells():
    text = wake.deck(wake.SHORT_DECK, Path("/h.spice"), Path("/n.spice"), 0.7085)
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert lines.index("alter vtune_set dc = 0.7085") == lines.index('set vmax = "$&top"') + 1
    assert not any(line.lower().startswith(".include benches") for line in lines)


def test_decks_agree_with_the_edge_times():
    main = (ROOT / wake.MAIN_DECK).read_text()
    short = (ROOT / wake.SHORT_DECK).read_text()
    ramp_ps = round(wake.RAMP_S * 1e12)
    assert f"[ 0 0 1n 0 {1 + ramp_ps / 1000:g}n $vmax ]" in main
    assert re.search(r"^tran \$step 201\.1n", main, re.MULTILINE)
    stop_ns = wake.STOP_AFTER_EDGE_S * 1e9 + 1
    assert f"stop when time > {stop_ns:g}n" in main
    assert f"from={stop_ns - 5:g}n to={stop_ns:g}n" in main
    assert f"foreach off {' '.join(map(str, wake.OFF_TIMES_NS))}" in short
    assert f"let rising = ({wake.EDGE_AFTER_OFF_S * 1e9 - wake.RAMP_S / 2 * 1e9:g} + $off) * 1e-9" in short
    assert f"let risen = rising + {ramp_ps}p" in short
    assert f"let stop = rising + {wake.SHORT_STOP_S * 1e9:g}n" in short
