import math
import shutil
import subprocess
from pathlib import Path

import pytest

from meas import compress, model, modelparams
from meas.data import MeasureError, read_complex

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

L_HALF = 0.5e-9
FREQS = [4e9, 8e9]


def ideal_parameters():
    """A tank with round numbers: C per side 1.3 to 0.9 pF (high band), 6 mS of loss,
    0.25 mS of pair conductance a code, 1 fF more a code."""
    scalars = {"temp_c": 27.0, "l_half": L_HALF, "gm_temp_exp": 1.5, "idd_off": 1e-6, "idd_code0": 5e-3,
               "idd_lsb": 50e-6, "wake_s": 20e-9, "law_knee": 0.1, "law_sat": 0.5, "law_smooth": 2.0}
    flat = lambda value: [(f, value) for f in FREQS]
    tables = {
        "c_core_low": [(0.0, 1.6e-12), (1.2, 1.2e-12)],
        "c_core_high": [(0.0, 1.3e-12), (1.2, 0.9e-12)],
        "c_gm": flat(0.1e-12), "g_gm": flat(0.5e-3),
        "c_follower": flat(0.05e-12), "g_follower": flat(-0.5e-3),
        "g_core": flat(6e-3), "gm_in": flat(10e-3), "a_follower": flat(0.75),
        "gm_pair": [(code, 0.25e-3 * code) for code in range(32)],
        "c_code": [(code, 1e-15 * code) for code in range(32)],
    }
    return scalars, tables


