"""Input pin capacitance by charge integration.

The pin is raised and lowered under every assignment of the other inputs and every value the cell
can hold with them (stimulus.toggle_walk); for each edge the charge its
source delivers, from the start of the edge until the edge is over and the pin settled, divided by the
supply voltage, is that edge's capacitance. Liberty's rise_capacitance / fall_capacitance are the
largest over the assignments, the ranges their spread; `capacitance` is the larger of the two.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..decks import Bench, Transient, render
from ..stimulus import Pace, Walk, schedule
from .delay import DeckTask
from .followed import checks_for
from ..decks.meas import Charge
from . import values as readings

SETTLE = 20e-12   # s after an edge ends during which its charge is still counted


@dataclass(frozen=True)
class PinCapacitance:
    pin: str
    rise: tuple[float, ...]     # library capacitance units, one per measured rising edge
    fall: tuple[float, ...]

    def attributes(self) -> list[tuple[str, str]]:
        r, f = max(self.rise), max(self.fall)
        return [("capacitance", f"{max(r, f):.6g}"), ("rise_capacitance", f"{r:.6g}"),
                ("rise_capacitance_range", f"({min(self.rise):.6g}, {r:.6g})"),
                ("fall_capacitance", f"{f:.6g}"), ("fall_capacitance_range", f"({min(self.fall):.6g}, {f:.6g})")]


def capacitance_task(bench: Bench, w: Walk, pin: str, slew: float, load: float, pace: Pace,
                     context: str) -> DeckTask:
    conv = bench.shape.conventions
    farad = load * conv.cap_scale
    timed = schedule(w, bench.shape, pace, farad, slew, measured=lambda step: step.pin == pin)
    measures, checks = checks_for(w, timed, conv.vdd)
    for k, (step, edge) in enumerate(zip(w.steps, timed.edges)):
        if step.pin == pin:
            start = timed.starts[k]
            end = start + bench.shape.duration(edge.slew, edge.rising) + SETTLE
            measures.append(Charge(f"q{k}_{'r' if step.rising else 'f'}", pin, start, end))
    run = Transient(purpose=context, initial=w.initial, edges=timed.edges,
                    loads=tuple((o, farad) for o in bench.outputs), measures=tuple(measures), stop=timed.stop)
    return DeckTask(render(bench, run), tuple(m.name for m in measures), context, tuple(checks))


def charges(w: Walk, pin: str) -> tuple[tuple[str, bool], ...]:
    """(measurement name, rising) of every edge of `pin` in the walk, as `capacitance_task` names them."""
    return tuple((f"q{k}_{'r' if step.rising else 'f'}", step.rising) for k, step in enumerate(w.steps)
                 if step.pin == pin)


def read_capacitance(pin: str, w: Walk, values: dict[str, float], vdd: float, cap_scale: float,
                     context: str = "") -> PinCapacitance:
    """The pin's capacitance from the charge of each of its edges in the walk: every one must be among
    `values`, a finite number (see measure.values), and the walk must raise and lower the pin."""
    measured_edges = {rising: [abs(readings.value(values, name, context)) / vdd / cap_scale
                               for name, r in charges(w, pin) if r == rising] for rising in (True, False)}
    for rising, found in measured_edges.items():
        if not found:
            raise readings.MeasurementError(f"no {'rising' if rising else 'falling'} edge of {pin} is measured",
                                            context=context)
    return PinCapacitance(pin, tuple(measured_edges[True]), tuple(measured_edges[False]))
