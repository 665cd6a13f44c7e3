"""The characterisation side's gates just past their limits on each side (they must fail) and just inside
(they must pass), every limit read from the specification through the module that enforces it:
- a constraint run's verdict (CheckRun.judge): push-out, final level, stray level, a pulse's swing at the
  pin and the peak of a pulse the output passes on, for a rising and a falling output and a high and low pulse;
- the levels a run must reach before it is measured: settled before a measured edge (run.settled), the
  walk followed (run.followed) in the settled start, a levels run and a constraint trial, and two settled
  starts taken as one state (run.same_state);
- the accuracy gate: every constraint timing_type Igra writes, every delay, transition and capacitance
  kind of either netlist kind, one just past among all the others just inside, and what it leaves out
  of the written results; an off-grid point beyond the offgrid bound above and below.
"""
from __future__ import annotations

from types import SimpleNamespace

import pytest

from igra import gate
from igra.arcs import Event, Role, TimingType
from igra.bounds import bound
from igra.characterize import CellResult
from igra.decks import Bench
from igra.liberty.conventions import read_conventions
from igra.measure import constraint, delay, followed, settled
from igra.measure.constraint import CheckRun, Scenario, TableTask
from igra.report import CHECK_FLOOR, table_errors
from igra.simulate import NODE
from igra.spice import SpiceError
from igra.stimulus import Pace, Step, Walk
from igra.verify.offgrid import Point
from igra.waveform import InputShape
from replay import replay

PS = 1e-12
EPS = 1e-6                        # how far past or inside a limit (of the limit, or of VDD for a level)
LIMIT = pytest.mark.parametrize("margin, passes", ((EPS, False), (-EPS, True)), ids=("past", "inside"))
SIDES = pytest.mark.parametrize("sign", (1, -1), ids=("above", "below"))
RAILS = pytest.mark.parametrize("rail", (1, 0), ids=("high", "low"))
RELAXED = 20 * PS                 # a planted delay with τ relaxed
PACE = Pace(fast_slew=5.0)
WALK = Walk((("CLK", 0), ("D", 0)), (Step("CLK", True, None, (("QN", 1),)), Step("CLK", False, None, (("QN", 1),))),
            (("QN", 1),))


def shifted(rail: int, share: float, vdd: float, sign: int = 1) -> float:
    """volts `share` of VDD off `rail`: toward the other rail (sign 1) or beyond its own (sign -1)."""
    return rail * vdd + sign * (1 - 2 * rail) * share * vdd


@pytest.fixture(scope="module")
def bench(kit) -> Bench:
    """A flip-flop's ports and the kit's conventions; no run is simulated, so the cell itself is empty."""
    conv = read_conventions(kit.shipped_liberty("SEQ"))
    return Bench("DFFx1", ("CLK", "D", "QN", "VDD", "VSS"), "VDD", "VSS", ".subckt DFFx1 CLK D QN VDD VSS\n.ends\n",
                 kit.model_card, kit.corner, conv.nom_temperature, InputShape(conv), ("QN",))


# --- a constraint run's verdict --------------------------------------------------------------------------------
def check_run(bench: Bench, kind: str = "setup", after: int = 0, switching: bool = True, high: bool = True,
              through: bool = False) -> CheckRun:
    """One grid point of a check whose output goes to `after` (stays there unless `switching`); a pulse is
    `high` or low, and `through` one the output passes on and ends where it began."""
    before = after if through or not switching else 1 - after
    edges = ((("CLK", high, "C"), ("CLK", not high, "R")) if kind == "pulse"
             else (("D", True, "C"), ("CLK", True, "R")))
    trigger = 0 if through else (1 if switching else None)
    scen = Scenario(WALK, edges, trigger, "QN", before, after, kind, through)
    return CheckRun(bench, scen, 10.0, 10.0, PACE, 1.0, "planted", ())


def passing(run: CheckRun) -> dict:
    """The values of a run that passes with room to spare: the output on its rail, no push-out."""
    s, vdd = run.scen, run.bench.vdd
    peak = (1 - s.before) * vdd if s.through else s.after * vdd
    return {"fin": s.after * vdd, "d": None if s.trigger is None else RELAXED, "peak": peak,
            "swing": s.edges[0][1] * vdd}


KINDS = pytest.mark.parametrize("kind", ("setup", "hold", "pulse"))
AFTER = pytest.mark.parametrize("after", (1, 0), ids=("rising", "falling"))