@pytest.fixture
def icarus(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus is not on PATH")
    params = tmp_path / "ideal.params"
    modelparams.write(params, *ideal_parameters())
    return model.compile_model(tmp_path), params, tmp_path


def test_model_center_q_and_gain_of_an_ideal_tank(icarus):
    binary, params, folder = icarus
    rows = model.run_model(binary, params, [(1, 1, 8, 0.6, 27.0, 1e-3), (1, 0, 8, 0.6, 27.0, 1e-3)],
                           folder, "ideal")
    high, low = rows
    # band pin 1: 1.1 pF of core, 8 fF of code, 0.15 pF of ports
    c_high = 1.1e-12 + 8e-15 + 0.15e-12
    f_high = 1 / (2 * math.pi * math.sqrt(L_HALF * c_high))
    assert high["f0"] == pytest.approx(f_high, rel=1e-6)
    assert low["f0"] == pytest.approx(1 / (2 * math.pi * math.sqrt(L_HALF * (1.4e-12 + 8e-15 + 0.15e-12))), rel=1e-6)
    # 6 mS of loss less 2 mS of pair
    assert high["q_loaded"] == pytest.approx(1 / (4e-3 * 2 * math.pi * f_high * L_HALF), rel=1e-6)
    assert high["stable"] == 1
    assert high["gain_db"] == pytest.approx(20 * math.log10(2 * 10e-3 / 4e-3 * 0.75), abs=1e-6)
    # the pair's share of the loss is 2 mS of 6 mS
    assert high["aout"] == pytest.approx(compress.law(1e-3, 3.75, 1 / 3, 0.1, 0.5, 2.0), rel=1e-6)
    assert high["aout"] == pytest.approx(3.75 * 1e-3, rel=5e-4)
    assert high["idd"] == pytest.approx(5e-3 + 8 * 50e-6)


def test_model_gm_follows_temperature(icarus):
    binary, params, folder = icarus
    hot, = model.run_model(binary, params, [(1, 1, 8, 0.6, 127.0, 0.0)], folder, "hot")
    gm = 2e-3 * (400.15 / 300.15) ** -1.5
    f0 = hot["f0"]
    assert hot["q_loaded"] == pytest.approx(1 / ((6e-3 - gm) * 2 * math.pi * f0 * L_HALF), rel=1e-6)


def test_model_marks_an_oscillating_code(icarus):
    binary, params, folder = icarus
    # 31 codes give 7.75 mS against 6 mS of loss
    row, = model.run_model(binary, params, [(1, 1, 31, 0.6, 27.0, 1e-3)], folder, "oscillating")
    assert row["stable"] == 0
    assert row["q_loaded"] < 0
    assert row["aout"] == 0


def test_model_gates_the_code_with_enable(icarus):
    binary, params, folder = icarus
    on, off = model.run_model(binary, params, [(1, 1, 8, 0.6, 27.0, 1e-3), (0, 1, 8, 0.6, 27.0, 1e-3)],
                              folder, "gated")
    assert off["ready"] == 0 and off["aout"] == 0
    assert off["idd"] == pytest.approx(1e-6)
    # code 0 with enable low, as the drive gates it: no pair conductance
    assert off["q_loaded"] == pytest.approx(1 / (6e-3 * 2 * math.pi * off["f0"] * L_HALF), rel=1e-6)
    assert on["ready"] == 1


def test_model_compression_has_the_law_p1db(icarus):
    binary, params, folder = icarus
    levels = [-70 + 0.25 * k for k in range(281)]
    rows = model.run_model(binary, params, [(1, 1, 8, 0.6, 27.0, compress.emf_amplitude(dbm)) for dbm in levels],
                           folder, "compression")
    gains = [20 * math.log10(row["aout"] / compress.emf_amplitude(dbm)) for row, dbm in zip(rows, levels)]
    law = [20 * math.log10(compress.law(compress.emf_amplitude(dbm), 3.75, 1 / 3, 0.1, 0.5, 2.0)
                           / compress.emf_amplitude(dbm)) for dbm in levels]
    assert gains == pytest.approx(law, abs=1e-6)
    # the 1 dB point of the law itself, by bisection on the source amplitude
    low, high = 1e-4, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if compress.law(middle, 3.75, 1 / 3, 0.1, 0.5, 2.0) / (3.75 * middle) > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    expected = compress.available_dbm(low)
    # a third of the gain is 3.5 dB, so 1 dB comes at 1.1 times the knee: 0.11 V out, -29.7 dBm in
    assert expected == pytest.approx(-29.7, abs=0.1)
    assert compress.p1db(levels, gains) == pytest.approx(expected, abs=0.02)


def test_model_wakes_after_its_delay(tmp_path):
    params = tmp_path / "ideal.params"
    modelparams.write(params, *ideal_parameters())
    sources = [str(ROOT / source) for source in model.MODEL_SOURCES if "sweep_tb" not in source]
    binary = tmp_path / "wake.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources, str(CASES / "model_wake_tb.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(binary), f"+sakvel_params={params}"], capture_output=True,
                          text=True, check=True).stdout
    assert "off: ready 0 aout 0" in text
    assert "19 ns after the edge: ready 0" in text
    assert "21 ns after the edge: ready 1" in text
    assert "after the falling edge: ready 0" in text
    assert "15 ns after a 10 ns pulse: ready 0" in text


def test_model_stops_on_a_garbled_parameter_file(icarus):
    binary, _, folder = icarus
    with pytest.raises(MeasureError):
        model.run_model(binary, CASES / "garbled_model.params", [(1, 1, 8, 0.6, 27.0, 0.0)], folder, "garbled")


def test_model_stops_on_a_missing_parameter_file(icarus):
    binary, _, folder = icarus
    with pytest.raises(MeasureError):
        model.run_model(binary, folder / "none.params", [(1, 1, 8, 0.6, 27.0, 0.0)], folder, "missing")


def test_model_stops_on_a_short_code_table(icarus, tmp_path):
    binary, _, folder = icarus
    scalars, tables = ideal_parameters()
    params = tmp_path / "short.params"
    modelparams.write(params, scalars, tables)
    text = params.read_text().replace("gm_pair 31 0.00775\n", "")
    assert text != params.read_text()
    params.write_text(text)
    with pytest.raises(MeasureError):
        model.run_model(binary, params, [(1, 1, 8, 0.6, 27.0, 0.0)], folder, "short")


# measurements around the model

