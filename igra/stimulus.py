"""Input sequences for transistor-level runs, planned on the switch-level state machine.

A testbench walks the cell from unknown state through one input change at a time to the state each
event needs, then applies the event. Every step carries the output level the switch-level model
predicts, so a run can check that the transistors did what the plan assumed.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .arcs import Event
from .recognize.fsm import Machine
from .waveform import Edge, InputShape


class PlanError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    pin: str
    rising: bool
    event: Event | None            # the measured event this edge is, if any
    expect: tuple[tuple[str, int], ...]   # outputs after the step settles


@dataclass(frozen=True)
class Walk:
    initial: tuple[tuple[str, int], ...]
    steps: tuple[Step, ...]
    start_expect: tuple[tuple[str, int], ...]   # outputs once the initial levels have settled

    @property
    def final(self) -> tuple[tuple[str, int], ...]:
        """The input levels once every step has been taken."""
        levels = dict(self.initial)
        for step in self.steps:
            levels[step.pin] = int(step.rising)
        return tuple(levels.items())


def _pre_state(m: Machine, e: Event):
    """Goal: a state with the event's side inputs, the related pin before its edge, the output before
    its edge, from which the edge gives the output after."""
    ri = m.inputs.index(e.related)
    side = dict(e.side)

    def goal(sid: int) -> bool:
        s = m.states[sid]
        if s.vector[ri] != (0 if e.related_rising else 1):
            return False
        if any(s.vector[m.inputs.index(p)] != v for p, v in side.items()):
            return False
        nid = s.moves[e.related]
        return (m.states[nid].binary and m.output(sid, e.output) == (0 if e.output_rising else 1)
                and m.output(nid, e.output) == (1 if e.output_rising else 0))
    return goal


def walk(m: Machine, events: list[Event]) -> Walk:
    """One input sequence that sets up and applies each event in turn."""
    outputs = m.outputs
    expect = lambda sid: tuple((o, m.output(sid, o)) for o in outputs)
    steps: list[Step] = []
    sid = None
    initial = None
    for e in events:
        path = m.path_to(_pre_state(m, e), start=sid)
        if path is None:
            raise PlanError(f"no input sequence reaches {e}")
        if sid is None:
            initial = path.initial
            sid = m.roots[initial]
        for pin in path.toggles:
            rising = m.states[sid].vector[m.inputs.index(pin)] == 0
            sid = m.states[sid].moves[pin]
            steps.append(Step(pin, rising, None, expect(sid)))
        sid = m.states[sid].moves[e.related]
        steps.append(Step(e.related, e.related_rising, e, expect(sid)))
    if initial is None:
        raise PlanError("nothing to plan")
    root = m.roots[initial]
    return Walk(tuple(zip(m.inputs, initial)), tuple(steps), expect(root))


@dataclass(frozen=True)
class Pace:
    """How long each step is given: its input edge, then long enough for the output to settle."""

    fast_slew: float                 # library time units, for edges that are not measured
    start: float = 100e-12           # s before the first edge, for the cell to settle from uic
    settle: float = 150e-12          # s after an edge ends, unloaded
    per_farad: float = 25e-12 / 1e-15   # s more per farad of load
    tail: float = 10e-12             # s simulated past the last slot, so it can be measured

    def after(self, load: float) -> float:
        return self.settle + self.per_farad * load


@dataclass(frozen=True)
class Timed:
    edges: tuple[Edge, ...]
    starts: tuple[float, ...]        # per step: when its slot begins (the previous one has settled)
    crossings: tuple[float, ...]     # per step: when its input crosses the delay threshold
    ends: tuple[float, ...]          # per step: when its slot ends (the outputs have settled)
    stop: float


def schedule(w: Walk, shape: InputShape, pace: Pace, load: float, slew: float,
             measured=lambda step: step.event is not None) -> Timed:
    """Times for a walk: measured edges get `slew`, the others the fast slew. The first edge waits for
    the outputs to settle from the all-zero start under their load; after that only a step that
    switches an output (or is measured) waits for the load, the others for the cell's inside alone:
    no simulated time is spent waiting for nothing."""
    t = pace.start + pace.after(load)
    edges, starts, crossings, ends = [], [], [], []
    before = dict(w.start_expect)
    for step in w.steps:
        starts.append(t)
        s = slew if measured(step) else pace.fast_slew
        lead = -shape.edge(Edge(step.pin, 0.0, step.rising, s))[0][0]
        crossing = t + lead
        edges.append(Edge(step.pin, crossing, step.rising, s))
        crossings.append(crossing)
        switches = measured(step) or any(before.get(o) != v for o, v in step.expect)
        t += shape.duration(s, step.rising) + (pace.after(load) if switches else pace.settle)
        ends.append(t)
        before = dict(step.expect)
    return Timed(tuple(edges), tuple(starts), tuple(crossings), tuple(ends), t + pace.tail)


def toggle_walk(m: Machine, pin: str) -> Walk:
    """A walk that raises and lowers `pin` once under every assignment of the other inputs and every
    value the first output can hold with them (a flop's stored bit changes what an input's gates see);
    every toggle of `pin` is a step to measure."""
    others = [p for p in m.inputs if p != pin]
    out = m.outputs[0] if m.outputs else None
    steps: list[Step] = []
    sid = None
    initial = None
    expect = lambda s: tuple((o, m.output(s, o)) for o in m.outputs)
    for bits, value in itertools.product(itertools.product((0, 1), repeat=len(others)), (0, 1)):
        side = dict(zip(others, bits))
        goal = lambda s: (m.states[s].vector[m.inputs.index(pin)] == 0 and
                          all(m.states[s].vector[m.inputs.index(p)] == v for p, v in side.items()) and
                          (out is None or m.output(s, out) == value))
        path = m.path_to(goal, start=sid)
        if path is None:
            continue
        if sid is None:
            initial, sid = path.initial, m.roots[path.initial]
        for p in path.toggles + (pin, pin):
            rising = m.states[sid].vector[m.inputs.index(p)] == 0
            sid = m.states[sid].moves[p]
            steps.append(Step(p, rising, None, expect(sid)))
    if initial is None:
        raise PlanError(f"no state lets {pin} toggle")
    return Walk(tuple(zip(m.inputs, initial)), tuple(steps), ())