def test_the_criterion_is_the_specifications():
    assert constraint.BOUND == bound("constraint_criterion.push_out").value
    assert constraint.FINAL == bound("constraint_criterion.final").value
    assert CheckRun.bound == constraint.BOUND and TableTask.bound == constraint.BOUND


@KINDS
@AFTER
@LIMIT
def test_a_delay_pushed_out_past_the_push_out_bound_fails(bench, kind, after, margin, passes):
    run = check_run(bench, kind, after)
    d = (1 + bound("constraint_criterion.push_out").value) * RELAXED * (1 + margin)
    assert run.judge(passing(run) | {"d": d}, RELAXED) == (passes, d, None)


@KINDS
@AFTER
@pytest.mark.parametrize("switching", (True, False), ids=("switching", "holding"))
@SIDES
@LIMIT
def test_an_output_ending_past_the_final_level_fails(bench, kind, after, switching, sign, margin, passes):
    run = check_run(bench, kind, after, switching)
    fin = shifted(after, bound("constraint_criterion.final").value + margin, bench.vdd, sign)
    assert run.judge(passing(run) | {"fin": fin}, RELAXED)[0] is passes


@KINDS
@AFTER
@SIDES
@LIMIT
def test_an_output_straying_past_the_final_level_from_its_rail_fails(bench, kind, after, sign, margin, passes):
    run = check_run(bench, kind, after, switching=False)
    share = bound("constraint_criterion.final").value + margin
    passed, d, stray = run.judge(passing(run) | {"peak": shifted(after, share, bench.vdd, sign)}, None)
    assert (passed, d) == (passes, None) and stray == pytest.approx(share, rel=1e-9)


@RAILS
@AFTER
@pytest.mark.parametrize("switching", (True, False), ids=("switching", "holding"))
@LIMIT
def test_a_pulse_short_of_full_swing_at_the_pin_fails(bench, rail, after, switching, margin, passes):
    run = check_run(bench, "pulse", after, switching, high=bool(rail))
    swing = shifted(rail, bound("constraint_criterion.final").value + margin, bench.vdd)
    found = run.judge(passing(run) | {"swing": swing}, RELAXED)
    assert found[0] is passes and (passes or found == (False, None, None))


@RAILS
@AFTER
@SIDES
@LIMIT
def test_an_output_pulse_short_of_its_rail_fails(bench, rail, after, sign, margin, passes):
    """A pulse the output passes on (a clock gate's enabled clock): its peak must reach the other rail."""
    run = check_run(bench, "pulse", after, high=bool(rail), through=True)
    peak = shifted(1 - after, bound("constraint_criterion.final").value + margin, bench.vdd, sign)
    assert run.judge(passing(run) | {"peak": peak}, RELAXED) == (passes, RELAXED, None)


# --- levels a run must reach before it is measured -------------------------------------------------------------
def test_the_levels_are_the_specifications():
    assert delay.SETTLED == bound("run.settled").value
    assert followed.FOLLOWED == constraint.FOLLOWED == bound("run.followed").value
    assert constraint.SAME_STATE == bound("run.same_state").value


def _walk(level: int) -> Walk:
    return Walk(WALK.initial, tuple(Step(s.pin, s.rising, None, (("QN", level),)) for s in WALK.steps), (("QN", level),))


def _after_a_step(bench, sim, level, volts):
    """The settled start of a constraint table (measure.settled), its first step's output at `volts`."""
    sim.answers.append({"v0_qn": volts, "v1_qn": level * bench.vdd, NODE + "xdffx1.mh": 0.3})
    run, checks = settled.settling(bench, _walk(level), PACE, 1e-15, "QN", "planted")
    return settled.start(sim, bench, run, checks) == (("xdffx1.mh", 0.3),)


def _a_levels_run(bench, sim, level, volts):
    """A levels run (measure.delay.levels_task), the internal net it is asked about at `volts`."""
    sim.answers.append({"v0_qn": 1 * bench.vdd, "v1_qn": 1 * bench.vdd, "at_0": volts})
    task = delay.levels_task(bench, WALK, ("xdffx1.mh",), PACE, 1.0, "planted", expect=(("xdffx1.mh", level),))
    return task(sim)["at_0"] == volts