def test_center_and_capacitance_of_a_simulated_lc(run_case):
    freq, z_diff = read_complex(run_case("ideal_lc.sp", G_SIDE=2e-3))
    f0 = model.tank.center_frequency(freq, [abs(z) for z in z_diff])
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(0.5e-9 * 1.4e-12)), rel=1e-4)
    assert modelparams.capacitance(f0, 0.5e-9) == pytest.approx(1.4e-12, rel=2e-4)
    # the side's conductance at any frequency from the differential impedance
    g = modelparams.interpolate(freq, [modelparams.side_admittance(z).real for z in z_diff], 5.5e9)
    assert g == pytest.approx(2e-3, rel=1e-3)


@pytest.mark.parametrize("pairs, worst, index", [
    ([(6.06e9, 6.0e9), (5.97e9, 6.0e9)], 1.0, 0),
    ([(5.97e9, 6.0e9), (6.06e9, 6.0e9)], 1.0, 1),
    ([(5.4e9, 6.0e9), (6.3e9, 6.0e9)], 10.0, 0),
])
def test_worst_error_in_either_order(pairs, worst, index):
    assert model.worst_error(pairs) == (pytest.approx(worst), index)


@pytest.mark.parametrize("pairs", [[], [(6e9, 0.0)], [(float("nan"), 6e9)], [(-6e9, 6e9)]])
def test_worst_error_refuses_bad_points(pairs):
    with pytest.raises(MeasureError):
        model.worst_error(pairs)


def wake_waveforms(settle_tau, pulse_end):
    time = [k * 0.1e-9 for k in range(700)]
    final = {"nbias": 0.5, "sbias": 0.5, "dbias": 0.4}
    lines = {name: [value * (1 - math.exp(-max(t - 2e-9, 0) / settle_tau)) for t in time]
             for name, value in final.items()}
    fast = [1.2 if 2.1e-9 < t < pulse_end else 0.0 for t in time]
    return time, lines, final, fast


def test_wake_is_the_pulse_end_when_the_lines_settle_first():
    time, lines, final, fast = wake_waveforms(2e-9, 20e-9)
    wake, pulse = model.wake_time(time, lines, final, fast, 1.2, edge=2e-9)
    assert pulse == pytest.approx(18e-9, abs=0.11e-9)
    assert wake == pytest.approx(pulse)


def test_wake_is_the_line_settling_when_it_is_later():
    # 3 % of a line left after -ln(0.03) time constants: 35 ns at 10 ns
    time, lines, final, fast = wake_waveforms(10e-9, 10e-9)
    wake, pulse = model.wake_time(time, lines, final, fast, 1.2, edge=2e-9)
    assert pulse == pytest.approx(8e-9, abs=0.11e-9)
    assert wake == pytest.approx(-math.log(0.03) * 10e-9, abs=0.2e-9)


def test_wake_fails_when_a_line_is_not_settled_at_the_end():
    time, lines, final, fast = wake_waveforms(40e-9, 10e-9)
    with pytest.raises(MeasureError):
        model.wake_time(time, lines, final, fast, 1.2, edge=2e-9)


def test_wake_fails_without_a_pulse_end():
    time, lines, final, fast = wake_waveforms(2e-9, 1.0)
    with pytest.raises(MeasureError):
        model.wake_time(time, lines, final, fast, 1.2, edge=2e-9)


def test_six_ghz_vtune_and_trim_code():
    # f0 rises 1 GHz a volt from 5.5 GHz at 0 V, less 10 MHz a code
    grid = [(code, 0.1 * k) for code in range(32) for k in range(13)]
    rows = [{"f0": 5.5e9 + 1e9 * v - 10e6 * code} for code, v in grid]
    vtunes = model.six_ghz_vtunes(grid, rows)
    assert vtunes[0] == pytest.approx(0.5)
    assert vtunes[10] == pytest.approx(0.6)
    q = {code: (10 + 2 * code, code < 14) for code in range(32)}
    # code 11 reads Q 32, the nearest 31.6; code 15 would read 40 but the first unstable code is 14
    choice = model.model_trim_code(q)
    assert choice["code"] == 11
    assert choice["first_unstable"] == 14


