"""The sign-off gates on planted cases, each just past its limit (fails) and just inside (passes); the
readers of what the flow and OpenSTA leave, each on a real output (tests/cases/signoff/), removed and
garbled (both fail, naming the file and the line or key); and the reading of OpenSTA's path reports the
stage comparison rests on."""
from __future__ import annotations

import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from igra import opensta
from igra.opensta import ToolError
from igra.signoff import orfs, sta
from igra.signoff_spec import load, read_sdc, sdc_differences
from igra.signoff.verdict import (STAGE_BOUND, StageRow, corner_differences, flow_gates, limit_failures,
                                  slack_failures, stage_rows, timing_gates)

CASES = Path(__file__).parents[1] / "cases"
SIGNOFF = CASES / "signoff"
SPEC = load()
COUNTER = SPEC.designs["counter"]
SCENES = [s.name for s in SPEC.scenes]
# OpenSTA's output of the sign-off script on the counter's routed netlist and SPEF, Igra's libraries
LOG_FILE = SIGNOFF / "signoff_counter.log"
LOG = LOG_FILE.read_text()
PORTS = sta.ports_read([s for s in sta.sections(LOG) if s.marker == "port"], str(LOG_FILE))


# --- what the flow leaves: the counter's run (tests/cases/signoff/flow, as ORFS lays it out) --------------------
# the routed netlist of that run is tests/cases/counter_routed.v, below its one line of origin
ROUTED_TEXT = (CASES / "counter_routed.v").read_text().split("\n", 1)[1]


def _flow(tmp_path: Path) -> orfs.FlowRun:
    """A copy of the counter's flow folder (its routed netlist put in place), to remove or garble a file of."""
    shutil.copytree(SIGNOFF / "flow", tmp_path / "flow")
    run = orfs.FlowRun("counter", "asap7", tmp_path / "flow", tmp_path / "none.lib", 0.0)
    run.netlist.write_text(ROUTED_TEXT)
    return run


def _file(run: orfs.FlowRun, kind: str, name: str) -> Path:
    return run.folder / kind / run.platform / run.design / "base" / name


STAT_FILE = SIGNOFF / "flow" / "reports" / "asap7" / "counter" / "base" / "synth_stat.txt"
STAT = STAT_FILE.read_text()


def test_the_counters_synthesis_statistics_hold_its_cells_and_no_generic_one():
    cells = orfs.stat_cells(STAT)
    assert sum(cells.values()) == 59 and cells["DFFHQNx1_ASAP7_75t_R"] == 8 and orfs.generic_cells(STAT) == []


def test_a_generic_cell_left_after_synthesis_fails():
    # Yosys's own synthesis of flows/counter.v, not mapped onto a library: its cells are all generic
    assert orfs.generic_cells((SIGNOFF / "synth_stat_generic.txt").read_text()) == [
        "$_AND_", "$_NAND_", "$_NOT_", "$_SDFFE_PP0P_", "$_XNOR_", "$_XOR_"]
    # one generic cell among the library's (the table's count with it)
    planted = STAT.replace("       59    5.628 cells", "       60    5.628 cells").replace(
        "        1    0.087   OR2x2_ASAP7_75t_R", "        1    0.087   OR2x2_ASAP7_75t_R\n        1        -   $_DFF_P_")
    assert orfs.generic_cells(planted) == ["$_DFF_P_"]


GARBLED_STAT = {
    "empty": ("", "synth_stat.txt: no module's statistics (=== name ===) in Yosys's stat report"),
    "module renamed": (STAT.replace("=== counter ===", "--- counter ---"),
                       "synth_stat.txt: no module's statistics (=== name ===) in Yosys's stat report"),
    "cells line renamed": (STAT.replace("59    5.628 cells", "59    5.628 cell types"),
                           "synth_stat.txt: module counter has no cell table (no `N cells` line)"),
    "truncated": (STAT[:STAT.index("  NOR2xp33")],
                  "synth_stat.txt line 22: module counter's cell table counts 59 cells, its rows 38; the table "
                  "ends at '       12      0.7 '"),
    "a row unparsable": (STAT.replace("        8    0.467   NAND2xp5_ASAP7_75t_R", "        8 0.467 NAND2xp5 x"),
                         "synth_stat.txt line 21: module counter's cell table counts 59 cells, its rows 30; the "
                         "table ends at '        8 0.467 NAND2xp5 x'"),
}


