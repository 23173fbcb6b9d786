import os

import numpy
import pytest

from layout.fingers import NetlistError, main, merge

HEADER = "* core, extracted by Magic\n.subckt core a b c vss\n"
FOOTER = "Cw0 a vss 1.5e-15\n.ends core\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_swapped_fingers_merge_with_their_areas_per_net():
    text = HEADER + (
        "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.13u\n"
        "X1 c b a vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.13u\n"
    ) + FOOTER
    merged = merge(text)
    [device] = devices(merged)
    assert device[:6] == ["X0", "a", "b", "c", "vss", "sg13_lv_nmos"]
    values = params(device)
    assert values["m"] == "2"
    # net a had 1p (drain of X0) and 3p (source of X1), net c the other way round
    assert float(values["ad"]) == pytest.approx(2e-12)
    assert float(values["as"]) == pytest.approx(2e-12)
    assert float(values["pd"]) == pytest.approx(6e-6)
    assert "Cw0 a vss 1.5e-15" in merged


def test_unequal_areas_in_both_orders():
    rows = ["X0 a b c vss sg13_lv_nmos ad=1p pd=1u as=5p ps=5u w=2u l=0.13u",
            "X1 a b c vss sg13_lv_nmos ad=3p pd=3u as=7p ps=7u w=2u l=0.13u"]
    for order in (rows, rows[::-1]):
        [device] = devices(merge(HEADER + "\n".join(order) + "\n" + FOOTER))
        values = params(device)
        assert float(values["ad"]) == pytest.approx(2e-12)
        assert float(values["as"]) == pytest.approx(6e-12)


def test_other_length_gate_or_width_stays_apart():
    text = HEADER + (
        "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u\n"
        "X1 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.25u\n"
        "X2 a c c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u\n"
        "X3 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u\n"
    ) + FOOTER
    assert len(devices(merge(text))) == 4


def test_one_net_on_both_sides_shares_the_total():
    text = HEADER + (
        "X0 a b a vss sg13_lv_nmos ad=2p pd=2u as=98p ps=1m w=2u l=0.18u\n"
        "X1 a b a vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.18u\n"
    ) + FOOTER
    [device] = devices(merge(text))
    values = params(device)
    assert float(values["as"]) == pytest.approx(25e-12)
    assert float(values["ad"]) == pytest.approx(25e-12)
    assert values["m"] == "2"


def test_capacitor_instances_are_kept():
    text = HEADER + (
        "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u\n"
        "X1 a b cap_cmim l=17.5u w=17.5u\n"
    ) + FOOTER
    assert "X1 a b cap_cmim l=17.5u w=17.5u" in merge(text)


def test_resistor_and_small_capacitor_instances_are_kept():
    # the Q-setting resistor's rppd halves and the kick capacitors, as Magic writes them
    text = HEADER + (
        "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u\n"
        "X1 a b vss rppd l=4.1u w=2u b=0\n"
        "X2 c b vss rppd l=4.1u w=2u b=0\n"
        "X3 a c cap_cmim l=2.2u w=2.2u\n"
    ) + FOOTER
    merged = merge(text)
    for line in ("X1 a b vss rppd l=4.1u w=2u b=0", "X2 c b vss rppd l=4.1u w=2u b=0",
                 "X3 a c cap_cmim l=2.2u w=2.2u"):
        assert line in merged.splitlines()
    assert len(devices(merged)) == 4


@pytest.mark.parametrize("body", [
    "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u\n",
    "X0 a b c vss sg13_lv_nmos ad=1x pd=4u as=1p ps=4u w=2u l=0.13u\n",
    "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u m=2\n",
    "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u junk\n",
    "X0 a b c vss sg13_lv_nmos ad=1p pd=4u\n+ as=1p ps=4u w=2u l=0.13u\n",
    "Cw1 a b 1f\n",
])
def test_garbled_or_empty_netlist_fails(body):
    with pytest.raises(NetlistError):
        merge(HEADER + body + FOOTER)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        main(["fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


# four fingers in alternating orientation with unequal junctions, as Magic writes them
FINGERS = """* fingers
.subckt core vdd g b
X0 vdd g b b sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 b g vdd b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 vdd g b b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 b g vdd b sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 vdd b 2e-15
.ends core
"""


def test_merged_device_simulates_as_its_fingers(run_case, tmp_path):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    ngspice = os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice")
    (tmp_path / ".spiceinit").write_text("".join(
        f"osdi {os.path.join(ngspice, 'osdi', name)}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    responses = []
    for name, text in (("fingers", FINGERS), ("merged", merge(FINGERS))):
        netlist = tmp_path / f"{name}.spice"
        netlist.write_text(text)
        data = numpy.loadtxt(run_case("finger_merge.sp", MODELS=os.path.join(ngspice, "models"),
                                      NETLIST=netlist))
        responses.append(data[:, 1] + 1j * data[:, 2])
    assert len(devices(merge(FINGERS))) == 1
    # the node impedance, set by the channel and the junctions, agrees to 1e-6
    assert numpy.allclose(responses[0], responses[1], rtol=1e-6)
    assert abs(responses[0][0]) > 0
