"""Characterisation: recognised cells → transients on the table grid → measured tables → Liberty.

Each delay table point of each arc is one transient (the rise and the fall event of an arc share it).
A table over several `when` classes (a default arc) holds the worst of the classes' measured values.
"""
from __future__ import annotations

import itertools
import time
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import netlist
from .arcs import Event, Role
from .decks import Bench
from .kit import Kit
from .liberty import compare
from .liberty.cell import build_cell
from .liberty.conventions import Conventions, read_conventions
from .liberty.model import Table
from .liberty.writer import write_library
from .measure.capacitance import capacitance_task, read_capacitance
from .measure.constraint import BOUND, FINAL, RESOLUTION, TableTask, histories, scenario
from .measure.delay import delay_task, read_events
from .measure.values import MeasurementError
from .pool import Workers, run_tasks
from .confirm import confirmation_task, evidence
from .discover import Recognised, RecognitionError, recognise
from .simulate import Setup, Stats
from .spice import SpiceError
from .stimulus import Pace, toggle_walk, walk
from .waveform import InputShape

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CHECK_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
PULSE_VARIABLES = ("constrained_pin_transition",)
CONFIRMATION_SETTLE = 200e-12 / 1e-15   # s per farad: generous, before a cell's own pace is known
SETTLE_TRANSITIONS = 2.5                # output transitions (10-90 %) to wait for an output to settle
MIN_SETTLE = 10e-12 / 1e-15             # s per farad at least


@dataclass
class Options:
    cells: list[str]
    flavour: str = "R"
    corner: str = "TT"
    netlist_kind: str = "extracted"
    search_runs: dict = field(default_factory=dict)    # check arc key → table → runs per grid point
    out: Path = Path("work/out")
    jobs: int = 1
    shape: str = "driver"
    work: Path = Path("work")
    checks: bool = True          # measure constraint tables too (setup, hold, pulse width, ...)
    check_cells: tuple[str, ...] | None = None   # only for these cells (None: every cell)
    netlist_file: Path | None = None   # read the cells from this file instead of the kit's netlist
    executor: str = "process"    # or "dask" (see igra.pool)
    scheduler: str | None = None  # a Dask scheduler's address; None: a LocalCluster of `jobs` workers


@dataclass
class CellResult:
    name: str
    recognised: Recognised
    tables: dict[tuple, list[Table]] = field(default_factory=dict)
    transients: dict[tuple, dict[str, int]] = field(default_factory=dict)   # arc key → table → runs
    shipped: Path | None = None
    evidence: list = field(default_factory=list)       # confirmation: measured events
    capacitance: dict = field(default_factory=dict)    # input pin → PinCapacitance
    pace: Pace | None = None                           # settling times, from the confirmation run
    bench: Bench | None = None                         # what every deck of the cell shares
    netlist_kind: str = "extracted"
    search_runs: dict = field(default_factory=dict)    # check arc key → table → runs per grid point


@lru_cache(maxsize=64)
def read_netlist(path: Path, subckt: str) -> netlist.Netlist:
    return netlist.read_cell(path, subckt)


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


def finite_table(values: np.ndarray, what: str) -> np.ndarray:
    """A table's values, if every one is a finite number; else it raises naming the table and the first
    point that is not (no NaN or infinity is ever a table value)."""
    bad = np.argwhere(~np.isfinite(values))
    if len(bad):
        raise MeasurementError(f"{what}: value {float(values[tuple(bad[0])])!r} at point {tuple(int(i) for i in bad[0])} "
                               f"is not a finite number ({len(bad)} such)")
    return values


def worst_of(tables: list) -> np.ndarray:
    """The worst of several conditions' tables (the `when` classes of a default arc, the side assignments
    a check covers): the largest value at every point."""
    return np.max(np.array(tables, dtype=float), axis=0)


