import math

import pytest

from meas import tank, trim
from meas.data import MeasureError, read_complex


def rlc(g, c=1.4e-12, l=0.5e-9, points=2001, low=5e9, high=7.5e9):
    freq = [low + (high - low) * k / (points - 1) for k in range(points)]
    z = [1 / complex(g, 2 * math.pi * f * c - 1 / (2 * math.pi * f * l)) for f in freq]
    return freq, z


def test_center_and_q_of_known_rlc():
    g, c, l = 2.12e-3, 1.4e-12, 0.5e-9
    freq, z = rlc(g)
    result = tank.analyse(freq, z)
    f0 = 1 / (2 * math.pi * math.sqrt(l * c))
    assert result["f0"] == pytest.approx(f0, rel=1e-4)
    assert result["q"] == pytest.approx(2 * math.pi * f0 * c / g, rel=0.01)
    assert result["stable"]


@pytest.mark.parametrize("g_net", [1.68e-3, -1.68e-3])
def test_simulated_tank_sign(run_case, g_net):
    freq, z = read_complex(run_case("rlc_tank.sp", G_NET=g_net))
    result = tank.analyse(freq, z)
    # both read the same bandwidth; only the sign of the real part tells them apart
    assert result["q"] == pytest.approx(2 * math.pi * result["f0"] * 1.4e-12 / 1.68e-3, rel=0.02)
    assert result["stable"] is (g_net > 0)


def test_peak_at_sweep_edge_fails():
    freq, z = rlc(2e-3, low=6.1e9, high=7.5e9)
    with pytest.raises(MeasureError):
        tank.analyse(freq, z)


def test_decreasing_frequency_fails():
    freq, z = rlc(2e-3)
    with pytest.raises(MeasureError):
        tank.analyse(freq[::-1], z[::-1])


def scan_entry(code, g_ms, c=1.4e-12, f0=6e9):
    re_z = 2 / (g_ms * 1e-3)
    return {"code": code, "q": abs(2 * math.pi * f0 * c / (g_ms * 1e-3)), "re_z": re_z}


def test_choice_skips_an_oscillating_code_with_a_better_q():
    # code 3 oscillates with |G| that reads Q 30.3; the stable codes read 27.2 and 33.2
    scan = [scan_entry(0, 5.3), scan_entry(1, 1.94), scan_entry(2, 1.59), scan_entry(3, -1.742)]
    choice = trim.choose(scan)
    assert choice["code"] in (1, 2)
    assert choice["first_unstable"] == 3
    assert choice["codes_in_window"] == 2


def test_choice_is_nearest_target_in_either_order():
    low_first = trim.choose([scan_entry(0, 2.0), scan_entry(1, 1.5)])
    high_first = trim.choose([scan_entry(0, 1.5), scan_entry(1, 2.0)])
    assert low_first["code"] == 1 and high_first["code"] == 0
    assert high_first["step_ms"] == pytest.approx(0.5)
    assert low_first["step_ms"] is None


def test_scan_stops_at_first_unstable_code():
    scan = [scan_entry(0, 3.0), scan_entry(1, -3.0), scan_entry(2, 1.68)]
    assert trim.choose(scan)["code"] == 0


def test_scan_order_and_content_checked():
    with pytest.raises(MeasureError):
        trim.choose([scan_entry(1, 2.0), scan_entry(0, 1.5)])
    with pytest.raises(MeasureError):
        trim.choose([])
    with pytest.raises(MeasureError):
        trim.choose([scan_entry(0, -2.0)])
