"""Every worst, least or greatest value Igra judges, reports or writes to Liberty, taken over unequal
inputs in both orders: a reduction that takes the other extreme, or the first or the last item instead,
fails. Runs that would need ngspice or OpenSTA are planted through the module's own code."""
from __future__ import annotations

import math

import json
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from igra import gate, report
from igra.characterize import Characterizer, Options, worst_of
from igra.liberty.conventions import read_conventions
from igra.liberty.model import Table
from igra.measure import constraint
from igra.measure.capacitance import PinCapacitance
from igra.signoff import judge, verdict
from igra.opensta import parse_path
from igra.verify import faults, offgrid, pathcheck
from igra.verify import independent as iv
from igra.verify.independent import criterion as iv_criterion, plan as iv_plan, run as iv_run, tasks as iv_tasks
from igra.waveform import Edge, InputShape

PS = 1e-12
VDD = 0.7
CASES = Path(__file__).parents[1] / "cases"
SAMPLES = Path(__file__).parents[2] / "samples" / "asap7_R_TT"
ORDER = pytest.mark.parametrize("order", (1, -1), ids=("forward", "reversed"))
SETUP = parse_path((CASES / "report_checks_counter_SS_setup.txt").read_text(), "SS", "max")
HOLD = parse_path((CASES / "report_checks_pipeline_FF_hold.txt").read_text(), "FF", "min")


# --- characterisation: what is written to Liberty ------------------------------------------------------------
@ORDER
def test_a_table_over_several_conditions_is_the_largest_at_every_point(order):
    tables = [[[1.0, 9.0], [4.0, 2.0]], [[3.0, 5.0], [4.0, 7.0]], [[2.0, 6.0], [1.0, 8.0]]][::order]
    assert worst_of(tables).tolist() == [[3.0, 9.0], [4.0, 8.0]]


@pytest.fixture
def characterizer(kit, tmp_path) -> Characterizer:
    return Characterizer(Options(cells=[], work=tmp_path), kit)


@ORDER
def test_the_written_limits_are_the_largest_slew_and_load_characterised(characterizer, order):
    slews, loads = (5.0, 320.0, 40.0)[::order], (0.72, 46.08, 5.76)[::order]
    characterizer.template = replace(characterizer.template, indices=(slews, loads))
    tables = [Table("cell_rise", "t", (slews, load), np.zeros((3, len(load))))
              for load in ((0.72, 11.52), (1.44, 46.08)[::order], (23.04, 5.76))][::order]
    res = SimpleNamespace(recognised=SimpleNamespace(pins=SimpleNamespace(inputs=("A",), outputs=("Y",))),
                          capacitance={"A": PinCapacitance("A", (0.5,), (0.4,))},
                          tables={("Y", "A", "combinational"): tables[:2], ("Y", "B", "combinational"): tables[2:]})
    attributes = characterizer.pin_attributes(res)
    assert dict(attributes["A"])["max_transition"] == "320"
    assert attributes["Y"] == [("max_capacitance", "46.08")]
    assert dict(characterizer.written_conventions.defaults)["default_max_transition"] == "320"


@ORDER
def test_a_check_point_is_the_largest_over_the_starts_its_histories_leave(monkeypatch, order):
    starts = [(("x1.n1", float(k)),) for k in range(3)]
    boundary = dict(zip(starts, (10 * PS, 30 * PS, 20 * PS)[::order]))    # each start's smallest passing τ

    def trial(self, sim, tau, relaxed):
        t = constraint.Trial(tau, tau >= boundary[self.start], None)
        self.trials.append(t)
        return t

    monkeypatch.setattr(constraint.CheckRun, "trial", trial)
    monkeypatch.setattr(constraint.TableTask, "starts", lambda self, sim: starts)
    monkeypatch.setattr(constraint.TableTask, "_relaxed", staticmethod(lambda sim, run, start, known: None))
    task = constraint.TableTask(None, SimpleNamespace(kind="setup"), (5.0, 10.0), (5.0, 10.0), None, 0.72, "D", PS)
    answers, _ = task(None)
    assert np.array(answers) == pytest.approx(np.full((2, 2), 30.0), abs=constraint.RESOLUTION / PS)


