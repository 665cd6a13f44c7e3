"""Delay and transition of output events at one (input transition, load) point: one transient.

The transient walks the cell to each event's state with fast edges and applies the event's edge with
the table's input transition. Per event it measures delay (input to output delay thresholds) and
transition (output slew thresholds, divided by the library's slew derate); before each event it checks
the output is at its starting rail, and after every other step that the output is where the
switch-level plan says. A table's runs (`DelayRow`) start from the state the steps before the first
event settle at (measure.settled) instead of walking there from uic each time.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..arcs import Event
from ..decks import Bench, Transient, render
from ..simulate import LevelCheck, Simulator
from ..stimulus import Pace, Walk, schedule
from . import settled
from .followed import FOLLOWED, checks_for
from .meas import Delay, Level, Transition
from .settled import REST

SETTLED = 0.02      # of VDD: an output must be this close to its rail before a measured edge


@dataclass(frozen=True)
class DeckTask:
    """A picklable unit of pool work: run one deck and check its levels."""

    deck: str
    measures: tuple[str, ...]
    context: str
    levels: tuple[LevelCheck, ...] = ()

    def __call__(self, sim: Simulator) -> dict[str, float]:
        return sim.run(self.deck, list(self.measures), self.context, self.levels)

    def from_cache(self, sim: Simulator) -> dict[str, float] | None:
        return sim.run(self.deck, list(self.measures), self.context, self.levels, simulate=False)


def delay_task(bench: Bench, w: Walk, slew: float, load: float, pace: Pace, context: str,
               saved: tuple[str, ...] = (), start: tuple[tuple[str, float], ...] = (), first: int = 0) -> DeckTask:
    """`saved`: extra vectors to keep (for plots); by default only what is measured. With `start`
    (node voltages, see measure.settled) the run begins there and `w` is the rest of a walk whose
    first `first` steps led to it (its measurements keep the whole walk's step numbers)."""
    conv = bench.shape.conventions
    trip, vdd = conv.trip, conv.vdd
    farad = load * conv.cap_scale
    timed = schedule(w, bench.shape, pace, farad, slew, begin=REST if start else None)
    measures, checks = checks_for(w, timed, vdd, first=first)
    loads = {e.output for s in w.steps if (e := s.event)}
    for n, step in enumerate(w.steps):
        k = n + first
        e = step.event
        if e is None:
            continue
        begins = timed.starts[n]
        measures += [
            Delay(f"d{k}", e.related, e.related_rising, trip.delay_in_rise if e.related_rising else trip.delay_in_fall,
                  e.output, e.output_rising, trip.delay_out_rise if e.output_rising else trip.delay_out_fall, begins),
            Transition(f"t{k}", e.output, e.output_rising,
                       trip.slew_low_rise if e.output_rising else trip.slew_low_fall,
                       trip.slew_high_rise if e.output_rising else trip.slew_high_fall, begins),
            Level(f"pre{k}", e.output, begins),
        ]
        checks.append(LevelCheck(f"pre{k}", 0.0 if e.output_rising else vdd, SETTLED * vdd,
                                 f"v({e.output}) before the measured {e.related} edge"))
    run = Transient(purpose=context, initial=w.initial, edges=timed.edges,
                    loads=tuple((o, farad) for o in sorted(loads)), measures=tuple(measures), stop=timed.stop,
                    saved=saved, ic=start)
    return DeckTask(render(bench, run), tuple(m.name for m in measures), context, tuple(checks))


@dataclass(frozen=True)
class DelayRow:
    """A walk's events measured under one load at each input transition: one pool task. The steps
    before the first event do not depend on the transition; they are run once (measure.settled) and
    every transition's run starts where they end."""

    bench: Bench
    walk: Walk
    load: float                      # library units
    slews: tuple[float, ...]
    pace: Pace
    context: str

    @property
    def first(self) -> int:
        return next(k for k, step in enumerate(self.walk.steps) if step.event is not None)

    def settling(self):
        head, _ = self.walk.split(self.first)
        farad = self.load * self.bench.shape.conventions.cap_scale
        return settled.settling(self.bench, head, self.pace, farad, self.loaded, self.context)

    @property
    def loaded(self) -> tuple[str, ...]:
        return tuple(sorted({e.output for s in self.walk.steps if (e := s.event)}))

    def tasks(self, start: tuple[tuple[str, float], ...]) -> list[DeckTask]:
        _, tail = self.walk.split(self.first)
        return [delay_task(self.bench, tail, s, self.load, self.pace, f"{self.context} slew={s:g}",
                           start=start, first=self.first) for s in self.slews]

    def __call__(self, sim: Simulator) -> list[dict[str, float]]:
        start = settled.start(sim, self.bench, *self.settling())
        return [task(sim) for task in self.tasks(start)]

    def from_cache(self, sim: Simulator) -> list[dict[str, float]] | None:
        start = settled.start(sim, self.bench, *self.settling(), simulate=False)
        found = [task.from_cache(sim) for task in self.tasks(start)] if start is not None else [None]
        return None if any(v is None for v in found) else found


def read_events(w: Walk, values: dict[str, float], time_scale: float, slew_derate: float) -> dict[Event, tuple[float, float]]:
    """(delay, transition) per event, in library time units."""
    out = {}
    for k, step in enumerate(w.steps):
        if step.event is not None:
            out[step.event] = (values[f"d{k}"] / time_scale, values[f"t{k}"] / time_scale / slew_derate)
    return out


def levels_task(bench: Bench, w: Walk, nets: tuple[str, ...], pace: Pace, load: float, context: str,
                expect: tuple[tuple[str, int], ...] = ()) -> DeckTask:
    """Voltages of `nets` (ngspice names, e.g. an internal `Xcell.net`) once the walk's last step settles;
    `expect` (net, 0/1) pairs among them are checked."""
    conv = bench.shape.conventions
    farad = load * conv.cap_scale
    timed = schedule(w, bench.shape, pace, farad, pace.fast_slew)
    measures, checks = checks_for(w, timed, conv.vdd)
    at = timed.ends[-1] if timed.ends else timed.stop - pace.tail   # no step: the initial levels
    measures += [Level(f"at_{k}", net, at) for k, net in enumerate(nets)]
    wanted = dict(expect)
    checks += [LevelCheck(f"at_{k}", wanted[net] * conv.vdd, FOLLOWED * conv.vdd, f"v({net}) settled")
               for k, net in enumerate(nets) if net in wanted]
    run = Transient(purpose=context, initial=w.initial, edges=timed.edges,
                    loads=tuple((o, farad) for o in bench.outputs), measures=tuple(measures),
                    stop=at + pace.tail)
    return DeckTask(render(bench, run), tuple(m.name for m in measures), context, tuple(checks))
