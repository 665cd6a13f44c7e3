"""Constraint tables by search: setup, hold, recovery, removal, non-sequential checks, pulse widths.

Every check is one experiment with a variable time τ between two edges:
- setup kinds (setup, recovery, non_seq_setup): the constrained edge comes τ *before* the related one;
- hold kinds (hold, removal, non_seq_hold): the constrained edge comes τ *after* the related one;
- pulse (min_pulse_width): the pin's two edges are τ apart (50 % to 50 %).
The other side is always relaxed: in a setup run the constrained pin keeps its new value for the rest
of the run (hold is infinite); in a hold run the data was set before the walk to the check ended,
at least one settling slot before the related edge (setup is ample).
The walk to the check's state is run once per table (`TableTask.start`); every trial starts from the
node voltages it settled at (`.ic`), so a trial simulates only the two edges and the output's answer.

Pass/fail of one run (the criterion written into the Liberty header and the report):
  the output comes within 10 % of VDD of the rail the switch-level plan predicts for the check
  passing, and is still there when the window ends (where it switches after the last input edge
  is over, the run stops once it is there, ngspice `stop when`: no input moves after that); where
  the output switches, its delay from the edge that makes it switch is at most (1 + BOUND) times
  the same delay with τ relaxed; where it must not switch, it never strays more than 10 % of VDD
  from its rail. A pulse must also reach full swing at the pin (within 10 % of VDD of the rail it
  goes to): a pulse narrower than that is not a pulse the driver delivers, whatever the cell does
  with it (the kit's own convention: its min_pulse_width equals the slew from 40 ps up).
A run that ends metastable (off both rails) fails. The table value is the smallest passing τ, found
from the neighbouring grid points' answers by secant steps on the push-out curve, tested in pairs
that straddle the estimate, with bisection as the fallback, to 0.1 ps (see `search`). A search that
cannot bracket the boundary raises with the deck.
"""
from __future__ import annotations

import itertools
import math

from dataclasses import dataclass, field, replace

import numpy as np

from ..arcs import Check
from ..decks import Bench, Transient, render
from ..recognize.fsm import Machine, Path
from ..simulate import LevelCheck, Simulator
from ..spice import SpiceError
from ..stimulus import Pace, PlanError, Step, Walk
from ..waveform import Edge
from . import settled
from .followed import FOLLOWED
from ..decks.meas import Delay, Extreme, Level
from .settled import REST
from . import values as readings
from ..bounds import bound

BOUND = bound("constraint_criterion.push_out").value    # push-out allowed over the relaxed delay
FINAL = bound("constraint_criterion.final").value       # of VDD: how close to the expected rail a passing run ends
RESOLUTION = bound("constraint_criterion.resolution").value * 1e-12   # s: the search brackets this tightly
SPAN = 600e-12          # s: |τ| searched up to this; τ = SPAN is the relaxed run
FIRST_STEP = 10e-12     # s: first step outward while bracketing, with no neighbour to start from
NEAR_STEP = 1e-12       # s: the same, starting from a neighbouring grid point's answer
MAX_TRIALS = int(bound("search.max_trials").value)   # runs of one search before it fails loudly


@dataclass(frozen=True)
class Scenario:
    """A check made concrete on the state machine: where to start and which edges, in passing order."""

    walk: Walk
    edges: tuple[tuple[str, bool, str], ...]   # (pin, rising, "C" constrained | "R" related), passing order
    trigger: int | None                         # the edge after which the output switches, if it does
    output: str
    before: int
    after: int
    kind: str                                   # setup, hold, pulse
    through: bool = False                       # a pulse the output passes on (and ends where it began)
    histories: tuple[Walk, ...] = ()            # other walks to the same state (see `histories`)

    @property
    def walks(self) -> tuple[Walk, ...]:
        return (self.walk,) + self.histories


