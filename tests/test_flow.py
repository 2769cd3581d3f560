import pytest

import flow
from conftest import CASES


def read(name):
    return (CASES / name).read_text()


# route DRC

def test_violations_counted_and_matched_to_the_log():
    assert flow.drc_violations(read("flow_drc_two.rpt"), read("flow_route_two.log")) == 2


def test_empty_report_is_clean_only_when_the_log_says_so():
    assert flow.drc_violations("", read("flow_route_clean.log")) == 0
    with pytest.raises(flow.FlowError, match="lists 0 violations, the log 2"):
        flow.drc_violations("", read("flow_route_two.log"))


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow.FlowError, match="lists 2 violations, the log 0"):
        flow.drc_violations(read("flow_drc_two.rpt"), read("flow_route_clean.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_report_line_fails():
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.drc_violations(read("flow_drc_garbled.rpt"), read("flow_route_two.log"))


# slacks

def test_known_slacks():
    assert flow.worst_slacks(read("flow_timing_slow.log")) == {"setup": 0.8827, "hold": 0.262}


def test_slacks_in_either_order():
    assert flow.worst_slacks(read("flow_timing_min_first.log")) == {"setup": 2.1856,
                                                                    "hold": 0.1128}


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slacks(read("flow_timing_negative.log"))["setup"] == -0.314


@pytest.mark.parametrize("case, message", [
    ("flow_timing_no_hold.log", "no hold slack"),
    ("flow_timing_garbled.log", "unread slack"),
    ("flow_timing_unconstrained.log", "no constrained path"),
])
def test_bad_timing_reports_fail(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.worst_slacks(read(case))


def test_slack_given_twice_fails():
    with pytest.raises(flow.FlowError, match="given twice"):
        flow.worst_slacks(read("flow_timing_slow.log") + "worst slack min 0.3000\n")


# synthesised netlist

def test_netlist_cells():
    assert flow.netlist_cells(read("flow_netlist.v")) == {"dfrtp_1": 2, "mux2_2": 1}


def test_generic_cell_in_netlist_fails():
    with pytest.raises(flow.FlowError, match=r"\$_MUX_ is not a cell of sky130_fd_sc_hd"):
        flow.netlist_cells(read("flow_netlist_generic.v"))


def test_netlist_without_cells_fails():
    with pytest.raises(flow.FlowError, match="no cells"):
        flow.netlist_cells("module chop_control(clk);\n  input clk;\nendmodule\n")
