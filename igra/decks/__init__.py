"""SPICE decks from jinja2 templates: one transient of one cell, described by a `Transient` plan."""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import jinja2

from .meas import Measure
from ..waveform import Edge, InputShape

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("igra", "decks"), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


@dataclass(frozen=True)
class Bench:
    """What every deck of one cell (or of a small circuit of cells) shares: the cells, the supplies,
    the models and the input shape."""

    cell: str
    ports: tuple[str, ...]
    power: str
    ground: str
    subckt: str                      # SPICE text of the cell and its parasitic subcircuits
    model_card: Path
    corner: str
    temperature: float
    shape: InputShape
    outputs: tuple[str, ...] = ()
    # a circuit of several cells: (instance, subcircuit, nodes); none: the one cell on its own ports
    instances: tuple[tuple[str, str, tuple[str, ...]], ...] = ()

    @property
    def vdd(self) -> float:
        return self.shape.conventions.vdd

    @property
    def placed(self) -> tuple[tuple[str, str, tuple[str, ...]], ...]:
        return self.instances or ((self.cell, self.cell, self.ports),)


@dataclass(frozen=True)
class Transient:
    """One transient: initial input levels, timed edges, loads, what to measure, when to stop."""

    purpose: str
    initial: tuple[tuple[str, int], ...]
    edges: tuple[Edge, ...]
    loads: tuple[tuple[str, float], ...]
    measures: tuple[Measure, ...]
    stop: float
    tstep: float = 10e-12          # print step, which ngspice also takes as the largest step
    saved: tuple[str, ...] = field(default=())  # vectors to keep, e.g. "v(QN)" or "all"; default: what is measured
    ic: tuple[tuple[str, float], ...] = ()      # start from these node voltages (not from uic at 0 V)
    stop_when: tuple[str, bool, float] | None = None   # (pin, rising, volts): end once v(pin) crosses volts

    @property
    def measure_names(self) -> list[str]:
        return [m.name for m in self.measures]


@lru_cache(maxsize=None)
def template(name: str) -> jinja2.Template:
    return _ENV.get_template(name)


BREAKPOINT_SNAP = 1e-15   # s: breakpoints of different sources closer than this are made one


def _snap(sources: list[dict]) -> None:
    """Make breakpoints of different sources that nearly coincide coincide exactly: ngspice cannot
    step between two breakpoints a few attoseconds apart ("timestep too small")."""
    times = sorted({t for s in sources for t, _ in s["points"]})
    canon, last = {}, None
    for t in times:
        if last is not None and t - last < BREAKPOINT_SNAP:
            canon[t] = canon[last]
        else:
            canon[t] = t
            last = t
    for s in sources:
        s["points"] = [(canon[t], v) for t, v in s["points"]]


def render(bench: Bench, run: Transient) -> str:
    sources = []
    for pin, level in run.initial:
        edges = [e for e in run.edges if e.pin == pin]
        sources.append({"pin": pin, "points": bench.shape.pwl(level, edges)})
    _snap(sources)
    unknown = {e.pin for e in run.edges} - {p for p, _ in run.initial}
    if unknown:
        raise ValueError(f"edges on pins without an initial level: {sorted(unknown)}")
    saved = run.saved or tuple(sorted({f"v({getattr(m, a)})" for m in run.measures
                                       for a in ("pin", "trig", "targ") if hasattr(m, a) and m.kind != "charge"}
                                      | {f"i(V{m.pin})" for m in run.measures if m.kind == "charge"}))
    return template("transient.sp.j2").render(
        purpose=run.purpose, cell=bench.cell, corner=bench.corner, temperature=bench.temperature,
        vdd=bench.vdd, input_shape=bench.shape.describe(), model_card=bench.model_card, subckt=bench.subckt,
        instances=bench.placed, power=bench.power, ground=bench.ground, sources=sources, loads=run.loads,
        saved=saved, ic=run.ic, tstep=run.tstep, tstop=run.stop, measures=run.measures,
        stop_when=run.stop_when)