def scenario(m: Machine, chk: Check) -> Scenario:
    """The shortest walk to a state where the check's two orders (or pulse and no pulse) leave the output
    different, preferring one where the output also switches (so there is a delay to push out)."""
    C = (chk.constrained, chk.constrained_rising, "C")
    R = (chk.related, chk.related_rising, "R")
    if chk.kind == "pulse":
        order, failing = (C, (chk.constrained, not chk.constrained_rising, "R")), ()
    elif chk.kind == "setup":
        order, failing = (C, R), (R, C)
    else:
        order, failing = (R, C), (C, R)
    side = dict(chk.side)
    output = m.outputs[0]

    def run(sid, edges):
        for pin, _, _ in edges:
            sid = m.states[sid].moves[pin]
        return sid

    pre = {chk.constrained: 0 if chk.constrained_rising else 1}
    if chk.kind != "pulse":
        pre[chk.related] = 0 if chk.related_rising else 1

    def fits(sid, switching: bool) -> bool:
        vec = dict(zip(m.inputs, m.states[sid].vector))
        if any(vec[p] != v for p, v in side.items() if p not in pre) or any(vec[p] != v for p, v in pre.items()):
            return False
        end, other = run(sid, order), run(sid, failing)
        if not (m.states[end].binary and m.states[other].binary):
            return False
        after, fail = m.output(end, output), m.output(other, output)
        return after != fail and (not switching or m.output(sid, output) != after)

    def passes_through(sid) -> bool:
        """A pulse that leaves the output where it was, after copying it (a clock gate's enabled clock)."""
        vec = dict(zip(m.inputs, m.states[sid].vector))
        if any(vec[p] != v for p, v in side.items() if p not in pre) or any(vec[p] != v for p, v in pre.items()):
            return False
        first, end = run(sid, order[:1]), run(sid, order)
        return (m.states[first].binary and m.states[end].binary and
                m.output(first, output) != m.output(sid, output) == m.output(end, output))

    goals = [lambda sid: fits(sid, True), lambda sid: fits(sid, False)]
    if chk.kind == "pulse":
        goals.append(passes_through)
    for goal in goals:
        path = m.path_to(goal)
        if path is not None:
            break
    else:
        raise PlanError(f"no state makes {chk} observable at {output}")
    w = _walk(m, path.initial, path.toggles, output)
    sid = m.follow(path)
    before = m.output(sid, output)
    first = m.states[sid].moves[order[0][0]]
    after = m.output(run(sid, order), output)
    if goal is passes_through:
        return Scenario(w, order, 0, output, before, after, chk.kind, through=True)
    trigger = None if before == after else (0 if m.output(first, output) == after else 1)
    return Scenario(w, order, trigger, output, before, after, chk.kind)


def _walk(m: Machine, initial: tuple[int, ...], toggles: tuple[str, ...], output: str) -> Walk:
    """The walk that sets `initial` on an unknown cell and then toggles the pins in turn, each step
    expecting the output the machine predicts."""
    sid = m.roots[initial]
    steps = []
    for pin in toggles:
        rising = m.states[sid].vector[m.inputs.index(pin)] == 0
        sid = m.states[sid].moves[pin]
        steps.append(Step(pin, rising, None, ((output, m.output(sid, output)),)))
    return Walk(tuple(zip(m.inputs, initial)), tuple(steps), ())


def histories(m: Machine, scen: Scenario, pin: str, active: int, inactive: dict[str, int],
              clock: str | None) -> Scenario:
    """The scenario of a check that releases the asynchronous `pin`, with every history that leads to its
    state: the pin asserted from the start, or asserted after the cell held 0 and after it held 1 (every
    asynchronous pin inactive, `inactive`); each without and with a clock pulse during the assertion, just
    before the check. The histories leave the same logic state but not the same charge: a stack node that
    no switch drives while the pin is asserted keeps what came before (DFFASRHQNx1's master latch, while
    RESETN and CLK are low), and the release's timing depends on it."""
    out, held = scen.output, {pin: active}
    initial = tuple(v for _, v in scen.walk.initial)
    goal = m.follow(Path(initial, tuple(st.pin for st in scen.walk.steps)))
    bases = []
    start = m.path_to(lambda sid: sid == goal, held=held)
    if start is not None:
        bases.append((start.initial, start.toggles))
    target = dict(zip(m.inputs, m.states[goal].vector))
    sides = {p: v for p, v in target.items() if p not in inactive and p != clock}
    for value, early in itertools.product((0, 1), (False, True)):
        want = inactive | (sides if early else {})
        stored = m.path_to(lambda sid: m.output(sid, out) == value and all(
            m.states[sid].vector[m.inputs.index(p)] == v for p, v in want.items()))
        if stored is None:
            continue
        asserted = m.states[m.follow(stored)].moves[pin]
        rest = m.path_to(lambda sid: sid == goal, start=asserted, held=held)
        if rest is not None:
            bases.append((stored.initial, stored.toggles + (pin,) + rest.toggles))
    walks = []
    for init, toggles in bases:
        walks.append((init, toggles))
        if clock is not None and clock != pin:
            pulsed = m.follow(Path(init, toggles + (clock, clock)))
            back = m.path_to(lambda sid: sid == goal, start=pulsed, held=held)
            if back is not None:
                walks.append((init, toggles + (clock, clock) + back.toggles))
    found = tuple(_walk(m, i, t, out) for i, t in dict.fromkeys(walks))
    return replace(scen, histories=tuple(w for w in found if w != scen.walk))


