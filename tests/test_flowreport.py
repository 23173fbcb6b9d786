import shutil
from pathlib import Path

import pytest

from meas import flowreport
from meas.data import MeasureError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def timing(setup, hold):
    return {"setup": setup, "hold": hold}


def flow_folder(tmp_path):
    """An output folder of flow/run.sh laid out from the report texts in tests/cases."""
    reports = tmp_path / "reports" / flowreport.STAGE_DIR
    logs = tmp_path / "logs" / flowreport.STAGE_DIR
    for folder in (reports, logs, tmp_path / "sta"):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_slow.rpt", tmp_path / "sta" / "slow.rpt")
    shutil.copy(CASES / "flow_fast.rpt", tmp_path / "sta" / "fast.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_drc_report.xml", reports / "6_drc.lyrdb")
    (reports / "drt_antennas.log").write_text("")
    return tmp_path


def test_known_slacks_and_counts():
    figures = flowreport.parse_timing(case("flow_slow.rpt"))
    assert figures["setup"] == pytest.approx(0.3158, abs=1e-9)
    assert figures["hold"] == pytest.approx(0.4029, abs=1e-9)
    assert figures["max_capacitance"] == 1
    assert figures["max_slew"] == 0


def test_worse_corner_in_both_orders():
    slow, fast = timing(0.3158, 0.4029), timing(0.7157, 0.1695)
    assert flowreport.worst_slacks({"slow": slow, "fast": fast}) == (0.3158, 0.1695)
    assert flowreport.worst_slacks({"fast": fast, "slow": slow}) == (0.3158, 0.1695)


def test_negative_slack_stays_negative():
    text = case("flow_slow.rpt").replace("worst slack max 0.3158", "worst slack max -0.1250")
    setup = flowreport.parse_timing(text)["setup"]
    assert setup == pytest.approx(-0.125, abs=1e-9)
    assert flowreport.worst_slacks({"slow": timing(setup, 0.4), "fast": timing(0.7, 0.2)})[0] == setup


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.3158", "worst slack max n/a"),
    ("worst slack max 0.3158", ""),
    ("worst slack min 0.4029", "worst slack min 0.4029\nworst slack min 0.5000"),
    ("worst slack max 0.3158", "worst slack max 1000000000000000019884624838656.0000"),
    ("untimed outputs 0", "untimed outputs 1"),
    ("max fanout violations 0", "max fanout violations 0.5"),
])
def test_garbled_timing_report_fails(old, new):
    with pytest.raises(MeasureError):
        flowreport.parse_timing(case("flow_slow.rpt").replace(old, new))


def test_route_count_is_the_last_and_matches_its_report():
    assert flowreport.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2
    assert flowreport.antenna_violations(case("flow_route.log")) == 1


def test_route_count_that_disagrees_with_its_report_fails():
    one_entry = case("flow_route_drc.rpt").split("violation type: Short")[0]
    with pytest.raises(MeasureError):
        flowreport.route_violations(case("flow_route.log"), one_entry)
    with pytest.raises(MeasureError):
        flowreport.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(MeasureError):
        flowreport.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_density_rules_are_split_from_the_rest():
    counted, density = flowreport.drc_items(case("flow_drc_report.xml"))
    assert counted == {"M2.b": 1}
    assert density == {"M1.j/k": 1}


def test_garbled_drc_database_fails():
    with pytest.raises(MeasureError):
        flowreport.drc_items(case("flow_drc_report.xml")[:400])
    with pytest.raises(MeasureError):
        flowreport.drc_items("<report-database></report-database>")


def test_whole_folder_sums_every_violation(tmp_path, capsys):
    folder = flow_folder(tmp_path)
    values, _ = flowreport.figures(folder)
    # 2 routing, 1 antenna net, 1 kit DRC (M2.b), 1 capacitance at slow, 2 slew at fast
    assert values == {"setup_slack_ns": 0.3158, "hold_slack_ns": 0.1695, "violations": 7}
    assert flowreport.main([str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["setup_slack_ns = 0.3158", "hold_slack_ns = 0.1695", "violations = 7"]


@pytest.mark.parametrize("missing", [
    "sta/fast.rpt",
    f"logs/{flowreport.STAGE_DIR}/5_2_route.log",
    f"reports/{flowreport.STAGE_DIR}/5_route_drc.rpt",
    f"reports/{flowreport.STAGE_DIR}/drt_antennas.log",
    f"reports/{flowreport.STAGE_DIR}/6_drc.lyrdb",
])
def test_missing_report_fails(tmp_path, missing):
    folder = flow_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(MeasureError):
        flowreport.figures(folder)
    assert flowreport.main([str(folder)]) == 1
