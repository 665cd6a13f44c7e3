"""The sign-off gates on planted cases, each just past its limit (fails) and just inside (passes), and
the reading of OpenSTA's path reports the stage comparison rests on."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from igra import opensta
from igra.signoff import orfs, sta
from igra.signoff_spec import load
from igra.signoff.verdict import STAGE_BOUND, StageRow, slack_failures, stage_rows

CASES = Path(__file__).parents[1] / "cases"
SPEC = load()

STAT = """
=== counter ===

       59    5.628 cells
        2    0.175   AND2x2_ASAP7_75t_R
        8    2.333   DFFHQNx1_ASAP7_75t_R
{extra}
   Chip area for module '\\counter': 5.627880
"""


def test_a_generic_cell_left_after_synthesis_fails():
    assert orfs.generic_cells(STAT.format(extra="")) == []
    assert orfs.generic_cells(STAT.format(extra="        1        -   $_DFF_P_")) == ["$_DFF_P_"]
    assert orfs.generic_cells(STAT.format(extra="        3   $_AND_")) == ["$_AND_"]


NETLIST = """module counter (clk, y);
 input clk;
 output y;
 DFFHQNx1_ASAP7_75t_R \\count[0]$_SDFFE_PP0P_  (.CLK(clknet_0_clk),
    .D(_015_),
    .QN(_000_));
 BUFx2_ASAP7_75t_R clkload0 (.A(clknet_0_clk));
 INVx1_ASAP7_75t_R _053_ (.A(_000_),
    .Y(y));
endmodule
"""


def test_instances_of_a_routed_netlist():
    found = orfs.instances(NETLIST)
    assert found == {"count[0]$_SDFFE_PP0P_": ("DFFHQNx1_ASAP7_75t_R", {"CLK": "clknet_0_clk", "D": "_015_", "QN": "_000_"}),
                     "clkload0": ("BUFx2_ASAP7_75t_R", {"A": "clknet_0_clk"}),
                     "_053_": ("INVx1_ASAP7_75t_R", {"A": "_000_", "Y": "y"})}


LOGS = {"3_3_place_gp.log": "[WARNING GRT-0246] No diode with LEF class CORE ANTENNACELL found.\n",
        "6_report.log": "Warning: master XOR2x2_ASAP7_75t_R has signal pins but no liberty cell\n"}


def test_a_liberty_warning_in_a_flow_log_fails():
    used = orfs.instantiated_masters(orfs.instances(NETLIST))
    assert orfs.liberty_warnings(LOGS, used) == []      # a master the design does not use
    used_master = {**LOGS, "4_1_cts.log": "Warning: master INVx1_ASAP7_75t_R has signal pins but no liberty cell\n"}
    assert orfs.liberty_warnings(used_master, used) == [
        "4_1_cts.log: Warning: master INVx1_ASAP7_75t_R has signal pins but no liberty cell"]
    no_lef = {**LOGS, "2_1_floorplan.log": "[WARNING ORD-2056] no LEF cell for ASYNC_DFFHx1_ASAP7_75t_R.\n"}
    assert orfs.liberty_warnings(no_lef, used) == [
        "2_1_floorplan.log: [WARNING ORD-2056] no LEF cell for ASYNC_DFFHx1_ASAP7_75t_R."]
    sta_warning = {**LOGS, "6_report.log": "[WARNING STA-1212] lib.lib line 9, timing group from output port.\n"}
    assert len(orfs.liberty_warnings(sta_warning, used)) == 1
    assert orfs.masters_without_liberty(used_master) == ["INVx1_ASAP7_75t_R", "XOR2x2_ASAP7_75t_R"]


def test_drc_after_detailed_routing():
    assert orfs.drc_errors({"detailedroute__route__drc_errors__iter:0": 7, "detailedroute__route__drc_errors": 0}) == 0
    assert orfs.drc_errors({"detailedroute__route__drc_errors": 1}) == 1
    with pytest.raises(orfs.FlowError):
        orfs.drc_errors({"detailedroute__route__drc_errors__iter:0": 7})


ANNOTATION = """Found 1 unannotated drivers.
 clkload0/Y
Found 0 partially unannotated drivers.
"""


def test_an_unannotated_driver_of_a_net_fails_an_open_dummy_load_does_not():
    listed = sta.unannotated_drivers(ANNOTATION)
    assert listed == ["clkload0/Y"] and orfs.driving(orfs.instances(NETLIST), listed) == []
    assert orfs.driving(orfs.instances(NETLIST), ["_053_/Y", "clkload0/Y"]) == ["_053_/Y"]
    assert sta.unannotated_drivers("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n") == []


LIMITS = """max slew

