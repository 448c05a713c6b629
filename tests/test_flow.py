# ==============================================================================
# test_flow.py   flow figures: corner slacks and routing counts
# ==============================================================================
import pathlib

import pytest

from pewter_steer import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Corner slacks
# ------------------------------------------------------------------------------
def test_flow_log_gives_each_corner():
    slacks = flow.parse_corner_slacks(case("flow_good.txt"))
    assert slacks == {
        ("slow", "setup"): 6.3113,
        ("slow", "hold"): 0.2883,
        ("fast", "setup"): 7.1884,
        ("fast", "hold"): 0.0882,
    }
    assert flow.worst_slack(slacks, "setup") == 6.3113
    assert flow.worst_slack(slacks, "hold") == 0.0882


@pytest.mark.parametrize("name", ["flow_slow_worse.txt", "flow_fast_worse.txt"])
def test_worst_corner_wins_in_either_order(name):
    slacks = flow.parse_corner_slacks(case(name))
    assert flow.worst_slack(slacks, "setup") == 1.25
    assert flow.worst_slack(slacks, "hold") == 0.031


@pytest.mark.parametrize("slow, fast", [(0.4, -0.1), (-0.1, 0.4)])
def test_worst_slack_takes_the_least(slow, fast):
    slacks = {("slow", "hold"): slow, ("fast", "hold"): fast}
    assert flow.worst_slack(slacks, "hold") == -0.1


def test_negative_slack_is_kept():
    slacks = flow.parse_corner_slacks(case("flow_negative.txt"))
    assert flow.worst_slack(slacks, "setup") == -0.42
    assert flow.worst_slack(slacks, "hold") == -0.015


def test_garbled_slack_is_refused():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_corner_slacks(case("flow_garbled.txt"))


def test_missing_corner_is_refused():
    slacks = flow.parse_corner_slacks(case("flow_missing_corner.txt"))
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slack(slacks, "setup")


def test_unconstrained_slack_is_refused():
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.parse_corner_slacks(case("flow_unconstrained.txt"))


def test_log_without_slacks_gives_no_figure():
    slacks = flow.parse_corner_slacks("make: Leaving directory '/opt/orfs/flow'\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(slacks, "hold")


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------
def test_clean_route_counts_zero():
    assert flow.route_violations(flow.read_metrics(CASES / "flow_route_clean.txt")) == 0


def test_drc_and_antenna_counts_add():
    assert flow.route_violations(flow.read_metrics(CASES / "flow_route_violations.txt")) == 5


def test_missing_antenna_count_is_refused():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_violations(flow.read_metrics(CASES / "flow_route_no_antenna.txt"))


def test_cut_metrics_file_is_refused():
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_metrics(CASES / "flow_route_cut_short.txt")


def test_absent_metrics_file_is_refused(tmp_path):
    with pytest.raises(flow.FlowError, match="not written"):
        flow.read_metrics(tmp_path / "5_2_route.json")


@pytest.mark.parametrize("value", [None, 1.5, "0", -1, True])
def test_count_that_is_not_a_count_is_refused(value):
    metrics = {flow.DRC_METRIC: value, flow.ANTENNA_METRIC: 0}
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.route_violations(metrics)
