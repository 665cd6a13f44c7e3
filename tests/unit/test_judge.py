"""The transistor-level judge's pure parts: the SPEF reader and its scaling, the path on the routed
netlist, the levels that sensitise it, SPICE node names, the bound just past and just inside on both
sides, the slack with simulated parts, and the wire experiment's direction gate."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from igra.boolean import Function
from igra.recognize.behaviour import Async, Combinational, Sequential
from igra.signoff import judge, orfs, spef, wires
from igra import signoff_spec
from igra.signoff.judge import BOUND, FLOOR, CellView, JudgeError, Launch, Pin, Row, Stage
from igra.opensta import TimedPath, parse_path

CASES = Path(__file__).parents[1] / "cases"

SPEF = r"""*SPEF "ieee 1481-1999"
*DESIGN "t"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n1
*2 u\[0\]\$x
*3 u2
*4 n2

*PORTS
y O

*D_NET *1 0.003
*CONN
*I *2:Y O *D INVx1_ASAP7_75t_R
*I *3:A I *L 0.0005 *D INVx1_ASAP7_75t_R
*P y O
*CAP
1 *2:Y 0.001
2 *1:5 0.0015
3 *1:5 *4:2 0.0005
*RES
1 *2:Y *1:5 40
2 *1:5 *3:A 60
3 *1:5 y 10
*END