@pytest.mark.parametrize("rise, fall, expected", (
    ((0.8, 1.3, 1.0), (0.9, 0.5, 0.7), {"capacitance": "1.3", "rise_capacitance": "1.3",
                                        "rise_capacitance_range": "(0.8, 1.3)", "fall_capacitance": "0.9",
                                        "fall_capacitance_range": "(0.5, 0.9)"}),
    ((0.9, 0.5, 0.7), (0.8, 1.3, 1.0), {"capacitance": "1.3", "rise_capacitance": "0.9",
                                        "rise_capacitance_range": "(0.5, 0.9)", "fall_capacitance": "1.3",
                                        "fall_capacitance_range": "(0.8, 1.3)"})), ids=("rise-larger", "fall-larger"))
@ORDER
def test_a_pins_capacitances_are_the_largest_and_its_ranges_the_smallest_to_the_largest(rise, fall, expected, order):
    assert dict(PinCapacitance("A", rise[::order], fall[::order]).attributes()) == expected


@pytest.mark.parametrize("initial, envelope", ((0, np.minimum), (1, np.maximum)), ids=("high-pulse", "low-pulse"))
@ORDER
def test_a_pulse_narrower_than_its_edges_is_their_lower_when_high_and_their_higher_when_low(kit, initial, envelope,
                                                                                            order):
    shape = InputShape(read_conventions(kit.shipped_liberty("SEQ")), "ramp")
    edges = [Edge("A", 100 * PS, not initial, 20.0), Edge("A", 110 * PS, bool(initial), 20.0)]
    out = shape.pwl(initial, edges[::order])
    t = np.linspace(80 * PS, 140 * PS, 601)
    expected = envelope(*(np.interp(t, *zip(*shape.edge(e))) for e in edges))
    assert np.interp(t, *zip(*out)) == pytest.approx(expected, abs=1e-9)
    assert max(abs(v - initial * shape.conventions.vdd) for _, v in out) < shape.conventions.vdd   # short of the rail


# --- the transistor-level judge ---------------------------------------------------------------------------
PINS = (judge.Pin("arrival", "clk", True, 0.0, "clk"), judge.Pin("arrival", "r/Q", True, 30.0, "q"))


def _arrived(ps: float) -> dict:
    """A run's values in which r/Q arrives `ps` after clk, both starting from their old level."""
    return {"da0": 0.0, "va0": 0.0, "da1": ps * PS, "va1": 0.0}


@pytest.mark.parametrize("path, kept", ((SETUP, 35.0), (HOLD, 20.0)), ids=("setup-latest", "hold-earliest"))
@ORDER
def test_the_judge_keeps_the_latest_sensitisation_of_a_setup_path_and_the_earliest_of_a_hold_path(path, kept, order):
    runs = [(f"u: B={k}", f"deck {k}", _arrived(ps)) for k, ps in enumerate((20.0, 35.0, 28.0))]
    runs.append(("u: B=3", "deck 3", {**_arrived(10.0), "va1": VDD}))     # r/Q not at its old level: left out
    best, valid, errors = judge.sensitised(judge.Plan(path, PINS, frozenset(), (), (), (), False), runs[::order], PS,
                                           VDD)
    arrivals, _, words, deck = best
    assert arrivals[("arrival", "r/Q", True)] == pytest.approx(kept)
    assert (words, deck, valid, errors) == (f"u: B={(20.0, 35.0, 28.0).index(kept)}",
                                            f"deck {(20.0, 35.0, 28.0).index(kept)}", 3, [])


@pytest.mark.parametrize("failed", (0, 1, 2))
def test_a_sensitisation_that_ends_in_an_error_fails_the_judge_naming_it(monkeypatch, failed):
    sides = ({"B": 0}, {"B": 1}, {"C": 1})
    p = judge.Plan(SETUP, PINS, frozenset(), (), (("u", sides),), (), False)
    values = {judge.describe({"u": s}, 0): _arrived(ps) for s, ps in zip(sides, (20.0, 35.0, 28.0))}
    broken = judge.describe({"u": sides[failed]}, 0)
    values[broken] = {"error": "timestep too small"}

    class Writer:
        def __init__(self, p, instances, wires, scene, extra):
            self.extra = extra

        def render(self, choice, wires_from):
            return judge.describe(choice, self.extra), ("da0", "va0", "da1", "va1")

    monkeypatch.setattr(judge, "plan", lambda path, instances, wires, kit: p)
    monkeypatch.setattr(judge, "DeckWriter", Writer)
    monkeypatch.setattr(judge, "run_tasks", lambda setup, tasks, jobs, label: [values[t.deck] for t in tasks])
    scene = SimpleNamespace(name="TT", kit=None, scale=PS, conventions=SimpleNamespace(vdd=VDD, slew_derate=1.0))
    sim = judge.simulate(SETUP, {}, {}, scene, None, 1, "wires.spef")
    assert (sim.arrivals, sim.runs, sim.valid) == ({}, 3, 2)
    j = judge.judge("setup", SETUP, None, sim, {}, Path("unread.lib"), scene, None)
    assert not j.passed and j.failures == [f"the run with {broken} failed: timestep too small"]