class Characterizer:
    def __init__(self, opts: Options, kit: Kit | None = None):
        self.opts = opts
        self.kit = kit or Kit.from_env(opts.flavour, opts.corner, opts.netlist_kind)
        self.conventions: Conventions = read_conventions(self.kit.shipped_liberty("SEQ"))
        self.shape = InputShape(self.conventions, opts.shape)
        self.setup = Setup(self.kit.model_card, self.kit.osdi, opts.work / "cache.sqlite",
                           opts.work / "failed-decks")
        self.stats = Stats()
        self.stages: dict[str, float] = {}    # wall seconds of each stage of `run`
        self.template = self.conventions.template_for(DELAY_VARIABLES)
        self.pace = Pace(fast_slew=min(self.template.indices[0]), per_farad=CONFIRMATION_SETTLE)
        self.workers: Workers | None = None

    def run_tasks(self, tasks: list, label: str) -> list:
        """The pool of this run: its jobs, its executor (process pool or Dask), its statistics; within
        `run` the local workers are the ones spawned for the whole run."""
        return run_tasks(self.setup, tasks, self.opts.jobs, label, self.stats, self.opts.executor,
                         self.opts.scheduler, self.workers)

    def bench(self, rec: Recognised, path: Path) -> Bench:
        nl = read_netlist(path, rec.cell)
        return Bench(rec.cell, rec.ports, rec.pins.power, rec.pins.ground, nl.spice_text(rec.cell),
                     self.kit.model_card, self.kit.corner, self.conventions.nom_temperature, self.shape,
                     rec.pins.outputs)

    def recognise(self, cell: str) -> tuple[Recognised, Path]:
        if self.opts.netlist_file is not None:
            path, subckt = Path(self.opts.netlist_file), self.kit.subckt_name(cell)
        else:
            path, subckt = self.kit.locate(cell)
        return recognise(read_netlist(path, subckt), subckt, self.kit.model_card), path

    def grid(self, res: CellResult, arc) -> tuple[tuple[float, ...], ...]:
        """The index grid of the shipped table of this arc if the kit ships one (cells with larger
        drive carry larger loads), else the library's delay template."""
        if res.shipped is not None:
            for name in arc.tables:
                found = compare.shipped_indices(res.shipped, res.recognised.cell, arc.key(), name)
                if found is not None and len(found) == 2:
                    return found
        return self.template.indices

    def check_grid(self, res: CellResult, arc, table: str) -> tuple[tuple[float, ...], ...]:
        """The shipped constraint table's grid if the kit ships one, else the library's template
        (constrained × related transition; constrained only for a pulse width)."""
        if res.shipped is not None:
            found = compare.shipped_indices(res.shipped, res.recognised.cell, arc.key(), table)
            if found is not None:
                return found
        return self.check_template(arc).indices

    def check_template(self, arc):
        pulse = arc.timing_type.value == "min_pulse_width"
        return self.conventions.template_for(PULSE_VARIABLES if pulse else CHECK_VARIABLES)

    def check_tables(self, results: list[CellResult]) -> None:
        """Every check arc's tables by search (measure.constraint): one task per check and grid, the
        worst over a default arc's conditions."""
        load = min(self.template.indices[1])
        tasks, plans = [], {}
        results = [r for r in results if self.opts.check_cells is None or r.name in self.opts.check_cells]
        for res in results:
            rec = res.recognised
            for arc in rec.arcs:
                if arc.timing_type.role is not Role.CHECK:
                    continue
                for name, checks in arc.probes:
                    grid = self.check_grid(res, arc, name)
                    for chk in checks:
                        key = (res.name, chk, grid)
                        if key in plans:
                            continue
                        plans[key] = len(tasks)
                        r_slews = grid[1] if len(grid) > 1 else (0.0,)
                        tasks.append(TableTask(res.bench, self.scenario(rec, chk), grid[0], r_slews, res.pace,
                                               load, f"{rec.cell} {_check_label(chk)}", self.conventions.time_scale))
        # the largest tables first, so that the small ones fill the pool's tail
        order = sorted(range(len(tasks)), key=lambda k: -tasks[k].points)
        answers = [None] * len(tasks)
        for k, found in zip(order, self.run_tasks([tasks[k] for k in order], "constraint tables")):
            answers[k] = found
        for res in results:
            for arc in res.recognised.arcs:
                if arc.timing_type.role is not Role.CHECK:
                    continue
                tables, counts = [], {}
                for name, checks in arc.probes:
                    grid = self.check_grid(res, arc, name)
                    found = [answers[plans[(res.name, chk, grid)]] for chk in checks]
                    values = finite_table(worst_of([a for a, _ in found]), f"{res.name} {arc.key()} {name}")
                    if len(grid) == 1:
                        values = values[:, 0]
                    tables.append(Table(name, self.check_template(arc).name, grid, values))
                    counts[name] = [c for _, cs in found for row in cs for c in row]
                res.tables[arc.key()] = tables
                res.search_runs[arc.key()] = counts
                res.transients[arc.key()] = {n: sum(c) for n, c in counts.items()}

    @staticmethod
    def scenario(rec: Recognised, chk):
        """The check's scenario; one that releases an asynchronous pin with every history before it."""
        b = rec.behaviour
        pins = {a.pin: a for a in getattr(b, "asyncs", ())}
        scen = scenario(rec.machine, chk)
        if chk.constrained not in pins or chk.kind == "pulse":
            return scen
        return histories(rec.machine, scen, chk.constrained, pins[chk.constrained].active,
                         {p: 1 - a.active for p, a in pins.items()}, b.clock)

    def delay_tables(self, results: list[CellResult]) -> None:
        """Measure every delay arc of every cell on its grid, in one pool: one transient per grid point
        per pair of events (a rising and a falling output)."""
        tasks, where = [], []
        grids = {}
        for res in results:
            rec = res.recognised
            points: dict[Event, set] = {}
            for arc in rec.arcs:
                if arc.timing_type.role is Role.DELAY:
                    grids[(res.name, arc.key())] = grid = self.grid(res, arc)
                    for _, evs in arc.probes:
                        for e in evs:
                            points.setdefault(e, set()).update(itertools.product(*grid))
            events = sorted(points, key=lambda e: (e.related, not e.output_rising, e.side))
            for group in pair_events(events):
                w = walk(rec.machine, group)
                for s, c in sorted(set().union(*(points[e] for e in group))):
                    label = f"{rec.cell} {', '.join(_event_label(e) for e in group)} slew={s:g} load={c:g}"
                    tasks.append(delay_task(res.bench, w, s, c, res.pace, label))
                    where.append((res, w, s, c))
        values = self.run_tasks(tasks, "delay tables")
        measured: dict[tuple, dict[tuple, tuple]] = {}
        for (res, w, s, c), v, task in zip(where, values, tasks):
            for e, dt in read_events(w, v, self.conventions.time_scale, self.conventions.slew_derate,
                                     task.context).items():
                measured.setdefault((res.name, e), {})[(s, c)] = dt
        for res in results:
            for arc in res.recognised.arcs:
                if arc.timing_type.role is not Role.DELAY:
                    continue
                slews, loads = grids[(res.name, arc.key())]
                tables, counts = [], {}
                for name, events in arc.probes:
                    which = 0 if name.startswith("cell_") else 1
                    values = finite_table(worst_of([[[measured[(res.name, e)][(s, c)][which] for c in loads]
                                                     for s in slews] for e in events]), f"{res.name} {arc.key()} {name}")
                    tables.append(Table(name, self.template.name, (slews, loads), values))
                    counts[name] = len(events) * len(slews) * len(loads)
                res.tables[arc.key()] = tables
                res.transients[arc.key()] = counts

    def capacitances(self, results: list[CellResult]) -> None:
        """Every input pin's capacitance, one transient per pin (see measure.capacitance)."""
        slew = self.capacitance_slew
        load = min(self.template.indices[1])
        tasks, where = [], []
        for res in results:
            rec = res.recognised
            for pin in rec.pins.inputs:
                w = toggle_walk(rec.machine, pin)
                tasks.append(capacitance_task(res.bench, w, pin, slew, load, res.pace,
                                              f"{rec.cell} {pin} capacitance, slew={slew:g}"))
                where.append((res, pin, w))
        values = self.run_tasks(tasks, "pin capacitance")
        for (res, pin, w), v, task in zip(where, values, tasks):
            res.capacitance[pin] = read_capacitance(pin, w, v, self.conventions.vdd, self.conventions.cap_scale,
                                                    task.context)

    @property
    def capacitance_slew(self) -> float:
        """The input transition for capacitance runs: the middle of the delay template's slews."""
        slews = self.template.indices[0]
        return slews[len(slews) // 2]

    def confirm(self, results: list[CellResult]) -> None:
        """Every cell's recognised behaviour, confirmed at transistor level before any table is measured.

        The run uses fast edges and the cell's largest table load, with a generous settling time; the
        slowest output transition it measures then sets how long later runs of the cell wait for the
        output to settle (`Pace.per_farad`), so weak and strong cells each get the time they need."""
        plans = []
        for r in results:
            load = self.largest_load(r)
            plans.append((load, *confirmation_task(r.recognised, r.bench, self.pace,
                                                   self.pace.fast_slew, load)))
        try:
            values = self.run_tasks([task for _, task, _ in plans], "confirmation")
        except SpiceError as exc:
            raise RecognitionError(f"a transistor-level run does not confirm the recognised behaviour: {exc}") from None
        for res, (load, task, w), v in zip(results, plans, values):
            res.evidence = evidence(w, v, self.conventions, task.context)
            slowest = max((e.transition_ps for e in res.evidence), default=0.0) * self.conventions.time_scale
            per_farad = SETTLE_TRANSITIONS * slowest / (load * self.conventions.cap_scale)
            res.pace = replace(self.pace, per_farad=max(per_farad, MIN_SETTLE))

    def largest_load(self, res: CellResult) -> float:
        arcs = [a for a in res.recognised.arcs if a.timing_type.role is Role.DELAY]
        return max((max(self.grid(res, a)[1]) for a in arcs), default=max(self.template.indices[1]))

    def run(self) -> list[CellResult]:
        start = time.monotonic()
        results = []
        stage = start
        for cell in self.opts.cells:
            rec, path = self.recognise(cell)
            results.append(CellResult(cell, rec, shipped=self.kit.library_holding(rec.cell),
                                      bench=self.bench(rec, path),
                                      netlist_kind="plain" if path.suffix.lower() == ".cdl" else "extracted"))
        self.stages["recognise"] = time.monotonic() - stage
        if self.opts.executor == "process" and self.opts.jobs > 1:
            self.workers = Workers(self.setup, self.opts.jobs)
        try:
            for name, step in (("confirm", self.confirm), ("capacitance", self.capacitances),
                               ("delay tables", self.delay_tables),
                               ("constraint tables", self.check_tables if self.opts.checks else None)):
                stage = time.monotonic()
                if step is not None:
                    step(results)
                    self.stages[name] = time.monotonic() - stage
        finally:
            if self.workers is not None:
                self.workers.close()
                self.workers = None
        self.seconds = time.monotonic() - start
        return results

    def write(self, results: list[CellResult], out: Path | None = None) -> list[Path]:
        """One Liberty file per cell, in `out` (default: the run's output folder)."""
        paths = []
        for res in results:
            rec = res.recognised
            cell = build_cell(rec, self.conventions, res.tables, pin_attributes=self.pin_attributes(res),
                              area=self.kit.area(rec.cell))
            paths.append(write_library(Path(out or self.opts.out) / f"{res.name}.lib", f"{self.library_name}_{res.name}",
                                       self.written_conventions, [cell], self.header_comment()))
        return paths

    @property
    def written_conventions(self) -> Conventions:
        """The kit's conventions with the one header default Igra knows: the largest transition it
        characterised (default_max_transition); no default leakage, fanout load or output pin
        capacitance is stated, since Igra measures none of them."""
        largest = max(self.template.indices[0])
        return replace(self.conventions, defaults=self.conventions.defaults + (("default_max_transition", f"{largest:g}"),))

    def pin_attributes(self, res: CellResult) -> dict[str, list]:
        """Measured capacitances of inputs; the characterised range of slews and loads as limits."""
        rec = res.recognised
        out = {p: res.capacitance[p].attributes() + [("max_transition", f"{max(self.template.indices[0]):g}")]
               for p in rec.pins.inputs}
        for o in rec.pins.outputs:
            loads = [max(t.index[1]) for k, tables in res.tables.items() if k[0] == o for t in tables]
            if loads:
                out[o] = [("max_capacitance", f"{max(loads):g}")]
        return out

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
                f"Units, trip points, table templates, driver waveform and the corner's conditions (process, voltage, "
                f"temperature) are the kit's, as {self.conventions.source.name} states them; each cell's area is the "
                f"kit's LEF's ({k.lef.name}). default_max_transition is the largest transition Igra characterised; "
                "no default leakage, fanout load or output pin capacitance is stated: Igra measures none of them.",
                "A timing group without `when` over several conditions holds the worst of the conditional tables; "
                "a check table is the worst over every input assignment its `when` (or, without one, its pin) covers.",
                "Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between "
                f"the two edges for which the output ends within {100 * FINAL:g} % of VDD of the rail the cell must "
                f"reach and, where it switches, its delay is at most {100 * BOUND:g} % above the delay with that time "
                f"relaxed (where it must not switch, it never strays more than {100 * FINAL:g} % of VDD from its rail); "
                f"a metastable run fails. A pulse (min_pulse_width) must also reach within {100 * FINAL:g} % of VDD of "
                "its rail at the pin. "
                f"Found by search to {RESOLUTION * 1e12:g} ps. "
                "A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. "
                "A check that releases an asynchronous pin holds the worst over every history before the release "
                "(asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse "
                "during the assertion)."]


def _check_label(c) -> str:
    side = " ".join(f"{p}={v}" for p, v in c.side)
    return (f"{c.kind} {c.constrained}{'↑' if c.constrained_rising else '↓'} vs "
            f"{c.related}{'↑' if c.related_rising else '↓'}" + (f" [{side}]" if side else ""))


def _event_label(e: Event) -> str:
    side = " ".join(f"{p}={v}" for p, v in e.side)
    return (f"{e.related}{'↑' if e.related_rising else '↓'}→{e.output}{'↑' if e.output_rising else '↓'}"
            + (f" [{side}]" if side else ""))
