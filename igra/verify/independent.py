"""`igra verify`: every kind of Liberty entry checked by an experiment of its own.

The check reads the library under test (liberty-parser), plans input sequences on the cell as the
library describes it (igra.verify.cell), builds its own decks from the library's own header
(igra.verify.experiment) and runs them on the kit's netlist of the cell with ngspice. It shares with
the characteriser only the netlist reader and the engine (igra.simulate, igra.pool).

- Delay groups (cell_rise/cell_fall with rise/fall_transition, every timing_type): a direct run at
  points off the grid, under every input assignment (and stored value) the group covers in which the
  related edge switches the output; the largest over them against OpenSTA's interpolation of the
  group, within DELAY_TOLERANCE.
- Capacitance: the charge into the pin over each of its edges under every assignment of the other
  inputs; the largest within CAP_TOLERANCE of rise/fall_capacitance, the smallest of the range's
  lower end, and OpenSTA's `capacitance` the larger of the two.
- Constraints (setup, hold, recovery, removal, non_seq_*) and min_pulse_width, at grid points: the
  run with the table value + δ passes under every condition the group covers (and, for an
  asynchronous pin, after every history), the run with value − δ fails under at least one, with
  δ = max(DELTA_FLOOR, DELTA_SHARE · |value|). A run passes when the pulse (for min_pulse_width) reaches
  within FINAL of its rail at the pin, the output ends within FINAL of VDD of the rail the library's
  function predicts for the passing order, and, where it switches, its delay from the edge that
  switches it is at most (1 + BOUND) of the same delay with the two edges far apart; where it must
  not switch, it never strays more than FINAL of VDD. The independent threshold is then found by
  bisection (HALVINGS) for the report.
- A group without `when` that has conditional siblings holds the worst of them at every point.
"""
from __future__ import annotations

import itertools
import math
import random
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from liberty.parser import parse_liberty

from .. import netlist
from ..kit import Kit
from ..simulate import Simulator
from ..spice import SpiceError
from . import run_tcl
from .cell import Cell, _text, expression, names, read_cell
from .experiment import Bench, Edge, Header, Run, header, measure, numbers
from ..bounds import bound

DELAY_TOLERANCE = bound("offgrid").value                 # a direct run against OpenSTA's interpolation
CAP_TOLERANCE = bound("independent.capacitance").value   # measured capacitance against the library's
DELTA_FLOOR = bound("independent.delta_floor").value     # ps: the smallest δ of the ±δ verdict
DELTA_SHARE = bound("independent.delta_share").value     # of |value|
FINAL = bound("constraint_criterion.final").value        # of VDD
SETTLED = bound("run.settled").value                     # of VDD: the output near its rail before the edges
BOUND = bound("constraint_criterion.push_out").value     # push-out over the relaxed delay that still passes
HALVINGS = 5              # bisection steps for the independent threshold
OUTWARD = 6               # doubling steps outward when the threshold lies beyond ±δ
WORST_TOLERANCE = bound("independent.worst_of_conditions").value   # a group without `when` against the largest
STA_CAP_TOLERANCE = bound("independent.sta_capacitance").value   # OpenSTA's pin capacitance against the text
FLOOR = bound("delay_floor").value                       # ps: a time is compared relative to at least this
SEED = 20261216

START = 300e-12           # s: power-up before the first edge
GAP = 250e-12             # s: between the planning edges (and before the measured ones)
FAST = 5.0                # library units: the planning edges' transition
SETTLE = 400e-12          # s: after the last measured edge, plus PER_SLEW per unit of its transition
PER_SLEW = 2.0
SETTLE_TRANSITIONS = 3.0  # a step waits this many of the output's slowest transition at its load
TAIL = 10e-12             # s simulated past the last measurement

_TCL = jinja2.Environment(loader=jinja2.PackageLoader("igra.verify", "templates"), trim_blocks=True,
                          lstrip_blocks=True, undefined=jinja2.StrictUndefined)
CHECKS = ("setup", "hold", "recovery", "removal", "non_seq_setup", "non_seq_hold")
SETUP_LIKE = ("setup", "recovery", "non_seq_setup")


# --- the library under test -------------------------------------------------------------------------
@dataclass(frozen=True)
class Table:
    name: str                       # cell_rise, rise_constraint, ...
    template: str
    index: tuple[tuple[float, ...], ...]
    values: np.ndarray


@dataclass(frozen=True, eq=False)
class Group:
    """One timing group of the library under test (or a pin's capacitance, timing_type "capacitance")."""

    cell: str
    pin: str
    related: str
    timing_type: str
    sense: str
    when: str
    tables: dict                    # name → Table (capacitance: name → value)

    @property
    def label(self) -> str:
        return (f"{self.cell} {self.related}->{self.pin} {self.timing_type}" if self.timing_type != "capacitance"
                else f"{self.cell} {self.pin} capacitance") + (f" when {self.when}" if self.when else "")

    @property
    def check(self) -> str | None:
        """setup, hold, recovery, ... or pulse; None for a delay or capacitance."""
        if self.timing_type == "min_pulse_width":
            return "pulse"
        base = re.sub(r"_(rising|falling)$", "", self.timing_type)
        return base if base in CHECKS else None