@ORDER
def test_a_judged_paths_worst_pin_is_its_largest_error(order):
    rows = [judge.Row("arrival", f"u{k}/Y", True, "INVx1", 100.0, None, ngspice)
            for k, ngspice in enumerate((101.0, 110.0, 97.0, None))][::order]
    assert judge.Judged("SS", "setup", SETUP, None, None, rows).worst == pytest.approx(0.10)


@pytest.mark.parametrize("igra, kit, words", ((21.0, 25.0, "Igra is nearer (1.0 against 5.0 ps)"),
                                              (25.0, 21.0, "the kit is nearer (5.0 against 1.0 ps)")),
                         ids=("igra-nearer", "kit-nearer"))
def test_the_verdict_sides_with_the_library_nearer_the_independent_check_time(igra, kit, words):
    j = judge.Judged("SS", "setup", SETUP, None, None, [], check_independent=20.0)
    row = verdict.StageRow("required", "library setup time", "^", "", igra, kit, 5.0)
    assert verdict.decide(SimpleNamespace(judged=[j]), "SS", "setup", row) == \
        f"the independent experiment 20.0 ps: {words}"


# --- the independent check ---------------------------------------------------------------------------------
DIRECT = [(f"A2={k}", d, t, "") for k, (d, t) in enumerate(((20.0, 9.0), (25.0, 7.0), (22.0, 11.0)))]


@ORDER
def test_a_direct_delay_run_is_the_worst_over_the_conditions(order):
    g = iv.Group("AO21x1", "Y", "A1", "combinational", "positive_unate", "", {})
    found = iv_run._delay(g, "rise", (10.0, 1.44), DIRECT[::order], {"rise": (25.0, 11.0)})
    assert [(f.table, f.independent, f.consistent) for f in found] == [("cell_rise", 25.0, True),
                                                                       ("rise_transition", 11.0, True)]


NAN_AMONG = [(f"A2={k}", d, t, "") for k, (d, t) in enumerate(((20.0, 9.0), (math.nan, math.nan), (22.0, 11.0)))]


@ORDER
def test_a_direct_run_that_is_not_a_number_among_good_ones_is_no_pass_in_either_order(order):
    g = iv.Group("AO21x1", "Y", "A1", "combinational", "positive_unate", "", {})
    found = iv_run._delay(g, "rise", (10.0, 1.44), NAN_AMONG[::order], {"rise": (22.0, 11.0)})
    assert [(f.table, math.isnan(f.independent), f.consistent) for f in found] == [("cell_rise", True, False),
                                                                                  ("rise_transition", True, False)]


@ORDER
def test_an_off_grid_point_with_a_direct_run_that_is_not_a_number_is_infinitely_far(monkeypatch, order):
    monkeypatch.setattr(iv_run, "bench", lambda lib, kit, cell: None)
    monkeypatch.setattr(iv_run, "sta_delays", lambda lib, g, points: [{d: (22.0, 11.0) for d in ("rise", "fall")}])
    ch = SimpleNamespace(kit=None, run_tasks=lambda tasks, label: [NAN_AMONG[::order] for _ in tasks])
    points = offgrid.check(ch, [SimpleNamespace(name="INVx1")], {"INVx1": SAMPLES / "INVx1.lib"}, n=1)
    assert [p.errors() for p in points] == [dict.fromkeys(("rise delay", "rise transition", "fall delay",
                                                           "fall transition"), math.inf)]


