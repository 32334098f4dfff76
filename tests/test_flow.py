"""Readers of the OpenROAD flow's reports"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402

CASES = ROOT / "tests/cases"


def read(name):
    return (CASES / name).read_text()


def test_slack_read_from_corner_log():
    slack = flow.parse_slack(read("flow_slack_slow.log"))
    assert slack == {"setup": pytest.approx(12.5183), "hold": pytest.approx(0.5269)}


def test_negative_slack_keeps_its_sign():
    slack = flow.parse_slack(read("flow_slack_negative.log"))
    assert slack["setup"] == pytest.approx(-0.031)
    assert slack["hold"] == pytest.approx(0.1025)


def test_worst_corner_in_both_orders():
    assert flow.worst([0.5269, 0.1025]) == pytest.approx(0.1025)
    assert flow.worst([0.1025, 0.5269]) == pytest.approx(0.1025)
    assert flow.worst([-0.031, 13.8567]) == pytest.approx(-0.031)


@pytest.mark.parametrize("name", ["flow_slack_unconstrained.log", "flow_slack_missing_hold.log"])
def test_unusable_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(read(name))


def test_no_corner_timed_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_drc_report_counts_violations():
    assert flow.count_drc_report(read("flow_drc_two.rpt")) == 2
    assert flow.count_drc_report("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc_report(read("flow_drc_garbled.rpt"))


def test_route_metrics_read():
    assert flow.route_metrics(read("flow_route_metrics.json")) == {"drc": 2, "antenna": 1}


def test_route_metrics_without_final_count_fail():
    with pytest.raises(flow.FlowError):
        flow.route_metrics(read("flow_route_metrics_short.json"))
    with pytest.raises(flow.FlowError):
        flow.route_metrics(read("flow_drc_two.rpt"))