@pytest.mark.parametrize("case", GARBLED_STAT)
def test_synthesis_statistics_without_a_whole_cell_table_raise_naming_the_line(case):
    text, message = GARBLED_STAT[case]
    with pytest.raises(orfs.FlowError) as found:
        orfs.generic_cells(text)
    assert str(found.value) == message


def test_synthesis_statistics_removed_fail_the_flow_gates(tmp_path):
    run = _flow(tmp_path)
    assert [g.failures for g in flow_gates(run, SPEC, COUNTER, PORTS)] == [()] * 4
    _file(run, "reports", "synth_stat.txt").unlink()
    with pytest.raises(orfs.FlowError, match=f"the flow left no {re.escape(str(_file(run, 'reports', 'synth_stat.txt')))}"):
        flow_gates(run, SPEC, COUNTER, PORTS)


@pytest.mark.parametrize("name", orfs.STAGE_LOGS)
def test_one_stage_log_of_all_removed_or_cut_short_is_the_one_named(name, tmp_path):
    run = _flow(tmp_path)
    log = _file(run, "logs", name)
    text = log.read_text()
    log.write_text(text[:text.index("Elapsed time: ")])
    gate = flow_gates(run, SPEC, COUNTER, PORTS)[1]
    assert gate.what == "no Liberty warning in the flow's logs"
    assert gate.failures == (f"{name} ends before its closing 'Elapsed time:' line",)
    log.unlink()
    assert flow_gates(run, SPEC, COUNTER, PORTS)[1].failures == (f"no log {name}",)


def test_no_log_at_all_fails_naming_every_stage(tmp_path):
    run = _flow(tmp_path)
    shutil.rmtree(run.folder / "logs")
    assert orfs.log_failures(run.logs) == [f"no log {name}" for name in orfs.STAGE_LOGS]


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
    routed = orfs.instances(ROUTED_TEXT)
    assert len(routed) == 65 and routed["count[7]$_SDFFE_PP0P_"][0] == "DFFHQNx1_ASAP7_75t_R"


ROUTED = CASES / "counter_routed.v"
# how the routed netlist is garbled → the line named, and what is said of it
GARBLED_NETLIST = {
    "empty": (lambda text: "", "line 1: the netlist does not end with its module's endmodule"),
    "truncated": (lambda text: text[:text.index(" INVx1_ASAP7_75t_R _057_")],
                  "line 78: the netlist does not end with its module's endmodule"),
    "a connection without its dot": (lambda text: text.replace(".A(_005_)", "A(_005_)"),
                                     "line 78: a connection of _057_ that is not .PIN(net)"),
    "a statement of no known form": (lambda text: text.replace(" wire _009_;", " wyre _009_;"),
                                     "line 18: not a declaration, an assign or an instance"),
    "an instance twice": (lambda text: text.replace("_058_ (.A(_006_)", "_057_ (.A(_006_)"),
                          "line 80: a second instance _057_"),
}


@pytest.mark.parametrize("case", GARBLED_NETLIST)
def test_a_garbled_routed_netlist_raises_naming_the_line(case, tmp_path):
    run = _flow(tmp_path)
    garble, message = GARBLED_NETLIST[case]
    run.netlist.write_text(garble(ROUTED_TEXT))
    with pytest.raises(orfs.FlowError) as found:
        flow_gates(run, SPEC, COUNTER, PORTS)
    assert str(found.value).startswith(f"{run.netlist} {message}: "), found.value


def test_the_routed_netlist_removed_raises_naming_it(tmp_path):
    run = _flow(tmp_path)
    run.netlist.unlink()
    with pytest.raises(orfs.FlowError, match=f"the flow left no {re.escape(str(run.netlist))}$"):
        flow_gates(run, SPEC, COUNTER, PORTS)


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
    with pytest.raises(orfs.FlowError, match="5_2_route.json: the route step's metrics hold no "
                                             "detailedroute__route__drc_errors$"):
        orfs.drc_errors({"detailedroute__route__drc_errors__iter:0": 7})