def _a_trial(bench, sim, level, volts):
    """A constraint trial from its settled start, the output at `volts` there."""
    run = check_run(bench, "setup", after=1 - level)
    sim.answers.append(passing(run) | {"start": volts})
    return run.trial(sim, 100 * PS, None).passed


@pytest.mark.parametrize("site", (_after_a_step, _a_levels_run, _a_trial), ids=("settled-start", "levels", "trial"))
@RAILS
@SIDES
@LIMIT
def test_a_level_past_the_followed_bound_of_the_plan_is_an_error(bench, tmp_path, site, rail, sign, margin, passes):
    sim = replay(tmp_path)
    volts = shifted(rail, bound("run.followed").value + margin, bench.vdd, sign)
    if passes:
        assert site(bench, sim, rail, volts)
    else:
        with pytest.raises(SpiceError, match="the cell did not follow the plan"):
            site(bench, sim, rail, volts)


@pytest.mark.parametrize("output_rising", (True, False), ids=("rising", "falling"))
@SIDES
@LIMIT
def test_an_output_past_the_settled_bound_before_a_measured_edge_is_an_error(bench, tmp_path, output_rising, sign,
                                                                             margin, passes):
    rail = 0 if output_rising else 1
    w = Walk(WALK.initial, (Step("CLK", True, Event("CLK", True, "QN", output_rising, ()), (("QN", 1 - rail),)),),
             (("QN", rail),))
    task = delay.delay_task(bench, w, 10.0, 1.0, PACE, "planted")
    pre = shifted(rail, bound("run.settled").value + margin, bench.vdd, sign)
    sim = replay(tmp_path, {"v0_qn": (1 - rail) * bench.vdd, "d0": RELAXED, "t0": RELAXED, "pre0": pre})
    if passes:
        assert task(sim)["pre0"] == pre
    else:
        with pytest.raises(SpiceError, match="v\\(QN\\) before the measured CLK edge"):
            task(sim)


@SIDES
@LIMIT
def test_two_settled_starts_apart_by_the_same_state_bound_are_two_states(bench, tmp_path, sign, margin, passes):
    """The table's starts (TableTask.starts): one per history that settles a state of its own."""
    other = Walk((("CLK", 0), ("D", 1)), WALK.steps, WALK.start_expect)
    scen = Scenario(WALK, (("D", True, "C"), ("CLK", True, "R")), 1, "QN", 1, 0, "setup", histories=(other,))
    task = TableTask(bench, scen, (10.0,), (10.0,), PACE, 1.0, "planted", PS)
    b = bound("run.same_state")
    apart = sign * b.value * (1 + margin)
    levels = {"v0_qn": bench.vdd, "v1_qn": bench.vdd}
    sim = replay(tmp_path, levels | {NODE + "xdffx1.mh": 0.3, NODE + "xdffx1.sh": 0.4},
                 levels | {NODE + "xdffx1.mh": 0.3 + apart, NODE + "xdffx1.sh": 0.4})
    assert len(task.starts(sim)) == (1 if passes else 2)


# --- the accuracy gate ---------------------------------------------------------------------------------------
CONSTRAINTS = [t.value for t in TimingType if t.role is Role.CHECK]
NETLISTS = ("extracted", "plain")
KIT = [[-2.0, 4.0], [12.0, 30.0]]


def _row(cell: str, netlist: str, kind: str, error: float) -> dict:
    """One table of `kind` off the kit's by `error` at every point (a constraint relative to its floor)."""
    check = kind in CONSTRAINTS
    floor = CHECK_FLOOR if check else 0.0
    ours = [[k + error * max(abs(k), floor) for k in row] for row in KIT]
    extra = {"timing_type": kind, "runs_per_point": {"mean": 3.0, "max": 5}} if check else {"timing_type": ""}
    return {"cell": cell, "netlist": netlist, "table": "rise_constraint" if check else kind, **extra,
            **table_errors(ours, KIT, floor)}


def spec_bound(kind: str, netlist: str):
    """The specification's bound of a table kind: kit_median.constraint for a constraint timing_type, else
    the netlist kind's own."""
    return bound("kit_median.constraint" if kind in CONSTRAINTS else f"kit_median.{netlist}")


def _arc(pin: str, related: str, timing_type: str):
    key = (pin, related, timing_type, "")
    return SimpleNamespace(pin=pin, related_pin=related, when="", timing_type=SimpleNamespace(value=timing_type),
                           key=lambda: key)