@ORDER
def test_an_off_grid_point_is_the_worst_direct_run_over_the_conditions(monkeypatch, order):
    monkeypatch.setattr(iv_run, "bench", lambda lib, kit, cell: None)
    monkeypatch.setattr(iv_run, "sta_delays", lambda lib, g, points: [{d: (25.0, 11.0) for d in ("rise", "fall")}])
    ch = SimpleNamespace(kit=None, run_tasks=lambda tasks, label: [DIRECT[::order] for _ in tasks])
    points = offgrid.check(ch, [SimpleNamespace(name="INVx1")], {"INVx1": SAMPLES / "INVx1.lib"}, n=2)
    assert [p.direct for p in points] == [{"rise": (25.0, 11.0), "fall": (25.0, 11.0)}] * 2
    assert [p.errors() for p in points] == [dict.fromkeys(("rise delay", "rise transition", "fall delay",
                                                           "fall transition"), 0.0)] * 2


@ORDER
def test_measured_capacitances_are_the_largest_and_a_ranges_ends_the_smallest_and_the_largest(monkeypatch, order):
    tables = {"rise_capacitance": 0.62, "rise_capacitance_range": (0.50, 0.62), "fall_capacitance": 0.58,
              "fall_capacitance_range": (0.48, 0.58)}
    monkeypatch.setattr(iv_run, "sta_capacitance", lambda lib, cell, pin: 0.62)
    answer = [("B=0", 0.55, 0.58), ("B=1", 0.62, 0.48), ("B=1 stored 1", 0.50, 0.53)][::order]
    found = iv_run._capacitance(None, iv.Group("NAND2xp33", "A", "", "capacitance", "", "", tables), answer)
    assert {f.table: f.independent for f in found} == {
        "rise_capacitance": 0.62, "rise_capacitance_range low": 0.50, "rise_capacitance_range high": 0.62,
        "fall_capacitance": 0.58, "fall_capacitance_range low": 0.48, "fall_capacitance_range high": 0.58,
        "capacitance read by OpenSTA": 0.62}
    assert all(f.consistent for f in found)


@ORDER
def test_an_independent_check_time_is_the_largest_over_the_conditions(monkeypatch, order):
    value = 20.0
    d = iv_criterion.delta(value)
    boundary = {"SE=0": value - d / 2, "SE=1": value + d / 2, "SE=0 SI=1": value}   # each condition's smallest τ
    probes = tuple(iv_plan.Probe(None, (("D", True), ("CLK", True)), (True, False), iv_criterion.Expect("QN", 1, 0, 1), c)
                   for c in boundary)[::order]
    monkeypatch.setattr(iv_tasks.CheckTask, "trial",
                        lambda self, sim, probe, tau, relaxed: (tau >= boundary[probe.condition], "", {"d": 1.0}))
    table = iv.Table("rise_constraint", "t", ((5.0,), (5.0,)), np.array([[value]]))
    g = iv.Group("DFFHQNx1", "D", "CLK", "setup_rising", "", "", {"rise_constraint": table})
    bench = SimpleNamespace(header=SimpleNamespace(templates={}))
    found = iv_tasks.CheckTask(bench, g, "rise_constraint", (0, 0), probes)(None)
    assert found.consistent
    assert found.independent == pytest.approx(value + d / 2, abs=2 * d / 2 ** iv_criterion.HALVINGS)


@ORDER
def test_a_paths_check_error_is_the_largest_over_its_pins_after_the_launching_clock(order):
    clock = {"pin": "clk", "opensta": 1.0, "ngspice": 5.0}                  # 400 %: not a stage of the path
    pins = [{"pin": f"u{k}/Y", "opensta": sta, "ngspice": sim}
            for k, (sta, sim) in enumerate(((100.0, 103.0), (50.0, 55.0), (80.0, 84.0)))][::order]
    assert pathcheck.worst_error([clock] + pins) == pytest.approx(0.10)


@ORDER
def test_the_largest_shift_of_a_table_kind_is_the_point_and_table_that_moved_most(monkeypatch, order):
    ref = np.array([[10.0, 20.0, 30.0], [40.0, 50.0, 60.0]])
    moved = [ref + np.array([[0.0, 0.3, 0.0], [0.1, 0.0, 0.0]]), ref + np.array([[0.0, 0.0, 0.0], [0.0, -0.7, 0.2]])]
    found = [faults.Pair("AND2x2", f"{pin}->Y combinational", "combinational", "cell_rise", got, ref)
             for pin, got in zip("AB", moved)][::order]
    monkeypatch.setattr(faults, "read", lambda path: path)
    monkeypatch.setattr(faults, "pairs", lambda test, reference: iter(found))
    worst, unpaired = faults.shifts(Path("tested.lib"), Path("reference.lib"))
    assert worst == {("combinational", "cell_rise"): (pytest.approx(0.7),
                                                      "AND2x2 B->Y combinational at (1, 1): 49.3000 vs 50.0000")}
    assert unpaired == []


