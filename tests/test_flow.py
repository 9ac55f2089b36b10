# Flow report parsing

import json
import os

import pytest

from flow.sar_cal_flow import route_violations, worst_slacks
from measure import MeasureError
from synthetic import CASES

# The router's metrics from a run of the flow, edited so that three violations are left
ROUTE = os.path.join(CASES, "flow_route_metrics.json")
# The slow corner's timing log from a run of the flow, unedited
SLACK = os.path.join(CASES, "flow_slack_slow.log")


def read(path):
    with open(path) as file:
        return file.read()


def test_route_count_is_the_last_one():
    assert route_violations(read(ROUTE)) == 3


def test_route_metrics_without_the_count_fail():
    metrics = json.loads(read(ROUTE))
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(MeasureError, match="no violation count"):
        route_violations(json.dumps(metrics))


@pytest.mark.parametrize("count", [-1, 2.5, "3", True, None])
def test_route_count_that_is_not_a_count_fails(count):
    metrics = json.loads(read(ROUTE))
    metrics["detailedroute__route__drc_errors"] = count
    with pytest.raises(MeasureError, match="no violation count"):
        route_violations(json.dumps(metrics))


def test_cut_route_metrics_fail():
    with pytest.raises(MeasureError, match="not JSON"):
        route_violations(read(ROUTE)[:200])


def test_route_metrics_that_are_not_a_table_fail():
    with pytest.raises(MeasureError, match="no violation count"):
        route_violations("[3]")


def test_slacks_are_setup_then_hold():
    assert worst_slacks(read(SLACK)) == (2.245, 0.266)


def test_slacks_keep_their_sign_in_either_order():
    text = "worst slack min -0.031\nworst slack max 1.750\n"
    assert worst_slacks(text) == (1.750, -0.031)


@pytest.mark.parametrize("text, message", [
    ("worst slack max 2.245\n", "no worst min slack"),
    ("", "no worst max slack"),
    ("worst slack max INF\nworst slack min INF\n", "is INF"),
    ("worst slack max 2.2.4\nworst slack min 0.266\n", "not a number"),
    ("worst slack max 2.245\nworst slack min 0.266\nworst slack min 0.100\n", "twice"),
])
def test_missing_or_garbled_slack_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        worst_slacks(text)


def test_cut_timing_log_fails():
    text = read(SLACK)
    with pytest.raises(MeasureError, match="no worst min slack"):
        worst_slacks(text[:text.index("worst slack min")])
