import json

import pytest

from benches.flow import FlowError, route_violations, slacks, worst

REPORT = """[INFO] reading
slack slow setup 5.3152
slack slow hold 0.3251
slack fast setup 6.1934
slack fast hold 0.1062
"""


def test_slacks_read_every_corner():
    found = slacks(REPORT)
    assert found[("slow", "setup")] == pytest.approx(5.3152)
    assert found[("fast", "hold")] == pytest.approx(0.1062)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_both_orders(order):
    timing = dict(list({("slow", "setup"): -0.2, ("fast", "setup"): 1.0,
                        ("slow", "hold"): 0.3, ("fast", "hold"): -0.05}.items())[::order])
    assert worst(timing) == {"setup_slack_ns": -0.2, "hold_slack_ns": -0.05}


def test_missing_or_garbled_slack_fails():
    with pytest.raises(FlowError):
        slacks(REPORT.replace("slack fast hold 0.1062\n", ""))
    with pytest.raises(FlowError):
        slacks(REPORT.replace("0.1062", "INF?"))


def test_route_violations_count_and_agree(tmp_path):
    report, metrics = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.json"
    report.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal2 spacing\n  srcs: net3\n")
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    assert route_violations(report, metrics) == 2

    report.write_text("")
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert route_violations(report, metrics) == 0


def test_route_violations_missing_or_disagreeing_fail(tmp_path):
    report, metrics = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.json"
    with pytest.raises(FlowError):
        route_violations(report, metrics)
    report.write_text("")
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    with pytest.raises(FlowError):
        route_violations(report, metrics)
    metrics.write_text(json.dumps({"other": 0}))
    with pytest.raises(FlowError):
        route_violations(report, metrics)