@dataclass
class Trial:
    tau: float
    passed: bool
    delay: float | None      # s, output delay from the triggering edge (None: did not switch)
    glitch: float | None = None   # fraction of VDD the output strayed, where it must not switch
    simulated: bool = True        # False: judged without a run (a pulse short of full swing)


@dataclass
class CheckRun:
    """One grid point's runs of one check: builds the deck for a τ and judges it."""

    bench: Bench
    scen: Scenario
    c_slew: float
    r_slew: float
    pace: Pace
    load: float              # library units
    context: str
    start: tuple[tuple[str, float], ...]   # node voltages the walk settles at (TableTask.start)
    bound: float = BOUND
    trials: list[Trial] = field(default_factory=list)

    def deck(self, tau: float):
        run, checks, optional = self.transient(tau)
        return render(self.bench, run), tuple(run.measure_names), checks, optional

    def transient(self, tau: float) -> tuple[Transient, tuple[LevelCheck, ...], tuple[str, ...]]:
        """One trial: from the walk's settled state (`start`), the two edges of the check after a short
        rest, then long enough for the output to settle under its load (or, where it switches after
        both edges are over, until it is within FINAL of its rail); with the levels to check and the
        measurements that may find nothing."""
        conv = self.bench.shape.conventions
        shape, vdd, trip = self.bench.shape, conv.vdd, conv.trip
        farad = self.load * conv.cap_scale
        slews = [self.slew(role) for _, _, role in self.scen.edges]
        leads = [-shape.edge(Edge(p, 0.0, r, s))[0][0] for (p, r, _), s in zip(self.scen.edges, slews)]
        durations = [shape.duration(s, r) for (_, r, _), s in zip(self.scen.edges, slews)]
        # the first edge of the passing order crosses at `anchor`, the second τ later (or earlier):
        # both start after the rest, and no time is spent waiting for nothing
        anchor = REST + max(leads[0], leads[1] - tau)
        times = [anchor, anchor + tau]
        edges = [Edge(p, t, r, s) for (p, r, _), t, s in zip(self.scen.edges, times, slews)]
        end = max(t - lead + d for t, lead, d in zip(times, leads, durations)) + self.pace.after(farad)
        window = min(t - lead for t, lead in zip(times, leads))
        out = self.scen.output
        measures = [Level("start", out, 0.0), Level("fin", out, end)]
        checks = (LevelCheck("start", self.scen.before * vdd, FOLLOWED * vdd, f"v({out}) in the settled start"),)
        optional, stop_when = (), None
        if self.scen.trigger is not None:
            pin, rising, _ = self.scen.edges[self.scen.trigger]
            goes_to = 1 - self.scen.before if self.scen.through else self.scen.after
            measures.append(Delay("d", pin, rising, trip.delay_in_rise if rising else trip.delay_in_fall, out,
                                  bool(goes_to), trip.delay_out_rise if goes_to else trip.delay_out_fall,
                                  times[self.scen.trigger] - leads[self.scen.trigger]))
            optional = ("d",)
            k, other = self.scen.trigger, 1 - self.scen.trigger
            if self.scen.through:
                measures.append(Extreme("peak", out, "MAX" if goes_to else "MIN", window, end))
            elif times[other] - leads[other] + durations[other] <= times[k] - leads[k]:
                # the other edge is over before the triggering one starts, so no input moves once the
                # output is within FINAL of the rail it must reach: the run has its answer there and
                # stops (`fin`, past the stop, finds nothing). Otherwise a later edge may still undo
                # the switch (a latch closing too early, a pulse too narrow): the run goes to the end.
                stop_when = (out, bool(goes_to), (1 - FINAL) * vdd if goes_to else FINAL * vdd)
                optional = ("d", "fin")
        else:
            measures.append(Extreme("peak", out, "MAX" if self.scen.after == 0 else "MIN", window, end))
        if self.scen.kind == "pulse":
            # the pin's own extreme, before its second edge crosses the threshold (the run may stop soon after)
            pin, high, _ = self.scen.edges[0]
            measures.append(Extreme("swing", pin, "MAX" if high else "MIN", window, times[1]))
        run = Transient(purpose=f"{self.context} tau={tau * 1e12:.2f}ps", initial=self.scen.walk.final,
                        edges=tuple(edges), loads=((out, farad),), measures=tuple(measures),
                        stop=end + self.pace.tail, ic=self.start, stop_when=stop_when)
        return run, checks, optional

    def slew(self, role: str) -> float:
        """A pulse's two edges both have the constrained pin's transition."""
        return self.c_slew if role == "C" or self.scen.kind == "pulse" else self.r_slew

    @property
    def trigger_slew(self) -> float | None:
        return None if self.scen.trigger is None else self.slew(self.scen.edges[self.scen.trigger][2])

    def readable(self, values: dict, relaxed: float | None) -> None:
        """Every measurement `judge` reads a finite number: `fin` (None: the run stopped once the output
        was there), the pin's `swing` of a pulse, the output's `peak` where it must not switch or passes
        a pulse on, its delay `d` where it switches (None: it did not), and the relaxed delay. Else it
        raises, naming the measurement (see measure.values)."""
        s = self.scen
        needed = [("fin", True)] + [("swing", False)] * (s.kind == "pulse") \
            + [("peak", False)] * (s.trigger is None or s.through) + [("d", True)] * (s.trigger is not None)
        for name, may_be_none in needed:
            readings.value(values, name, self.context, may_be_none)
        if relaxed is not None and not readings.finite(relaxed):
            raise readings.MeasurementError(f"the relaxed delay is {relaxed!r}, not a finite number",
                                            context=self.context)

    def judge(self, values: dict, relaxed: float | None) -> tuple[bool, float | None, float | None]:
        """Passed, the delay (None: no switch) and the stray (checks whose output must not switch).
        No `fin`: the run stopped when the output came within FINAL of its rail (see `transient`).
        A measurement the verdict reads that is missing, or not a finite number, raises (`readable`)."""
        self.readable(values, relaxed)
        vdd = self.bench.vdd
        if self.scen.kind == "pulse":
            high = self.scen.edges[0][1]
            if abs(values["swing"] - high * vdd) > FINAL * vdd:
                return False, None, None   # the pulse did not reach full swing at the pin
        final_ok = values["fin"] is None or abs(values["fin"] - self.scen.after * vdd) <= FINAL * vdd
        if self.scen.trigger is None:
            stray = abs(values["peak"] - self.scen.after * vdd) / vdd
            return final_ok and stray <= FINAL, None, stray
        d = values["d"]
        if d is None or not final_ok:
            return False, d, None
        if self.scen.through and abs(values["peak"] - (1 - self.scen.before) * vdd) > FINAL * vdd:
            return False, d, None      # the output's pulse did not reach its rail
        return (relaxed is None or d <= (1 + self.bound) * relaxed), d, None

    @property
    def full_swing(self) -> float:
        """s: the narrowest pulse that reaches within FINAL of its rail at the pin. Its first edge gets
        there a time a after crossing the threshold, its second leaves there a time b before crossing it;
        the pin's waveform is the lower of the two (the higher, for a low pulse), so the width is a + b.
        -inf for a check that is not a pulse (any τ can be run)."""
        if self.scen.kind != "pulse":
            return -math.inf
        vdd = self.bench.vdd
        (pin, high, _), (_, back, _) = self.scen.edges
        level = (1 - FINAL) * vdd if high else FINAL * vdd
        edge = lambda rising: self.bench.shape.edge(Edge(pin, 0.0, rising, self.c_slew))
        return self._reach(edge(high), level) - self._reach(edge(back), level)

    @staticmethod
    def _reach(points: list[tuple[float, float]], level: float) -> float:
        """When a monotonic edge (time, volts) passes `level`."""
        times, volts = np.array([t for t, _ in points]), np.array([v for _, v in points])
        order = np.argsort(volts)
        return float(np.interp(level, volts[order], times[order]))

    def trial(self, sim: Simulator, tau: float, relaxed: float | None) -> Trial:
        """One run at τ; a pulse narrower than full swing fails without one (see `judge`)."""
        if tau < self.full_swing:
            t = Trial(tau, False, None, simulated=False)
            self.trials.append(t)
            return t
        deck, names, checks, optional = self.deck(tau)
        values = readings.run(sim, deck, names, f"{self.context} tau={tau * 1e12:.2f}ps", checks, optional=optional)
        passed, d, stray = self.judge(values, relaxed)
        t = Trial(tau, passed, d, stray)
        self.trials.append(t)
        return t

    def fail_loudly(self, sim: Simulator, message: str, tau: float):
        deck = self.deck(tau)[0]
        raise SpiceError(message, deck=sim.save_failed(deck), context=self.context)


