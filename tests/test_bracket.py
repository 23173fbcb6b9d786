from pathlib import Path

import pytest

from meas import bracket, qtrim
from meas.data import MeasureError
from signals import vtune_for_6ghz


def scan_log(values):
    return "\n".join(f"vtune code {code}: {value}" for code, value in values.items()) + "\n"


def test_vtunes_read_every_code():
    values = {code: 0.7 + code * 1e-3 for code in bracket.CODES}
    assert bracket.vtunes(scan_log(values)) == pytest.approx(values)


def test_vtunes_refuse_a_line_split_by_a_note():
    values = {code: 0.7 for code in bracket.CODES}
    text = scan_log(values).replace("vtune code 27: 0.7", "vtune code 27: 0.7Note: Starting dynamic gmin stepping")
    with pytest.raises(MeasureError):
        bracket.vtunes(text)


def test_vtunes_accept_a_scan_cut_short_with_full_scale():
    values = {code: 0.7 for code in range(25)}
    values[31] = 0.71
    assert bracket.vtunes(scan_log(values)) == pytest.approx(values)


@pytest.mark.parametrize("codes", [[0, 1, 3], [1, 2, 3], [31], [0, 1, 32]])
def test_vtunes_refuse_a_gap(codes):
    with pytest.raises(MeasureError):
        bracket.vtunes(scan_log({code: 0.7 for code in codes}))


def test_vtunes_refuse_a_missing_bracket():
    text = scan_log({0: 0.7, 1: 0.7}) + "no bracket for code 2\n"
    with pytest.raises(MeasureError, match="code 2"):
        bracket.vtunes(text)


def test_vtunes_refuse_a_repeated_code():
    text = scan_log({0: 0.7, 1: 0.7}) + "vtune code 1: 0.8\n"
    with pytest.raises(MeasureError):
        bracket.vtunes(text)


def test_scan_deck_has_every_code_and_no_nested_include():
    deck = bracket.scan_deck(qtrim.QTRIM, Path("/h.spice"), Path("/n.spice"))
    assert all(f"wrdata z_code{code}.dat" in deck for code in bracket.CODES)
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == [".include /h.spice", ".include /n.spice"]
    assert "itest xdut.tankn xdut.tankp" in deck


# vtune search on a junction-tuned tank

def search(tmp_path, c_fixed, cjo):
    frame = tmp_path / "tuned_tank.inc"
    text = (Path(__file__).parent / "cases" / "tuned_tank.inc").read_text()
    frame.write_text(text.replace("C_FIXED", str(c_fixed)).replace("CJO_TUNE", str(cjo)))
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    bench = qtrim.Bench("tuned tank", [str(frame)], [], ("a", "b"), "tank")
    deck = tmp_path / "scan.sp"
    deck.write_text(bracket.scan_deck(bench, header, netlist))
    return bracket.vtunes(qtrim.ngspice(deck, tmp_path / "scan.log"))


def test_search_follows_the_tank_across_codes(tmp_path):
    found = search(tmp_path, 0.25e-12, 0.5e-12)
    assert sorted(found) == list(bracket.CODES)
    # code 16 moves the answer by about 0.27 V, far outside the first bracket
    for code in (0, 15, 16, 31):
        expected = vtune_for_6ghz(0.25e-12, 0.5e-12, code >> 4)
        assert found[code] == pytest.approx(expected, abs=bracket.RESOLUTION)
    assert found[15] - found[16] > 0.2


def test_search_fails_when_6ghz_is_out_of_reach(tmp_path):
    with pytest.raises(MeasureError, match="code 0"):
        search(tmp_path, 0.6e-12, 0.5e-12)
