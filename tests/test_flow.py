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


def test_flipflop_count():
    assert flow.read_flipflops("cells 12\nflipflops 7\n") == 7
    with pytest.raises(flow.FlowError):
        flow.read_flipflops("cells 12\n")


def test_clock_cells_by_master():
    text = "cells 12\nclock_cells sg13g2_buf_4 140\nclock_cells sg13g2_inv_2 35\n"
    assert flow.read_clock_cells(text) == {"sg13g2_buf_4": 140, "sg13g2_inv_2": 35}
    with pytest.raises(flow.FlowError):
        flow.read_clock_cells("cells 12\n")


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


TRACK_RUN = {"track_start_us": 7.4936, "track_end_us": 27.5, "release_us": 0.1, "lock_time_us": 8.0664,
             "track_exits": 0.0, "locked": 1.0, "fail": 0.0, "coarse": 56.0, "fine": 117.0}


def test_power_sections_of_the_typical_report():
    text = case("power_activity.log")
    assert flow.read_power_mw(flow.power_section(text, "default")) == pytest.approx(25.5001)
    assert flow.read_power_mw(flow.power_section(text, "activity")) == pytest.approx(3.0001)
    assert flow.read_vcd_registers(text) == 992


def test_missing_power_section_raises():
    text = case("power_activity.log")
    with pytest.raises(flow.FlowError):
        flow.power_section(text.replace("power activity", "power"), "activity")
    with pytest.raises(flow.FlowError):
        flow.power_section(text + "power default\n", "default")
    with pytest.raises(flow.FlowError):
        flow.read_power_mw(flow.power_section(text.replace("Total    ", "Sum      "), "activity"))


@pytest.mark.parametrize("line", [
    "vcd_registers 990 992",
    "vcd_registers 0 992",
    "vcd_registers 0 0",
    "",
])
def test_register_names_that_the_vcd_misses_raise(line):
    text = case("power_activity.log").replace("vcd_registers 992 992", line)
    with pytest.raises(flow.FlowError):
        flow.read_vcd_registers(text)


def test_clock_period_warning_of_read_vcd_raises():
    text = case("power_activity.log") + (
        "[WARNING STA-1452] clock clk_ref vcd period 12.8 differs from SDC clock period 6.4\n")
    with pytest.raises(flow.FlowError):
        flow.read_vcd_registers(text)


def test_vcd_span_and_track_window():
    span = flow.read_vcd_span(CASES / "track_vcd.txt")
    assert span == (7593600008, 27599999991)
    assert flow.check_track_window(span, TRACK_RUN) == pytest.approx(20.0064, abs=1e-6)


@pytest.mark.parametrize("name", ["track_empty_vcd.txt", "no_such.vcd"])
def test_missing_or_empty_vcd_raises(name):
    with pytest.raises(flow.FlowError):
        flow.read_vcd_span(CASES / name)


def test_vcd_without_end_of_definitions_raises(tmp_path):
    path = tmp_path / "cut.vcd"
    path.write_text(case("track_vcd.txt").split("$enddefinitions")[0])
    with pytest.raises(flow.FlowError):
        flow.read_vcd_span(path)


@pytest.mark.parametrize("change", [
    {"track_start_us": -1.0},
    {"track_exits": 1.0},
    {"fail": 1.0},
    {"track_start_us": 6.4936},
    {"track_end_us": 37.5},
])
def test_track_window_that_the_vcd_does_not_hold_raises(change):
    span = flow.read_vcd_span(CASES / "track_vcd.txt")
    with pytest.raises(flow.FlowError):
        flow.check_track_window(span, dict(TRACK_RUN, **change))


def test_short_dump_raises():
    with pytest.raises(flow.FlowError):
        flow.check_track_window((7593600008, 17593600008), dict(TRACK_RUN, track_end_us=17.5))


def test_block_power_by_register_names():
    blocks = flow.block_power(CASES / "power_instances.txt")
    assert blocks["counter"] == pytest.approx(0.0310010)
    assert blocks["loop"] == pytest.approx(0.03)
    assert blocks["unnamed cells"] == pytest.approx(0.005)
    assert blocks["clock tree"] == pytest.approx(0.051)
    assert blocks["search_gate"] == pytest.approx(0.001)
    with pytest.raises(flow.FlowError):
        flow.block_power(CASES / "route.log")


@pytest.mark.parametrize("name", ["track_empty_vcd.txt", None])
def test_bench_fails_on_a_missing_or_empty_vcd_part(tmp_path, monkeypatch, name):
    def activity_run(folder, netlist):
        if name is not None:
            (folder / "track.vcd").write_text(case(name))
        return dict(TRACK_RUN)

    def report(*args, **kwargs):
        raise AssertionError("the typical report must not run without a dump of TRACK")

    monkeypatch.setattr(flow, "activity_run", activity_run)
    monkeypatch.setattr(flow, "report", report)
    with pytest.raises(flow.FlowError):
        flow.activity_power(tmp_path, tmp_path / "1_2_yosys.v")


@pytest.mark.parametrize("netlist_output, ok", [
    ("track_start_us = 7.4936\nlock_time_us = 8.0664\n", True),
    ("track_start_us = 7.4936\nlock_time_us = 8.0728\n", False),
    ("", False),
])
def test_netlist_run_must_match_the_rtl_run(tmp_path, monkeypatch, netlist_output, ok):
    def run(command, log, environment=None):
        if command[0] != "vvp":
            return ""
        return netlist_output if "activity_netlist.vvp" in str(command[2]) else (
            "track_start_us = 7.4936\nlock_time_us = 8.0664\n")

    monkeypatch.setattr(flow, "run", run)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "pll_top.sv").write_text("")
    if ok:
        assert flow.activity_run(tmp_path, tmp_path / "1_2_yosys.v")["lock_time_us"] == pytest.approx(8.0664)
    else:
        with pytest.raises(flow.FlowError):
            flow.activity_run(tmp_path, tmp_path / "1_2_yosys.v")


def test_activity_run_needs_the_flow_rtl_copy(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "run", lambda *args, **kwargs: "")
    with pytest.raises(flow.FlowError):
        flow.activity_run(tmp_path, tmp_path / "1_2_yosys.v")