def distance(t: Trial, relaxed: float | None, bound: float) -> float | None:
    """How far a run is from the boundary, on a scale near linear in τ (None: the run tells nothing).

    The push-out over the relaxed delay grows about exponentially as τ shrinks, so for runs that
    switched late (passing ones, and failing ones past the bound) this is ln(push-out) − ln(bound ·
    relaxed); for a check whose output must not switch, ln(glitch) − ln(FINAL). Zero on the boundary."""
    if t.glitch is not None:
        return math.log(max(t.glitch, 1e-6)) - math.log(FINAL) if t.glitch < 0.5 else None
    if relaxed is None or t.delay is None or t.delay <= relaxed:
        return None
    if not t.passed and t.delay <= (1 + bound) * relaxed:
        return None
    return math.log(t.delay - relaxed) - math.log(bound * relaxed)


def nearest(trials: list[Trial], relaxed: float | None, bound: float) -> list[tuple[float, float]]:
    """(τ, distance) of the (up to) two runs nearest the boundary that have a distance."""
    return sorted(((t.tau, g) for t in trials if (g := distance(t, relaxed, bound)) is not None),
                  key=lambda p: abs(p[1]))[:2]


def slope(trials: list[Trial], relaxed: float | None, bound: float) -> float | None:
    """d(distance)/dτ through the two runs nearest the boundary (per s), for the next grid point."""
    usable = nearest(trials, relaxed, bound)
    if len(usable) < 2 or usable[0][0] == usable[1][0]:
        return None
    (ta, ga), (tb, gb) = usable
    k = (ga - gb) / (ta - tb)
    return k if k < 0 else None