def test_six_ghz_vtune_fails_out_of_reach():
    grid = [(code, 0.1 * k) for code in range(32) for k in range(13)]
    rows = [{"f0": 5.0e9 + 0.5e9 * v} for code, v in grid]
    with pytest.raises(MeasureError):
        model.six_ghz_vtunes(grid, rows)


def test_trim_code_skips_an_oscillating_code_with_a_better_q():
    q = {0: (10.0, True), 1: (27.2, True), 2: (33.2, True), 3: (-30.3, False), 4: (31.6, True)}
    assert model.model_trim_code(q)["code"] in (1, 2)


def test_circuit_points_lie_between_nodes():
    nodes = [0.0, 0.3, 0.5, 0.6, 0.65, 0.7, 0.8, 1.2]
    table = [(v, 1e-12) for v in nodes]
    centers = {v: 6e9 * (1 + 0.1 * v * v) for v in nodes}
    points = model.circuit_points(table, 1.2, 1, centers)
    assert points == sorted(points)
    for v in points:
        assert any(low < v < high and v == pytest.approx((low + high) / 2) for low, high in zip(nodes, nodes[1:]))
    # the steepest interval (0.8 to 1.2 V) is among them
    assert 1.0 in points


def test_bench_settings_and_inductor_are_read():
    qcode10, band6g, vtune0 = model.bench_settings()
    assert 0 <= qcode10 < 32 and band6g in (0, 1) and 0 < vtune0 < 1.32
    assert 0.5e-9 < model.half_inductance() < 0.53e-9


def test_half_inductance_adds_the_rail(tmp_path):
    inductor = tmp_path / "tankind.sp"
    inductor.write_text(".subckt tankind tankp tankn ctap\nl_p tankp mid_p 0.5n\nl_n tankn mid_n 0.5n\n.ends\n")
    rails = tmp_path / "core_rails.sp"
    rails.write_text(".subckt core_rails indp indn tankp tankn\nxr_p indp railp Rparasitic r=0.25\n"
                     "l_p railp tankp 14.730p  $ tankp rail\n.ends\n")
    assert model.half_inductance(inductor, rails) == pytest.approx(0.51473e-9)
    rails.write_text(".subckt core_rails indp indn tankp tankn\nr_p indp tankp 0.25\n.ends\n")
    with pytest.raises(MeasureError, match="no l_p"):
        model.half_inductance(inductor, rails)


def test_bench_settings_fail_without_qcode10(tmp_path):
    path = tmp_path / "codes.inc"
    path.write_text(".param band6g=1\n.param vtune0=0.67\n")
    with pytest.raises(MeasureError):
        model.bench_settings(path)


# operating points and AC windows

