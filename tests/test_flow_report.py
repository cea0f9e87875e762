import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import selector_flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# slack and counts of flow/report.tcl

def test_slack_known_answer_slow_first():
    slack, counts, area = selector_flow.read_report(case("flow_report_slow_first.txt"))
    assert selector_flow.worst(slack, "setup") == pytest.approx(92.2684, abs=1e-4)
    assert selector_flow.worst(slack, "hold") == pytest.approx(0.1063, abs=1e-4)
    assert slack[("fast", "setup")] == pytest.approx(97.8993, abs=1e-4)
    assert area == pytest.approx(3712.31, abs=0.01)
    assert set(counts.values()) == {0}


def test_worst_of_each_check_fast_first():
    # worst setup at fast, worst hold at slow, and a negative slack keeps its sign
    slack, counts, area = selector_flow.read_report(case("flow_report_fast_first.txt"))
    assert selector_flow.worst(slack, "setup") == pytest.approx(12.5)
    assert selector_flow.worst(slack, "hold") == pytest.approx(-0.031)
    assert counts["max_slew"] == 2 and counts["max_capacitance"] == 1
    assert counts["antenna_nets"] == 3 and counts["placement"] == 1


def test_missing_corner_fails():
    with pytest.raises(selector_flow.FlowError, match="hold slack at fast"):
        selector_flow.read_report(case("flow_report_missing_corner.txt"))


def test_garbled_slack_fails():
    with pytest.raises(selector_flow.FlowError, match="not a number"):
        selector_flow.read_report(case("flow_report_garbled.txt"))
    text = case("flow_report_slow_first.txt").replace("fast hold 0.10630302494704513", "fast hold nan")
    with pytest.raises(selector_flow.FlowError, match="not finite"):
        selector_flow.read_report(text)


def test_repeated_or_unknown_line_fails():
    text = case("flow_report_slow_first.txt")
    with pytest.raises(selector_flow.FlowError, match="twice"):
        selector_flow.read_report(text + "selector_report slack slow setup 50.0\n")
    with pytest.raises(selector_flow.FlowError, match="unknown slack"):
        selector_flow.read_report(text + "selector_report slack typical setup 50.0\n")
    with pytest.raises(selector_flow.FlowError, match="not a count"):
        selector_flow.read_report(text.replace("max_fanout 0", "max_fanout -1"))
    with pytest.raises(selector_flow.FlowError, match="not reported"):
        selector_flow.read_report("")


# routing and DRC reports

def test_route_violations_take_the_last_iteration():
    assert selector_flow.route_violations(case("flow_route_log.txt")) == 0
    assert selector_flow.route_violations(case("flow_route_log_open.txt")) == 4
    with pytest.raises(selector_flow.FlowError, match="no violation count"):
        selector_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(selector_flow.FlowError, match="garbled"):
        selector_flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_route_drc_markers():
    assert selector_flow.route_drc_markers(case("flow_route_drc.rpt")) == 2
    assert selector_flow.route_drc_markers("") == 0


def test_klayout_markers():
    assert selector_flow.klayout_markers(case("flow_drc_two.lyrdb")) == 2
    assert selector_flow.klayout_markers(case("flow_drc_clean.lyrdb")) == 0
    with pytest.raises(selector_flow.FlowError, match="cannot be read"):
        selector_flow.klayout_markers(case("flow_drc_cut.lyrdb"))
    with pytest.raises(selector_flow.FlowError, match="no item list"):
        selector_flow.klayout_markers("<report-database><categories/></report-database>")


# the whole reading of one run

def run_folder(tmp_path, report, route_log, route_drc, lyrdb):
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    for source, target in ((route_log, logs / "5_2_route.log"), (route_drc, reports / "5_route_drc.rpt"),
                           (lyrdb, reports / "6_drc.lyrdb"), (report, tmp_path / "report.log")):
        if source is not None:
            shutil.copy(os.path.join(CASES, source), target)
    return {"LOG_DIR": str(logs), "REPORTS_DIR": str(reports)}, str(tmp_path / "report.log")


def test_violations_add_up(tmp_path):
    settings, report = run_folder(tmp_path, "flow_report_fast_first.txt", "flow_route_log.txt",
                                  "flow_route_drc.rpt", "flow_drc_two.lyrdb")
    slack, parts, area = selector_flow.measure(settings, report)
    # routing 2 (report markers over a clean log), KLayout 2, antenna 3, slew 2, capacitance 1, placement 1
    assert parts["routing DRC"] == 2
    assert sum(parts.values()) == 11


def test_missing_report_fails(tmp_path):
    settings, report = run_folder(tmp_path, "flow_report_slow_first.txt", "flow_route_log.txt",
                                  "flow_route_drc.rpt", None)
    with pytest.raises(selector_flow.FlowError, match="cannot read"):
        selector_flow.measure(settings, report)


def test_incomplete_constraints_fail(tmp_path):
    settings, report = run_folder(tmp_path, "flow_report_slow_first.txt", "flow_route_log.txt",
                                  "flow_route_drc.rpt", "flow_drc_clean.lyrdb")
    with open(report) as handle:
        text = handle.read()
    with open(report, "w") as handle:
        handle.write(text.replace("setup_problems 0", "setup_problems 1"))
    with pytest.raises(selector_flow.FlowError, match="constraints incomplete"):
        selector_flow.measure(settings, report)


def test_missing_flow_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert selector_flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "slack_ns =" not in capsys.readouterr().out