def refuse_garbled(sim: Simulator, run: CheckRun, t: Trial) -> Trial:
    """The trial, if its τ, delay and stray are finite numbers (or None); else the search fails loudly,
    naming the one that is not."""
    for what, x in (("tau", t.tau), ("delay", t.delay), ("stray", t.glitch)):
        if x is not None and not readings.finite(x):
            run.fail_loudly(sim, f"a trial's {what} is {x!r}, not a finite number",
                            t.tau if readings.finite(t.tau) else SPAN)
    return t


def search(sim: Simulator, run: CheckRun, relaxed: float | None, guess: float, step: float,
           borrowed: float | None = None) -> float:
    """The smallest passing τ (s), starting from `guess` (a neighbouring point's answer).

    Where runs have a `distance`, the boundary is estimated as its root: the secant through the two
    runs nearest the boundary, or, while only one run has a distance, a Newton step with the slope
    `borrowed` from the neighbouring point (the curves of neighbours are near parallel). An estimate is tested as a
    pair straddling it by just under half the resolution: when it is right, the pair closes the search. An
    estimate that misses twice in a row, one that falls outside the bracket, or one after two runs that
    did not halve the bracket gives way to bisection; with no bracket yet the search steps outward by
    `step`, doubling. So the bracket keeps shrinking and the search always ends; one that has not closed
    in MAX_TRIALS runs fails loudly, and so does one given, or whose trial gives, a number that is not
    finite (`refuse_garbled`)."""
    for what, x in (("starting tau", guess), ("first step", step), ("relaxed delay", relaxed),
                    ("borrowed slope", borrowed)):
        if x is not None and not readings.finite(x):
            run.fail_loudly(sim, f"the search's {what} is {x!r}, not a finite number", SPAN)
    trials: list[Trial] = [run.trial(sim, guess, relaxed)]

    def estimate() -> float | None:
        usable = nearest(trials, relaxed, run.bound)
        if len(usable) == 1 and borrowed is not None:
            (ta, ga), = usable
            return ta - ga / borrowed
        if len(usable) < 2 or usable[0][1] == usable[1][1]:
            return None
        (ta, ga), (tb, gb) = usable
        return ta - ga * (ta - tb) / (ga - gb)

    misses, expected, widths = 0, None, []
    while True:
        last = refuse_garbled(sim, run, trials[-1])
        if expected is not None:
            misses = 0 if last.passed == expected else misses + 1
        fails = [t for t in trials if not t.passed]
        passes = [t for t in trials if t.passed]
        lo = max(fails, key=lambda t: t.tau) if fails else None
        hi = min(passes, key=lambda t: t.tau) if passes else None
        if lo is not None and hi is not None:
            if hi.tau - lo.tau <= RESOLUTION:
                return hi.tau
            widths.append(hi.tau - lo.tau)
        stalled = len(widths) >= 3 and widths[-1] > widths[-3] / 2
        est = estimate() if misses < 2 and not stalled else None
        low = max(lo.tau if lo else hi.tau - 8 * step, -SPAN)
        high = min(hi.tau if hi else lo.tau + 8 * step, SPAN)
        expected = None
        if est is not None and low < est < high:
            # expected to fail, to pass: a pair just inside the resolution, so that it closes the search
            below, above = est - 0.45 * RESOLUTION, est + 0.45 * RESOLUTION
            if hi is not None and (hi.tau - below <= RESOLUTION or lo is None):
                tau, expected = below, False
            elif lo is not None and (above - lo.tau <= RESOLUTION or hi is None):
                tau, expected = above, True
            else:
                tau, expected = (below, False) if last.passed else (above, True)
            tau = min(max(tau, low + RESOLUTION / 4), high - RESOLUTION / 4)
        elif lo is not None and hi is not None:
            tau = 0.5 * (lo.tau + hi.tau)
        elif hi is not None:
            if hi.tau <= -SPAN:
                run.fail_loudly(sim, f"every run passes down to tau = -{SPAN * 1e12:.0f} ps: the check cannot "
                                     "be bracketed", -SPAN)
            tau = max(hi.tau - step, -SPAN)
            step *= 2
        else:
            if lo.tau >= SPAN:
                run.fail_loudly(sim, f"no passing run up to tau = {SPAN * 1e12:.0f} ps: the check cannot be "
                                     "bracketed", SPAN)
            tau = min(lo.tau + step, SPAN)
            step *= 2
        if len(trials) >= MAX_TRIALS:
            run.fail_loudly(sim, f"the search did not close in {MAX_TRIALS} runs (the specification's "
                                 "search.max_trials bound)", tau)
        trials.append(run.trial(sim, tau, relaxed))


