from pathlib import Path

import pytest

from bench import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_slack_read_at_each_side():
    assert flow.read_slack(case("report_slow.log"), "max") == pytest.approx(-1.2345)
    assert flow.read_slack(case("report_slow.log"), "min") == pytest.approx(0.0871)
    assert flow.read_slack(case("report_fast.log"), "max") == pytest.approx(2.5)
    assert flow.read_slack(case("report_fast.log"), "min") == pytest.approx(-0.042)


def test_worst_corner_in_both_orders():
    slow = {"slow": -1.2345, "fast": 2.5}
    fast = {"slow": 2.5, "fast": -1.2345}
    assert flow.worst(slow) == ("slow", -1.2345)
    assert flow.worst(fast) == ("fast", -1.2345)
    assert flow.worst(dict(reversed(list(fast.items())))) == ("fast", -1.2345)


def test_missing_corner_raises():
    with pytest.raises(flow.FlowError):
        flow.worst({"slow": 0.5})


def test_derate_is_the_smaller_side():
    assert flow.read_derate(case("report_slow.log")) == pytest.approx(5.0)
    assert flow.read_derate(case("report_fast.log")) == pytest.approx(5.0)
    lower = case("report_fast.log").replace("late 1.0500", "late 1.0300")
    assert flow.read_derate(lower) == pytest.approx(3.0)


def test_counts_and_power():
    assert flow.read_antennas(case("report_slow.log")) == 3
    assert flow.read_route_drc(case("route.log")) == 2
    assert flow.read_power_mw(case("power_typical.log")) == pytest.approx(3.0001)
    assert flow.read_cells(case("report_slow.log")) == 15211
    assert flow.read_area(case("report_slow.log")) == pytest.approx(205112)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max\n",
    "worst slack max nan\n",
    "worst slack max -1.0\nworst slack max -2.0\n",
    "worst slack max -1.0 ns (VIOLATED)\n",
])
def test_garbled_slack_raises(text):
    with pytest.raises(flow.FlowError):
        flow.read_slack(text, "max")


def test_missing_reports_raise():
    slow = case("report_slow.log")
    with pytest.raises(flow.FlowError):
        flow.read_slack(slow.replace("worst slack min", "worst slack"), "min")
    with pytest.raises(flow.FlowError):
        flow.read_derate(slow.replace("derate late", "derate"))
    with pytest.raises(flow.FlowError):
        flow.read_antennas(case("report_fast.log"))
    with pytest.raises(flow.FlowError):
        flow.read_route_drc("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.read_power_mw(case("power_typical.log").replace("Total ", "Sum "))
