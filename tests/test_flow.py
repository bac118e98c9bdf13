"""Known-answer tests of the flow bench's report readers."""

import shutil
from pathlib import Path

import pytest

from arbona import flow
from arbona.flow import FlowBenchError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# slack at each corner

def test_worst_slack_of_each_corner_and_delay():
    worst = flow.parse_corner_slack(case("flow_corner_slack.txt"))
    assert worst == {("slow", "max"): 0.21, ("slow", "min"): 0.34,
                     ("fast", "max"): 1.63, ("fast", "min"): 0.09}


def test_setup_from_slow_and_hold_from_fast_in_both_orders():
    for name in ("flow_corner_slack.txt", "flow_corner_slack_fast_first.txt"):
        worst = flow.parse_corner_slack(case(name))
        assert flow.worst_slack(worst, "max") == 0.21
        assert flow.worst_slack(worst, "min") == 0.09


def test_negative_slack_keeps_its_sign():
    worst = flow.parse_corner_slack(case("flow_corner_slack_negative.txt"))
    assert flow.worst_slack(worst, "max") == -3.71


def test_a_missing_table_fails():
    with pytest.raises(FlowBenchError, match="no min slack at corner fast"):
        flow.parse_corner_slack(case("flow_corner_slack_no_fast_hold.txt"))


def test_a_garbled_slack_fails():
    with pytest.raises(FlowBenchError, match="line 14"):
        flow.parse_corner_slack(case("flow_corner_slack_garbled.txt"))


def test_an_empty_report_fails():
    with pytest.raises(FlowBenchError):
        flow.parse_corner_slack("")


# routing

def test_route_count_is_the_last_iteration():
    assert flow.parse_route_log(case("flow_route.log")) == 0
    stopped = case("flow_route_unfinished.log") + "[INFO DRT-0198] Complete detail routing.\n"
    assert flow.parse_route_log(stopped) == 229


def test_unfinished_route_log_fails():
    with pytest.raises(FlowBenchError, match="finishing"):
        flow.parse_route_log(case("flow_route_unfinished.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowBenchError, match="no violation count"):
        flow.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_report_counts_each_violation():
    assert flow.parse_drc_report(case("flow_route_drc.rpt")) == 2
    assert flow.parse_drc_report("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowBenchError):
        flow.parse_drc_report("violations: none to speak of\n")


# derate

def test_derate_read_back_from_the_written_sdc():
    assert flow.parse_derate(case("flow_final.sdc")) == 5


def test_smallest_derate_of_cells_and_nets():
    assert flow.parse_derate(case("flow_final_split.sdc")) == 3


def test_missing_late_derate_fails():
    with pytest.raises(FlowBenchError, match="no late derate"):
        flow.parse_derate(case("flow_final_no_late.sdc"))


def test_sdc_without_derate_fails():
    with pytest.raises(FlowBenchError):
        flow.parse_derate("current_design arbona_ctrl\n")


# whole bench on a copied run

def finished_run(tmp_path):
    reports, logs, results = flow.folders(tmp_path)
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_corner_slack_fast_first.txt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_final.sdc", results / "6_final.sdc")
    return reports


def test_bench_prints_its_figures(tmp_path, capsys):
    finished_run(tmp_path)
    assert flow.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:4] == ["setup_slack_ns = 0.210", "hold_slack_ns = 0.090",
                           "route_violations = 2", "derate_pct = 5"]
    assert printed[4].startswith("bench_seconds = ")


def test_bench_fails_on_a_missing_report(tmp_path, capsys):
    reports = finished_run(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    assert flow.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "missing report" in captured.err
    assert "setup_slack_ns" not in captured.out
