"""Delay and transition of output events at one (input transition, load) point: one transient.

The transient walks the cell to each event's state with fast edges and applies the event's edge with
the table's input transition. Per event it measures delay (input to output delay thresholds) and
transition (output slew thresholds, divided by the library's slew derate); before each event it checks
the output is at its starting rail, and after every other step that the output is where the
switch-level plan says.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..arcs import Event
from ..decks import Bench, Transient, render
from ..simulate import LevelCheck, Simulator
from ..stimulus import Pace, Walk, schedule
from .followed import FOLLOWED, checks_for
from ..decks.meas import Delay, Level, Transition
from . import values as readings
from ..bounds import bound

SETTLED = bound("run.settled").value   # of VDD: an output must be this close to its rail before a measured edge


@dataclass(frozen=True)
class DeckTask:
    """A picklable unit of pool work: run one deck and check its levels."""

    deck: str
    measures: tuple[str, ...]
    context: str
    levels: tuple[LevelCheck, ...] = ()

    def __call__(self, sim: Simulator) -> dict[str, float]:
        """The run's values, every measurement a finite number (see measure.values)."""
        return readings.run(sim, self.deck, self.measures, self.context, self.levels)

    def from_cache(self, sim: Simulator) -> dict[str, float] | None:
        return readings.run(sim, self.deck, self.measures, self.context, self.levels, simulate=False)


def delay_task(bench: Bench, w: Walk, slew: float, load: float, pace: Pace, context: str,
               saved: tuple[str, ...] = ()) -> DeckTask:
    """`saved`: extra vectors to keep (for plots); by default only what is measured."""
    conv = bench.shape.conventions
    trip, vdd = conv.trip, conv.vdd
    farad = load * conv.cap_scale
    timed = schedule(w, bench.shape, pace, farad, slew)
    measures, checks = checks_for(w, timed, vdd)
    loads = {e.output for s in w.steps if (e := s.event)}
    for k, step in enumerate(w.steps):
        e = step.event
        if e is None:
            continue
        start = timed.starts[k]
        measures += [
            Delay(f"d{k}", e.related, e.related_rising, trip.delay_in_rise if e.related_rising else trip.delay_in_fall,
                  e.output, e.output_rising, trip.delay_out_rise if e.output_rising else trip.delay_out_fall, start),
            Transition(f"t{k}", e.output, e.output_rising,
                       trip.slew_low_rise if e.output_rising else trip.slew_low_fall,
                       trip.slew_high_rise if e.output_rising else trip.slew_high_fall, start),
            Level(f"pre{k}", e.output, start),
        ]
        checks.append(LevelCheck(f"pre{k}", 0.0 if e.output_rising else vdd, SETTLED * vdd,
                                 f"v({e.output}) before the measured {e.related} edge"))
    run = Transient(purpose=context, initial=w.initial, edges=timed.edges,
                    loads=tuple((o, farad) for o in sorted(loads)), measures=tuple(measures), stop=timed.stop,
                    saved=saved)
    return DeckTask(render(bench, run), tuple(m.name for m in measures), context, tuple(checks))


def read_events(w: Walk, values: dict[str, float], time_scale: float, slew_derate: float,
                context: str = "") -> dict[Event, tuple[float, float]]:
    """(delay, transition) per event, in library time units. A delay or transition missing from `values`
    (an edge that never crossed) or not a finite number raises, naming it (see measure.values)."""
    out = {}
    for k, step in enumerate(w.steps):
        if step.event is not None:
            d, t = (readings.value(values, f"{m}{k}", context) for m in "dt")
            out[step.event] = (d / time_scale, t / time_scale / slew_derate)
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