ROUTE = "5_2_route.json"
# how the route step's metrics are garbled → what the reader says after the file's name
GARBLED_ROUTE = {
    "truncated": (lambda text: text[:len(text) // 2], "not JSON"),
    "key renamed": (lambda text: text.replace('"detailedroute__route__drc_errors"', '"drc"'),
                    "the route step's metrics hold no detailedroute__route__drc_errors"),
    "NaN": (lambda text: re.sub(r'("detailedroute__route__drc_errors"): 0', r"\1: NaN", text),
            "detailedroute__route__drc_errors is nan, not a count"),
    "a string": (lambda text: re.sub(r'("detailedroute__route__drc_errors"): 0', r'\1: "0"', text),
                 "detailedroute__route__drc_errors is '0', not a count"),
    "a fraction": (lambda text: re.sub(r'("detailedroute__route__drc_errors"): 0', r"\1: 0.5", text),
                   "detailedroute__route__drc_errors is 0.5, not a count"),
    "negative": (lambda text: re.sub(r'("detailedroute__route__drc_errors"): 0', r"\1: -1", text),
                 "detailedroute__route__drc_errors is -1, not a count"),
}


@pytest.mark.parametrize("case", GARBLED_ROUTE)
def test_the_route_metrics_garbled_raise_naming_the_file_and_key(case, tmp_path):
    run = _flow(tmp_path)
    path = _file(run, "logs", ROUTE)
    assert run.drc_errors == 0
    garble, message = GARBLED_ROUTE[case]
    path.write_text(garble(path.read_text()))
    with pytest.raises(orfs.FlowError) as found:
        flow_gates(run, SPEC, COUNTER, PORTS)
    assert str(found.value).startswith(f"{path}: {message}"), found.value


def test_the_route_metrics_removed_raise_naming_the_file(tmp_path):
    run = _flow(tmp_path)
    _file(run, "logs", ROUTE).unlink()
    with pytest.raises(orfs.FlowError, match=f"the flow left no {re.escape(str(_file(run, 'logs', ROUTE)))}$"):
        flow_gates(run, SPEC, COUNTER, PORTS)


def test_the_flows_sdc_removed_raises_and_a_value_left_out_fails(tmp_path):
    run = _flow(tmp_path)
    sdc = _file(run, "results", "6_final.sdc")
    text = sdc.read_text()
    assert "set_load -pin_load 2.0000 [get_ports {count[5]}]" in text
    sdc.write_text(text.replace("set_load -pin_load 2.0000 [get_ports {count[5]}]", ""))
    assert flow_gates(run, SPEC, COUNTER, PORTS)[3].failures == ("ORFS: load of count[5] is missing, the spec says 2",)
    sdc.unlink()
    with pytest.raises(orfs.FlowError, match=f"the flow left no {re.escape(str(sdc))}$"):
        flow_gates(run, SPEC, COUNTER, PORTS)


ANNOTATION = """Found 1 unannotated drivers.
 clkload0/Y
Found 0 partially unannotated drivers.
"""


def test_an_unannotated_driver_of_a_net_fails_an_open_dummy_load_does_not():
    listed = sta.unannotated_drivers(ANNOTATION)
    assert listed == ["clkload0/Y"] and orfs.driving(orfs.instances(NETLIST), listed) == []
    assert orfs.driving(orfs.instances(NETLIST), ["_053_/Y", "clkload0/Y"]) == ["_053_/Y"]
    assert sta.unannotated_drivers("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n") == []
    # a port drives its net too; a pin of an instance the netlist lacks cannot be judged
    assert orfs.driving(orfs.instances(NETLIST), ["clk", "clkload0/Y"]) == ["clk"]
    with pytest.raises(orfs.FlowError, match="^ghost/Y: no instance ghost in the routed netlist$"):
        orfs.driving(orfs.instances(NETLIST), ["_053_/Y", "ghost/Y"])


# OpenSTA's report on a one-flop design whose SPEF leaves a net out and two nets without wires
UNANNOTATED = (SIGNOFF / "annotation_unannotated.txt").read_text()


def test_wholly_and_partly_unannotated_drivers_as_opensta_lists_them():
    assert sta.unannotated_drivers(UNANNOTATED) == ["r/QN", "clk", "d"]


GARBLED_ANNOTATION = {
    "a count removed": (UNANNOTATED.replace("Found 2 partially unannotated drivers.\n", ""),
                        "report: the parasitic annotation report has 1 of its two counts (unannotated and "
                        "partially unannotated drivers)"),
    "a line of no known form": (UNANNOTATED.replace(" d\n", "d driver\n"),
                                "report line 6: not a line of the parasitic annotation report: 'd driver'"),
    "both counts removed": ("", "report: the parasitic annotation report has 0 of its two counts (unannotated "
                                "and partially unannotated drivers)"),
    "a driver left out": (UNANNOTATED.replace(" d\n  r/D\n", ""),
                          "report: 2 partially unannotated drivers counted, 1 listed"),
    "a count that does not read": (UNANNOTATED.replace("Found 1 unannotated", "Found one unannotated"),
                                   "report line 1: not a line of the parasitic annotation report: "
                                   "'Found one unannotated drivers.'"),
    "a count twice": (UNANNOTATED + "Found 0 unannotated drivers.\n",
                      "report line 8: a second count of unannotated drivers: 'Found 0 unannotated drivers.'"),
}


@pytest.mark.parametrize("case", GARBLED_ANNOTATION)
def test_a_garbled_annotation_report_raises_naming_the_line(case):
    text, message = GARBLED_ANNOTATION[case]
    with pytest.raises(ToolError) as found:
        sta.unannotated_drivers(text, "report")
    assert str(found.value) == message


LIMITS = """max slew

Pin                                     Limit     Slew    Slack
---------------------------------------------------------------
_072_/A1                              320.000  320.010   -0.010 (VIOLATED)
"""


def test_a_limit_just_past_fails():
    (row,) = sta.check_types(LIMITS)
    assert (row.check, row.pin, row.slack, row.violated) == ("max slew", "_072_/A1", -0.010, True)
    (row,) = sta.check_types(LIMITS.replace("320.010   -0.010 (VIOLATED)", "319.990    0.010 (MET)"))
    assert (row.slack, row.violated) == (0.010, False)


# --- what OpenSTA printed for the counter: every scene's paths, limits, the annotation, the ports ------------------
def _read(output: str) -> sta.Timing:
    return sta.read(output, SCENES, [], LOG_FILE, CASES / "none.tcl", None)


def test_the_counters_sign_off_output_is_read_whole():
    t = _read(LOG)
    assert sorted(t.worst) == sorted((s, c) for s in SCENES for c in ("setup", "hold"))
    assert all(p is not None and p.scene == s and sta.DELAYS[c] == p.delay for (s, c), p in t.worst.items())
    assert list(t.limits) == SCENES and all(sorted(x.worst) == sorted(sta.LIMIT_CHECKS) for x in t.limits.values())
    assert t.limits["SS"].worst["min pulse width"].pin == "count[3]$_SDFFE_PP0P_/CLK (high)"
    assert t.unannotated == [] and t.warnings == [] and len(PORTS) == 11 and PORTS["count[7]"] == "output"
    assert limit_failures(SPEC, t) == [] and slack_failures(SPEC, COUNTER, t) == []


def _scene_part(output: str, marker: str, scene: str) -> tuple[int, int]:
    """(start, end) in `output` of the text of one scene's igra-<marker> section (after its line)."""
    start = output.index(f"igra-{marker}: {scene}\n") + len(f"igra-{marker}: {scene}\n")
    return start, output.index("igra-", start)


def _limits_of(output: str, scene: str, change) -> str:
    """`output` with one scene's full limits report changed by `change`."""
    start, end = _scene_part(output, "limits", scene)
    return output[:start] + change(output[start:end]) + output[end:]


def _line_of(output: str, text: str) -> int:
    return output[:output.index(text)].count("\n") + 1


# one scene's limits garbled (the others whole) → the line named (its text in the output), the complaint
GARBLED_LIMITS = {
    "a number that does not read": (lambda t: t.replace("95.859", "95.8x9"), "95.8x9",
                                    "a max slew row whose numbers do not read"),
    "a slack not a number": (lambda t: t.replace("224.141", "nan"), "  nan (MET)",
                             "a max slew row with a number that is not finite"),
    "a header renamed": (lambda t: t.replace("Limit      Cap", "Limit      Load"), "Limit      Load",
                         "not a line of report_check_types' max slew, max capacitance and min pulse width"),
    "a row cut short": (lambda t: t.replace("   3.321   19.719 (MET)", ""), "_067_/Y  ",
                        "not a line of report_check_types' max slew, max capacitance and min pulse width"),
    "a title under another's header": (lambda t: t.replace("max capacitance", "max slew"), "Limit      Cap",
                                       "the header of another check than max slew"),
}


@pytest.mark.parametrize("case", GARBLED_LIMITS)
def test_one_scenes_garbled_limits_raise_naming_the_line(case):
    change, near, message = GARBLED_LIMITS[case]
    output = _limits_of(LOG, "SS", change)
    start, _ = _scene_part(output, "limits", "SS")
    line = output[:output.index(near, start)].count("\n") + 1
    with pytest.raises(ToolError) as found:
        _read(output)
    assert str(found.value).startswith(f"{LOG_FILE} line {line}: {message}: "), found.value


def _without_table(text: str, title: str) -> str:
    """A limits report without one check's table (the title or the line above the header, to a blank line)."""
    return re.sub(rf"(?m)^[ \t]*{title}\n.*?\n\n", "", text, count=1, flags=re.S)


@pytest.mark.parametrize("check, title", [("max slew", "max slew"), ("max capacitance", "max capacitance"),
                                          ("min pulse width", "Required   Actual")])
def test_one_check_missing_from_one_scenes_limits_raises_naming_it(check, title):
    output = _limits_of(LOG, "SS", lambda t: _without_table(t, title))
    start, _ = _scene_part(output, "limits", "SS")
    with pytest.raises(ToolError) as found:
        _read(output)
    assert str(found.value) == f"{LOG_FILE} line {output[:start].count(chr(10)) + 1}: the limits of scene SS hold no {check}"


@pytest.mark.parametrize("scene", SCENES)
def test_one_scenes_limits_empty_or_removed_raise(scene):
    output = _limits_of(LOG, scene, lambda t: "")
    with pytest.raises(ToolError, match=f"the limits of scene {scene} hold no max slew, max capacitance, min pulse width$"):
        _read(output)
    removed = output.replace(f"igra-limits: {scene}\n", "")
    with pytest.raises(ToolError, match=f"^{re.escape(str(LOG_FILE))}: 0 igra-limits: {scene} sections, one expected$"):
        _read(removed)


@pytest.mark.parametrize("scene", SCENES)
def test_one_scene_of_several_without_its_limits_read_fails_the_gate(scene):
    t = _read(LOG)
    assert limit_failures(SPEC, t) == []
    assert limit_failures(SPEC, replace(t, limits={k: v for k, v in t.limits.items() if k != scene})) == [
        f"{scene}: no limits read"]
    partial = replace(t.limits[scene], worst={k: v for k, v in t.limits[scene].worst.items() if k != "max capacitance"})
    assert limit_failures(SPEC, replace(t, limits={**t.limits, scene: partial})) == [f"{scene}: no max capacitance read"]


VIOLATOR = """max slew

Pin                                     Limit     Slew    Slack
---------------------------------------------------------------
_063_/B                               320.000  320.004   -0.004 (VIOLATED)

"""


@pytest.mark.parametrize("scene", SCENES)
def test_one_scene_of_several_with_a_violator_is_the_one_named(scene):
    start, end = _scene_part(LOG, "violators", scene)
    assert LOG[start:end] == ""
    t = _read(LOG[:start] + VIOLATOR + LOG[end:])
    assert limit_failures(SPEC, t) == [
        f"{scene}: _063_/B                               320.000  320.004   -0.004 (VIOLATED)"]


@pytest.mark.parametrize("part", [f"worst: {s} {d}" for s in SCENES for d in ("max", "min")] + ["annotation:"])
def test_a_part_of_the_output_removed_raises_naming_it(part):
    marker, _, args = part.partition(":")
    with pytest.raises(ToolError) as found:
        _read(LOG.replace(f"igra-{part}\n", ""))
    assert str(found.value) == f"{LOG_FILE}: 0 igra-{marker}: {args.strip()} sections, one expected"


def test_a_path_asked_again_and_not_reported_raises():
    assert _read(LOG).again == {}
    with pytest.raises(ToolError, match=re.escape(f"{LOG_FILE}: 0 igra-path: SS max sections, one expected")):
        sta.read(LOG, SCENES, [("SS", "max")], LOG_FILE, CASES / "none.tcl", None)


def test_an_unfinished_output_raises_and_a_port_line_garbled_raises():
    cut = LOG[:LOG.index("igra-limits: FF")]
    with pytest.raises(ToolError, match=re.escape(f"({LOG_FILE} has no igra-done)")):
        _read(cut)
    with pytest.raises(ToolError, match=re.escape(f"{LOG_FILE} line 1: not a port and its direction: igra-port: clk")):
        _read(LOG.replace("igra-port: clk input\n", "igra-port: clk\n"))
    with pytest.raises(ToolError, match=re.escape(f"{LOG_FILE}: OpenSTA listed no port")):
        _read(re.sub(r"(?m)^igra-port: .*\n", "", LOG))


def test_a_worst_path_garbled_raises_naming_its_section():
    start, end = _scene_part(LOG, "worst", "FF max")
    garbled = LOG[:start] + LOG[start:end].replace("data arrival time", "data arrival") + LOG[end:]
    with pytest.raises(ToolError, match=re.escape(f"{LOG_FILE}, the section from line "
                                                  f"{LOG[:start].count(chr(10)) + 1} (igra-worst: FF max): ")):
        _read(garbled)


def _script(folder: Path) -> Path:
    """The sign-off script of the counter at the spec's scenes, Igra's sample libraries (as verdict.signoff
    renders it); the run's netlist, SPEF and SDC are named, not read."""
    libraries = {s.library: (Path(__file__).parents[2] / "samples" / f"asap7_R_{s.library}" /
                             f"igra_asap7_R_{s.library}.lib",) for s in SPEC.scenes}
    scenes = [sta.SceneLibraries(s.name, s.rc_corner, libraries[s.library]) for s in SPEC.scenes]
    script = folder / "signoff.tcl"
    script.write_text(sta._ENV.get_template("signoff.tcl.j2").render(
        libraries=[p for s in scenes for p in s.libraries], netlist=ROUTED, top="counter",
        spefs={s.rc_corner: folder / "6_final.spef" for s in scenes}, scenes=scenes, sdc=folder / "constraint.sdc",
        held_sdc=folder / "held.sdc", paths=[]))
    return script


def _before_line(output: str, start: int, text: str, planted: str) -> str:
    """`output` with `planted` put before the line holding the first `text` after `start`."""
    at = output.rindex("\n", 0, output.index(text, start)) + 1
    return output[:at] + planted + output[at:]


def test_an_opensta_warning_among_the_sections_fails_its_gate(tmp_path):
    # where OpenSTA prints them: before a section, inside a path, a limits table, the annotation report
    warned = _before_line(LOG, _scene_part(LOG, "worst", "SS min")[0], "Startpoint", "Warning: planted 1.\n")
    warned = _before_line(warned, _scene_part(warned, "worst", "TT max")[0], "data arrival time", "Warning: planted 2.\n")
    warned = _before_line(warned, _scene_part(warned, "limits", "FF")[0], "_067_/Y", "Error: planted 3.\n")
    warned = _before_line(warned, 0, "Found 0 partially", "Warning: planted 4.\n")
    t = replace(_read(warned), held=read_sdc((SIGNOFF / "held_counter.sdc").read_text()), script=_script(tmp_path))
    assert t.worst == _read(LOG).worst and t.limits == _read(LOG).limits
    gates = {g.what: g.failures for g in timing_gates(SPEC, COUNTER, t, orfs.instances(ROUTED_TEXT))}
    assert gates == {"OpenSTA prints no warning": ("Warning: planted 4.", "Warning: planted 2.", "Warning: planted 1.",
                                                   "Error: planted 3."),
                     "every driver of a net annotated by the SPEF": (),
                     "OpenSTA holds the spec's constraints and scenes": (),
                     "limits met (max slew, max capacitance, min pulse width)": (),
                     "checks the spec requires are met": ()}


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


def _define(scene: str, script: str) -> str:
    return next(line for line in script.splitlines() if line.startswith(f"define_scene {scene} "))


def test_the_scenes_a_script_defines_removed_fail(tmp_path):
    script = _script(tmp_path).read_text()
    assert corner_differences(SPEC, script, "OpenSTA") == []
    without = "\n".join(line for line in script.splitlines() if not line.startswith("define_scene "))
    assert corner_differences(SPEC, without, "OpenSTA") == [f"OpenSTA: scenes [], the spec's {sorted(SCENES)}"]


@pytest.mark.parametrize("scene", SCENES)
def test_one_scene_of_several_garbled_or_on_another_corner_is_the_one_named(scene, tmp_path):
    script = _script(tmp_path).read_text()
    line = _define(scene, script)
    garbled = script.replace(line, line.replace(" -spef ", " -spf "))
    assert corner_differences(SPEC, garbled, "OpenSTA") == [
        f"OpenSTA: scenes {sorted(set(SCENES) - {scene})}, the spec's {sorted(SCENES)}"]
    rc = next(s.rc_corner for s in SPEC.scenes if s.name == scene)
    other = next(s.rc_corner for s in SPEC.scenes if s.rc_corner != rc)
    swapped = script.replace(line, line.replace(f"-spef {rc}", f"-spef {other}"))
    assert corner_differences(SPEC, swapped, "OpenSTA") == [
        f"OpenSTA: scene {scene} reads RC corner {other}, the spec says {rc}"]


HELD = (SIGNOFF / "held_counter.sdc").read_text()


def _run(tmp_path: Path, monkeypatch, held: str | None) -> sta.Timing:
    """sta.run on the counter, OpenSTA standing in: it prints the counter's output and writes `held` as the
    SDC it holds (None: writes none)."""
    def opensta_run(script: Path) -> str:
        if held is not None:
            (script.parent / "held.sdc").write_text(held)
        return LOG
    monkeypatch.setattr(sta, "run_tcl", opensta_run)
    scenes = [sta.SceneLibraries(s.name, s.rc_corner, (tmp_path / f"{s.library}.lib",)) for s in SPEC.scenes]
    return sta.run("counter", ROUTED, tmp_path / "6_final.spef", scenes, tmp_path / "constraint.sdc", tmp_path / "sta")


def test_the_sdc_opensta_holds_removed_raises_and_a_value_left_out_fails(tmp_path, monkeypatch):
    t = _run(tmp_path, monkeypatch, HELD)
    assert sdc_differences(SPEC, COUNTER, t.held, t.ports, "OpenSTA") == []
    line = "set_input_delay 68.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en}]\n"
    assert HELD.count(line) == 1
    t = _run(tmp_path, monkeypatch, HELD.replace(line, ""))
    assert sdc_differences(SPEC, COUNTER, t.held, t.ports, "OpenSTA") == [
        "OpenSTA: input delay of en is missing, the spec says 68"]
    folder = tmp_path / "none"
    with pytest.raises(ToolError, match=re.escape(f"OpenSTA wrote no {folder / 'sta' / 'held.sdc'} "
                                                  f"({folder / 'sta' / 'signoff.tcl'})")):
        _run(folder, monkeypatch, None)