def extrapolate(line: list[float]) -> float:
    """The next value along a row or column of a table from up to three before it (constant, linear,
    quadratic in the index). Constraints along a slew axis bend upward; on the kit's doubling grids
    the quadratic guess is several times closer than the linear one."""
    if len(line) >= 3:
        return 3 * line[-1] - 3 * line[-2] + line[-3]
    return 2 * line[-1] - line[-2] if len(line) == 2 else line[-1]


@dataclass(frozen=True)
class TableTask:
    """One check's whole table: grid points in turn, each search starting from a neighbour's answer
    (the same constrained slew at the previous related slew, else the previous constrained slew).
    The relaxed delay depends only on the slew of the edge that makes the output switch, so it is
    measured once per such slew."""

    bench: Bench
    scen: Scenario
    c_slews: tuple[float, ...]
    r_slews: tuple[float, ...]      # one dummy entry for a pulse width (its table has no related slew)
    pace: Pace
    load: float
    context: str
    time_scale: float
    bound: float = BOUND

    @property
    def points(self) -> int:
        return len(self.c_slews) * len(self.r_slews)

    def settling(self, walk: Walk | None = None) -> tuple[Transient, tuple[LevelCheck, ...]]:
        """The scenario's walk (or one of its histories) under the check's load (see measure.settled)."""
        farad = self.load * self.bench.shape.conventions.cap_scale
        return settled.settling(self.bench, walk or self.scen.walk, self.pace, farad, self.scen.output,
                                self.context)

    def whole(self, trial: Transient) -> Transient:
        """The same trial in one deck after the whole walk from uic, its edges as long after the walk's
        last slot: the reference a trial from the settled start is checked against (tests,
        bench/window.py)."""
        walk, _ = self.settling()
        t0 = walk.stop
        shift = lambda m: replace(m, **{k: getattr(m, k) + t0 for k in ("after", "at", "start", "stop")
                                        if hasattr(m, k)})
        return Transient(f"{trial.purpose}, after the whole walk", walk.initial,
                         walk.edges + tuple(replace(e, time=e.time + t0) for e in trial.edges), trial.loads,
                         tuple(shift(m) for m in trial.measures if m.name != "start"), trial.stop + t0)

    def starts(self, sim: Simulator) -> list[tuple[tuple[str, float], ...]]:
        """The states the trials of the table start from, one per history that leaves a state of its own
        (a node SAME_STATE apart or more), each run once per table. Two histories that leave different
        nodes (one missing from a run's values) cannot be compared: that raises, naming the nodes."""
        found = []
        for walk in self.scen.walks:
            state = settled.start(sim, self.bench, *self.settling(walk))
            nodes = {n for n, _ in state}
            if found and nodes != {n for n, _ in found[0]}:
                other = {n for n, _ in found[0]}
                raise readings.MeasurementError(
                    f"the settled starts of the table's histories leave different nodes: "
                    f"{', '.join(sorted(nodes ^ other))} in one only", context=self.context)
            if not any(_same(state, other) for other in found):
                found.append(state)
        return found

    def __call__(self, sim: Simulator) -> tuple[list[list[float]], list[list[int]]]:
        """Every grid point's answer: the largest over the distinct starts. The start that set the last
        answer is searched first; every other one is tried at that answer, and searched further only
        where it fails there."""
        starts = self.starts(sim)
        relaxed: dict[tuple[int, float], float] = {}
        answers = [[0.0] * len(self.r_slews) for _ in self.c_slews]
        slopes: dict[tuple[int, int], float | None] = {}
        counts = [[0] * len(self.r_slews) for _ in self.c_slews]
        first = 0
        for j, r_slew in enumerate(self.r_slews):
            for i, c_slew in enumerate(self.c_slews):
                # the neighbours' trend carried over: a(i, j-1) + a(i-1, j) - a(i-1, j-1) inside the
                # table, the answers before it extrapolated along its first row or column
                a = answers
                if i and j:
                    guess = a[i][j - 1] + a[i - 1][j] - a[i - 1][j - 1]
                elif i or j:
                    guess = extrapolate([a[k][0] for k in range(i)] if i else a[0][:j])
                guess, step = (guess * self.time_scale, NEAR_STEP) if (i or j) else (0.0, FIRST_STEP)
                borrowed = slopes.get((i, j - 1)) or slopes.get((i - 1, j))
                best = None
                for k in [first] + [k for k in range(len(starts)) if k != first]:
                    run = CheckRun(self.bench, self.scen, c_slew, r_slew, self.pace, self.load,
                                   f"{self.context} constrained={c_slew:g}" + ("" if self.scen.kind == "pulse"
                                                                              else f" related={r_slew:g}")
                                   + (f" history {k + 1} of {len(starts)}" if len(starts) > 1 else ""),
                                   starts[k], self.bound)
                    ref = self._relaxed(sim, run, k, relaxed)
                    if best is None:
                        best, first = search(sim, run, ref, guess, step, borrowed), k
                        slopes[(i, j)] = slope(run.trials, ref, self.bound)
                    elif not run.trial(sim, best, ref).passed:
                        best, first = search(sim, run, ref, best, NEAR_STEP), k
                        slopes[(i, j)] = slope(run.trials, ref, self.bound)
                    counts[i][j] += len({t.tau for t in run.trials if t.simulated})
                answers[i][j] = best / self.time_scale
        return answers, counts

    @staticmethod
    def _relaxed(sim: Simulator, run: CheckRun, start: int, known: dict) -> float | None:
        """The delay with τ relaxed from this start, measured once per start and slew of the edge that
        makes the output switch (None where it does not switch)."""
        key = run.trigger_slew
        if key is None:
            return None
        if (start, key) not in known:
            t = run.trial(sim, SPAN, None)
            if not t.passed:
                run.fail_loudly(sim, "the relaxed run does not pass: the check is not what the plan says", SPAN)
            known[(start, key)] = t.delay
        return known[(start, key)]


SAME_STATE = bound("run.same_state").value    # V: two settled starts closer than this on every node are one


def _same(a: tuple[tuple[str, float], ...], b: tuple[tuple[str, float], ...]) -> bool:
    da, db = dict(a), dict(b)
    return da.keys() == db.keys() and all(abs(da[n] - db[n]) < SAME_STATE for n in da)
