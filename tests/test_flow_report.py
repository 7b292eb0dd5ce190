import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import route  # noqa: E402

REPORT = """[INFO ANT-0002] Found 0 net violations.
route_drc = 2
unrouted_nets = 1
antenna_nets = 0
setup_slack_slow_ns = 5.30
hold_slack_slow_ns = 0.888
setup_slack_fast_ns = 8.14
hold_slack_fast_ns = 0.0974
"""


def test_sums_violations_and_takes_the_worst_slack():
    figures = route.summarise(route.read_report(REPORT))
    assert figures["violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(5.30)
    assert figures["hold_slack_ns"] == pytest.approx(0.0974)


def test_worst_slack_in_either_order():
    swapped = (REPORT.replace("setup_slack_slow_ns = 5.30", "setup_slack_slow_ns = 9.0")
               .replace("hold_slack_fast_ns = 0.0974", "hold_slack_fast_ns = -0.2"))
    figures = route.summarise(route.read_report(swapped))
    assert figures["setup_slack_ns"] == pytest.approx(8.14)
    assert figures["hold_slack_ns"] == pytest.approx(-0.2)


def test_missing_figure_fails():
    with pytest.raises(route.FlowError):
        route.read_report(REPORT.replace("hold_slack_fast_ns = 0.0974\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(route.FlowError):
        route.read_report(REPORT.replace("= 5.30", "= INF?"))
    with pytest.raises(route.FlowError):
        route.read_report(REPORT.replace("unrouted_nets = 1", "unrouted_nets = 1.5"))
