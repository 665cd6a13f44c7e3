"""Confirm a recognised cell at transistor level before anything is written.

One transient walks the cell through every delay event the switch-level analysis predicts (capture
edges, transparency, set/clear polarity and priority, output polarity, static functions), with fast
edges and the smallest table load. After every input change the output must settle where the analysis
said; each event's delay is measured and kept as evidence. A guess the simulation does not confirm is
an error naming the step, never a written arc.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .arcs import Event, Role
from .decks import Bench
from .discover import Recognised, RecognitionError
from .measure.delay import DeckTask, delay_task, levels_task, read_events
from .pool import run_tasks
from .simulate import Setup, Stats
from .spice import SpiceError
from .stimulus import Pace, Step, Walk, walk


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


def confirmation_task(rec: Recognised, bench: Bench, pace: Pace, slew: float, load: float) -> tuple[DeckTask, Walk]:
    """The walk through every event; for a cell without inputs (a tie cell), its settled output levels."""
    context = f"{rec.cell} confirmation of the recognised behaviour"
    events = events_to_confirm(rec)
    if events:
        w = walk(rec.machine, events)
        return delay_task(bench, w, slew, load, pace, context), w
    m = rec.machine
    settled = [sid for sid in m.binary_states()]
    levels = {o: {m.output(sid, o) for sid in settled} for o in m.outputs}
    expect = tuple((o, v.pop()) for o, v in levels.items() if len(v) == 1)
    w = Walk((), (), expect)
    return levels_task(bench, w, rec.pins.outputs, pace, load, context, expect), w


def confirm(rec: Recognised, bench: Bench, setup: Setup, pace: Pace, slew: float, load: float,
            stats: Stats | None = None) -> list[Evidence]:
    task, w = confirmation_task(rec, bench, pace, slew, load)
    try:
        values = run_tasks(setup, [task], 1, "confirmation", stats)[0]
    except SpiceError as exc:
        raise RecognitionError(f"{rec.cell}: the transistor-level run does not confirm the recognised "
                               f"behaviour: {exc}") from None
    return evidence(w, values, bench.shape.conventions, task.context)


def evidence(w, values: dict[str, float], conventions, context: str = "") -> list[Evidence]:
    """Each measured event of the walk with its delay and transition; one missing from `values` or not a
    finite number raises, naming it (measure.delay.read_events)."""
    measured = read_events(w, values, conventions.time_scale, conventions.slew_derate, context)
    return [Evidence(e, d, t) for e, (d, t) in measured.items()]


def both_asserted_levels(rec: Recognised, bench: Bench, setup: Setup, pace: Pace, load: float,
                         evidence_dir: Path) -> tuple[dict, dict[str, float], Path]:
    """With every clear and preset asserted: the inputs, and the measured voltages of the output and of
    the storage-loop nets (where Liberty's clear_preset_var1/var2 are read). The deck is kept."""
    b = rec.behaviour
    m = rec.machine
    asserted = {a.pin: a.active for a in b.asyncs}
    path = m.path_to(lambda sid: all(m.states[sid].vector[m.inputs.index(p)] == v for p, v in asserted.items()))
    if path is None:
        raise RecognitionError(f"{rec.cell}: no input sequence asserts {', '.join(asserted)} together")
    steps, sid = [], m.roots[path.initial]
    for pin in path.toggles:
        rising = m.states[sid].vector[m.inputs.index(pin)] == 0
        sid = m.states[sid].moves[pin]
        steps.append(Step(pin, rising, None, tuple((o, m.output(sid, o)) for o in m.outputs)))
    w = Walk(tuple(zip(m.inputs, path.initial)), tuple(steps), ())
    loop = sorted(rec.graph.storage_nets() & m.model.influencing(m.outputs))
    nets = tuple(rec.pins.outputs) + tuple(f"X{rec.cell}.{n}" for n in loop)
    task = levels_task(bench, w, nets, pace, load, f"{rec.cell} with clear and preset asserted")
    values = run_tasks(setup, [task], 1, "evidence")[0]
    evidence_dir.mkdir(parents=True, exist_ok=True)
    deck = evidence_dir / f"{rec.cell}-both-asserted.sp"
    deck.write_text(task.deck)
    levels = {n.split(".")[-1]: values[f"at_{k}"] for k, n in enumerate(nets)}
    return dict(zip(m.inputs, m.states[sid].vector)), levels, deck