def test_node_voltages_leave_out_branches_and_model_nodes(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("en = 1.1999999962e+00\n"
                    "l.xdut.xind.l_n#branch = -1.589893699e-03\n"
                    "n.xdut.xgm.xm1.nsg13_lv_nmos#gp = 8.1496344310e-01\n"
                    "xdut.tankp = 1.1966352502e+00\n")
    assert model.read_node_voltages(path) == {"en": pytest.approx(1.2), "xdut.tankp": pytest.approx(1.19663525)}
    path.write_text("vsupply#branch = -7.6e-03\n")
    with pytest.raises(MeasureError):
        model.read_node_voltages(path)


def test_deck_with_nodesets_leaves_gmin_stepping_out():
    nodesets = {f"n{k}": 0.1 * k for k in range(10)}
    cold = model.deck("cold", "header.spice", "cells.spice", ["benches/lib/frame.inc"], control=["op"])
    warm = model.deck("warm", "header.spice", "cells.spice", ["benches/lib/frame.inc"], control=["op"],
                      nodesets=nodesets)
    assert "noopiter" in cold and ".nodeset" not in cold
    assert "noopiter" not in warm
    lines = [line for line in warm.splitlines() if line.startswith(".nodeset")]
    assert len(lines) == 2
    assert "v(n3)=0.3" in lines[0] and "v(n9)=0.9" in lines[1]
    assert warm.index(".nodeset") < warm.index(".control")


@pytest.mark.parametrize("low, high, line", [
    (None, None, "ac lin 401 4500000000 8500000000"),
    # a window on the whole sweep's own 10 MHz points, rounded outwards
    (5.234e9, 5.456e9, "ac lin 24 5230000000 5460000000"),
    # widened to 11 points about its middle
    (6.0e9, 6.01e9, "ac lin 11 5950000000 6050000000"),
    # held inside the sweep
    (4.0e9, 4.52e9, "ac lin 11 4500000000 4600000000"),
    (9.0e9, 9.5e9, "ac lin 11 8400000000 8500000000"),
])
def test_ac_line_windows(low, high, line):
    assert model.ac_line((401, 4.5e9, 8.5e9), low, high) == line


def test_midpoint_window_spans_the_neighbours():
    centers = {0.0: 5.5e9, 0.1: 5.6e9, 0.3: 5.8e9}
    low, high = model.midpoint_window(centers, 0.2)
    assert low == pytest.approx(5.6e9 * (1 - model.MIDPOINT_MARGIN))
    assert high == pytest.approx(5.8e9 * (1 + model.MIDPOINT_MARGIN))
    assert model.midpoint_window({}, 0.2) == (None, None)


def write_resonance(path, line, f0):
    """wrdata rows of a parallel LC's impedance over the points of an ac line."""
    count, start, stop = (float(field) for field in line.split()[2:])
    rows = []
    for k in range(int(count)):
        f = start + k * (stop - start) / (count - 1)
        z = 1 / (1e-3 + 1j * 20e-3 * (f / f0 - f0 / f))
        rows.append(f"{f:.10e} {z.real:.10e} {z.imag:.10e}")
    path.write_text("\n".join(rows) + "\n")


def test_windowed_runs_sweep_again_in_full_when_a_window_misses(tmp_path):
    actual = {"near": 6.0e9, "far": 7.9e9}
    decks = {}

    def run(label, control):
        decks[label] = control
        for line, name in zip(control, control[1:]):
            if line.startswith("ac lin"):
                write_resonance(tmp_path / name.split()[1], line, actual[name.split()[1][:-4]])

    runs = [(["alter vtune_set dc = 0.5"], "near", 5.9e9, 6.1e9), (["alter vtune_set dc = 1.1"], "far", 5.9e9, 6.1e9)]
    model.windowed_runs(run, tmp_path, "core", (401, 4.5e9, 8.5e9), "v(tankp, tankn)", runs, before=["op"])
    assert list(decks) == ["core", "core_again"]
    assert decks["core"][0] == "op"
    assert "ac lin 21 5900000000 6100000000" in decks["core"]
    # from two points inside the window to the top of the sweep
    assert decks["core_again"] == ["alter vtune_set dc = 1.1", "ac lin 243 6080000000 8500000000",
                                   "wrdata far.dat v(tankp, tankn)", "destroy all"]
    assert model.core_center(tmp_path / "near.dat") == pytest.approx(6.0e9, rel=1e-4)
    assert model.core_center(tmp_path / "far.dat") == pytest.approx(7.9e9, rel=1e-4)


def test_window_beyond_a_low_edge_keeps_the_edge_inside(tmp_path):
    path = tmp_path / "low.dat"
    write_resonance(path, "ac lin 21 5900000000 6100000000", 5.2e9)
    assert model.window_beyond(path, (401, 4.5e9, 8.5e9)) == (None, pytest.approx(5.92e9))
    write_resonance(path, "ac lin 21 5900000000 6100000000", 6.0e9)
    assert model.window_beyond(path, (401, 4.5e9, 8.5e9)) is None


def test_window_beyond_stops_at_the_end_of_the_sweep(tmp_path):
    path = tmp_path / "top.dat"
    write_resonance(path, "ac lin 11 8400000000 8500000000", 9.0e9)
    assert model.window_beyond(path, (401, 4.5e9, 8.5e9)) is None
    with pytest.raises(MeasureError):
        model.core_center(path)
