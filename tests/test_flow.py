import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ROUTE REPORT
def test_clean_route_reads_zero():
    figures = flow.route_violations("", case("flow_route_clean.log"))
    assert figures == {"route_violations": 0, "drc_violations": 0, "antenna_nets": 0}


def test_violations_and_antenna_nets_add_up():
    figures = flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_dirty.log"))
    assert figures == {"route_violations": 5, "drc_violations": 3, "antenna_nets": 2}


def test_last_iteration_counts_in_either_order():
    # The dirty log runs 2, 18, then 3; the clean one 18, 11, then 0.
    assert flow.route_log_counts(case("flow_route_dirty.log"))[0] == 3
    assert flow.route_log_counts(case("flow_route_clean.log"))[0] == 0


def test_antenna_check_before_routing_is_not_read():
    log = case("flow_route_clean.log").replace(
        "[INFO DRT-0195] Start 0th", "[INFO ANT-0002] Found 4 net violations.\n[INFO DRT-0195] Start 0th")
    assert flow.route_log_counts(log) == (0, 0)
    assert flow.route_log_counts(case("flow_route_dirty.log")) == (3, 2)


def test_report_and_log_must_agree():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", case("flow_route_dirty.log"))
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_clean.log"))


def test_garbled_report_fails():
    report = case("flow_route_drc.rpt").replace("\tsrcs: net:net18", "\tsourcs: net:net18")
    with pytest.raises(flow.FlowError):
        flow.drc_count(report)


@pytest.mark.parametrize("line", [
    "[INFO DRT-0199]   Number of violations = 0.",
    "[INFO DRT-0198] Complete detail routing.",
    "[INFO ANT-0002] Found 0 net violations.",
])
def test_route_log_without_a_count_fails(line):
    with pytest.raises(flow.FlowError):
        flow.route_log_counts(case("flow_route_clean.log").replace(line, ""))


# TIMING
def test_timing_known_answer():
    timing = flow.read_timing(case("flow_timing_slow.log"))
    assert timing["setup"] == pytest.approx(96.21117685975408)
    assert timing["hold"] == pytest.approx(0.5289754339834171)
    assert timing["recovery"] == pytest.approx(98.615265)
    assert timing["removal"] == pytest.approx(0.528975)
    assert timing["cells"] == 88
    assert timing["area"] == pytest.approx(904.618)


def test_corner_slack_is_the_worse_of_setup_and_hold():
    hold_worse = flow.corner_figures("slow", {"setup": 96.2, "hold": 0.24, "recovery": 98.0,
                                              "removal": 0.3})
    setup_worse = flow.corner_figures("fast", {"setup": -0.5, "hold": 0.3, "recovery": 98.0,
                                               "removal": 0.3})
    assert hold_worse["slack_slow_ns"] == pytest.approx(0.24)
    assert setup_worse["slack_fast_ns"] == pytest.approx(-0.5)
    assert setup_worse["hold_fast_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("old, new", [
    ("figure hold 0.5289754339834171", "figure hold 1e+30"),
    ("figure hold 0.5289754339834171", "figure hold inf"),
    ("figure setup 96.21117685975408", "figure setup 96.2.1"),
    ("figure setup 96.21117685975408", "figure setup"),
    ("figure removal 0.528975\n", ""),
    ("figure check_setup 1", "figure check_setup 0"),
    ("floating clkload0/X\n", ""),
])
def test_timing_that_cannot_be_read_fails(old, new):
    text = case("flow_timing_slow.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.read_timing(text.replace(old, new))


def test_unannotated_loaded_driver_fails():
    text = case("flow_timing_slow.log").replace(
        "Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.\n _79_/X")
    with pytest.raises(flow.FlowError):
        flow.read_timing(text)


# FLOW VARIABLES
def test_variables_known_lines():
    text = "RESULTS_DIR: /w/results\nmake: Nothing to be done.\nCORNERS: slow fast\n"
    assert flow.read_variables(text, ["CORNERS", "RESULTS_DIR"]) == {
        "CORNERS": "slow fast", "RESULTS_DIR": "/w/results"}


def test_missing_variable_fails():
    with pytest.raises(flow.FlowError):
        flow.read_variables("CORNERS: \n", ["CORNERS"])
