# ==============================================================================
# test_flow.py      readers of the flow's reports and routed timing
# ==============================================================================

import itertools
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import sequencer_flow as flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Routing and antenna violations
# ------------------------------------------------------------------------------

def test_clean_route_counts_the_last_pass():
    assert flow.route_violations(case("flow_route_clean.log"), "") == 0
    assert flow.antenna_violations(case("flow_route_clean.log"), "") == 0


def test_violations_left_after_routing():
    assert flow.route_violations(case("flow_route_left.log"), case("flow_route_drc.rpt")) == 2
    assert flow.antenna_violations(case("flow_route_left.log"), "net _26_ breaks the ratio") == 1


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations(case("flow_route_left.log"), "")
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.route_violations(case("flow_route_clean.log"), case("flow_route_drc.rpt"))
    with pytest.raises(flow.FlowError, match="disagrees"):
        flow.antenna_violations(case("flow_route_left.log"), "")


def test_log_without_counts_fails():
    garbled = case("flow_route_clean.log").replace("Number of violations", "Violations").replace("Found", "Saw")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(garbled, "")
    with pytest.raises(flow.FlowError, match="no antenna count"):
        flow.antenna_violations(garbled, "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no route DRC report"):
        flow.read_text(tmp_path / "5_route_drc.rpt", "route DRC report")


# ------------------------------------------------------------------------------
# Routed timing
# ------------------------------------------------------------------------------

LOGS = {"ss_n40C_1v60": "flow_timing_cold.log",
        "ss_100C_1v60": "flow_timing_slow.log",
        "ff_n40C_1v95": "flow_timing_fast.log"}


def timed(libraries):
    return {library: flow.corner_figures(case(LOGS[library])) for library in libraries}


def test_corner_figures_of_a_real_run():
    cold = flow.corner_figures(case("flow_timing_cold.log"))
    assert cold["setup_slack_ns"] == pytest.approx(0.0433)
    assert cold["clear_removal_slack_ns"] == pytest.approx(0.5569)
    assert cold["address_skew_ns"] == pytest.approx(cold["address_late_ns"] - cold["wordline_early_ns"], abs=2e-4)
    assert cold["data_skew_ns"] == pytest.approx(cold["data_late_ns"] - cold["write_early_ns"], abs=2e-4)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("hold_slack_ns 0.1856\n", ""), "no hold_slack_ns"),
    (lambda text: text.replace("data_skew_ns 0.1192\n", ""), "no data_skew_ns"),
    (lambda text: text.replace("hold_slack_ns 0.1856", "hold_slack_ns nan"), "is nan"),
    (lambda text: text.replace("hold_slack_ns 0.1856", "hold_slack_ns 0.18x"), "not a number"),
    (lambda text: text + "setup_slack_ns 0.5\n", "printed twice"),
    (lambda text: "", "no setup_slack_ns"),
])
def test_garbled_corner_fails(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_figures(edit(case("flow_timing_cold.log")))


@pytest.mark.parametrize("order", list(itertools.permutations(LOGS)))
def test_worst_takes_the_least_slack_and_the_largest_skew(order):
    worst = flow.worst_over_corners(timed(order))
    assert worst["setup_slack_ns"] == pytest.approx(0.0433)
    assert worst["hold_slack_ns"] == pytest.approx(0.1757)
    assert worst["clear_recovery_slack_ns"] == pytest.approx(0.3403)
    assert worst["clear_removal_slack_ns"] == pytest.approx(0.5569)
    assert worst["address_skew_ns"] == pytest.approx(0.0595)
    assert worst["data_skew_ns"] == pytest.approx(0.1192)
    assert worst["data_skew_margin_ns"] == pytest.approx(0.17 - 0.1192)


def test_data_margin_takes_each_liberty_own_tolerance():
    corners = timed(LOGS)
    corners["ff_n40C_1v95"]["data_skew_ns"] = 0.07
    worst = flow.worst_over_corners(corners)
    assert worst["data_skew_ns"] == pytest.approx(0.1192)
    assert worst["data_skew_margin_ns"] == pytest.approx(0.08 - 0.07)


def test_unknown_liberty_fails():
    with pytest.raises(flow.FlowError, match="no data tolerance for tt_025C_1v80"):
        flow.worst_over_corners({"tt_025C_1v80": flow.corner_figures(case("flow_timing_cold.log"))})


def test_no_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst_over_corners({})


def test_skew_margins_and_violation_sum():
    worst = flow.worst_over_corners(timed(["ss_n40C_1v60"]))
    figures = flow.bench_figures(worst, 2, 1)
    assert figures["address_skew_margin_ns"] == pytest.approx(0.15 - 0.0595)
    assert figures["data_skew_margin_ns"] == pytest.approx(0.17 - 0.1192)
    assert figures["violations"] == 3
    worst["address_skew_ns"] = 0.05
    assert flow.bench_figures(worst, 0, 0)["address_skew_margin_ns"] == pytest.approx(0.10)
