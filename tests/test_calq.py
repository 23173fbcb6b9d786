import math
from pathlib import Path

import numpy
import pytest

from meas import calq
from meas.data import MeasureError

VMAX = 1.2


def linear_scan(threshold):
    """The kept code of a plain scan upward: the last code below the first oscillating one."""
    return next(code for code in range(33) if code + 1 >= threshold)


@pytest.mark.parametrize("threshold", range(1, 33))
def test_search_keeps_the_code_below_the_threshold(threshold):
    trials = calq.successive_approximation(threshold)
    assert len(trials) == calq.BITS
    register = max([0] + [code for code, decision in trials if decision == calq.DECAYING])
    assert register == linear_scan(threshold) == threshold - 1
    for code, decision in trials:
        assert decision == (calq.GROWING if code >= threshold else calq.DECAYING)


def test_search_order_for_threshold_ten():
    assert calq.successive_approximation(10) == [
        (16, calq.GROWING), (8, calq.DECAYING), (12, calq.GROWING), (10, calq.GROWING), (9, calq.DECAYING)]


@pytest.mark.parametrize("threshold", [0, 33, -1])
def test_search_refuses_a_threshold_outside_the_dac(threshold):
    with pytest.raises(MeasureError):
        calq.successive_approximation(threshold)


@pytest.mark.parametrize("threshold", range(2, 33))
def test_threshold_and_kept_code_are_both_tried(threshold):
    codes = [code for code, _ in calq.successive_approximation(threshold)]
    assert threshold in codes or threshold == 32
    assert threshold - 1 in codes


def test_entry_codes():
    trials = calq.successive_approximation(10)
    assert calq.entry_code(trials, 10) == 12
    assert calq.entry_code(trials, 9) == 10
    assert calq.entry_code(trials, 16) is None
    # code 0 is never tried when every trial oscillates, so it follows the last trial
    assert calq.entry_code(calq.successive_approximation(1), 0) == 1


def test_levels_put_each_edge_at_its_time():
    points = calq.levels(0, [(5.0, 1), (9.0, 1), (20.0, 0)], VMAX)
    assert points == [(0.0, 0.0), (5.0, 0.0), (5.0 + calq.EDGE_NS, VMAX), (20.0, VMAX),
                      (20.0 + calq.EDGE_NS, 0.0)]


def value_at(points, time):
    times, values = zip(*points)
    return numpy.interp(time, times, values)


def code_at(pins, time):
    return sum(int(value_at(pins[f"q{bit}"], time) > VMAX / 2) << bit for bit in range(5))


def test_pin_sources_step_from_the_entry_code_into_one_trial():
    pins, times = calq.pin_sources(12, 10, VMAX)
    step, release, kick, clock = times["step"], times["release"], times["kick"], times["clock"]
    assert 0 < step < release < kick < times["track_end"] < clock < times["stop"]
    assert kick - release == pytest.approx(calq.KICK_AFTER_RELEASE_NS)
    assert clock - kick == pytest.approx(calq.WAIT_NS)
    assert release - step == pytest.approx(calq.SETTLE_NS)
    assert (code_at(pins, step - 0.5), code_at(pins, step + 0.5)) == (12, 10)
    # the entry trial ends with the resistor out and the kick high; the code step puts the
    # resistor in, and it comes out again just before the kick
    assert value_at(pins["search"], step - 0.5) == VMAX
    assert value_at(pins["search"], step + 0.5) == 0.0
    assert value_at(pins["search"], kick - 0.5) == VMAX
    assert value_at(pins["kick"], step - 0.5) == VMAX
    assert value_at(pins["kick"], kick - 0.5) == 0.0
    assert value_at(pins["kick"], kick + 0.5) == VMAX
    # the detector tracks until shortly after the kick and decides on the falling edge
    assert value_at(pins["clk"], kick + 0.5) == 0.0
    assert value_at(pins["clk"], times["track_end"] + 0.5) == VMAX
    assert value_at(pins["clk"], clock - 0.5) == VMAX
    assert value_at(pins["clk"], clock + 0.5) == 0.0


def test_pin_sources_without_an_entry_trial_start_at_code_0_with_the_resistor_in():
    pins, times = calq.pin_sources(None, 16, VMAX)
    assert code_at(pins, 0.5) == 0
    assert code_at(pins, times["step"] + 0.5) == 16
    assert value_at(pins["search"], 0.5) == 0.0
    assert value_at(pins["kick"], 0.5) == 0.0
    assert value_at(pins["kick"], times["kick"] + 0.5) == VMAX


FRAME = ["vqmode qmode 0 {vdd*qmodepin}", "vsearch search 0 0", "vkick kick 0 0", "vdeten deten 0 0",
         "vclk clk 0 0", "cosc osc 0 10f"] + [f"vq{bit} q{bit} 0 0" for bit in range(5)]


def test_driven_frame_replaces_each_pin_source_once():
    pins, _ = calq.pin_sources(12, 10, VMAX)
    lines = calq.driven_frame(FRAME, pins)
    assert "cosc osc 0 10f" in lines
    assert "vsearch search 0 0" not in lines
    assert f"rsearch search_src search {calq.SOURCE_OHM:g}" in lines
    assert sum(line.startswith("vq3 ") for line in lines) == 1