*D_NET *4 0.001
*CONN
*I *3:Y O *D INVx1_ASAP7_75t_R
*CAP
1 *3:Y 0.001
*RES
*END
"""


def test_a_spef_is_read_in_ohms_and_farads_with_opensta_names():
    nets = spef.read(SPEF)
    n1 = nets["n1"]
    farads = lambda x: pytest.approx(x, rel=1e-9, abs=0)      # approx's absolute default (1e-12) passes any fF
    assert n1.total == farads(3e-15)
    assert n1.pins == (("u[0]$x/Y", "I", "O"), ("u2/A", "I", "I"), ("y", "P", "O"))
    assert n1.capacitors == (("u[0]$x/Y", None, farads(1e-15)), ("n1:5", None, farads(1.5e-15)),
                             ("n1:5", "n2:2", farads(0.5e-15)))
    assert n1.resistors == (("u[0]$x/Y", "n1:5", 40.0), ("n1:5", "u2/A", 60.0), ("n1:5", "y", 10.0))
    assert n1.nodes == ["u[0]$x/Y", "u2/A", "y", "n1:5"]
    assert nets["n2"].resistors == ()


@pytest.mark.parametrize("c, r", [(0.8, 1.0), (0.8, 0.8), (1.2, 1.2), (2.0, 1.0)])
def test_a_scaled_spef_scales_every_capacitance_and_resistance_of_the_chosen_nets(c, r):
    base = spef.read(SPEF)
    every = spef.read(spef.scaled(SPEF, c, r))
    one = spef.read(spef.scaled(SPEF, c, r, {"n2"}))
    for scaled, nets in ((every, {"n1", "n2"}), (one, {"n2"})):
        for name, net in base.items():
            k_c, k_r = (c, r) if name in nets else (1.0, 1.0)
            assert scaled[name].total == pytest.approx(k_c * net.total)
            assert [x[2] for x in scaled[name].capacitors] == pytest.approx([k_c * x[2] for x in net.capacitors])
            assert [x[2] for x in scaled[name].resistors] == pytest.approx([k_r * x[2] for x in net.resistors])


def test_spice_node_names_are_plain_unique_and_blind_to_case():
    node = judge.Nodes()
    assert node("count[0]$_SDFFE_PP0P_/CLK") == "count_0___SDFFE_PP0P__CLK"
    assert node("a/b") == "a_b" and node("a_b") == "a_b_1" and node("A_B") == "A_B_2"
    assert node("a/b") == "a_b"


# --- the bound: just inside passes, just past fails, on both sides and at the floor -----------------------
@pytest.mark.parametrize("sta, ngspice, within", [
    (100.0, 100.0 * (1 + BOUND) - 0.01, True), (100.0, 100.0 * (1 + BOUND) + 0.01, False),
    (100.0, 100.0 * (1 - BOUND) + 0.01, True), (100.0, 100.0 * (1 - BOUND) - 0.01, False),
    (0.5, 0.5 + BOUND * FLOOR - 0.001, True), (0.5, 0.5 + BOUND * FLOOR + 0.001, False),
    (0.5, 0.5 - BOUND * FLOOR + 0.001, True), (0.5, 0.5 - BOUND * FLOOR - 0.001, False)])
def test_a_pin_just_past_the_bound_fails_and_just_inside_passes(sta, ngspice, within):
    row = Row("arrival", "u/Y", True, "INVx1", sta, None, ngspice)
    assert row.within is within
    assert Row("arrival", "u/Y", True, "INVx1", sta, None, None).within is False    # no arrival fails


# --- the path on the routed netlist --------------------------------------------------------------------------
COUNTER = parse_path((CASES / "report_checks_counter_SS_setup.txt").read_text(), "SS", "max")
PIPELINE = parse_path((CASES / "report_checks_pipeline_FF_hold.txt").read_text(), "FF", "min")
ROUTED = orfs.instances((CASES / "counter_routed.v").read_text())


def _view(inputs, outputs, behaviour=None) -> CellView:
    return CellView("X", "", tuple(inputs) + tuple(outputs), "VDD", "VSS", tuple(inputs), tuple(outputs), behaviour)


VIEWS = {"BUFx2_ASAP7_75t_R": _view("A", "Y"), "DFFHQNx1_ASAP7_75t_R": _view(("CLK", "D"), ("QN",)),
         "NOR2xp33_ASAP7_75t_R": _view("AB", "Y"), "NAND2xp5_ASAP7_75t_R": _view("AB", "Y"),
         "OR2x2_ASAP7_75t_R": _view("AB", "Y"), "OAI21xp5_ASAP7_75t_R": _view(("A1", "A2", "B"), ("Y",))}


def test_the_path_is_read_pin_by_pin_with_its_nets_and_stages():
    pins = judge.path_pins(COUNTER, ROUTED)
    assert [p.name for p in pins if p.section == "required"] == [
        "clk", "clkbuf_0_clk/Y", "clkbuf_1_1__f_clk/Y", "count[7]$_SDFFE_PP0P_/CLK"]
    assert pins[4] == Pin("arrival", "count[0]$_SDFFE_PP0P_/QN", False, 158.327, "_000_")
    found = judge.stages(pins, ROUTED, VIEWS)
    assert [s.instance for s in found] == ["clkbuf_0_clk", "clkbuf_1_0__f_clk", "count[0]$_SDFFE_PP0P_", "_061_",
                                           "_067_", "_097_", "_101_", "clkbuf_1_1__f_clk"]
    assert found[2] == Stage("count[0]$_SDFFE_PP0P_", ("CLK",), "QN", True, False)
    assert found[3] == Stage("_061_", ("B",), "Y", False, True)


def test_a_path_that_hops_between_nets_is_refused():
    routed = {**ROUTED, "count[7]$_SDFFE_PP0P_": ("DFFHQNx1_ASAP7_75t_R", {**ROUTED["count[7]$_SDFFE_PP0P_"][1],
                                                                           "D": "elsewhere"})}
    with pytest.raises(JudgeError, match="on different nets"):
        judge.stages(judge.path_pins(COUNTER, routed), routed, VIEWS)


# --- what sensitises it -----------------------------------------------------------------------------------
def _gate(inputs, f) -> CellView:
    return _view(inputs, ("Y",), Combinational({"Y": Function.from_callable(inputs, f)}))


NAND2 = _gate(("A", "B"), lambda a: 1 - (a["A"] & a["B"]))
OAI21 = _gate(("A1", "A2", "B"), lambda a: 1 - ((a["A1"] | a["A2"]) & a["B"]))
XOR2 = _gate(("A", "B"), lambda a: a["A"] ^ a["B"])
DFFASRHQN = _view(("CLK", "D", "RESETN", "SETN"), ("QN",),
                  Sequential("ff", "QN", "CLK", 1, Function.from_callable(("D",), lambda a: 1 - a["D"]),
                             (Async("RESETN", 0, 1), Async("SETN", 0, 0))))
ICG = _view(("CLK", "ENA", "SE"), ("GCLK",),
            Sequential("clock_gate", "GCLK", "CLK", 1, Function.from_callable(("ENA", "SE"), lambda a: a["ENA"] | a["SE"])))


@pytest.mark.parametrize("view, stage, options", [
    (NAND2, Stage("g", ("A",), "Y", True, False), [{"B": 1}]),
    (NAND2, Stage("g", ("A", "B"), "Y", True, False), [{}]),                      # both inputs on the net
    (OAI21, Stage("g", ("B",), "Y", True, False), [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}]),
    (OAI21, Stage("g", ("A2",), "Y", False, True), [{"A1": 0, "B": 1}]),
    (XOR2, Stage("g", ("A",), "Y", True, True), [{"B": 0}]),
    (XOR2, Stage("g", ("A",), "Y", True, False), [{"B": 1}]),
    (NAND2, Stage("g", ("A",), "Y", True, True), []),                            # a NAND never passes A's rise as a rise
    (ICG, Stage("cg", ("CLK",), "GCLK", True, True), [{"ENA": 0, "SE": 1}, {"ENA": 1, "SE": 0}, {"ENA": 1, "SE": 1}]),
    (DFFASRHQN, Stage("r", ("CLK",), "QN", True, False),
     [Launch("r", (("D", 0), ("RESETN", 1), ("SETN", 1)), (("D", 1), ("RESETN", 1), ("SETN", 1)))]),
    (DFFASRHQN, Stage("r", ("CLK",), "QN", True, True),
     [Launch("r", (("D", 1), ("RESETN", 1), ("SETN", 1)), (("D", 0), ("RESETN", 1), ("SETN", 1)))]),
])
def test_side_inputs_are_held_at_every_level_that_passes_the_edge_that_way(view, stage, options):
    assert judge.side_options(stage, view, {"path"}, {p: "side" for p in view.inputs}) == options


def test_a_side_input_on_the_path_and_a_register_passed_from_its_data_are_refused():
    with pytest.raises(JudgeError, match="reconvergent"):
        judge.side_options(Stage("g", ("A",), "Y", True, False), NAND2, {"path"}, {"A": "path", "B": "path"})
    with pytest.raises(JudgeError, match="not from its clock"):
        judge.side_options(Stage("r", ("D",), "QN", True, False), DFFASRHQN, {"path"}, {})


def test_a_load_cell_switches_with_the_path_for_setup_and_holds_for_hold():
    assert judge.load_levels(NAND2, {"A"}, switching=True) == {"B": 1}
    assert judge.load_levels(NAND2, {"A"}, switching=False) == {"B": 0}
    assert judge.load_levels(OAI21, {"B"}, switching=True) == {"A1": 0, "A2": 1}
    assert judge.load_levels(DFFASRHQN, {"CLK"}, switching=True) == {"D": 0, "RESETN": 1, "SETN": 1}


# --- a run's arrivals, the slack with simulated parts --------------------------------------------------------
def _plan(pins) -> judge.Plan:
    return judge.Plan(COUNTER, tuple(pins), frozenset(), (), (), (), False)


def test_a_run_counts_only_if_every_pin_starts_at_its_old_level_and_switches():
    pins = [Pin("arrival", "clk", True, 0.0, "clk"), Pin("arrival", "u/Y", False, 30.0, "n")]
    good = {"da0": 0.0, "va0": 0.01, "da1": 28e-12, "va1": 0.69}
    assert judge.arrivals(_plan(pins), good, 1e-12, 0.7) == {("arrival", "clk", True): 0.0,
                                                            ("arrival", "u/Y", False): pytest.approx(28.0)}
    assert judge.arrivals(_plan(pins), {**good, "va1": 0.7 * (1 - judge.FINAL) - 0.001}, 1e-12, 0.7) is None
    assert judge.arrivals(_plan(pins), {**good, "va1": 0.7 * (1 - judge.FINAL) + 0.001}, 1e-12, 0.7) is not None
    assert judge.arrivals(_plan(pins), {**good, "da1": None}, 1e-12, 0.7) is None


def _ends(p: TimedPath) -> tuple[float, float]:
    return p.arrival[-1].time, [s for s in p.required if s.is_pin][-1].time


def test_the_slack_with_each_part_replaced_moves_as_setup_and_hold_do():
    for p, sign in ((COUNTER, -1), (PIPELINE, +1)):     # setup: later data less slack; hold (removal): more
        arrival, clock = _ends(p)
        value = judge.check_value(p)
        assert judge.slack(p, arrival, clock, value) == pytest.approx(p.slack, abs=1e-6)
        assert judge.slack(p, arrival + 5, clock, value) == pytest.approx(p.slack + sign * 5, abs=1e-6)
        assert judge.slack(p, arrival, clock + 3, value) == pytest.approx(p.slack - sign * 3, abs=1e-6)
        assert judge.slack(p, arrival, clock, value + 2) == pytest.approx(p.slack - 2, abs=1e-6)
    assert judge.check_value(COUNTER) == pytest.approx(17.32) and judge.check_value(PIPELINE) == pytest.approx(17.905)
    assert PIPELINE.check == "removal" and PIPELINE.slack == pytest.approx(22.315)


def test_compare_sets_each_pin_beside_the_kits_and_ngspice_since_the_section_origin():
    sim = {}
    for section, steps in (("arrival", COUNTER.arrival), ("required", COUNTER.required)):
        pins = [s for s in steps if s.is_pin]
        sim.update({(section, s.what, s.edge == "^"): pins[0].time + 0.9 * (s.time - pins[0].time) for s in pins})
    rows = judge.compare(COUNTER, COUNTER, sim, ())
    assert len(rows) == 14 and rows[0].igra == rows[0].ngspice == 0.0
    qn = next(r for r in rows if r.pin.endswith("/QN"))
    assert (qn.igra, qn.kit, qn.ngspice) == (pytest.approx(158.327), pytest.approx(158.327), pytest.approx(0.9 * 158.327))
    assert qn.error == pytest.approx(0.1) and rows[-1].igra == pytest.approx(65.732)    # capture: since 340 ps
    assert judge.stage_delays(rows)[("arrival", "_061_/Y", True)] == pytest.approx(0.9 * 59.454)


def test_a_source_rises_from_zero_over_the_power_up_ramp_and_may_not_switch_within_it():
    points = [(0.0, 0.7), (1e-10, 0.7), (1.1e-10, 0.0)]
    assert judge._powered(points) == [(0.0, 0.0), (judge.RAMP, 0.7), (1e-10, 0.7), (1.1e-10, 0.0)]
    with pytest.raises(JudgeError, match="power-up"):
        judge._powered([(0.0, 0.7), (judge.RAMP / 2, 0.0)])


# --- the wire experiment's gate ---------------------------------------------------------------------------
CASES_OF_SPEC = signoff_spec.load().wire_cases


def _rows(setup: list[float], hold: list[float]) -> list[wires.WireRow]:
    path = lambda slack: TimedPath("", "", "a", "b", slack, (), ())
    return [wires.WireRow(c, "data", path(s), path(h), s, h) for c, s, h in zip(CASES_OF_SPEC, setup, hold)]


def test_the_slowest_and_fastest_wires_are_c_and_r_high_and_low():
    assert wires.slowest(CASES_OF_SPEC).name == "C and R high" and wires.fastest(CASES_OF_SPEC).name == "C and R low"


# the cases in the spec's order: C low, C and R low, typical, C high, C and R high (the table of RC corners, "Effect on One Path")
AS_STATED = ([1.3938, 1.3969, 1.3822, 1.3705, 1.3660], [0.4976, 0.4955, 0.5129, 0.5283, 0.5310])


@pytest.mark.parametrize("check, index, value, complaint", [
    ("setup", 4, 1.3705 - 1e-4, None), ("setup", 4, 1.3705 + 1e-4, "setup slack is smallest with C high"),
    ("setup", 1, 1.3938 + 1e-4, None), ("setup", 1, 1.3938 - 1e-4, "setup slack is largest with C low"),
    ("hold", 1, 0.4976 - 1e-4, None), ("hold", 1, 0.4976 + 1e-4, "hold slack is smallest with C low"),
    ("hold", 4, 0.5283 + 1e-4, None), ("hold", 4, 0.5283 - 1e-4, "hold slack is largest with C high")])
def test_the_direction_gate_fails_just_past_rc_corners_order_and_passes_just_inside(check, index, value, complaint):
    setup, hold = (list(x) for x in AS_STATED)
    assert wires.direction(_rows(setup, hold)) == []
    (setup if check == "setup" else hold)[index] = value
    found = wires.direction(_rows(setup, hold))
    assert (found == []) if complaint is None else (len(found) == 1 and found[0].startswith(complaint)), found


def test_the_data_part_of_a_path_begins_at_the_launching_output_or_the_input_port():
    # count[0]/QN, _061_/Y, _067_/Y, _097_/Y, _101_/Y (= count[7]/D); not the clock's nets
    assert wires.data_nets(COUNTER, ROUTED) == {"_000_", "_018_", "_024_", "_047_", "_015_"}


@pytest.mark.parametrize("slow, fast, complaint", [
    (30.001, 30.0, None), (30.0, 30.0, "ngspice: the hold path's data arrives"),
    (29.999, 30.0, "ngspice: the hold path's data arrives"), (None, 30.0, "ngspice did not switch the hold path")])
def test_the_judges_wire_cases_must_bring_the_data_later_with_the_slower_wires(slow, fast, complaint):
    high, low = wires.slowest(CASES_OF_SPEC), wires.fastest(CASES_OF_SPEC)
    found = [wires.Confirmed("setup", high, 201.3, 211.5), wires.Confirmed("setup", low, 198.9, 209.4),
             wires.Confirmed("hold", high, slow, 30.9), wires.Confirmed("hold", low, fast, 30.6)]
    out = wires.confirmed_direction(found)
    assert (out == []) if complaint is None else (len(out) == 1 and out[0].startswith(complaint)), out