Pin                                     Limit     Slew    Slack
---------------------------------------------------------------
_072_/A1                              320.000  320.010   -0.010 (VIOLATED)
"""


def test_a_limit_just_past_fails():
    assert sta.violations(LIMITS) == ["_072_/A1                              320.000  320.010   -0.010 (VIOLATED)"]
    assert sta.violations(LIMITS.replace("320.010   -0.010 (VIOLATED)", "319.990    0.010 (MET)")) == []


REPORT = (CASES / "report_checks_pipeline.txt").read_text()


def test_the_path_of_least_slack_of_all_path_groups_is_read():
    p = opensta.parse_path(REPORT, "TT", "max")
    assert (p.startpoint, p.endpoint, p.slack, p.check) == ("l5", "y", -27.676, "output external delay")
    assert [(s.what, s.edge, s.delay) for s in p.arrival if s.is_pin][-4:] == [
        ("l5/CLK", "^", 0.038), ("l5/Q", "v", 39.799), ("output9/Y", "v", 24.468), ("y", "v", 0.484)]
    assert p.options() == ["-rise_from [get_pins {l5/CLK}]", "-fall_through [get_pins {l5/Q}]",
                           "-fall_through [get_pins {output9/Y}]", "-fall_to [get_ports {y}]"]
    recovery = opensta.parse_path(REPORT.split("Startpoint: l5")[0], "TT", "max")
    assert (recovery.check, recovery.slack) == ("recovery", 365.692)
    assert recovery.options()[0] == "-rise_from [get_ports {rst_n}]"
    assert ("required", "library recovery time", 19.262) in [(sec, s.what, s.delay) for sec, s in recovery.stages]
    assert opensta.parse_path("No paths found.\n", "TT", "max") is None


def test_a_stage_just_past_ten_percent_of_the_kits_is_listed():
    assert StageRow("arrival", "g/Y", "^", "INVx1", 110.0, 100.0, 1.0).within
    assert not StageRow("arrival", "g/Y", "^", "INVx1", 110.02, 100.0, 1.0).within
    assert not StageRow("arrival", "g/Y", "^", "INVx1", 89.98, 100.0, 1.0).within
    # a wire-only stage of a fraction of a ps is relative to the floor
    assert StageRow("arrival", "r/D", "^", "DFF", 0.20, 0.15, 1.0).within
    assert StageRow("required", "library hold time", "", "", 5.4, 4.9, 5.0).within
    assert not StageRow("required", "library hold time", "", "", 5.6, 5.0, 5.0).within
    assert STAGE_BOUND == 0.10


def test_stages_of_a_path_set_beside_the_same_path_of_another_library():
    ours = opensta.parse_path(REPORT, "TT", "max")
    slower = REPORT.replace("39.799  312.724 v l5/Q", "45.000  317.925 v l5/Q")
    rows = stage_rows(ours, opensta.parse_path(slower, "TT", "max"))
    assert [r.what for r in rows if not r.within] == ["l5/Q"]
    assert all(r.kit is None for r in stage_rows(ours, None))


def _timing(slack: float) -> sta.Timing:
    p = opensta.parse_path(REPORT.replace("-27.676   slack (VIOLATED)", f"{slack:.3f}   slack (MET)"), "SS", "max")
    return sta.Timing({("SS", "setup"): p}, {}, {}, [], {}, None, [], CASES / "none.tcl", "")


@pytest.mark.parametrize("slack, met", [(SPEC.min_slack - 0.001, False), (SPEC.min_slack, True)])
def test_a_required_check_just_below_the_spec_bound_fails(slack, met):
    d = replace(SPEC.designs["counter"], must_meet={"SS": ("setup",)})
    assert (slack_failures(SPEC, d, _timing(slack)) == []) is met
    assert slack_failures(SPEC, replace(d, must_meet={"SS": ("hold",)}), _timing(slack)) == ["SS hold: no path timed"]


FULL = """Startpoint: r3 (rising edge-triggered flip-flop clocked by clk)
Endpoint: r4 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

    Slew    Delay     Time   Description
-------------------------------------------------------------------
            0.000    0.000   clock clk (rise edge)
           19.754   19.754   clock network delay (propagated)
   6.900    0.000   19.754 ^ r3/CLK (DFFHQNx1_ASAP7_75t_R)
  26.854   55.859   75.613 ^ r3/QN (DFFHQNx1_ASAP7_75t_R)
   7.453    0.000   75.613 ^ r4/D (DFFASRHQNx1_ASAP7_75t_R)
                    75.613   data arrival time

          500.000  500.000   clock clk (rise edge)
            0.000  500.000   clock network delay (propagated)
                   500.000 ^ r4/CLK (DFFASRHQNx1_ASAP7_75t_R)
          -11.508  488.492   library setup time
                   488.492   data required time
-------------------------------------------------------------------
                   412.879   slack (MET)
"""


def test_a_report_in_opensta_s_full_format_with_a_pin_shown_by_its_time_alone():
    p = opensta.parse_path(FULL, "", "max")
    assert [(s.what, s.delay, s.time) for s in p.arrival if s.is_pin] == [
        ("r3/CLK", 0.0, 19.754), ("r3/QN", 55.859, 75.613), ("r4/D", 0.0, 75.613)]
    assert [(s.what, s.delay, s.time) for s in p.required] == [
        ("clock clk (rise edge)", 500.0, 500.0), ("clock network delay (propagated)", 0.0, 500.0),
        ("r4/CLK", 0.0, 500.0), ("library setup time", -11.508, 488.492)]
    assert (p.check, p.slack) == ("setup", 412.879)
