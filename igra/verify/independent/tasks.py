"""The benches and tasks: the kit's netlist of a cell with the library's supplies, and one pool task per
checked entry (a check point's ±δ runs and bisection, a delay point's direct runs, a pin's charge runs),
each building its decks from the plan (experiment.py) and judging them by the criterion."""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

import numpy as np

from ... import netlist
from ...bounds import bound
from ...kit import Kit
from ...simulate import Simulator
from ...spice import SpiceError
from .criterion import HALVINGS, Finding, constraint_verdict, delta, judge
from .experiment import Bench, Edge, Run, measure
from .library import Group, Library
from .plan import Event, Plan, Probe, condition_words, plan_to, sides, states
from .cell import Cell

SETTLED = bound("run.settled").value     # of VDD: the output near its rail before the edges
OUTWARD = 6               # doubling steps outward when the threshold lies beyond ±δ
START = 300e-12           # s: power-up before the first edge
GAP = 250e-12             # s: between the planning edges (and before the measured ones)
FAST = 5.0                # library units: the planning edges' transition
SETTLE = 400e-12          # s: after the last measured edge, plus PER_SLEW per unit of its transition
PER_SLEW = 2.0
SETTLE_TRANSITIONS = 3.0  # a step waits this many of the output's slowest transition at its load
TAIL = 10e-12             # s simulated past the last measurement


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
        for side, first, state in itertools.product(sides(self.cell, {self.pin}, ""), (0, 1), states(self.cell)):
            levels = {p: side.get(p, first) for p in self.cell.inputs}
            plan = plan_to(self.cell, levels, state)
            if plan is not None:
                condition = condition_words(levels) + (f" stored {state}" if state else "")
                run = self.run(plan, first, condition)
                try:
                    values = sim.run(self.bench.deck(run), ["q1", "q2"], run.purpose)
                except SpiceError as exc:
                    out.append((f"{condition}: a run failed: {exc}", math.nan, math.nan))
                    continue
                q = {bool(1 - first): values["q1"], bool(first): values["q2"]}   # rising edge first if low
                out.append((condition, abs(q[True]) / h.vdd / h.cap_unit, abs(q[False]) / h.vdd / h.cap_unit))
        return out
