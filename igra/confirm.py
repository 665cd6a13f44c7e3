"""Confirm a recognised cell at transistor level before anything is written.

One transient walks the cell through every delay event the switch-level analysis predicts (capture
edges, transparency, set/clear polarity and priority, output polarity, static functions), with fast
edges and the smallest table load. After every input change the output must settle where the analysis
said; each event's delay is measured and kept as evidence. A guess the simulation does not confirm is
an error naming the step, never a written arc.
"""
from __future__ import annotations

from dataclasses import dataclass

from .arcs import Event, Role
from .decks import Bench
from .discover import Recognised, RecognitionError
from .measure.delay import DeckTask, delay_task, read_events
from .pool import run_tasks
from .simulate import Setup, Stats
from .spice import SpiceError
from .stimulus import Pace, walk


@dataclass(frozen=True)
class Evidence:
    event: Event
    delay_ps: float
    transition_ps: float

    def sentence(self) -> str:
        side = ", ".join(f"{p}={v}" for p, v in self.event.side)
        e = self.event
        return (f"{e.output} {'rises' if e.output_rising else 'falls'} {self.delay_ps:.1f} ps after "
                f"{e.related} {'rises' if e.related_rising else 'falls'}" + (f" with {side}" if side else ""))


def events_to_confirm(rec: Recognised) -> list[Event]:
    events = {e for a in rec.arcs if a.timing_type.role is Role.DELAY for _, evs in a.probes for e in evs}
    return sorted(events, key=lambda e: (e.related, e.side, e.output_rising))


def confirmation_task(rec: Recognised, bench: Bench, pace: Pace, slew: float, load: float) -> tuple[DeckTask, object]:
    w = walk(rec.machine, events_to_confirm(rec))
    return delay_task(bench, w, slew, load, pace, f"{rec.cell} confirmation of the recognised behaviour"), w


def confirm(rec: Recognised, bench: Bench, setup: Setup, pace: Pace, slew: float, load: float,
            stats: Stats | None = None) -> list[Evidence]:
    task, w = confirmation_task(rec, bench, pace, slew, load)
    try:
        values = run_tasks(setup, [task], 1, "confirmation", stats)[0]
    except SpiceError as exc:
        raise RecognitionError(f"{rec.cell}: the transistor-level run does not confirm the recognised "
                               f"behaviour: {exc}") from None
    conv = bench.shape.conventions
    measured = read_events(w, values, conv.time_scale, conv.slew_derate)
    return [Evidence(e, d, t) for e, (d, t) in measured.items()]
