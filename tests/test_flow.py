import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    return (CASES / name).read_text()


# SLACK
def test_worst_slack_of_known_report():
    assert flow_run.worst_slacks(case("corner_slack.rpt")) == (88.4846, 0.1532)


def test_worst_slack_taken_from_either_corner_in_either_order():
    # setup is worst at slow and hold at fast in one file, the other way round in the other
    assert flow_run.worst_slacks(case("corner_slack.rpt")) == (88.4846, 0.1532)
    assert flow_run.worst_slacks(case("corner_slack_reversed.rpt")) == (12.5, 0.042)


def test_negative_slack_keeps_its_sign():
    assert flow_run.worst_slacks(case("corner_slack_negative.rpt")) == (-0.25, -0.05)


@pytest.mark.parametrize("name", [
    "corner_slack_missing_fast.rpt",
    "corner_slack_garbled.rpt",
    "corner_slack_no_path.rpt",
    "corner_slack_twice.rpt",
])
def test_bad_slack_report_fails(name):
    with pytest.raises(FlowError):
        flow_run.worst_slacks(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(FlowError):
        flow_run.worst_slacks("")


# VIOLATIONS
def test_clean_route_has_no_violations():
    assert flow_run.route_violations(case("route_clean.log")) == 0


def test_violations_of_the_last_pass_are_added():
    # 4 routing violations after the last pass (not 12 or 1) and 2 antenna nets in the last check (not 6)
    assert flow_run.route_violations(case("route_left_over.log")) == 6


@pytest.mark.parametrize("name", ["route_garbled.log", "route_no_antenna_check.log", "route_cut_off.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(FlowError):
        flow_run.route_violations(case(name))


# REPORTS OF A RUN
def lay_out_run(folder, slack_case, route_case):
    reports = folder / "reports" / "ihp-sg13g2" / "wisref_ctrl" / "base"
    logs = folder / "logs" / "ihp-sg13g2" / "wisref_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack_case:
        shutil.copy(CASES / slack_case, reports / "6_corner_slack.rpt")
    if route_case:
        shutil.copy(CASES / route_case, logs / "5_2_route.log")


def test_figures_read_from_a_run(tmp_path, monkeypatch, capsys):
    lay_out_run(tmp_path, "corner_slack_reversed.rpt", "route_left_over.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_run.main(["--reports-only"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 12.5000", "hold_slack_ns = 0.0420", "violations = 6"]


@pytest.mark.parametrize("slack_case, route_case", [
    (None, "route_clean.log"),
    ("corner_slack.rpt", None),
])
def test_missing_report_fails(tmp_path, monkeypatch, capsys, slack_case, route_case):
    lay_out_run(tmp_path, slack_case, route_case)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_run.main(["--reports-only"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow_run.main([]) == 1
    assert capsys.readouterr().out == ""