# --- reports and the accuracy gate ------------------------------------------------------------------------
@ORDER
def test_a_tables_error_is_the_median_and_the_largest_of_its_points(order):
    errors = report.table_errors(np.array([11.0, 12.0, 19.0])[::order], np.full(3, 10.0))   # 10, 20, 90 %
    assert (errors["median_error"], errors["max_error"]) == (pytest.approx(0.2), pytest.approx(0.9))


def _row(median: float, worst: float, cell: str = "X") -> dict:
    return {"cell": cell, "netlist": "extracted", "arc": "A->Y combinational", "timing_type": "combinational",
            "table": "cell_rise", "grid": [7, 7], "median_error": median, "max_error": worst}


@ORDER
def test_a_kinds_summary_is_the_median_of_its_tables_medians_and_their_worst_point(order):
    rows = [_row(m, w) for m, w in ((0.01, 0.05), (0.02, 0.40), (0.09, 0.12))][::order]
    assert report.summary(rows) == {"cell_rise": {"tables": 3, "median_error": pytest.approx(0.02),
                                                  "max_error": pytest.approx(0.40)}}


@ORDER
def test_a_timing_types_summary_is_the_median_of_medians_and_the_most_runs_at_a_point(order):
    rows = [{**_row(m, m), "timing_type": "setup_rising", "table": "rise_constraint", "grid": [2, 2],
             "runs_per_point": {"mean": 3.0, "max": most}} for m, most in ((0.01, 4), (0.02, 9), (0.09, 6))][::order]
    found = report.check_summary(rows)["setup_rising"]
    assert (found["median_error"], found["runs_per_point_max"]) == (pytest.approx(0.02), 9)


@ORDER
def test_a_tables_row_holds_its_most_runs_at_a_point_and_a_pins_largest_capacitances(order):
    key = ("D", "CLK", "setup_rising", "", "")
    arc = SimpleNamespace(key=lambda: key, pin="D", related_pin="CLK", when="",
                          timing_type=SimpleNamespace(value="setup_rising", role=SimpleNamespace(value="check")))
    res = SimpleNamespace(name="DFFHQNx1", netlist_kind="extracted", shipped=None,
                          recognised=SimpleNamespace(cell="DFFHQNx1_ASAP7_75t_R", arcs=[arc]),
                          tables={key: [Table("rise_constraint", "t", ((5.0, 10.0), (5.0, 10.0)), np.zeros((2, 2)))]},
                          transients={key: {"rise_constraint": 24}},
                          search_runs={key: {"rise_constraint": [4, 9, 6, 5][::order]}},
                          capacitance={"D": PinCapacitance("D", (0.5, 0.7, 0.6)[::order], (0.4, 0.3, 0.45)[::order])})
    rows = report.table_rows([res])
    assert rows[0]["runs_per_point"] == {"mean": 6.0, "max": 9}
    assert [(r["table"], r["value"]) for r in rows[1:]] == [("rise_capacitance", 0.7), ("fall_capacitance", 0.45)]


@ORDER
def test_the_off_grid_section_states_the_worst_error_of_each_figure_and_of_each_point(tmp_path, order):
    points = [{"cell": "INVx1", "arc": "A->Y", "slew": 12.0, "load": 2.0, "errors": {"rise delay": r, "fall delay": f}}
              for r, f in ((0.01, 0.03), (0.04, 0.02), (0.02, 0.05))][::order]
    report.write(tmp_path / "r.md", tmp_path / "r.json", "run", {}, [], offgrid=points)
    text = (tmp_path / "r.md").read_text()
    assert "Worst error: fall delay 5.00 %, rise delay 4.00 %" in text
    assert [line.split("|")[-2].strip() for line in text.splitlines() if line.startswith("| INVx1")] == \
        ["3.00 %", "4.00 %", "5.00 %"][::order]
    assert json.loads((tmp_path / "r.json").read_text())["offgrid"] == points


@ORDER
def test_the_gates_medians_are_the_medians_of_the_tables_medians(order):
    rows = [_row(m, m) for m in (0.01, 0.02, 0.09)][::order]
    assert gate.kind_medians(rows, "extracted") == {"cell_rise": pytest.approx(0.02)}
    assert gate.cell_medians(rows) == {("X", "cell_rise"): ("extracted", pytest.approx(0.02), 3)}
