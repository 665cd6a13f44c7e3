"""Tests that bite on the verification side: every gate of the independent check (`igra verify`), of the
flow verdict and of the off-grid reductions, with a planted figure just past its bound (fails) and just
inside it (passes), on both sides and for each kind; and every reduction over several conditions, probes,
checks or points with one item planted past its bound while the rest stay inside. The runs of the
independent check go through its own code with planted measurements in ngspice's place."""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from igra import gate, report
from igra.verify import acceptance
from igra.verify import independent as iv
from igra.verify.independent import criterion as iv_criterion, plan as iv_plan, report as iv_report, run as iv_run, tasks as iv_tasks
from igra.verify.independent.experiment import Bench, Header, Waveform
from igra.verify.offgrid import Point

EPS = 1e-6                       # how far past (or short of) a bound a planted figure lies
VDD = 0.7
SIDES = pytest.mark.parametrize("sign", (1, -1), ids=("above", "below"))
LIMIT = pytest.mark.parametrize("margin, passes", ((EPS, False), (-EPS, True)), ids=("past", "inside"))
RAILS = pytest.mark.parametrize("rail", (0, 1), ids=("low-rail", "high-rail"))

WAVE = Waveform((10.0, 40.0), (0.0, 0.5, 1.0), ((0.0, 5.0, 10.0), (0.0, 20.0, 40.0)))
HALF = {"rise": 0.5, "fall": 0.5}
HEADER = Header(VDD, 25.0, 1e-12, 1e-15, HALF, HALF, {"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}, 1.0,
                {"rise": WAVE, "fall": WAVE})
BENCH = Bench("FLOP", "", ("CLK", "D", "SE", "QN"), (), Path("models.sp"), HEADER, ("QN",), 1e-15, 0.0)
PLAN = iv_plan.Plan((("CLK", 0), ("D", 0), ("SE", 0)), ())
CONDITIONS = ("D=0 SE=0", "D=1 SE=0", "D=1 SE=1")     # the middle one is planted where one item decides


@dataclass
class Measured:
    """ngspice's place: each run answers with the next planted measurements, only those it asks for."""

    answers: list[dict]

    def run(self, deck: str, names: list[str], purpose: str, optional=()) -> dict:
        values = self.answers.pop(0)
        return {n: values[n] for n in names}


def _setup(value: float) -> iv.Group:
    table = iv.Table("rise_constraint", "constraint_template", ((5.0, 40.0), (5.0, 40.0)), np.full((2, 2), value))
    return iv.Group("FLOP", "D", "CLK", "setup_rising", "", "", {"rise_constraint": table})


def _probe(condition: str, before: int = 1) -> iv_plan.Probe:
    """A setup condition: D then CLK rising, the output switching from `before` on the clock edge."""
    return iv_plan.Probe(PLAN, (("D", True), ("CLK", True)), (True, False), iv_criterion.Expect("QN", before, 1 - before, 1),
                    condition)


# --- one run: settled before its edges, then the criterion it passes by -----------------------------------
@RAILS
@SIDES
@LIMIT
def test_a_check_run_starts_settled_on_its_rail(rail, sign, margin, passes):
    """The specification's run.settled bound on the output before a check's edges."""
    probe = _probe(CONDITIONS[0], before=rail)
    pre = rail * VDD + sign * (iv_tasks.SETTLED + margin) * VDD
    sim = Measured([{"pre": pre, "fin": (1 - rail) * VDD, "hi": VDD, "lo": 0.0, "d": 30e-12}])
    ok, why, _ = iv_tasks.CheckTask(BENCH, _setup(12.0), "rise_constraint", (0, 0), (probe,)).trial(sim, probe, 20.0, None)
    assert ok is passes
    assert why.startswith("before the check the output is") is not passes


def _judged(term: str, rail: int, off: float) -> tuple[iv_criterion.Expect, dict, str]:
    """A run whose figure of `term` lies `off` V from `rail`, every other figure on its rail; and how
    the run's failure begins."""
    r, other = rail * VDD, (1 - rail) * VDD
    if term == "swing":      # a min_pulse_width pulse reaching its rail at the pin
        return (iv_criterion.Expect("QN", 0, 1, 1, pulse_high=bool(rail)), {"swing": r + off, "fin": VDD, "d": 30e-12},
                "the pulse reaches")
    if term == "final":      # the output ends on the rail the library's function predicts
        return iv_criterion.Expect("QN", 1 - rail, rail, 1), {"fin": r + off, "d": 30e-12}, "the output ends at"
    if term == "stray":      # where it must not switch, the output never strays from its rail
        return (iv_criterion.Expect("QN", rail, rail, None), {"fin": r, "hi": r + max(off, 0.0), "lo": r + min(off, 0.0)},
                "the output strays")
    # "peak": a pulse the output copies through reaches the other rail
    return (iv_criterion.Expect("QN", 1 - rail, 1 - rail, 0, through=True),
            {"fin": other, "hi": r + off if rail else other, "lo": other if rail else r + off, "d": 30e-12},
            "the output's pulse reaches")


@pytest.mark.parametrize("term", ("swing", "final", "stray", "peak"))
@RAILS
@SIDES
@LIMIT
def test_a_run_reaches_its_rails_within_the_final_bound(term, rail, sign, margin, passes):
    """The specification's constraint_criterion.final bound on each level a run must reach, short of
    its rail and beyond it."""
    expect, values, failure = _judged(term, rail, sign * (iv_criterion.FINAL + margin) * VDD)
    ok, why = iv_criterion.judge(expect, values, None, VDD)
    assert ok is passes and (passes or why.startswith(failure))


def _events(rising: bool) -> tuple[iv_plan.Event, ...]:
    return tuple(iv_plan.Event(PLAN, True, "QN", rising, c) for c in CONDITIONS)


DELAY = iv.Group("FLOP", "QN", "CLK", "rising_edge", "non_unate", "", {})


def _direct(rising: bool, rows: list[tuple[float, float, float]]) -> list:
    """The delay task's answer from planted (pre in V, delay, transition in ps) per condition."""
    task = iv_tasks.DelayTask(BENCH, DELAY, 10.0, 1.0, _events(rising), 0.0)
    return task(Measured([{"pre": pre, "d": d * 1e-12, "t": t * 1e-12} for pre, d, t in rows]))


WORST = (40.0, 16.0)                                                   # ps: delay, transition
ROWS = [(39.0, 16.0), WORST, (38.5, 15.0)]                             # the worst delay and transition apart


@RAILS
@SIDES
@LIMIT
def test_a_delay_run_starts_settled_under_every_condition(rail, sign, margin, passes):
    """The specification's run.settled bound before the related edge, under one condition of three: an
    unsettled one leaves both tables of the group inconsistent."""
    rising = rail == 0
    pres = [rail * VDD, rail * VDD + sign * (iv_tasks.SETTLED + margin) * VDD, rail * VDD]
    answer = _direct(rising, [(p, *r) for p, r in zip(pres, ROWS)])
    d = "rise" if rising else "fall"
    findings = iv_run._delay(DELAY, d, (10.0, 1.0), answer, {d: WORST})
    assert [(f.table, f.consistent) for f in findings] == [(f"cell_{d}", passes), (f"{d}_transition", passes)]
    if passes:
        assert [f.independent for f in findings] == pytest.approx(WORST)
    else:
        assert all(f.reason.startswith(f"{CONDITIONS[1]}: the output is at") for f in findings)


@pytest.mark.parametrize("k, table", ((0, "cell_rise"), (1, "rise_transition")))
@SIDES
@LIMIT
def test_opensta_against_the_worst_condition(k, table, sign, margin, passes):
    """The specification's offgrid bound on OpenSTA's figure against the worst of the conditions."""
    answer = _direct(True, [(0.0, *r) for r in ROWS])
    sta = list(WORST)
    sta[k] = WORST[k] * (1 + sign * (iv_criterion.DELAY_TOLERANCE + margin))
    findings = {f.table: f for f in iv_run._delay(DELAY, "rise", (10.0, 1.0), answer, {"rise": tuple(sta)})}
    assert {t: f.consistent for t, f in findings.items()} == {"cell_rise": True, "rise_transition": True,
                                                               table: passes}
    assert findings[table].independent == pytest.approx(WORST[k])


# --- δ and the ±δ verdict on a constraint ------------------------------------------------------------------
SWITCH_OVER = iv_criterion.DELTA_FLOOR / iv_criterion.DELTA_SHARE        # |value| at which the floor and the share give one δ


@pytest.mark.parametrize("sign", (1, -1), ids=("positive", "negative"))
@pytest.mark.parametrize("side", (-1, 1), ids=("below-switch-over", "above-switch-over"))
def test_delta_switches_from_its_floor_to_its_share(sign, side):
    """The specification's independent.delta_floor and independent.delta_share bounds meet at |value| =
    floor / share: just below it δ is the floor, just above it the share of |value|."""
    value = sign * SWITCH_OVER * (1 + side * EPS)
    assert iv_criterion.delta(value) == pytest.approx(iv_criterion.DELTA_FLOOR if side < 0 else iv_criterion.DELTA_SHARE * abs(value), rel=1e-12)
    assert (iv_criterion.delta(value) > iv_criterion.DELTA_FLOOR) is (side > 0)


@dataclass(frozen=True)
class Thresholds(iv_tasks.CheckTask):
    """A check whose run under each condition passes from that condition's planted threshold on."""

    at: tuple = ()

    def trial(self, sim, probe, tau, relaxed):
        return tau >= dict(self.at)[probe.condition], "", {"d": 30e-12}


@pytest.mark.parametrize("threshold", (10.0, 200.0, -200.0), ids=("floor", "share", "share-negative"))
@pytest.mark.parametrize("side", (1, -1), ids=("library-above", "library-below"))
@LIMIT
def test_a_library_value_against_the_independent_threshold(threshold, side, margin, passes):
    """Library above the threshold: value − δ just below it is consistent (one condition fails there),
    just above it pessimistic; library below: value + δ just above it consistent, just below it
    optimistic. One condition of three decides; the other two pass at +δ, and at −δ where the library
    is above."""
    target = threshold + side * margin
    value = target
    for _ in range(100):                                   # value ∓ δ(value) = target: δ changes by at most its share
        value = target + side * iv_criterion.delta(value)
    d = iv_criterion.delta(value)
    at = dict(zip(CONDITIONS, (threshold - d / 2, threshold, threshold - d / 2)))
    task = Thresholds(BENCH, _setup(value), "rise_constraint", (0, 0), tuple(map(_probe, CONDITIONS)),
                      tuple(at.items()))
    f = task.verdict(None)
    assert f.consistent is passes and f.library == value
    assert threshold <= f.independent <= threshold + 2 * d / 2 ** iv_criterion.HALVINGS
    assert ("" if passes else "pessimistic" if side > 0 else "optimistic") in f.reason


# --- capacitance: the conditions measured, and what OpenSTA reads ---------------------------------------------
MEASURED = [("A=0 B=0", 0.5, 0.45), ("A=0 B=1", 0.6, 0.3), ("A=1 B=0", 0.4, 0.5)]   # (condition, rise, fall)
EXACT = {"rise_capacitance": 0.6, "fall_capacitance": 0.5, "rise_capacitance_range": (0.4, 0.6),
         "fall_capacitance_range": (0.3, 0.5)}
CLAIMS = {"rise_capacitance": ("rise_capacitance", None), "fall_capacitance": ("fall_capacitance", None),
          "rise_capacitance_range low": ("rise_capacitance_range", 0),
          "rise_capacitance_range high": ("rise_capacitance_range", 1),
          "fall_capacitance_range low": ("fall_capacitance_range", 0),
          "fall_capacitance_range high": ("fall_capacitance_range", 1)}
STA = "capacitance read by OpenSTA"


def _pin(tables: dict) -> iv.Group:
    return iv.Group("NAND2", "A", "A", "capacitance", "", "", tables)


def _planted(label: str, factor: float) -> dict:
    """The exact tables with one claim of the library scaled by `factor`."""
    key, end = CLAIMS[label]
    tables = dict(EXACT)
    tables[key] = tables[key] * factor if end is None else tuple(
        v * factor if k == end else v for k, v in enumerate(tables[key]))
    return tables


@pytest.mark.parametrize("label", CLAIMS)
@SIDES
@LIMIT
def test_a_capacitance_against_the_conditions_measured(monkeypatch, label, sign, margin, passes):
    """The specification's independent.capacitance bound on each claim of a pin: rise and fall against the
    largest of the conditions, a range's ends against the smallest and the largest; one claim planted,
    the others exact."""
    tables = _planted(label, 1 + sign * (iv_criterion.CAP_TOLERANCE + margin))
    monkeypatch.setattr(iv_run, "sta_capacitance", lambda lib, cell, pin: tables["rise_capacitance_range"][1])
    found = {f.table: f.consistent for f in iv_run._capacitance(None, _pin(tables), MEASURED)}
    assert found == {**dict.fromkeys(CLAIMS, True), STA: True, label: passes}


@pytest.mark.parametrize("ranged", (True, False), ids=("range", "no-range"))
@SIDES
@LIMIT
def test_the_capacitance_opensta_reads(monkeypatch, ranged, sign, margin, passes):
    """The specification's independent.sta_capacitance bound on OpenSTA's `capacitance` of a pin against
    the top of its rise range where it has one, else its rise_capacitance."""
    tables = {**(EXACT if ranged else {"fall_capacitance": 0.5}), "rise_capacitance": 0.58}
    claimed = 0.6 if ranged else 0.58
    monkeypatch.setattr(iv_run, "sta_capacitance",
                        lambda lib, cell, pin: claimed * (1 + sign * (iv_run.STA_CAP_TOLERANCE + margin)))
    found = {f.table: f.consistent for f in iv_run._capacitance(None, _pin(tables), MEASURED)}
    assert found == {**{k: True for k in CLAIMS if CLAIMS[k][0] in tables}, STA: passes}


def test_a_capacitance_run_failing_under_one_condition_fails_the_pin():
    answer = [MEASURED[0], ("A=0 B=1: a run failed: no convergence", math.nan, math.nan), MEASURED[2]]
    (f,) = iv_run._capacitance(None, _pin(EXACT), answer)
    assert (f.consistent, f.reason) == (False, answer[1][0])


@pytest.mark.parametrize("answer, reason", [
    ([], "no assignment of the other inputs could be planned: nothing measured"),
    ([MEASURED[0], ("A=0 B=1", 0.6, math.nan), MEASURED[2]], "A=0 B=1"),
], ids=["nothing-measured", "fall-nan-among-good"])
def test_a_pin_measured_under_no_condition_or_with_a_nan_is_inconsistent(answer, reason):
    """A pin whose runs measured nothing, or a NaN in one direction of one condition among good ones, is one
    inconsistent finding, never the claims judged on what is left."""
    (f,) = iv_run._capacitance(None, _pin(EXACT), answer)
    assert (f.table, f.consistent, f.independent, f.reason) == ("capacitance", False, None, reason)


def test_a_pin_with_no_capacitance_to_judge_is_inconsistent():
    (f,) = iv_run._capacitance(None, _pin({}), MEASURED)
    assert (f.consistent, f.reason) == (False, "the pin has no capacitance, rise_capacitance or fall_capacitance: "
                                               "nothing judged")


@SIDES
@LIMIT
def test_a_pins_capacitance_alone_is_judged_in_both_directions(monkeypatch, sign, margin, passes):
    """A pin with `capacitance` alone: against the largest rise (0.6) and the largest fall (0.5) measured,
    the specification's independent.capacitance bound on each; here the fall side decides."""
    claimed = 0.5 * (1 + sign * (iv_criterion.CAP_TOLERANCE + margin))
    monkeypatch.setattr(iv_run, "sta_capacitance", lambda lib, cell, pin: claimed)
    found = {f.table: (f.consistent, f.independent) for f in iv_run._capacitance(None, _pin({"capacitance": claimed}), MEASURED)}
    assert found == {"capacitance (rise)": (cap_ok(claimed, 0.6), 0.6), "capacitance (fall)": (passes, 0.5),
                     STA: (True, claimed)}


def cap_ok(claimed: float, measured: float) -> bool:
    return abs(claimed - measured) <= iv_criterion.CAP_TOLERANCE * measured


# --- a group without `when`: the worst of its conditional siblings, one point of many ------------------------
@pytest.mark.parametrize("at", ((0, 1), (1, 1)), ids=("worst-of-second", "worst-of-first"))
@SIDES
@pytest.mark.parametrize("margin, passes", ((1e-7, False), (-1e-7, True)), ids=("past", "inside"))
def test_one_point_of_a_group_without_when_against_its_conditional_siblings(at, sign, margin, passes):
    """The specification's independent.worst_of_conditions bound at one grid point of six."""
    index = ((5.0, 40.0), (5.0, 20.0, 40.0))
    first, second = np.array([[50.0, 10.0, 30.0], [5.0, 60.0, 8.0]]), np.array([[20.0, 40.0, 30.0], [70.0, 6.0, 9.0]])
    worst = np.maximum(first, second)
    plain = worst.copy()
    plain[at] *= 1 + sign * (iv_run.WORST_TOLERANCE + margin)
    groups = tuple(iv.Group("C", "D", "CLK", "setup_rising", "", when,
                            {"rise_constraint": iv.Table("rise_constraint", "t", index, v)})
                   for when, v in (("SE", first), ("!SE", second), ("", plain)))
    (f,) = iv_run.worst_of_conditionals(iv.Library(None, None, {}, groups))
    assert f.consistent is passes
    assert (f.point, f.independent) == ((index[0][at[0]], index[1][at[1]]), worst[at])


# --- the report of the independent check: one inconsistent entry among several -------------------------------
def test_the_report_counts_one_inconsistent_entry_among_several():
    g = _setup(12.0)
    findings = [iv.Finding(g, "rise_constraint", (5.0, 5.0), 12.0, 11.0, True),
                iv.Finding(g, "rise_constraint", (5.0, 40.0), 12.0, 16.0, False, "fails at +δ under 1 of 3 conditions"),
                iv.Finding(g, "rise_constraint", (40.0, 5.0), 12.0, 11.5, True)]
    assert iv_report.rows(findings) == [("setup_rising rise_constraint", 3, 2, "4.00 ps")]
    text = iv.markdown({"R TT": findings}, "igra verify")
    assert "## R TT: 2 of 3 consistent" in text
    assert [line for line in text.splitlines() if line.startswith("- ")] == [f"- {findings[1]}"]


# --- the flow verdict: worst slacks, the SDF read back, Yosys -------------------------------------------------
@pytest.fixture
def flows(tmp_path) -> tuple[acceptance.StaRun, acceptance.YosysRun]:
    """A pipeline timed and a counter mapped that pass every check of the verdict."""
    sdf = tmp_path / "pipeline.sdf"
    sdf.write_text("(DELAYFILE)\n")
    t = acceptance.Timing(12.0, 3.0, [40.0])
    return (acceptance.StaRun(t, t, sdf, (86, 86), [], [], ""),
            acceptance.YosysRun({"DFFHQNx1_ASAP7_75t_R": 4, "INVx1_ASAP7_75t_R": 3}, 1.5, 0, [], ""))


def _failing(sta: acceptance.StaRun, yosys: acceptance.YosysRun) -> tuple[bool, list[str]]:
    ok, lines = acceptance.verdict(sta, yosys)
    return ok, [line for line in lines if line.startswith("FAIL")]


def _slack(sta: acceptance.StaRun, kind: str, liberty: float, sdf: float) -> acceptance.StaRun:
    return replace(sta, liberty=replace(sta.liberty, **{kind: liberty}), sdf=replace(sta.sdf, **{kind: sdf}))


@pytest.mark.parametrize("kind", ("setup", "hold"))
@pytest.mark.parametrize("slack, passes", ((-EPS, False), (0.0, True)), ids=("below-zero", "zero"))
def test_a_worst_slack(flows, kind, slack, passes):
    sta, yosys = flows
    ok, failing = _failing(_slack(sta, kind, slack, slack), yosys)
    assert ok is passes
    assert failing == ([] if passes else [f"FAIL  worst {kind} slack {slack:.3f} ps"])


@pytest.mark.parametrize("kind", ("setup", "hold"))
@SIDES
@LIMIT
def test_the_sdf_read_back_agrees(flows, kind, sign, margin, passes):
    """The specification's sdf_agreement bound on each worst slack after read_sdf."""
    sta, yosys = flows
    liberty = getattr(sta.liberty, kind)
    ok, failing = _failing(_slack(sta, kind, liberty, liberty + sign * (acceptance.SDF_AGREEMENT + margin)), yosys)
    assert ok is passes
    assert [line.split(" written")[0] for line in failing] == ([] if passes else [f"FAIL  SDF {sta.sdf_path}"])


PLANTED = {
    "opensta-warning": (lambda s, y, p: (replace(s, complaints=["Warning: no clock"]), y), "OpenSTA"),
    "setup-slack": (lambda s, y, p: (_slack(s, "setup", -0.01, -0.01), y), "worst setup slack"),
    "hold-slack": (lambda s, y, p: (_slack(s, "hold", -0.01, -0.01), y), "worst hold slack"),
    "sdf-arc-missing": (lambda s, y, p: (replace(s, annotated=(85, 86), unannotated=["internal net g1/Y"]), y), "SDF"),
    "sdf-not-written": (lambda s, y, p: (replace(s, sdf_path=p / "none.sdf"), y), "SDF"),
    "sdf-hold-moved": (lambda s, y, p: (_slack(s, "hold", 3.0, 4.5), y), "SDF"),
    "yosys-warning": (lambda s, y, p: (s, replace(y, complaints=["Warning: replacing memory"])), "Yosys"),
    "generic-cell": (lambda s, y, p: (s, replace(y, cells={**y.cells, "$_DFF_P_": 1})), "counter"),
    "no-area": (lambda s, y, p: (s, replace(y, area=0.0)), "counter"),
}


@pytest.mark.parametrize("planted", [None, *PLANTED])
def test_one_check_of_the_flow_fails_the_verdict(flows, tmp_path, planted):
    """Each check of the verdict failing alone, the others passing: the verdict fails, on that line only."""
    sta, yosys = flows
    if planted is not None:
        sta, yosys = PLANTED[planted][0](sta, yosys, tmp_path)
    ok, failing = _failing(sta, yosys)
    assert ok is (planted is None) and len(failing) == (planted is not None)
    assert all(line.startswith(f"FAIL  {PLANTED[planted][1]}") for line in failing)


# --- the off-grid reductions: one figure of one point past the bound, every other just inside -----------------
DIRECT = {"rise": (31.0, 17.0), "fall": (24.0, 12.5)}
FIGURES = (("rise", 0), ("rise", 1), ("fall", 0), ("fall", 1))


def _offgrid(cell: str, errors: dict) -> Point:
    """A point whose OpenSTA figures are off the direct ones by the planted relative errors."""
    sta = {e: tuple(v * (1 + errors[(e, k)]) for k, v in enumerate(vs)) for e, vs in DIRECT.items()}
    return Point(cell, "CLK", "QN", 17.3, 2.91, DIRECT, sta, "rising_edge")


@pytest.mark.parametrize("figure", FIGURES, ids=lambda f: f"{f[0]}-{('delay', 'transition')[f[1]]}")
@SIDES
@LIMIT
def test_one_off_grid_figure_among_several(figure, sign, margin, passes):
    """The specification's offgrid bound in report.offgrid_beyond and gate.offgrid_misses: one figure of
    twelve planted, the others just inside on alternating sides."""
    b = report.OFFGRID_BOUND
    inside = {f: (-1) ** n * (b - EPS) for n, f in enumerate(FIGURES)}
    points = [_offgrid("A", inside), _offgrid("B", {**inside, figure: sign * (b + margin)}), _offgrid("C", inside)]
    what = f"{figure[0]} {('delay', 'transition')[figure[1]]}"
    assert [line.split(":")[0] for line in report.offgrid_beyond(points)] == (
        [] if passes else [f"B CLK->QN slew=17.3 load=2.91 {what}"])
    assert [(m.cells, m.measured.split(" %")[0]) for m in gate.offgrid_misses(points, dict.fromkeys("ABC", "extracted"))] == (
        [] if passes else [(("B",), f"{what} {100 * (b + margin):.2f}")])


# --- a group without `when` whose siblings lie on other grids: judged where the grids meet, never skipped --------
GRID = ((5.0, 40.0), (5.0, 20.0, 40.0))


def _family(plain: np.ndarray, second_index=GRID, second=None, nan_at=None) -> list:
    first = np.array([[50.0, 10.0, 30.0], [5.0, 60.0, 8.0]])
    second = np.array([[20.0, 40.0, 30.0], [70.0, 6.0, 9.0]]) if second is None else second
    if nan_at is not None:
        second = second.copy()
        second[nan_at] = math.nan
    tables = (("SE", GRID, first), ("!SE", second_index, second), ("", GRID, plain))
    return iv_run.worst_of_conditionals(iv.Library(None, None, {}, tuple(
        iv.Group("C", "D", "CLK", "setup_rising", "", when, {"rise_constraint": iv.Table("rise_constraint", "t", ix, v)})
        for when, ix, v in tables)))


WORST_ALL = np.array([[50.0, 40.0, 30.0], [70.0, 60.0, 9.0]])
LABEL = "rise_constraint (worst of the conditional groups)"


def test_a_sibling_on_a_grid_that_shares_some_points_is_judged_there_and_says_so():
    """The second sibling's index_2 (5, 25, 40) meets the group's (5, 20, 40) at two of three: the group is
    judged at those 4 of 6 points; a planted value at a shared point fails, one at the other point does not
    count (the second sibling gives no value there), and the finding names how many points were judged."""
    other = (GRID[0], (5.0, 25.0, 40.0))
    partial = f"rise_constraint (worst of the conditional groups, at the 4 of 6 grid points their grids share)"
    (f,) = _family(WORST_ALL, other)
    assert (f.table, f.consistent) == (partial, True)
    shared, unshared = WORST_ALL.copy(), WORST_ALL.copy()
    shared[1, 2] *= 1 + 2 * iv_run.WORST_TOLERANCE
    unshared[0, 1] *= 2
    (f,) = _family(shared, other)
    assert (f.table, f.consistent, f.point, f.library, f.independent) == (partial, False, (40.0, 40.0), shared[1, 2], 9.0)
    assert _family(unshared, other)[0].consistent


@pytest.mark.parametrize("other, grids", [
    ((GRID[0], (6.0, 21.0, 41.0)), "(5, 40) × (5, 20, 40) shares no point with the grids of its conditional tables "
                                   "(C CLK->D setup_rising when SE: (5, 40) × (5, 20, 40); C CLK->D setup_rising when "
                                   "!SE: (5, 40) × (6, 21, 41))"),
    (((5.0, 40.0),), "(5, 40) × (5, 20, 40) shares no point with the grids of its conditional tables (C CLK->D "
                     "setup_rising when SE: (5, 40) × (5, 20, 40); C CLK->D setup_rising when !SE: (5, 40))"),
], ids=["no-shared-point", "other-axes"])
def test_a_sibling_on_a_grid_that_shares_no_point_makes_the_group_inconsistent(other, grids):
    second = np.array([20.0, 70.0]) if len(other) == 1 else None
    (f,) = _family(WORST_ALL, other, second)
    assert (f.table, f.consistent, f.point, f.independent) == (LABEL, False, (), None)
    assert f.reason == f"not judged: its grid {grids}"


def test_a_nan_in_one_sibling_among_good_ones_makes_the_group_inconsistent():
    (f,) = _family(WORST_ALL, nan_at=(0, 1))
    assert (f.table, f.consistent, f.point) == (LABEL, False, (5.0, 20.0))
    assert _family(WORST_ALL)[0].consistent


# --- the path check: its worst stage over the pins after the launching clock, nothing measured never passes ------
def _path(*errors: float) -> list[dict]:
    rows = [{"pin": "r3/CLK", "edge": "rise", "opensta": 20.0, "ngspice": 19.0}]
    return rows + [{"pin": f"g{k}/Y", "edge": "rise", "opensta": 100.0, "ngspice": 100.0 * (1 + e)}
                   for k, e in enumerate(errors)]


def test_the_path_checks_worst_stage_counts_an_unmeasured_pin_as_infinitely_far():
    from igra.verify import pathcheck
    assert pathcheck.worst_error(_path(0.01, -0.03, 0.02)) == pytest.approx(0.03)
    assert pathcheck.worst_error(_path(0.01, math.nan, 0.02)) == math.inf       # NaN among good pins: not dropped
    zero = _path(0.01, 0.02)
    zero[2]["opensta"] = 0.0
    assert pathcheck.worst_error(zero) == math.inf


@pytest.mark.parametrize("rows", [[], _path()], ids=["no-pin", "launching-pin-alone"])
def test_a_path_check_that_measured_no_stage_is_an_error(rows):
    from igra.verify import pathcheck
    with pytest.raises(pathcheck.PathCheckError, match=f"the path check measured {len(rows)} pins: no stage after "
                                                       "the launching clock pin"):
        pathcheck.worst_error(rows)


@pytest.mark.parametrize("text, error", [
    ("", "holds no module"),
    ("module top (a, y);\n input a;\n output y;\nendmodule\n", "module top instantiates no cell of the kit"),
], ids=["removed", "no-cell"])
def test_a_design_the_path_check_cannot_read_is_an_error(tmp_path, text, error):
    from igra.verify import pathcheck
    v = tmp_path / "top.v"
    v.write_text(text)
    with pytest.raises(pathcheck.PathCheckError, match=error):
        pathcheck.read_verilog(v)
