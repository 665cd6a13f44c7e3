"""Characterisation: recognised cells → transients on the table grid → measured tables → Liberty.

Each delay table point of each arc is one transient (the rise and the fall event of an arc share it).
A table over several `when` classes (a default arc) holds the worst of the classes' measured values.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import netlist
from .arcs import Event, Role
from .decks import Bench
from .kit import LIBERTY_FAMILIES, Kit, KitError, unknown_cell_message
from .liberty import shipped
from .liberty.cell import arc_label, build_cell
from .liberty.conventions import Conventions, read_conventions
from .liberty.model import Table
from .liberty.writer import write_library
from .measure.delay import delay_task, read_events
from .pool import run_tasks
from .confirm import confirmation_task, evidence
from .discover import Recognised, RecognitionError, recognise
from .simulate import Setup, Stats
from .spice import SpiceError
from .stimulus import Pace, walk
from .waveform import InputShape

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


@dataclass
class Options:
    cells: list[str]
    flavour: str = "R"
    corner: str = "TT"
    netlist_kind: str = "extracted"
    out: Path = Path("work/out")
    jobs: int = 1
    shape: str = "driver"
    work: Path = Path("work")


@dataclass
class CellResult:
    name: str
    recognised: Recognised
    tables: dict[tuple, list[Table]] = field(default_factory=dict)
    transients: dict[tuple, dict[str, int]] = field(default_factory=dict)   # arc key → table → runs
    shipped: Path | None = None
    evidence: list = field(default_factory=list)       # confirmation: measured events


@lru_cache(maxsize=64)
def read_netlist(path: Path, subckt: str) -> netlist.Netlist:
    return netlist.read_cell(path, subckt)


def locate(kit: Kit, cell: str) -> tuple[Path, str]:
    """(netlist file, subcircuit name) of a cell given by its short or full name."""
    subckt = kit.subckt_name(cell)
    path = kit.netlist_for(subckt)
    _, blocks = netlist.index(path)
    if subckt not in blocks:
        suffix = f"_ASAP7_75t_{kit.flavour}"
        known = [c.replace(suffix, "") for c in blocks if c.endswith(suffix)]
        raise KitError(unknown_cell_message(cell, known))
    return path, subckt


def shipped_liberty(kit: Kit, subckt: str) -> Path | None:
    """The shipped Liberty that holds this cell (kit-extra's reference for cells not in release 28)."""
    for family in LIBERTY_FAMILIES:
        try:
            path = kit.shipped_liberty(family)
        except KitError:
            continue
        if subckt in shipped.cell_names(path):
            return path
    if kit.extra is not None:
        for path in sorted(kit.extra.glob("*.lib")):
            if subckt in shipped.cell_names(path):
                return path
    return None


def pair_events(events: list[Event]) -> list[list[Event]]:
    """Group an arc family's events two by two, a rising with a falling output where possible."""
    rising = [e for e in events if e.output_rising]
    falling = [e for e in events if not e.output_rising]
    pairs = []
    while rising or falling:
        group = [rising.pop(0)] if rising else []
        if falling:
            same = [f for f in falling if f.related == (group[0].related if group else f.related)]
            pick = same[0] if same else falling[0]
            falling.remove(pick)
            group.append(pick)
        pairs.append(group)
    return pairs


class Characterizer:
    def __init__(self, opts: Options, kit: Kit | None = None):
        self.opts = opts
        self.kit = kit or Kit.from_env(opts.flavour, opts.corner, opts.netlist_kind)
        self.conventions: Conventions = read_conventions(self.kit.shipped_liberty("SEQ"))
        self.shape = InputShape(self.conventions, opts.shape)
        self.setup = Setup(self.kit.model_card, self.kit.osdi, opts.work / "cache.sqlite",
                           opts.work / "failed-decks")
        self.stats = Stats()
        self.template = self.conventions.template_for(DELAY_VARIABLES)
        self.pace = Pace(fast_slew=min(self.template.indices[0]))

    def bench(self, rec: Recognised, path: Path) -> Bench:
        nl = read_netlist(path, rec.cell)
        return Bench(rec.cell, rec.ports, rec.pins.power, rec.pins.ground, nl.spice_text(rec.cell),
                     self.kit.model_card, self.kit.corner, self.conventions.nom_temperature, self.shape,
                     rec.pins.outputs)

    def recognise(self, cell: str) -> tuple[Recognised, Path]:
        path, subckt = locate(self.kit, cell)
        return recognise(read_netlist(path, subckt), subckt, self.kit.model_card), path

    def delay_tables(self, results: list[CellResult], benches: dict[str, Bench]) -> None:
        """Measure every delay arc of every cell on the delay template's grid, in one pool."""
        slews, loads = self.template.indices
        tasks, where = [], []
        for res in results:
            rec = res.recognised
            arcs = [a for a in rec.arcs if a.timing_type.role is Role.DELAY]
            events = sorted({e for a in arcs for _, evs in a.probes for e in evs},
                            key=lambda e: (e.related, not e.output_rising, e.side))
            for group in pair_events(events):
                w = walk(rec.machine, group)
                for i, s in enumerate(slews):
                    for j, c in enumerate(loads):
                        label = f"{rec.cell} {', '.join(_event_label(e) for e in group)} slew={s:g} load={c:g}"
                        tasks.append(delay_task(benches[rec.cell], w, s, c, self.pace, label))
                        where.append((res, w, i, j))
        values = run_tasks(self.setup, tasks, self.opts.jobs, "delay tables", self.stats)
        measured: dict[tuple, dict[Event, tuple]] = {}
        runs: dict[tuple, int] = {}
        for (res, w, i, j), v in zip(where, values):
            for e, dt in read_events(w, v, self.conventions.time_scale, self.conventions.slew_derate).items():
                measured.setdefault((res.name, e), {})[(i, j)] = dt
                runs[(res.name, e)] = runs.get((res.name, e), 0) + 1
        shape = (len(slews), len(loads))
        for res in results:
            for arc in res.recognised.arcs:
                if arc.timing_type.role is not Role.DELAY:
                    continue
                tables, counts = [], {}
                for name, events in arc.probes:
                    which = 0 if name.startswith("cell_") else 1
                    grid = np.full(shape, -np.inf)
                    for e in events:
                        for (i, j), dt in measured[(res.name, e)].items():
                            grid[i, j] = max(grid[i, j], dt[which])
                    if not np.all(np.isfinite(grid)):
                        raise RuntimeError(f"{res.name} {arc_label(arc)} {name}: grid points missing")
                    tables.append(Table(name, self.template.name, self.template.indices, grid))
                    counts[name] = sum(runs[(res.name, e)] for e in events)
                res.tables[arc.key()] = tables
                res.transients[arc.key()] = counts

    def confirm(self, results: list[CellResult], benches: dict[str, Bench]) -> None:
        """Every cell's recognised behaviour, confirmed at transistor level before any table is measured."""
        load = min(self.template.indices[1])
        plans = [confirmation_task(r.recognised, benches[r.recognised.cell], self.pace, self.pace.fast_slew, load)
                 for r in results]
        try:
            values = run_tasks(self.setup, [task for task, _ in plans], self.opts.jobs, "confirmation", self.stats)
        except SpiceError as exc:
            raise RecognitionError(f"a transistor-level run does not confirm the recognised behaviour: {exc}") from None
        for res, (_, w), v in zip(results, plans, values):
            res.evidence = evidence(w, v, self.conventions)

    def run(self) -> list[CellResult]:
        start = time.monotonic()
        results, benches = [], {}
        for cell in self.opts.cells:
            rec, path = self.recognise(cell)
            results.append(CellResult(cell, rec, shipped=shipped_liberty(self.kit, rec.cell)))
            benches[rec.cell] = self.bench(rec, path)
        self.confirm(results, benches)
        self.delay_tables(results, benches)
        self.seconds = time.monotonic() - start
        return results

    def write(self, results: list[CellResult]) -> list[Path]:
        paths = []
        for res in results:
            rec = res.recognised
            cell = build_cell(rec, self.conventions, res.tables, area=self.kit.area(rec.cell))
            paths.append(write_library(self.opts.out / f"{res.name}.lib", self.library_name, self.conventions,
                                       [cell], self.header_comment()))
        return paths

    @property
    def library_name(self) -> str:
        return f"igra_{self.kit.tag}"

    def header_comment(self) -> list[str]:
        k = self.kit
        return [f"Written by Igra from the transistor netlist {k.netlist.name} ({k.netlist_kind}) of ASAP7 "
                f"{k.flavour}, corner {k.corner}.",
                f"Every table value was measured by Igra with ngspice (BSIM-CMG OSDI, {k.model_card.name}); "
                "none is copied from a shipped library.",
                f"Inputs driven with the {self.shape.describe()}.",
                f"Units, trip points, table templates, PVT and driver waveform follow {self.conventions.source.name}.",
                "A timing group without `when` over several conditions holds the worst of the conditional tables."]


def _event_label(e: Event) -> str:
    side = " ".join(f"{p}={v}" for p, v in e.side)
    return (f"{e.related}{'↑' if e.related_rising else '↓'}→{e.output}{'↑' if e.output_rising else '↓'}"
            + (f" [{side}]" if side else ""))
