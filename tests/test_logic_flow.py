# ------------------------------------------------------------------------------
# test_logic_flow.py  report parsing of the logic flow script
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "scripts" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)
FlowError = logic_flow.FlowError


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_known_report_gives_its_slacks():
    slacks = logic_flow.parse_slacks(case("flow_sta_slow_worse.log"))
    assert slacks == {("slow", "max"): 14.213, ("slow", "min"): 0.41,
                      ("fast", "max"): 20.05, ("fast", "min"): 0.129}


def test_worst_is_slow_setup_and_fast_hold():
    slacks = logic_flow.parse_slacks(case("flow_sta_slow_worse.log"))
    assert logic_flow.worst_slack(slacks, "max") == pytest.approx(14.213)
    assert logic_flow.worst_slack(slacks, "min") == pytest.approx(0.129)


def test_worst_is_fast_setup_and_slow_hold():
    slacks = logic_flow.parse_slacks(case("flow_sta_fast_worse.log"))
    assert logic_flow.worst_slack(slacks, "max") == pytest.approx(12.775)
    assert logic_flow.worst_slack(slacks, "min") == pytest.approx(0.087)


def test_negative_slack_stays_negative():
    slacks = logic_flow.parse_slacks(case("flow_sta_negative.log"))
    assert logic_flow.worst_slack(slacks, "max") == pytest.approx(-0.125)
    assert logic_flow.worst_slack(slacks, "min") == pytest.approx(-0.042)


@pytest.mark.parametrize("name", ["flow_sta_missing_corner.log", "flow_sta_unconstrained.log",
                                  "flow_sta_untimed.log", "flow_sta_garbled.log", "flow_sta_issues.log",
                                  "flow_sta_nocheck.log", "flow_route_drc.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(FlowError):
        logic_flow.parse_slacks(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(FlowError):
        logic_flow.parse_slacks("")


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_route_violations_are_counted():
    count = logic_flow.count_route_violations(case("flow_route_drc.rpt"), case("flow_route_drc.log"))
    assert count == 3


def test_clean_route_gives_zero():
    count = logic_flow.count_route_violations(case("flow_route_clean.rpt"), case("flow_route_clean.log"))
    assert count == 0


@pytest.mark.parametrize("report, log", [
    ("flow_route_garbled.rpt", "flow_route_drc.log"),
    ("flow_route_clean.rpt", "flow_route_drc.log"),
    ("flow_route_drc.rpt", "flow_route_clean.log"),
    ("flow_route_clean.rpt", "flow_route_nocount.log"),
    ("flow_sta_slow_worse.log", "flow_route_drc.log"),
])
def test_bad_route_report_fails(report, log):
    with pytest.raises(FlowError):
        logic_flow.count_route_violations(case(report), case(log))


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

def test_derate_of_final_constraints():
    assert logic_flow.derate_percent(case("flow_final.sdc")) == pytest.approx(5.0)


def test_smaller_derate_side_is_taken():
    assert logic_flow.derate_percent(case("flow_final_uneven.sdc")) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["flow_final_cell_only.sdc", "flow_sta_slow_worse.log"])
def test_missing_derate_fails(name):
    with pytest.raises(FlowError):
        logic_flow.derate_percent(case(name))


# ------------------------------------------------------------------------------
# Clock period for ABC
# ------------------------------------------------------------------------------

def test_abc_period_is_read():
    assert logic_flow.abc_period(case("flow_clock_period.txt")) == pytest.approx(73.746)


@pytest.mark.parametrize("name", ["flow_clock_period_word.txt", "flow_route_clean.rpt"])
def test_bad_abc_period_fails(name):
    with pytest.raises(FlowError):
        logic_flow.abc_period(case(name))


# ------------------------------------------------------------------------------
# Work folder
# ------------------------------------------------------------------------------

def test_work_folder_in_source_tree_is_refused():
    with pytest.raises(FlowError):
        logic_flow.work_folder(str(ROOT / "flow"))


def test_work_folder_under_build_is_taken(tmp_path):
    assert logic_flow.work_folder(str(tmp_path)) == tmp_path.resolve()
    assert logic_flow.work_folder(str(ROOT / "build" / "flow" / "x")) == ROOT / "build" / "flow" / "x"