def _result(cell: str) -> CellResult:
    """A cell with a delay arc and an arc of every constraint timing_type."""
    arcs = [_arc("QN", "CLK", "rising_edge")] + [_arc("D", "CLK", t) for t in CONSTRAINTS]
    return CellResult(cell, SimpleNamespace(arcs=arcs), tables={a.key(): [cell] for a in arcs})


def test_every_constraint_timing_type_igra_writes_is_judged_by_the_constraint_bound():
    assert "min_pulse_width" in CONSTRAINTS and "non_seq_hold_falling" in CONSTRAINTS
    for netlist in NETLISTS:
        for kind in gate.CELL_KINDS + tuple(CONSTRAINTS):
            assert gate.median_bound(kind, netlist) == spec_bound(kind, netlist)


@pytest.mark.parametrize("kind, netlist", [(k, n) for n in NETLISTS for k in gate.CELL_KINDS + tuple(CONSTRAINTS)])
@SIDES
@LIMIT
def test_one_kind_just_past_its_bound_among_every_kind_just_inside_leaves_out_only_its_models(kind, netlist, sign,
                                                                                              margin, passes):
    """Cells A and B of `netlist` carry every kind, each just inside its bound but `kind`; C, of the other
    netlist kind, carries every kind just inside. A delay, transition or capacitance kind past leaves out
    A and B whole; a constraint timing_type past leaves out their arcs of that timing_type alone."""
    other = next(n for n in NETLISTS if n != netlist)
    rows = [_row(c, n, k, sign * (spec_bound(k, n).value + (margin if c != "C" and k == kind else -EPS)))
            for c, n in (("A", netlist), ("B", netlist), ("C", other)) for k in gate.CELL_KINDS + tuple(CONSTRAINTS)]
    misses = gate.kit_misses(rows)
    b = spec_bound(kind, netlist)
    written = gate.leave_out([_result(c) for c in "ABC"], misses)
    if passes:
        assert misses == [] and [len(r.tables) for r in written] == [1 + len(CONSTRAINTS)] * 3
    elif kind in gate.CELL_KINDS:
        assert [(m.model, m.cells, m.timing_type, m.bound.key) for m in misses] == [
            ("cell A", ("A",), None, b.key), ("cell B", ("B",), None, b.key)]
        assert [r.name for r in written] == ["C"]
    else:
        assert [(m.model, m.cells, m.timing_type, m.bound.key) for m in misses] == [
            (kind, ("A", "B"), kind, b.key)]
        assert [(r.name, sorted(k[2] for k in r.tables)) for r in written] == [
            (c, sorted(["rising_edge"] + [t for t in CONSTRAINTS if c == "C" or t != kind])) for c in "ABC"]


DIRECT = {"rise": (31.0, 17.0), "fall": (24.0, 12.5)}


@pytest.mark.parametrize("figure", [(d, k) for d in DIRECT for k in (0, 1)], ids=lambda f: f"{f[0]}-{f[1]}")
@SIDES
@LIMIT
def test_an_off_grid_point_past_the_offgrid_bound_leaves_its_timing_group_out_of_the_written_results(figure, sign,
                                                                                                   margin, passes):
    b = bound("offgrid")
    sta = {d: list(v) for d, v in DIRECT.items()}
    sta[figure[0]][figure[1]] *= 1 + sign * (b.value + margin)
    points = [Point("A", "CLK", "QN", 17.3, 2.91, DIRECT, sta, "rising_edge"),
              Point("B", "CLK", "QN", 17.3, 2.91, DIRECT, {d: [x * (1 + b.value - EPS) for x in v]
                                                          for d, v in DIRECT.items()}, "rising_edge")]
    misses = gate.offgrid_misses(points, {"A": "extracted", "B": "plain"})
    written = {r.name: {k[2] for k in r.tables} for r in gate.leave_out([_result("A"), _result("B")], misses)}
    assert [(m.cells, m.arc, m.bound.key) for m in misses] == (
        [] if passes else [(("A",), ("QN", "CLK", "rising_edge", ""), "offgrid")])
    assert ("rising_edge" in written["A"]) is passes and "rising_edge" in written["B"]
    assert written["A"] - {"rising_edge"} == written["B"] - {"rising_edge"} == set(CONSTRAINTS)