def test_driven_frame_fails_without_a_pin_source():
    pins, _ = calq.pin_sources(12, 10, VMAX)
    with pytest.raises(MeasureError):
        calq.driven_frame([line for line in FRAME if not line.startswith("vkick")], pins)


def write_decision(path, osc_level, tank_mv):
    time = numpy.arange(0, 100e-9, 10e-12)
    osc = numpy.where(time > 50e-9, osc_level, 0.0)
    tank_voltage = tank_mv * 1e-3 * numpy.sin(2 * numpy.pi * 6e9 * time)
    numpy.savetxt(path, numpy.column_stack([time, osc, time, tank_voltage]))


def test_decision_reads_the_detector_after_the_edge(tmp_path):
    path = tmp_path / "decision_code9.dat"
    write_decision(path, VMAX, 30.0)
    assert calq.read_decision(path, 60.0, VMAX) == calq.GROWING
    assert calq.read_decision(path, 40.0, VMAX) == calq.DECAYING
    assert calq.envelope_before(path, 60.0) == pytest.approx(30.0, rel=0.02)


def test_decision_between_the_rails_fails(tmp_path):
    path = tmp_path / "decision_code9.dat"
    write_decision(path, VMAX / 2, 30.0)
    with pytest.raises(MeasureError, match="logic level"):
        calq.read_decision(path, 60.0, VMAX)


def test_decision_after_the_run_fails(tmp_path):
    path = tmp_path / "decision_code9.dat"
    write_decision(path, VMAX, 30.0)
    with pytest.raises(MeasureError, match="ends before"):
        calq.read_decision(path, 200.0, VMAX)


def test_missing_or_garbled_decision_fails(tmp_path):
    with pytest.raises(MeasureError):
        calq.read_decision(tmp_path / "absent.dat", 60.0, VMAX)
    path = tmp_path / "garbled.dat"
    path.write_text("0 0 0\n1 x 1 0\n")
    with pytest.raises(MeasureError):
        calq.read_decision(path, 0.5, VMAX)


def test_decision_deck_includes_header_and_netlist_only_once():
    text, times = calq.decision_deck(Path("/h.spice"), Path("/n.spice"), 12, 10, 0.52, VMAX)
    includes = [line for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes == [".include /h.spice", ".include /n.spice"]
    assert f"tran {calq.DECISION_STEP} {times['stop']:.4g}n 0 {calq.DECISION_STEP}" in text
    assert "alter vtune_set dc = 0.52" in text


def test_qset_deck_reads_the_schematic_on_and_off():
    text = calq.qset_deck(Path("/h.spice"))
    assert f".include {calq.qtrim.ROOT / 'spice/qset.sp'}" in text
    assert text.index("alter vqres dc = $vmax") < text.index('echo "qset on mS') < \
        text.index("alter vqres dc = 0") < text.index('echo "qset off mS')


def test_wake_deck_runs_the_kept_code_in_the_calibrated_mode():
    text = calq.wake_deck(Path("/h.spice"), Path("/n.spice"), 7)
    lines = text.splitlines()
    assert ".param qcode=7" in lines and ".param qmodepin=1" in lines
    assert ".param qcode=qcode10" not in lines and ".param qmodepin=0" not in lines
    assert text.index("wake_cal_settled.dat") < text.index("wake_cal_off.dat")


def write_wake(folder, settle_ns):
    """A 6 GHz tone whose amplitude steps up at the edge and settles to within 1 dB at `settle_ns`."""
    step = 2e-12
    time = numpy.arange(0, 10e-9, step)
    numpy.savetxt(folder / "wake_cal_settled.dat", numpy.column_stack([time, numpy.sin(2 * numpy.pi * 6e9 * time)]))
    edge = (calq.WAKE_EDGE_NS + calq.EDGE_NS / 2) * 1e-9
    time = numpy.arange(0, edge + (calq.WAKE_RUN_NS + 0.1) * 1e-9, step)
    # the error falls from 10 dB with a time constant set so that it reaches 1 dB at settle_ns
    tau = settle_ns * 1e-9 / math.log(10.0)
    error_db = numpy.where(time > edge, 10.0 * numpy.exp(-(time - edge) / tau), 60.0)
    amplitude = 10 ** (-error_db / 20)
    numpy.savetxt(folder / "wake_cal_off.dat", numpy.column_stack([time, amplitude * numpy.sin(2 * numpy.pi * 6e9 * time)]))
    freq = numpy.linspace(5e9, 7e9, 401)
    response = 1 / (1 + 2j * 30 * (freq - 6e9) / 6e9)
    numpy.savetxt(folder / "wake_cal_ac.dat", numpy.column_stack([freq, response.real, response.imag]))


@pytest.mark.parametrize("settle_ns", [20.0, 45.0])
def test_wake_time_of_a_known_settling(tmp_path, settle_ns):
    write_wake(tmp_path, settle_ns)
    # the demodulator's window of four cycles stamps each value at its end
    assert calq.wake_time(tmp_path) == pytest.approx(settle_ns, abs=1.0)


def test_wake_time_fails_without_its_reference(tmp_path):
    write_wake(tmp_path, 20.0)
    (tmp_path / "wake_cal_settled.dat").unlink()
    with pytest.raises(MeasureError):
        calq.wake_time(tmp_path)
