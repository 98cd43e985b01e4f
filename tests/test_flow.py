"""Reading of the OpenROAD flow's reports by onsetquad.flow, on excerpts in tests/cases."""

import json
import pathlib
import re
import shutil

import pytest

from onsetquad import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def reversed_paths(text):
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    return "".join(reversed(blocks))


def work_folder(tmp_path):
    """A work folder laid out as the flow leaves it, filled from the cases."""
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for check in ("setup", "hold"):
        for corner in flow.CORNERS:
            shutil.copy(CASES / f"flow_{check}_{corner}.rpt", reports / f"final_{check}_{corner}.rpt")
    (reports / "final_drc.rpt").write_text("")
    (tmp_path / "checks.log").write_text(case("flow_checks.log").replace("Found 2 net", "Found 0 net"))
    shutil.copy(CASES / "flow_metrics.json", logs / "6_report.json")
    (logs / "6_report.log").write_text("read_spef 6_final.spef\n")
    return tmp_path


def test_paths_are_read_with_their_borrowing():
    paths = flow.parse_paths(case("flow_setup_slow.rpt"))
    assert [p["slack"] for p in paths] == [9.099, 0.240, 0.0]
    assert [p["borrows"] for p in paths] == [False, False, True]
    assert paths[2]["endpoint"] == "control.enable[1]$_DLATCH_P_"
    assert {p["corner"] for p in paths} == {"slow"}


def test_borrowing_latch_is_left_out_of_the_worst_slack():
    assert flow.worst_slack(case("flow_setup_slow.rpt"), "slow") == pytest.approx(0.240)


def test_negative_slack_is_the_worst_in_either_order():
    text = case("flow_setup_negative.rpt")
    assert flow.worst_slack(text, "slow") == pytest.approx(-0.137)
    assert flow.worst_slack(reversed_paths(text), "slow") == pytest.approx(-0.137)


def test_borrow_beyond_the_limit_counts():
    assert flow.worst_slack(case("flow_borrow_over.rpt"), "slow") == pytest.approx(-3.924)


def test_hold_worst_in_either_order():
    text = case("flow_hold_fast.rpt")
    assert flow.worst_slack(text, "fast") == pytest.approx(0.109)
    assert flow.worst_slack(reversed_paths(text), "fast") == pytest.approx(0.109)


def test_report_without_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("No paths found.\n", "slow")


def test_path_of_another_corner_fails():
    with pytest.raises(flow.FlowError, match="corner"):
        flow.worst_slack(case("flow_setup_fast.rpt"), "slow")


def test_garbled_slack_fails():
    text = case("flow_setup_fast.rpt").replace("0.576   slack (MET)", "0.5x76   slack (MET)")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_paths(text)


def test_negative_slack_marked_met_fails():
    text = case("flow_setup_fast.rpt").replace("0.576   slack (MET)", "-0.576   slack (MET)")
    with pytest.raises(flow.FlowError):
        flow.parse_paths(text)


def test_violations_are_counted():
    assert flow.count_drc(case("flow_drc.rpt")) == 3
    assert flow.count_drc("") == 0
    assert flow.count_antennas(case("flow_checks.log")) == 2


def test_log_without_antenna_count_fails():
    with pytest.raises(flow.FlowError):
        flow.count_antennas("final checks finished\n")


def test_areas():
    found = flow.areas(json.loads(case("flow_metrics.json")))
    assert found == {"area_um2": 3773.64, "core_area_um2": 2220.83, "cell_area_um2": 1052.35}


def test_metrics_without_core_area_fail():
    metrics = json.loads(case("flow_metrics.json"))
    del metrics["finish__design__core__area"]
    with pytest.raises(flow.FlowError, match="core"):
        flow.areas(metrics)


def test_figures_of_a_work_folder(tmp_path):
    found = flow.figures(work_folder(tmp_path))
    assert found["setup_slack_slow_ns"] == pytest.approx(0.240)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.576)
    assert found["setup_slack_ns"] == pytest.approx(0.240)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.416)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.109)
    assert found["hold_slack_ns"] == pytest.approx(0.109)
    assert found["violations"] == 0
    assert found["area_um2"] == pytest.approx(3773.64)


def test_drc_and_antenna_violations_add_up(tmp_path):
    work = work_folder(tmp_path)
    shutil.copy(CASES / "flow_drc.rpt", work / "reports" / flow.DESIGN / "final_drc.rpt")
    shutil.copy(CASES / "flow_checks.log", work / "checks.log")
    found = flow.figures(work)
    assert (found["drc_violations"], found["antenna_violations"], found["violations"]) == (3, 2, 5)


def test_missing_hold_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / flow.DESIGN / "final_hold_fast.rpt").unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(work)


def test_unfinished_checks_fail(tmp_path):
    work = work_folder(tmp_path)
    (work / "checks.log").write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.figures(work)


def test_unannotated_nets_fail(tmp_path):
    work = work_folder(tmp_path)
    log = work / "logs" / flow.DESIGN / "6_report.log"
    log.write_text("[WARNING STA-1650] 6_final.spef line 2145, net clknet_1_1__f_ph_raw\\[2\\] not found.\n")
    with pytest.raises(flow.FlowError, match="read_spef"):
        flow.figures(work)
