"""Flow bench report parsing."""

from pathlib import Path

import pytest

from bench import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_slacks():
    print("setup and hold slack of one corner")
    assert flow.parse_slacks(case("flow_sta_slow.rpt")) == (-2.235, 0.1875)
    assert flow.parse_slacks(case("flow_sta_fast.rpt")) == (1.402, -0.044)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_either_order(order):
    print(f"worst slacks over the corners read {order[0]} first")
    by_corner = {name: flow.parse_slacks(case(f"flow_sta_{name}.rpt")) for name in order}
    assert flow.worst_slacks(by_corner) == (-2.235, -0.044)


def test_missing_corner_raises():
    print("a corner that was not timed")
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slacks({"slow": flow.parse_slacks(case("flow_sta_slow.rpt"))})


@pytest.mark.parametrize("name, message", [
    ("flow_sta_no_hold.rpt", "no hold slack"),
    ("flow_sta_garbled.rpt", "unreadable setup slack"),
    ("flow_sta_untimed.rpt", "no path was timed"),
    ("flow_route_log.rpt", "no setup slack"),
])
def test_bad_timing_report_raises(name, message):
    print(f"timing report {name}")
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_slacks(case(name))


def test_antenna_count():
    print("antenna nets of the final layout")
    assert flow.parse_antenna_violations(case("flow_sta_slow.rpt")) == 0
    assert flow.parse_antenna_violations(case("flow_sta_fast.rpt")) == 2
    with pytest.raises(flow.FlowError):
        flow.parse_antenna_violations(case("flow_sta_no_hold.rpt"))


def test_control_skew():
    print("codes behind arm at each corner, and a report without the figure")
    assert flow.parse_control_skew(case("flow_sta_slow.rpt")) == 1.036
    assert flow.parse_control_skew(case("flow_sta_fast.rpt")) == 0.412
    with pytest.raises(flow.FlowError, match="0 control skews"):
        flow.parse_control_skew(case("flow_sta_no_skew.rpt"))


def test_route_count_is_the_last_iteration():
    print("detailed router count after its last iteration, against its report")
    assert flow.parse_route_violations(case("flow_route_log.rpt"), case("flow_route_drc.rpt")) == 2


def test_route_count_disagreeing_with_report_raises():
    print("router log and violation report that disagree")
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.parse_route_violations(case("flow_route_log.rpt"), "")


def test_unfinished_route_raises():
    print("router log without a finished iteration")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_route_violations(case("flow_route_log_none.rpt"), "")


def test_klayout_counts():
    print("KLayout report databases, clean and with two items")
    assert flow.parse_klayout_violations(case("flow_klayout_clean.rpt")) == 0
    assert flow.parse_klayout_violations(case("flow_klayout_two.rpt")) == 2


@pytest.mark.parametrize("text", [case("flow_klayout_garbled.rpt"), "",
                                  "<report-database><items/></report-database>"])
def test_bad_klayout_report_raises(text):
    print("truncated, empty or incomplete KLayout report")
    with pytest.raises(flow.FlowError):
        flow.parse_klayout_violations(text)


def test_missing_report_raises(tmp_path):
    print("a report the flow did not write")
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read(tmp_path / "6_drc.lyrdb")


def test_libraries_one_per_corner():
    print("Liberty files as the flow prints them")
    text = "SLOW_LIB_FILES: /lib/ss.lib\nFAST_LIB_FILES: /lib/ff.lib\n"
    assert flow.parse_libraries(text) == {"slow": "/lib/ss.lib", "fast": "/lib/ff.lib"}
    with pytest.raises(flow.FlowError, match="fast"):
        flow.parse_libraries("SLOW_LIB_FILES: /lib/ss.lib\nFAST_LIB_FILES: \n")
    with pytest.raises(flow.FlowError, match="slow"):
        flow.parse_libraries("SLOW_LIB_FILES: /lib/a.lib /lib/b.lib\nFAST_LIB_FILES: /lib/ff.lib\n")


def test_deser_input_slacks():
    print("setup and hold slack on the paths from the deser's inputs")
    assert flow.parse_input_slacks(case("flow_sta_slow.rpt")) == (1.89, 0.331)
    assert flow.parse_input_slacks(case("flow_sta_fast.rpt")) == (0.612, -0.044)
    with pytest.raises(flow.FlowError, match="no input_setup slack"):
        flow.parse_input_slacks(case("flow_sta_no_input.rpt"))


def test_final_counts():
    print("cells and flops of the final layout")
    assert flow.parse_counts(case("flow_sta_slow.rpt")) == (11482, 2310)
    with pytest.raises(flow.FlowError, match="more than one cells"):
        flow.parse_counts(case("flow_sta_two_counts.rpt"))
    with pytest.raises(flow.FlowError, match="no cells count"):
        flow.parse_counts(case("flow_sta_no_hold.rpt"))


def test_synth_counts():
    print("cells and flops after synthesis, latches and delay cells not counted as flops")
    assert flow.parse_synth_stat(case("flow_synth_stat.rpt")) == (14, 5)


@pytest.mark.parametrize("text, message", [
    (case("flow_synth_stat_cut.rpt"), "against a total of 14"),
    ("", "0 cell totals"),
    (case("flow_synth_stat.rpt") * 2, "2 cell totals"),
])
def test_bad_synth_stat_raises(text, message):
    print("cut, empty or doubled synthesis statistics")
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_synth_stat(text)


def test_step_times():
    print("wall and CPU time of a step, in minutes and in hours")
    wall, cpu = flow.parse_step_time(case("flow_step.log"))
    assert wall == pytest.approx(1059.46) and cpu == pytest.approx(3043.95)
    wall, cpu = flow.parse_step_time(case("flow_step_hours.log"))
    assert wall == pytest.approx(3723.5) and cpu == pytest.approx(7013.0)


def test_unfinished_step_raises():
    print("step log without its elapsed time")
    with pytest.raises(flow.FlowError, match="0 elapsed times"):
        flow.parse_step_time(case("flow_step_unfinished.log"))


def test_variables_as_printed():
    print("the flow's settings as make prints them")
    text = ("SLOW_LIB_FILES: /lib/ss.lib\nFAST_LIB_FILES: /lib/ff.lib\n"
            "FILL_CELLS: fill_1 fill_2\nTAP_CELL_NAME: tap_1\n")
    assert flow.parse_variables(text)["FILL_CELLS"] == ["fill_1", "fill_2"]
    with pytest.raises(flow.FlowError, match="TAP_CELL_NAME"):
        flow.parse_variables(text.replace("TAP_CELL_NAME", "TAP_CELL"))
