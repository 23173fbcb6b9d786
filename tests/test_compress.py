import math

import pytest

from meas import compress
from meas.data import MeasureError


def test_available_power_of_a_100_ohm_source():
    # 0 dBm available from 100 ohm needs 0.894 V peak open-circuit
    assert compress.emf_amplitude(0.0) == pytest.approx(math.sqrt(0.8))
    assert compress.available_dbm(compress.emf_amplitude(-17.3)) == pytest.approx(-17.3)
    assert compress.emf_amplitude(-20.0) == pytest.approx(compress.emf_amplitude(0.0) / 10)


def rapp(amplitude, gain, saturation, smoothness):
    """The law with no share of the pair is a Rapp law on the source amplitude."""
    return compress.law(amplitude, gain, 0.0, 1.0, saturation, smoothness)


def rapp_p1db_dbm(saturation, smoothness):
    # (1 + x^2p)^(1/2p) = 10^(1/20) at the 1 dB point
    power = 2 * smoothness
    return compress.available_dbm(saturation * (10 ** (power / 20) - 1) ** (1 / power))


def test_law_is_linear_small_and_saturates_large():
    assert rapp(1e-6, 3.0, 0.5, 2.0) == pytest.approx(3e-6, rel=1e-9)
    # far above saturation the output holds at gain times saturation
    assert rapp(10.0, 3.0, 0.5, 2.0) == pytest.approx(1.5, rel=1e-3)
    # the pair's share alone takes 30 % of the gain far above its knee
    assert compress.law(10.0, 1.0, 0.3, 1e-3, 1e9, 1.0) == pytest.approx(7.0, rel=1e-3)
    assert compress.law(1e-6, 1.0, 0.3, 1e-3, 1e9, 1.0) == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize("smoothness", [0.7, 1.0, 2.0, 4.0])
def test_p1db_search_finds_the_rapp_point(smoothness):
    gain, saturation = 3.0, 0.4
    levels = [-70 + 0.1 * k for k in range(701)]
    gains = [20 * math.log10(rapp(compress.emf_amplitude(dbm), gain, saturation, smoothness)
                             / compress.emf_amplitude(dbm)) for dbm in levels]
    assert compress.p1db(levels, gains) == pytest.approx(rapp_p1db_dbm(saturation, smoothness), abs=0.02)


def test_p1db_interpolates_between_levels():
    levels = [-40.0, -35.0, -30.0, -25.0, -20.0, -15.0]
    gains = [10.0, 10.0, 10.0, 10.0, 9.5, 8.5]
    # 1 dB down is 9.0 dB, halfway from -20 to -15 dBm
    assert compress.p1db(levels, gains) == pytest.approx(-17.5)


def test_p1db_fails_when_the_gain_never_drops():
    with pytest.raises(MeasureError):
        compress.p1db([-30.0, -20.0, -10.0], [10.0, 10.0, 9.5])


def test_p1db_fails_on_a_short_sweep():
    with pytest.raises(MeasureError):
        compress.p1db([-30.0, -28.0, -26.0], [10.0, 10.0, 8.0])


def test_p1db_fails_when_the_sweep_starts_compressed():
    with pytest.raises(MeasureError):
        compress.p1db([-30.0, -20.0, -10.0], [10.0, 9.7, 8.0])
    # a soft law that falls 0.07 dB over the first 6 dB
    levels = [-44 + 0.25 * k for k in range(201)]
    gains = [20 * math.log10(compress.law(compress.emf_amplitude(dbm), 3.0, 0.2, 0.1, 0.5, 2.0)
                             / compress.emf_amplitude(dbm)) for dbm in levels]
    with pytest.raises(MeasureError):
        compress.p1db(levels, gains)


@pytest.mark.parametrize("levels", [[-10.0, -20.0, -30.0], [-30.0, -30.0, -10.0]])
def test_p1db_fails_on_levels_that_do_not_rise(levels):
    with pytest.raises(MeasureError):
        compress.p1db(levels, [10.0, 10.0, 8.0])


def test_fit_recovers_a_known_law():
    gain, share, known = 1.3, 0.2, (0.05, 0.7, 1.2)
    amplitudes = [compress.emf_amplitude(dbm) for dbm in range(-50, 4, 2)]
    outputs = [compress.law(a, gain, share, *known) for a in amplitudes]
    fitted, rms = compress.fit_law(amplitudes, outputs, gain, share)
    assert fitted == pytest.approx(known, rel=0.01)
    assert rms < 0.01


def test_fit_refuses_a_garbled_sweep():
    with pytest.raises(MeasureError):
        compress.fit_law([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3, 0.4], 1.0, 0.2)
    with pytest.raises(MeasureError):
        compress.fit_law([0.1, 0.2, 0.3, 0.4, 0.0], [0.1, 0.2, 0.3, 0.4, 0.5], 1.0, 0.2)
    with pytest.raises(MeasureError):
        compress.fit_law([0.1, 0.2, 0.3, 0.4, 0.5], [0.1, 0.2, 0.3, 0.4, 0.5], 1.0, 1.2)