def read_groups(cell_group) -> list[Group]:
    cell = _text(cell_group.args[0])
    found = []
    for pin in cell_group.get_groups("pin"):
        a = {x.name: x.value for x in pin.attributes}
        name = _text(pin.args[0])
        if _text(a.get("direction")) == "input":
            caps = {k: float(a[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance") if k in a}
            for k in ("rise_capacitance_range", "fall_capacitance_range"):
                if k in a:
                    caps[k] = tuple(float(x) for x in a[k])
            found.append(Group(cell, name, name, "capacitance", "", "", caps))
        for t in pin.get_groups("timing"):
            ta = {x.name: x.value for x in t.attributes}
            tables = {}
            for g in t.groups:
                ga = {x.name: x.value for x in g.attributes}
                index = tuple(tuple(numbers(ga[k])) for k in ("index_1", "index_2") if k in ga)
                values = np.array(numbers(ga["values"])).reshape(tuple(len(i) for i in index))
                tables[g.group_name] = Table(g.group_name, _text(g.args[0]), index, values)
            found.append(Group(cell, name, _text(ta.get("related_pin")), _text(ta.get("timing_type", "combinational")),
                               _text(ta.get("timing_sense", "")), _text(ta.get("when", "")), tables))
    return found


@dataclass(frozen=True)
class Library:
    path: Path
    header: Header
    cells: dict                     # name → Cell
    groups: tuple[Group, ...]

    @classmethod
    def read(cls, path: Path) -> "Library":
        lib = parse_liberty(Path(path).read_text())
        cells, groups = {}, []
        for c in lib.get_groups("cell"):
            cell = read_cell(c)
            cells[cell.name] = cell
            groups += read_groups(c)
        return cls(Path(path), header(Path(path)), cells, tuple(groups))


# --- what a run expects -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Expect:
    """What the library predicts for an experiment with two edges (A then B, τ apart) on one output."""

    output: str
    before: int
    after: int
    trigger: int | None       # the edge (0: A, 1: B) after which the output switches; None: it must not
    through: bool = False     # the output copies a pulse and ends where it began
    pulse_high: bool | None = None   # a pulse's level (for min_pulse_width), else None


def judge(expect: Expect, values: dict, relaxed: float | None, vdd: float) -> tuple[bool, str]:
    """Pass/fail of one run, with the reason it fails (see the module's criterion)."""
    if expect.pulse_high is not None and abs(values["swing"] - expect.pulse_high * vdd) > FINAL * vdd:
        return False, f"the pulse reaches {values['swing']:.3f} V at the pin"
    if values["fin"] is None or abs(values["fin"] - expect.after * vdd) > FINAL * vdd:
        return False, f"the output ends at {values['fin']:.3f} V" if values["fin"] is not None else "no end level"
    if expect.trigger is None:
        stray = max(abs(values["hi"] - expect.after * vdd), abs(values["lo"] - expect.after * vdd))
        return (stray <= FINAL * vdd), f"the output strays {stray:.3f} V"
    if expect.through:
        peak = values["hi"] if expect.before == 0 else values["lo"]
        if abs(peak - (1 - expect.before) * vdd) > FINAL * vdd:
            return False, f"the output's pulse reaches {peak:.3f} V"
    d = values["d"]
    if d is None:
        return False, "the output does not switch"
    if relaxed is not None and d > (1 + BOUND) * relaxed:
        return False, f"delay {d * 1e12:.2f} ps > {1 + BOUND:g} x {relaxed * 1e12:.2f} ps"
    return True, ""


def delta(value: float) -> float:
    return max(DELTA_FLOOR, DELTA_SHARE * abs(value))


def constraint_verdict(plus: list[bool], minus: list[bool]) -> tuple[bool, str]:
    """The ±δ verdict at one point, over every condition and history: pass at +δ under all of them,
    fail at −δ under at least one."""
    if not all(plus):
        return False, f"fails at +δ under {plus.count(False)} of {len(plus)} conditions (optimistic)"
    if all(minus):
        return False, "passes at −δ under every condition (pessimistic)"
    return True, ""


def delay_consistent(table: float, direct: float) -> bool:
    return abs(table - direct) <= DELAY_TOLERANCE * abs(direct)


def cap_consistent(table: float, measured: float) -> bool:
    return abs(table - measured) <= CAP_TOLERANCE * abs(measured)


# --- results ----------------------------------------------------------------------------------------
@dataclass
class Finding:
    """One checked entry at one point: consistent or not, with the figures and the cause."""

    group: Group
    table: str
    point: tuple
    library: float
    independent: float | None
    consistent: bool
    reason: str = ""
    runs: int = 0

    @property
    def kind(self) -> str:
        return f"{self.group.timing_type} {self.table}" if self.group.timing_type != "capacitance" else self.table

    @property
    def distance(self) -> float | None:
        return None if self.independent is None else self.library - self.independent

    def __str__(self) -> str:
        at = ", ".join(f"{x:g}" for x in self.point)
        ind = "—" if self.independent is None else f"{self.independent:.4g}"
        return (f"{self.group.label} {self.table} at ({at}): library {self.library:.4g}, independent {ind}"
                + ("" if self.consistent else f": {self.reason}"))


# --- planning ---------------------------------------------------------------------------------------
def _sides(cell: Cell, fixed: set[str], when: str):
    """Assignments of the inputs not in `fixed` that satisfy `when` (all of them without one)."""
    others = [p for p in cell.inputs if p not in fixed]
    f = expression(when) if when else None
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if f is None or f(side) == 1:
            yield side


def _states(cell: Cell) -> list[tuple]:
    return list(itertools.product((0, 1), repeat=len(cell.storage.variables))) if cell.storage else [()]


def _condition(levels: dict) -> str:
    return " ".join(f"{p}={v}" for p, v in levels.items())


@dataclass(frozen=True)
class Plan:
    """Power-up levels and the pins toggled in turn, to reach a state; with what it is called."""

    initial: tuple[tuple[str, int], ...]
    toggles: tuple[str, ...]
    name: str = ""


def _plan(cell: Cell, levels: dict, state: tuple, name: str = "", held: dict | None = None,
          start: tuple | None = None) -> Plan | None:
    found = cell.plan(lambda lv, st: lv == levels and st == state, held=held, start=start)
    return None if found is None else Plan(tuple(found[0].items()), found[1], name)


def _clock(cell: Cell) -> str | None:
    """The pin that clocks the storage: a statetable's first input, else the one pin of clocked_on or
    enable (None if there is no such single pin)."""
    s = cell.storage
    if s is None:
        return None
    if s.kind == "statetable":
        return next((p for p in s.table_inputs if p in cell.inputs), None)
    pins = sorted(names(s.attributes.get("clocked_on", s.attributes.get("enable", ""))))
    return pins[0] if len(pins) == 1 else None


def histories(cell: Cell, levels: dict, state: tuple, pin: str, asserted: int, output: str) -> list[Plan]:
    """Every history before the release of asynchronous `pin`: asserted from power-up; asserted after
    the cell held 0, and after it held 1 (every asynchronous pin inactive; the other inputs at the
    check's levels before the assertion, or after it); each without and with a clock pulse during the
    assertion, just before the check."""
    asyncs = cell.asynchronous_pins()
    inactive = {p: 1 - v for p, v in asyncs.items()}
    clock = _clock(cell)
    held = {pin: asserted}
    bases = []
    first = _plan(cell, levels, state, "asserted from power-up", held=held)
    if first:
        bases.append(first)
    sides = {p: v for p, v in levels.items() if p not in asyncs and p != clock}
    for value, early in itertools.product((0, 1), (False, True)):
        want = inactive | (sides if early else {})
        stored = cell.plan(lambda lv, st: cell.output(lv, st, output) == value and all(lv[p] == v for p, v in want.items()))
        if stored is None:
            continue
        rest = _plan(cell, levels, state, held=held, start=cell.step(*cell.follow(*stored), pin))
        if rest is not None:
            bases.append(Plan(tuple(stored[0].items()), stored[1] + (pin,) + rest.toggles,
                              f"asserted after holding {output}={value}" + (", inputs set before" if early else "")))
    plans = []
    for base in bases:
        plans.append(base)
        if clock is None or clock == pin:
            continue
        lv, st = cell.follow(dict(base.initial), base.toggles + (clock, clock))
        back = _plan(cell, levels, state, held=held, start=(lv, st))
        if back is not None:
            plans.append(Plan(base.initial, base.toggles + (clock, clock) + back.toggles, base.name + ", clock pulse"))
    unique = {}
    for p in plans:
        unique.setdefault((p.initial, p.toggles), p)
    return list(unique.values())


@dataclass(frozen=True)
class Probe:
    """One condition of a check: the plan to its state, the two edges A then B (pin, rising), which of
    them has the constrained transition, and what the library predicts."""

    plan: Plan
    edges: tuple[tuple[str, bool], tuple[str, bool]]
    constrained: tuple[bool, bool]
    expect: Expect
    condition: str


def _outcome(cell: Cell, levels: dict, state: tuple, pins: list[str]):
    for pin in pins:
        levels, state = cell.step(levels, state, pin)
    return levels, state


def check_probes(cell: Cell, g: Group, table: str) -> list[Probe]:
    """Every condition of a check or pulse-width group for one table, each with its best state (one
    where the output switches in the passing order, if any) and, for an asynchronous constrained pin,
    every history."""
    kind = g.check
    rising = table.startswith("rise")
    if kind == "pulse":
        a, b = (g.pin, rising), (g.pin, not rising)
        fixed = {g.pin}
        constrained = (True, True)
    else:
        c = (g.pin, rising)
        r = (g.related, g.timing_type.endswith("_rising"))
        a, b = (c, r) if kind in SETUP_LIKE else (r, c)
        constrained = (True, False) if kind in SETUP_LIKE else (False, True)
        fixed = {g.pin, g.related}
    asyncs = cell.asynchronous_pins()
    probes = []
    for side in _sides(cell, fixed, g.when):
        pre = {b[0]: 0 if b[1] else 1, a[0]: 0 if a[1] else 1}
        levels = {p: pre.get(p, side.get(p)) for p in cell.inputs}
        best = None
        for state in _states(cell):
            plan = _plan(cell, levels, state)
            if plan is None:
                continue
            for out in cell.outputs:
                before = cell.output(levels, state, out)
                if before is None:
                    continue
                mid_lv, mid_st = _outcome(cell, levels, state, [a[0]])
                mid = cell.output(mid_lv, mid_st, out)
                end = cell.output(*_outcome(cell, levels, state, [a[0], b[0]]), out)
                other = before if kind == "pulse" else cell.output(*_outcome(cell, levels, state, [b[0], a[0]]), out)
                through = kind == "pulse" and mid != before and end == before
                if None in (mid, end, other) or (end == other and not through):
                    continue
                trigger = 0 if mid != before else (1 if end != before else None)
                rank = 0 if trigger is not None else 1
                if best is None or rank < best[0]:
                    best = (rank, state, plan, Expect(out, before, end, trigger, through,
                                                      rising if kind == "pulse" else None))
        if best is None:
            continue
        _, state, plan, expect = best
        condition = _condition(side)
        if g.pin in asyncs and kind != "pulse":
            plans = histories(cell, levels, state, g.pin, asyncs[g.pin], expect.output)
        else:
            plans = [plan]
        probes += [Probe(p, (a, b), constrained, expect, condition + (f" [{p.name}]" if p.name else ""))
                   for p in plans]
    return probes


@dataclass(frozen=True)
class Event:
    """One condition of a delay group: the plan to its state, the related edge, the output edge."""

    plan: Plan
    related_rising: bool
    output: str
    output_rising: bool
    condition: str


def delay_events(cell: Cell, g: Group, output_rising: bool) -> list[Event]:
    """Every input assignment (with a stored value that allows it) the group covers in which an edge of
    the related pin switches the output in this direction."""
    tt = g.timing_type
    if tt in ("rising_edge", "falling_edge"):
        directions = [tt == "rising_edge"]
    elif g.sense == "positive_unate":
        directions = [output_rising]
    elif g.sense == "negative_unate":
        directions = [not output_rising]
    else:
        directions = [True, False]
    found = []
    for side in _sides(cell, {g.related}, g.when):
        for r in directions:
            levels = {p: (side[p] if p != g.related else 0 if r else 1) for p in cell.inputs}
            for state in _states(cell):
                before = cell.output(levels, state, g.pin)
                after = cell.output(*cell.step(levels, state, g.related), g.pin)
                if (before, after) != (0 if output_rising else 1, 1 if output_rising else 0):
                    continue
                plan = _plan(cell, levels, state)
                if plan is not None:
                    found.append(Event(plan, r, g.pin, output_rising, _condition(side)))
                    break
    return found


# --- runs -------------------------------------------------------------------------------------------
def _planning_edges(plan: Plan, settle: float) -> tuple[list[Edge], float]:
    """The plan's toggles as fast edges after power-up, each given `settle` more than GAP (an output
    under a large load); and when the last has settled."""
    levels = dict(plan.initial)
    edges, t = [], START + settle
    for pin in plan.toggles:
        levels[pin] = 1 - levels[pin]
        edges.append(Edge(pin, bool(levels[pin]), FAST, t))
        t += GAP + settle
    return edges, t


def settling(lib: "Library", cell: str, load: float) -> float:
    """s for an output of `cell` under `load` (library units) to settle: SETTLE_TRANSITIONS times the
    slowest transition the library gives the cell at the first load of its tables at or above it."""
    slowest = 0.0
    for g in lib.groups:
        for t in g.tables.values() if g.cell == cell and g.timing_type != "capacitance" else ():
            if t.name.endswith("_transition") and len(t.index) > 1:
                column = int(np.searchsorted(t.index[1], load - 1e-9))
                slowest = max(slowest, float(np.max(t.values[:, min(column, len(t.index[1]) - 1)])))
    return SETTLE_TRANSITIONS * slowest * lib.header.time_unit


@dataclass(frozen=True)
class CheckTask:
    """The ±δ runs of one check point over its probes, then the threshold by bisection: one task for
    the pool (its runs are in sequence: each depends on the one before)."""

    bench: Bench
    group: Group
    table: str
    point: tuple[int, ...]          # grid indices
    probes: tuple[Probe, ...]

    @property
    def value(self) -> float:
        return float(self.group.tables[self.table].values[self.point])

    def slews(self) -> tuple[float, float]:
        """(A's, B's) transitions: the constrained pin's from index_1, the related pin's from index_2."""
        t = self.group.tables[self.table]
        variables = self.bench.header.templates.get(t.template, ())
        at = {v: t.index[k][i] for k, (v, i) in enumerate(zip(variables, self.point))}
        c = at.get("constrained_pin_transition", t.index[0][self.point[0]])
        r = at.get("related_pin_transition", c)
        return c, r

    def run(self, probe: Probe, tau: float) -> Run:
        h = self.bench.header
        c_slew, r_slew = self.slews()
        slews = [c_slew if probe.constrained[k] else r_slew for k in range(2)]
        edges, ready = _planning_edges(probe.plan, self.bench.settle)
        (pa, ra), (pb, rb) = probe.edges
        before_a, after_a = h.lead(ra, slews[0])
        before_b, after_b = h.lead(rb, slews[1])
        t_a = ready + max(before_a, before_b - tau * h.time_unit)
        t_b = t_a + tau * h.time_unit
        edges += [Edge(pa, ra, slews[0], t_a), Edge(pb, rb, slews[1], t_b)]
        first = min(t_a - before_a, t_b - before_b)
        end = max(t_a + after_a, t_b + after_b) + SETTLE + PER_SLEW * max(slews) * h.time_unit \
            + self.bench.settle
        e, vdd, out = probe.expect, h.vdd, probe.expect.output
        measures = [measure("at", "pre", node=out, at=first - 1e-12), measure("at", "fin", node=out, at=end),
                    measure("max", "hi", node=out, start=first, stop=end),
                    measure("min", "lo", node=out, start=first, stop=end)]
        if e.trigger is not None:
            pin, rising = probe.edges[e.trigger]
            goes = 1 - e.before
            t_trig = (t_a, t_b)[e.trigger]
            measures.append(measure("delay", "d", trig=pin, trig_volts=h.input_threshold["rise" if rising else "fall"] * vdd,
                                    trig_rising=rising, targ=out, targ_rising=bool(goes),
                                    targ_volts=h.output_threshold["rise" if goes else "fall"] * vdd,
                                    after=t_trig - (before_a, before_b)[e.trigger]))
        if e.pulse_high is not None:
            measures.append(measure("max" if e.pulse_high else "min", "swing", node=pa, start=first, stop=t_b))
        initial = dict(probe.plan.initial)
        return Run(f"{self.group.label} {self.table} tau={tau:.3f} [{probe.condition}]", tuple(initial.items()),
                   tuple(edges), tuple((o, self.bench.min_load) for o in self.bench.outputs), tuple(measures),
                   end + TAIL)

    def trial(self, sim: Simulator, probe: Probe, tau: float, relaxed: float | None) -> tuple[bool, str, dict]:
        if probe.expect.pulse_high is not None and tau <= 0:
            return False, "a pulse of no width", {}
        run = self.run(probe, tau)
        names_ = [m.name for m in run.measures]
        values = sim.run(self.bench.deck(run), names_, run.purpose, optional=("d", "fin"))
        vdd = self.bench.header.vdd
        if abs(values["pre"] - probe.expect.before * vdd) > SETTLED * vdd:
            return False, (f"before the check the output is {values['pre']:.3f} V, the library predicts "
                           f"{probe.expect.before}"), values
        passed, why = judge(probe.expect, values, relaxed, vdd)
        return passed, why, values

    def relaxed_tau(self) -> float:
        return 200.0 + 2 * max(self.slews())

    def __call__(self, sim: Simulator) -> Finding:
        try:
            return self.verdict(sim)
        except SpiceError as exc:
            return Finding(self.group, self.table, self._at(), self.value, None, False, f"a run failed: {exc}")

    def verdict(self, sim: Simulator) -> Finding:
        v, d = self.value, delta(self.value)
        if not self.probes:
            return Finding(self.group, self.table, self._at(), v, None, False,
                           "no condition of the group makes the check observable")
        plus, minus, thresholds, runs = [], [], [], 0
        relaxed = {}
        for probe in self.probes:
            ok, why, values = self.trial(sim, probe, self.relaxed_tau(), None)
            runs += 1
            if not ok:
                return Finding(self.group, self.table, self._at(), v, None, False,
                               f"the relaxed run fails under {probe.condition}: {why}", runs)
            relaxed[probe] = values.get("d")
        results = {}
        for probe in self.probes:
            p = self.trial(sim, probe, v + d, relaxed[probe])
            m = self.trial(sim, probe, v - d, relaxed[probe])
            runs += 2
            results[probe] = (p, m)
            plus.append(p[0])
            minus.append(m[0])
        consistent, reason = constraint_verdict(plus, minus)
        late = [q for q in self.probes if not results[q][0][0]]
        early = [q for q in self.probes if not results[q][1][0]]
        # the threshold is the largest over the probes: those failing at +δ where there are any, else
        # those failing at −δ, else (every probe passes at −δ) all of them
        for probe in late or early or list(self.probes):
            t, n = self.threshold(sim, probe, v, d, results[probe], relaxed[probe])
            thresholds.append(t)
            runs += n
        if late:
            reason += f"; e.g. {late[0].condition}: {results[late[0]][0][1]}"
        return Finding(self.group, self.table, self._at(), v, max(thresholds), consistent, reason, runs)

    def threshold(self, sim, probe, v, d, result, relaxed) -> tuple[float, int]:
        """The smallest passing τ of one probe: bisection between a failing and a passing run, after
        stepping outward (doubling) from ±δ where both fail or both pass."""
        (p_ok, _, _), (m_ok, _, _) = result
        lo, hi, n = v - d, v + d, 0
        step = 2 * d
        while not p_ok and n < OUTWARD:
            lo, hi = hi, hi + step
            step *= 2
            p_ok = self.trial(sim, probe, hi, relaxed)[0]
            n += 1
        while m_ok and n < OUTWARD:
            hi, lo = lo, lo - step
            step *= 2
            m_ok = self.trial(sim, probe, lo, relaxed)[0]
            n += 1
        if not p_ok or m_ok:
            return (math.inf if not p_ok else -math.inf), n
        for _ in range(HALVINGS):
            mid = 0.5 * (lo + hi)
            if self.trial(sim, probe, mid, relaxed)[0]:
                hi = mid
            else:
                lo = mid
            n += 1
        return hi, n

    def _at(self) -> tuple:
        t = self.group.tables[self.table]
        return tuple(t.index[k][i] for k, i in enumerate(self.point))


@dataclass(frozen=True)
class DelayTask:
    """Direct runs of one delay group at one (transition, load) point: per output direction, every
    event; (delay, transition) of each in library units."""

    bench: Bench
    group: Group
    slew: float
    load: float                     # library units
    events: tuple[Event, ...]
    settle: float                   # s: for the output to settle under the load (see `settling`)

    def run(self, e: Event) -> Run:
        h = self.bench.header
        farad = self.load * h.cap_unit
        edges, ready = _planning_edges(e.plan, self.settle)
        before, after = h.lead(e.related_rising, self.slew)
        t = ready + before
        edges.append(Edge(self.group.related, e.related_rising, self.slew, t))
        end = t + after + SETTLE + PER_SLEW * self.slew * h.time_unit + self.settle
        d = "rise" if e.output_rising else "fall"
        vdd, out = h.vdd, e.output
        lo, hi = h.slew_low[d] * vdd, h.slew_high[d] * vdd
        measures = (measure("at", "pre", node=out, at=t - before - 1e-12),
                    measure("delay", "d", trig=self.group.related, trig_rising=e.related_rising,
                            trig_volts=h.input_threshold["rise" if e.related_rising else "fall"] * vdd,
                            targ=out, targ_rising=e.output_rising, targ_volts=h.output_threshold[d] * vdd,
                            after=t - before),
                    measure("slope", "t", node=out, rising=e.output_rising, first=lo if e.output_rising else hi,
                            second=hi if e.output_rising else lo, after=t - before))
        loads = tuple((o, farad if o == out else self.bench.min_load) for o in self.bench.outputs)
        return Run(f"{self.group.label} {'rise' if e.output_rising else 'fall'} slew={self.slew:g} "
                   f"load={self.load:g} [{e.condition}]", e.plan.initial, tuple(edges), loads, measures, end)

    def __call__(self, sim: Simulator) -> list[tuple[Event, float, float, str]]:
        h = self.bench.header
        out = []
        for e in self.events:
            run = self.run(e)
            try:
                values = sim.run(self.bench.deck(run), [m.name for m in run.measures], run.purpose, optional=("d", "t"))
            except SpiceError as exc:
                out.append((e, math.nan, math.nan, f"a run failed: {exc}"))
                continue
            settled = abs(values["pre"] / h.vdd - (0 if e.output_rising else 1)) <= SETTLED
            if not settled or values["d"] is None or values["t"] is None:
                out.append((e, math.nan, math.nan, "the output does not switch" if settled else
                            f"the output is at {values['pre']:.3f} V before the edge"))
                continue
            out.append((e, values["d"] / h.time_unit, values["t"] / h.time_unit / h.slew_derate, ""))
        return out


@dataclass(frozen=True)
class CapacitanceTask:
    """The charge into one pin over each of its edges, under every assignment of the other inputs (from
    the state each plan leaves): (rise, fall) capacitances in library units, one pair per assignment."""

    bench: Bench
    cell: Cell
    pin: str
    slew: float

    def run(self, plan: Plan, level: int, condition: str) -> Run:
        """The plan, then the pin (at `level` once the plan is done) toggled and toggled back."""
        h = self.bench.header
        edges, ready = _planning_edges(plan, self.bench.settle)
        before, after = h.lead(True, self.slew)
        t1 = ready + before
        t2 = t1 + after + GAP + before
        edges += [Edge(self.pin, not level, self.slew, t1), Edge(self.pin, bool(level), self.slew, t2)]
        window = lambda t: (t - before - 1e-12, t + after + 50e-12)
        measures = (measure("charge", "q1", node=self.pin, start=window(t1)[0], stop=window(t1)[1]),
                    measure("charge", "q2", node=self.pin, start=window(t2)[0], stop=window(t2)[1]))
        end = t2 + after + GAP
        return Run(f"{self.cell.name} {self.pin} capacitance slew={self.slew:g} [{condition}]", plan.initial,
                   tuple(edges), tuple((o, self.bench.min_load) for o in self.bench.outputs), measures, end)

    def __call__(self, sim: Simulator) -> list[tuple[str, float, float]]:
        h = self.bench.header
        out = []
        for side, first, state in itertools.product(_sides(self.cell, {self.pin}, ""), (0, 1), _states(self.cell)):
            levels = {p: side.get(p, first) for p in self.cell.inputs}
            plan = _plan(self.cell, levels, state)
            if plan is not None:
                condition = _condition(levels) + (f" stored {state}" if state else "")
                run = self.run(plan, first, condition)
                try:
                    values = sim.run(self.bench.deck(run), ["q1", "q2"], run.purpose)
                except SpiceError as exc:
                    out.append((f"{condition}: a run failed: {exc}", math.nan, math.nan))
                    continue
                q = {bool(1 - first): values["q1"], bool(first): values["q2"]}   # rising edge first if low
                out.append((condition, abs(q[True]) / h.vdd / h.cap_unit, abs(q[False]) / h.vdd / h.cap_unit))
        return out


# --- OpenSTA ----------------------------------------------------------------------------------------
def sta_delays(lib: Library, g: Group, points: list[tuple[float, float]]) -> list[dict]:
    """OpenSTA's interpolated (delay, slew) per output direction ("rise"/"fall") at each (slew, load),
    from a copy of the library in which `g` is the only group between its two pins."""
    text = lib.path.read_text()
    parsed = parse_liberty(text)
    for c in list(parsed.groups):
        if c.group_name == "cell" and _text(c.args[0]) != g.cell:
            parsed.groups.remove(c)
    cell = parsed.get_groups("cell")[0]
    for pin in cell.get_groups("pin"):
        if _text(pin.args[0]) != g.pin:
            continue
        for t in list(pin.get_groups("timing")):
            a = {x.name: _text(x.value) for x in t.attributes}
            same = (a.get("related_pin") == g.related and a.get("timing_type", "combinational") == g.timing_type
                    and a.get("when", "") == g.when)
            if a.get("related_pin") == g.related and not same:
                pin.groups.remove(t)
    c = lib.cells[g.cell]
    with tempfile.TemporaryDirectory() as tmp:
        reduced, verilog, script = Path(tmp) / "one.lib", Path(tmp) / "top.v", Path(tmp) / "dcalc.tcl"
        reduced.write_text(str(parsed))
        verilog.write_text(_TCL.get_template("one_cell.v.j2").render(
            cell=g.cell, pins=list(c.inputs) + list(c.outputs), inputs=c.inputs, outputs=c.outputs))
        script.write_text(_TCL.get_template("dcalc.tcl.j2").render(
            liberty=reduced, verilog=verilog, related=g.related, pin=g.pin, points=points))
        out = run_tcl(script)
    found = []
    for block in out.split("igra-point ")[1:]:
        point = {}
        for part in re.split(r"^(?=\S+ [\^v] -> \S+ [\^v]$)", block, flags=re.M):
            head = re.match(r"^\S+ [\^v] -> \S+ ([\^v])$", part, re.M)
            delay = re.search(r"^Delay = (\S+)", part, re.M)
            slew = re.search(r"^Slew = (\S+)", part, re.M)
            if head and delay and slew:
                point["rise" if head.group(1) == "^" else "fall"] = (float(delay.group(1)), float(slew.group(1)))
        found.append(point)
    if len(found) != len(points):
        raise RuntimeError(f"OpenSTA reported {len(found)} of {len(points)} points for {g.label}: {out[-600:]}")
    return found


def sta_capacitance(lib: Library, cell: str, pin: str) -> float:
    script = f"read_liberty {lib.path}\nputs \"igra-cap [get_property [get_lib_pins */{cell}/{pin}] capacitance]\"\n"
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "cap.tcl"
        path.write_text(script)
        out = run_tcl(path)
    m = re.search(r"igra-cap (\S+)", out)
    if m is None:
        raise RuntimeError(f"OpenSTA gave no capacitance for {cell}/{pin}: {out[-400:]}")
    return float(m.group(1))


# --- the whole check --------------------------------------------------------------------------------
def bench(lib: Library, kit: Kit, cell: str) -> Bench:
    """The cell's kit netlist (the characteriser's reader, nothing else of it) with the library's supplies."""
    path = kit.netlist_for(cell)
    nl = netlist.read_cell(path, cell)
    c = lib.cells[cell]
    h = lib.header
    supplies = tuple((p, h.vdd if p.upper().startswith("VDD") else 0.0) for p in nl[cell].ports
                     if p.upper() in ("VDD", "VSS", "GND"))
    loads = [t.index[1] for g in lib.groups if g.cell == cell and g.timing_type != "capacitance"
             for t in g.tables.values() if t.name.startswith("cell_") and len(t.index) > 1]
    min_load = min((min(i) for i in loads), default=0.0)
    return Bench(cell, nl.spice_text(cell), tuple(nl[cell].ports), supplies, kit.model_card, h, c.outputs,
                 min_load * h.cap_unit, settling(lib, cell, min_load))


def between(rng: random.Random, index: tuple[float, ...]) -> float:
    """A value inside the index range but on none of its points (log-uniform)."""
    lo, hi = max(index[0], 1e-3), index[-1]
    while True:
        v = float(f"{math.exp(rng.uniform(math.log(lo), math.log(hi))):.3g}")
        if all(abs(v - x) > 1e-6 * max(abs(x), 1e-9) for x in index):
            return v


def kinds(lib: Library) -> dict[str, list]:
    """Every entry of the library by kind: (group, direction) of delay groups, capacitance groups,
    (group, table) of checks."""
    found: dict[str, list] = {}
    for g in lib.groups:
        if g.timing_type == "capacitance":
            found.setdefault("capacitance", []).append((g, ""))
        elif g.check is not None:
            for name in g.tables:
                found.setdefault(f"{g.timing_type} {name}", []).append((g, name))
        else:
            for d, name in (("rise", "cell_rise"), ("fall", "cell_fall")):
                if name in g.tables:
                    found.setdefault(f"{g.timing_type} {d}", []).append((g, d))
    return found


def sample(lib: Library, points: int, seed: int = SEED, only: str | None = None) -> dict[str, list]:
    """`points` entries of each kind (whose name contains `only`, if given), each at one point drawn with
    a fixed seed: tables taken in a shuffled order, in turn; a grid point for a check, a point off the
    grid for a delay."""
    out = {}
    for kind, entries in sorted(kinds(lib).items()):
        if only and only not in kind and not any(only in g.label for g, _ in entries):
            continue
        if only:
            entries = [(g, t) for g, t in entries if only in kind or only in g.label]
        rng = random.Random(f"{seed}:{kind}")
        order = entries[:]
        rng.shuffle(order)
        picks = []
        for k in range(min(points, 4 * len(order))):
            g, t = order[k % len(order)]
            if kind == "capacitance":
                if k >= len(order):
                    break
                picks.append((g, t, ()))
            elif g.check is not None:
                table = g.tables[t]
                picks.append((g, t, tuple(rng.randrange(len(i)) for i in table.index)))
            else:
                table = g.tables["cell_rise" if t == "rise" else "cell_fall"]
                picks.append((g, t, tuple(between(rng, i) for i in table.index)))
        out[kind] = picks
    return out


def worst_of_conditionals(lib: Library) -> list[Finding]:
    """Every table of a group without `when` that has conditional siblings (same pins and timing_type,
    or a delay group's combinational_rise/fall) against the largest of their same tables."""
    out = []
    delay = lambda tt: tt.startswith("combinational")
    for g in lib.groups:
        if g.when or g.timing_type == "capacitance":
            continue
        family = [s for s in lib.groups if s.when and s.cell == g.cell and s.pin == g.pin and s.related == g.related
                  and (s.timing_type == g.timing_type or (delay(g.timing_type) and delay(s.timing_type)))]
        for name, table in g.tables.items():
            peers = [s.tables[name] for s in family if name in s.tables and s.tables[name].index == table.index]
            if not peers:
                continue
            worst = np.max([p.values for p in peers], axis=0)
            gap = np.abs(table.values - worst) / np.maximum(np.abs(worst), FLOOR)
            k = np.unravel_index(int(np.argmax(gap)), gap.shape)
            at = tuple(table.index[i][j] for i, j in enumerate(k))
            ok = bool(gap[k] <= WORST_TOLERANCE)
            out.append(Finding(g, f"{name} (worst of the conditional groups)", at, float(table.values[k]),
                               float(worst[k]), ok, "" if ok else "not the worst of the conditional tables"))
    return out


def entry(lib: Library, cell: str, pin: str, related: str, timing_type: str, when: str = "") -> Group:
    """The group of the library with these attributes (cell by its short or full name)."""
    found = [g for g in lib.groups if g.cell.split("_ASAP7")[0] == cell.split("_ASAP7")[0] and g.pin == pin
             and g.related == related and g.timing_type == timing_type and g.when == when]
    if len(found) != 1:
        raise ValueError(f"{len(found)} groups {cell} {related}->{pin} {timing_type} when {when!r} in {lib.path}")
    return found[0]


def kind_of(g: Group, table: str) -> str:
    if g.timing_type == "capacitance":
        return "capacitance"
    return f"{g.timing_type} {table}"


def verify(path: Path, kit: Kit, points: int, jobs: int, work: Path, seed: int = SEED,
           only: str | None = None, picks: dict | None = None) -> list[Finding]:
    """Every sampled entry of the library at `path` against its independent experiment; or the entries
    `picks` names (kind → [(group, table or direction, point)], see `sample`), and no static check."""
    from ..pool import run_tasks
    from ..simulate import Setup

    lib = Library.read(Path(path))
    chosen = picks is not None
    picks = picks if chosen else sample(lib, points, seed, only)
    benches = {c: bench(lib, kit, c) for c in sorted({g.cell for ps in picks.values() for g, _, _ in ps})}
    tasks, where = [], []
    for kind, ps in picks.items():
        for g, t, at in ps:
            b, cell = benches[g.cell], lib.cells[g.cell]
            if kind == "capacitance":
                slews = next(t_.index[0] for x in lib.groups if x.cell == g.cell for t_ in x.tables.values()
                             if isinstance(t_, Table) and t_.name.startswith("cell_"))
                tasks.append(CapacitanceTask(b, cell, g.pin, slews[len(slews) // 2]))
            elif g.check is not None:
                tasks.append(CheckTask(b, g, t, at, tuple(check_probes(cell, g, t))))
            else:
                tasks.append(DelayTask(b, g, at[0], at[1], tuple(delay_events(cell, g, t == "rise")),
                                       settling(lib, g.cell, at[1])))
            where.append((kind, g, t, at))
    setup = Setup(kit.model_card, kit.osdi, work / "cache.sqlite", work / "failed-decks")
    answers = run_tasks(setup, tasks, jobs, "independent check")
    findings = [] if chosen else worst_of_conditionals(lib)
    delays: dict[Group, list] = {}
    for (kind, g, t, at), task, answer in zip(where, tasks, answers):
        if kind == "capacitance":
            findings += _capacitance(lib, g, answer)
        elif g.check is not None:
            findings.append(answer)
        else:
            delays.setdefault(g, []).append((t, at, answer))
    for g, rows in delays.items():
        sta = sta_delays(lib, g, [at for _, at, _ in rows])
        for (d, at, answer), s in zip(rows, sta):
            findings += _delay(g, d, at, answer, s)
    return findings


def _delay(g: Group, d: str, at: tuple, answer: list, sta: dict) -> list[Finding]:
    if not answer:
        return [Finding(g, f"cell_{d}", at, math.nan, None, False, "no condition switches the output")]
    bad = [(e, why) for e, _, _, why in answer if why]
    out = []
    for k, name in enumerate((f"cell_{d}", f"{d}_transition")):
        if d not in sta:
            out.append(Finding(g, name, at, math.nan, None, False, "OpenSTA reports no such edge"))
            continue
        direct = max(a[1 + k] for a in answer) if not bad else None
        if bad:
            out.append(Finding(g, name, at, sta[d][k], None, False, f"{bad[0][0].condition}: {bad[0][1]}",
                               len(answer)))
            continue
        ok = delay_consistent(sta[d][k], direct)
        out.append(Finding(g, name, at, sta[d][k], direct, ok, "" if ok else
                           f"OpenSTA {sta[d][k]:.4g} against {direct:.4g} (worst of {len(answer)} conditions)",
                           len(answer)))
    return out


def _capacitance(lib: Library, g: Group, answer: list) -> list[Finding]:
    """rise/fall_capacitance against the largest measured, a range's ends against the smallest and the
    largest; and the capacitance OpenSTA reads (its `capacitance` property: the top of the rise range
    where there is one, else rise_capacitance) against the library's text."""
    failed = [a[0] for a in answer if not math.isfinite(a[1])]
    if failed:
        return [Finding(g, "capacitance", (), g.tables.get("capacitance", math.nan), None, False, failed[0])]
    out = []
    for k, d in enumerate(("rise", "fall")):
        name = f"{d}_capacitance"
        measured = [a[1 + k] for a in answer]
        if name not in g.tables or not measured:
            continue
        claims = [(name, g.tables[name], max(measured))]
        if f"{name}_range" in g.tables:
            low, high = g.tables[f"{name}_range"]
            claims += [(f"{name}_range low", low, min(measured)), (f"{name}_range high", high, max(measured))]
        for label, claimed, found in claims:
            ok = cap_consistent(claimed, found)
            out.append(Finding(g, label, (), claimed, found, ok, "" if ok else
                               f"{len(measured)} conditions measured: {min(measured):.4g} to {max(measured):.4g}",
                               len(measured)))
    sta = sta_capacitance(lib, g.cell, g.pin)
    claimed = g.tables["rise_capacitance_range"][1] if "rise_capacitance_range" in g.tables else \
        g.tables.get("rise_capacitance", g.tables.get("capacitance"))
    ok = abs(sta - claimed) <= STA_CAP_TOLERANCE * max(claimed, 1e-9)
    out.append(Finding(g, "capacitance read by OpenSTA", (), claimed, sta, ok, "" if ok else
                       f"OpenSTA reads {sta:.6g}"))
    return out


# --- report -----------------------------------------------------------------------------------------
def corner_of(path: Path, flavour: str | None = None, corner: str | None = None) -> tuple[str, str]:
    """The flavour and corner a library was made for: as given, else from its name (igra_asap7_R_TT...)."""
    m = re.search(r"^\s*library\s*\(\s*\w*?_(R|L|SL)_(TT|FF|SS)(?![A-Za-z0-9])", Path(path).read_text()[:20000], re.M)
    found = (flavour or (m and m.group(1)), corner or (m and m.group(2)))
    if None in found:
        raise ValueError(f"{path}: the library's name does not say its flavour and corner: give --flavour and --corner")
    return found


def _unit(kind: str) -> tuple[str, bool]:
    """How a kind's distance is shown: (unit, relative): delays, transitions and capacitances relative."""
    last = kind.split(" (")[0].split()[-1]
    return ("%", True) if "capacitance" in kind or last.startswith("cell_") or last.endswith("_transition") \
        else ("ps", False)


def rows(findings: list[Finding]) -> list[tuple[str, int, int, str]]:
    """Per kind of entry: points checked, consistent, worst distance between table and experiment."""
    by: dict[str, list[Finding]] = {}
    for f in findings:
        by.setdefault(f.kind, []).append(f)
    out = []
    for kind, fs in sorted(by.items()):
        unit, relative = _unit(kind)
        gaps = [abs(f.distance) / (abs(f.independent) if relative else 1.0) * (100 if relative else 1)
                for f in fs if f.distance is not None and math.isfinite(f.distance) and f.independent]
        worst = f"{max(gaps):.2f} {unit}" if gaps else "—"
        out.append((kind, len(fs), sum(f.consistent for f in fs), worst))
    return out


def report(results: dict[str, list[Finding]], command: str) -> str:
    """Markdown: the criterion, per corner and kind of entry the counts and the worst distance, then every
    inconsistency with its cause."""
    lines = ["# Independent verification of Igra's libraries (`igra verify`)", "",
             f"Made by `{command}`. Each entry is checked by an experiment of its own (igra/verify/independent.py: "
             "its own deck, stimulus planned on the library's own description of the cell, its own "
             "measurements), sharing with the characteriser only the netlist reader and ngspice. Delays and "
             f"transitions: direct runs off the grid against OpenSTA, within {100 * DELAY_TOLERANCE:g} % of the "
             "worst condition the group covers; capacitances within "
             f"{100 * CAP_TOLERANCE:g} % over every input assignment and stored value; constraints and pulse widths "
             "at grid points: value + δ passes under every condition (and every history before the release of "
             "an asynchronous pin), value − δ fails under one, δ = max("
             f"{DELTA_FLOOR:g} ps, {100 * DELTA_SHARE:g} %); a pulse must reach within {100 * FINAL:g} % of its rail "
             "at the pin. Distance: |library − independent| (the independent threshold by bisection, to "
             "2δ/32). Rows marked \"(worst of the conditional groups)\" count tables, each compared at every grid "
             "point with the largest of its conditional siblings (no simulation).", ""]
    for corner, findings in results.items():
        bad = [f for f in findings if not f.consistent]
        lines += [f"## {corner}: {len(findings) - len(bad)} of {len(findings)} consistent", "",
                  "| entry | points | consistent | worst distance |", "|---|---|---|---|"]
        lines += [f"| {k} | {n} | {c} | {w} |" for k, n, c, w in rows(findings)]
        if bad:
            lines += ["", "Inconsistent:", ""] + [f"- {f}" for f in bad]
        lines.append("")
    return "\n".join(lines)
