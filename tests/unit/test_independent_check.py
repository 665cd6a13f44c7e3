"""The independent check's own parts without a simulator: the cell as its Liberty describes it, the
plans and conditions it derives, the pin waveforms, and every gate it enforces, each just past its
bound (must fail) and just inside (must pass), on both sides."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from igra.verify import independent as iv

from igra.verify.independent import criterion as iv_criterion, plan as iv_plan, run as iv_run
from igra.verify.independent.cell import expression, read_cell
from igra.verify.independent.experiment import Header, Waveform, _envelope

CELLS = """library (t) {
  cell (FLOP) {
    ff (IQN, IQNN) { clocked_on : "CLK"; next_state : "!D"; clear : "!SETN"; preset : "!RESETN";
                     clear_preset_var1 : L; clear_preset_var2 : L; }
    pin (QN) { direction : output; function : "IQN"; }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (RESETN) { direction : input; }
    pin (SETN) { direction : input; }
  }
  cell (LATCH) {
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
  }
  cell (GATE) {
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N";
    }
    pin (GCLK) { direction : output; state_function : "CLK & IQ"; }
    pin (ENA) { direction : input; }
    pin (SE) { direction : input; }
    pin (CLK) { direction : input; }
  }
  cell (XOR) {
    pin (Y) { direction : output; function : "(A * !B) + (!A * B)"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
}
"""
VDD = 0.7


@pytest.fixture(scope="module")
def cells():
    return {c.name: c for c in map(read_cell, parse_liberty(CELLS).get_groups("cell"))}


@pytest.mark.parametrize("text, env, value", (
    ("(SE * !SI) + (!SE * !D)", {"SE": 0, "SI": 1, "D": 0}, 1),
    ("A B' + C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("!(A | B) & C", {"A": 0, "B": 0, "C": 1}, 1),
    ("A * B", {"A": 0, "B": None}, 0),
    ("A + B", {"A": 0, "B": None}, None)))
def test_liberty_expressions_three_valued(text, env, value):
    assert expression(text)(env) == value


def test_a_flop_captures_on_its_clock_and_obeys_its_asynchronous_pins(cells):
    f = cells["FLOP"]
    assert f.asynchronous_pins() == {"SETN": 0, "RESETN": 0}
    levels = {"CLK": 0, "D": 1, "RESETN": 1, "SETN": 1}
    assert f.settle(levels) == (None, None)                 # power-up: nothing stored yet
    levels, state = f.step(levels, f.settle(levels), "CLK")
    assert f.output(levels, state, "QN") == 0               # captured !D
    levels, state = f.step(levels, state, "RESETN")         # preset of IQN
    assert state == (1, 0)
    levels, state = f.step(levels, state, "SETN")           # both asserted: clear_preset_var1 L
    assert state == (0, 0)


def test_a_latch_follows_while_open_and_a_statetable_holds_while_clock_high(cells):
    latch, gate = cells["LATCH"], cells["GATE"]
    assert latch.settle({"CLK": 1, "D": 1}) == (1, 0)
    assert latch.settle({"CLK": 0, "D": 1}) == (None, None)
    state = gate.settle({"CLK": 0, "ENA": 1, "SE": 0})
    assert state == (1,)
    levels, state = gate.step({"CLK": 0, "ENA": 1, "SE": 0}, state, "CLK")
    levels, state = gate.step(levels, state, "ENA")         # closed: ENA falls, IQ holds
    assert gate.output(levels, state, "GCLK") == 1


def test_the_shortest_plan_from_power_up(cells):
    f = cells["FLOP"]
    goal = lambda lv, st: st == (0, 1) and lv["CLK"] == 0 and lv["SETN"] == lv["RESETN"] == 1
    initial, toggles = f.plan(goal)
    assert goal(*f.follow(initial, toggles)) and len(toggles) == 1      # power up cleared, release SETN
    assert f.plan(goal, held={"SETN": 1, "RESETN": 1})[1] == ("CLK", "CLK")   # else capture D=1


def _group(cell, pin, related, tt, when="", tables=None):
    return iv.Group(cell, pin, related, tt, "", when, tables or {})


def test_a_setup_check_starts_where_the_output_switches(cells):
    g = _group("FLOP", "D", "CLK", "setup_rising", "RESETN * SETN")
    (probe,) = iv_plan.check_probes(cells["FLOP"], g, "rise_constraint")
    assert probe.edges == (("D", True), ("CLK", True)) and probe.constrained == (True, False)
    assert (probe.expect.before, probe.expect.after, probe.expect.trigger) == (1, 0, 1)


def test_a_hold_check_starts_with_the_related_edge(cells):
    (probe,) = iv_plan.check_probes(cells["FLOP"], _group("FLOP", "D", "CLK", "hold_rising", "RESETN * SETN"),
                               "fall_constraint")
    assert probe.edges == (("CLK", True), ("D", False)) and probe.expect.trigger == 0


def test_a_check_on_the_wrong_clock_edge_has_no_observable_condition(cells):
    assert iv_plan.check_probes(cells["FLOP"], _group("FLOP", "D", "CLK", "setup_falling"), "rise_constraint") == []


def test_every_history_before_a_release(cells):
    probes = iv_plan.check_probes(cells["FLOP"], _group("FLOP", "RESETN", "CLK", "recovery_rising", "D * SETN"),
                             "rise_constraint")
    names = [p.condition.split("[")[1] for p in probes]
    assert len(probes) == 10 and sum("clock pulse" in n for n in names) == 5
    assert any(n.startswith("asserted from power-up") for n in names)
    assert {"asserted after holding QN=0", "asserted after holding QN=1"} <= {n.split(",")[0].rstrip("]") for n in names}


def test_a_pulse_width_of_a_clock_gate_passes_the_pulse_through(cells):
    probes = iv_plan.check_probes(cells["GATE"], _group("GATE", "CLK", "CLK", "min_pulse_width", "ENA + SE"),
                             "rise_constraint")
    assert len(probes) == 3 and all(p.expect.through and p.expect.pulse_high for p in probes)


def test_a_delay_group_covers_every_assignment_of_its_when(cells):
    events = iv_plan.delay_events(cells["XOR"], iv.Group("XOR", "Y", "A", "combinational", "negative_unate", "B", {}),
                             output_rising=True)
    assert [(e.related_rising, e.condition) for e in events] == [(False, "B=1")]
    preset = iv.Group("FLOP", "QN", "RESETN", "preset", "negative_unate", "", {})
    assert len(iv_plan.delay_events(cells["FLOP"], preset, True)) == 4     # CLK, D free; SETN=1


def test_a_pin_is_the_envelope_of_its_edges():
    assert _envelope(0, ["a", "b", "c"]) == "max(min(a, b), c)"
    assert _envelope(1, ["a", "b"]) == "max(a, b)"


def test_an_edge_crosses_the_input_threshold_when_asked():
    w = Waveform((10.0, 20.0), (0.0, 0.5, 1.0), ((0.0, 5.0, 10.0), (0.0, 10.0, 20.0)))
    h = Header(VDD, 25.0, 1e-12, 1e-15, {"rise": 0.5, "fall": 0.5}, {}, {}, {}, 1.0, {"rise": w, "fall": w})
    points = h.edge(True, 15.0, 100e-12)
    ps = [(t * 1e12, v) for t, v in points]     # in ps: approx's absolute default would pass any 1 ps
    assert np.interp(0.5 * VDD, [v for _, v in ps], [t for t, _ in ps]) == pytest.approx(100.0)
    assert ps[-1][0] - ps[0][0] == pytest.approx(15.0)


# --- gates -----------------------------------------------------------------------------------------
EPS = 1e-6
SWITCH = iv_criterion.Expect("QN", 0, 1, 1)


def _values(**kw):
    return {"fin": VDD, "d": 50e-12, "hi": VDD, "lo": 0.0, "swing": VDD} | kw


@pytest.mark.parametrize("side", (-1, 1), ids=("low", "high"))
@pytest.mark.parametrize("margin, ok", ((-EPS, True), (EPS, False)), ids=("inside", "past"))
def test_the_end_level_gate(side, margin, ok):
    end = (VDD if side < 0 else VDD + 0.0) + side * (iv_criterion.FINAL + margin) * VDD
    assert iv_criterion.judge(SWITCH, _values(fin=end), None, VDD)[0] is ok


@pytest.mark.parametrize("margin, ok", ((-EPS, True), (EPS, False)), ids=("inside", "past"))
def test_the_push_out_gate(margin, ok):
    assert iv_criterion.judge(SWITCH, _values(d=50e-12 * (1 + iv_criterion.BOUND + margin)), 50e-12, VDD)[0] is ok


@pytest.mark.parametrize("high", (True, False), ids=("high-pulse", "low-pulse"))
@pytest.mark.parametrize("margin, ok", ((-EPS, True), (EPS, False)), ids=("inside", "past"))
def test_the_full_swing_gate(high, margin, ok):
    swing = VDD - (iv_criterion.FINAL + margin) * VDD if high else (iv_criterion.FINAL + margin) * VDD
    expect = iv_criterion.Expect("QN", 0, 1, 1, pulse_high=high)
    assert iv_criterion.judge(expect, _values(swing=swing), None, VDD)[0] is ok


@pytest.mark.parametrize("where", ("hi", "lo"))
@pytest.mark.parametrize("margin, ok", ((-EPS, True), (EPS, False)), ids=("inside", "past"))
def test_the_stray_gate_where_the_output_must_not_switch(where, margin, ok):
    hold = iv_criterion.Expect("QN", 1, 1, None)
    stray = (iv_criterion.FINAL + margin) * VDD
    values = _values(fin=VDD, hi=VDD + (stray if where == "hi" else 0), lo=VDD - (stray if where == "lo" else 0))
    assert iv_criterion.judge(hold, values, None, VDD)[0] is ok


@pytest.mark.parametrize("plus, minus, ok", (
    ([True, True], [False, True], True),       # just inside: one condition fails at −δ
    ([True, False], [False, False], False),    # past, optimistic: one fails at +δ
    ([True, True], [True, True], False)),      # past, pessimistic: every condition passes at −δ
    ids=("consistent", "optimistic", "pessimistic"))
def test_the_plus_minus_delta_verdict(plus, minus, ok):
    assert iv_criterion.constraint_verdict(plus, minus)[0] is ok


@pytest.mark.parametrize("value, d", ((10.0, iv_criterion.DELTA_FLOOR), (-10.0, iv_criterion.DELTA_FLOOR), (200.0, 10.0), (-200.0, 10.0)))
def test_delta_is_the_larger_of_its_floor_and_share(value, d):
    assert iv_criterion.delta(value) == pytest.approx(d)


@pytest.mark.parametrize("gate, bound", ((iv_criterion.delay_consistent, iv_criterion.DELAY_TOLERANCE), (iv_criterion.cap_consistent, iv_criterion.CAP_TOLERANCE)),
                         ids=("delay", "capacitance"))
@pytest.mark.parametrize("side", (-1, 1), ids=("below", "above"))
@pytest.mark.parametrize("margin, ok", ((-EPS, True), (EPS, False)), ids=("inside", "past"))
def test_the_relative_gates(gate, bound, side, margin, ok):
    assert gate(100.0 * (1 + side * (bound + margin)), 100.0) is ok


def _table(values):
    return iv.Table("rise_constraint", "t", ((1.0, 2.0),), np.array(values, dtype=float))


@pytest.mark.parametrize("side", (-1, 1), ids=("below", "above"))
@pytest.mark.parametrize("margin, ok", ((-1e-7, True), (1e-7, False)), ids=("inside", "past"))
def test_a_group_without_when_holds_the_worst_of_its_conditional_tables(side, margin, ok):
    worst = 50.0 * (1 + side * (iv_run.WORST_TOLERANCE + margin))
    groups = (_group("C", "D", "CLK", "setup_rising", "SE", {"rise_constraint": _table([10.0, 50.0])}),
              _group("C", "D", "CLK", "setup_rising", "!SE", {"rise_constraint": _table([20.0, 5.0])}),
              _group("C", "D", "CLK", "setup_rising", "", {"rise_constraint": _table([20.0, worst])}))
    (finding,) = iv_run.worst_of_conditionals(iv.Library(None, None, {}, groups))
    assert finding.consistent is ok and finding.point == (2.0,)


SAMPLE_R_TT = Path(__file__).resolve().parents[2] / "samples" / "asap7_R_TT"


@pytest.mark.parametrize("timing_type, table, point", [("setup_rising", "rise_constraint", (2, 5)),
                                                        ("hold_rising", "fall_constraint", (6, 0))])
def test_one_check_off_its_grid_is_the_grid_experiment_where_it_meets_the_grid(timing_type, table, point):
    """`check_at` at a grid point's transitions and value writes the decks the grid point's own task does,
    the constrained transition from index_1 and the related one from index_2 (a swap is caught: the two
    transitions differ)."""
    from igra.kit import Kit
    from igra.verify.independent import library as iv_library, tasks as iv_tasks

    path = SAMPLE_R_TT / "DFFHQNx1.lib"
    lib, kit = iv.Library.read(path), Kit.from_env("R", "TT")
    g = iv_library.entry(lib, "DFFHQNx1", "D", "CLK", timing_type)
    t = g.tables[table]
    slews = (t.index[0][point[0]], t.index[1][point[1]])
    assert slews[0] != slews[1]
    one = iv.check_at(path, kit, "DFFHQNx1", "D", "CLK", timing_type, table, slews, float(t.values[point]))
    grid = iv_tasks.CheckTask(iv_tasks.bench(lib, kit, g.cell), g, table, point,
                              tuple(iv_plan.check_probes(lib.cells[g.cell], g, table)))
    assert one.value == grid.value and one.slews() == grid.slews() == slews
    assert len(one.probes) == len(grid.probes) > 0
    for a, b in zip(one.probes, grid.probes):
        assert one.bench.deck(one.run(a, one.value)).split("\n", 1)[1] == grid.bench.deck(grid.run(b, grid.value)).split("\n", 1)[1]


@pytest.mark.parametrize("pin", ["D", "CLK"])
def test_opensta_reads_a_pins_capacitance_as_the_top_of_its_rise_range(pin):
    """OpenSTA's `capacitance` of an input pin, read from the library by templates/capacitance.tcl.j2: the
    top of rise_capacitance_range (D and CLK differ, so a pin mixed up is caught)."""
    from igra.verify.independent import interpolation as iv_interpolation, library as iv_library

    lib = iv.Library.read(SAMPLE_R_TT / "DFFHQNx1.lib")
    caps = {p: iv_library.entry(lib, "DFFHQNx1", p, p, "capacitance").tables for p in ("D", "CLK")}
    assert caps["D"]["rise_capacitance_range"][1] != caps["CLK"]["rise_capacitance_range"][1]
    found = iv_interpolation.sta_capacitance(lib, "DFFHQNx1_ASAP7_75t_R", pin)
    assert found == pytest.approx(caps[pin]["rise_capacitance_range"][1], rel=1e-6)


@pytest.mark.parametrize("value", [-30.0, 10.0, 80.0])
def test_the_resolution_of_a_threshold_is_its_bracket_halved_halvings_times(value):
    """2δ (the ±δ bracket) halved HALVINGS times: the floor's below the switch-over, the share's above."""
    d = max(iv_criterion.DELTA_FLOOR, iv_criterion.DELTA_SHARE * abs(value))
    assert iv.resolution(value) == pytest.approx(2 * d / 2 ** iv_criterion.HALVINGS, rel=1e-12)
    assert iv.resolution(value) == pytest.approx(2 * iv_criterion.delta(value) / 32)


# --- nothing passes unmeasured -------------------------------------------------------------------------------
def test_a_library_without_entries_is_refused_before_any_run():
    """TIEHIx1 has no input pin and no timing group: nothing to measure is an error, not 0 of 0 consistent."""
    path = SAMPLE_R_TT / "TIEHIx1.lib"
    with pytest.raises(iv.NothingChecked, match=f"^{path} holds no entry the independent experiment checks "
                                                r"\(no timing group, no input pin\): nothing measured$"):
        iv_run.sample(iv.Library.read(path), 2)


@pytest.mark.parametrize("only, points, error", [
    ("NAND2xp5", 2, "--only 'NAND2xp5' names no entry of {path}: no kind of entry (e.g. 'capacitance') and no group "
                    "(e.g. 'INVx1_ASAP7_75t_R A->Y combinational') holds it"),
    ("setup_rising", 2, "--only 'setup_rising' names no entry of {path}"),
    (None, 0, "{path}: 0 entries per kind of entry leave nothing to measure"),
    (None, -1, "{path}: -1 entries per kind of entry leave nothing to measure"),
], ids=["only-another-cell", "only-another-kind", "no-points", "negative-points"])
def test_a_choice_that_leaves_no_entry_is_refused(only, points, error):
    path = SAMPLE_R_TT / "INVx1.lib"
    with pytest.raises(iv.NothingChecked) as caught:
        iv_run.sample(iv.Library.read(path), points, only=only)
    assert str(caught.value).startswith(error.format(path=path))


def test_only_keeps_the_entries_it_names_and_every_kind_is_sampled_without_it():
    lib = iv.Library.read(SAMPLE_R_TT / "INVx1.lib")
    assert sorted(iv_run.sample(lib, 1)) == ["capacitance", "combinational fall", "combinational rise"]
    assert sorted(iv_run.sample(lib, 1, only="combinational fall")) == ["combinational fall"]
    assert {k: len(v) for k, v in iv_run.sample(lib, 1, only="A->Y").items()} == {"combinational fall": 1,
                                                                                  "combinational rise": 1}


def test_no_entry_picked_is_refused(tmp_path):
    from igra.kit import Kit
    path = SAMPLE_R_TT / "INVx1.lib"
    for picks in ({}, {"capacitance": []}):
        with pytest.raises(iv.NothingChecked, match="no entry picked: nothing measured"):
            iv.verify(path, Kit.from_env("R", "TT"), 1, 1, tmp_path, picks=picks)


def test_a_pin_of_a_cell_without_delay_tables_is_inconsistent_not_skipped(tmp_path):
    """INVx1 with its timing group removed: its pin's capacitance has no transition to be measured at,
    and says so (no run, no pass)."""
    import re
    from igra.kit import Kit
    text = (SAMPLE_R_TT / "INVx1.lib").read_text()
    untimed = tmp_path / "INVx1_untimed.lib"
    untimed.write_text(re.sub(r"\n      timing \(\) \{.*?\n      \}\n", "\n", text, flags=re.S))
    assert "timing ()" not in untimed.read_text() and "capacitance : 0.61524;" in untimed.read_text()
    findings = iv.verify(untimed, Kit.from_env("R", "TT"), 1, 1, tmp_path)
    assert [(f.group.label, f.table, f.consistent, f.reason) for f in findings] == [
        ("INVx1_ASAP7_75t_R A capacitance", "capacitance", False, "no cell_rise or cell_fall table of the cell gives a "
                                                                  "transition to drive the pin with: nothing measured")]
