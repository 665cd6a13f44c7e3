"""The accuracy gate between the measured tables and the written library.

Per netlist kind and table kind, the median of the tables' median errors against the kit's tables must
meet the specification's bound (kit_median.extracted or .plain for delays, transitions and pin
capacitances; kit_median.constraint for each constraint timing_type); every off-grid point must meet the
offgrid bound. What misses is left out of the written library, never written with a caveat:
- a delay, transition or capacitance kind that misses (or a cell with a table no kit table can show
  within its bound) leaves out the cells that carry it, whole (a cell is of no use without its delays);
- a constraint timing_type that misses leaves out the arcs of that timing_type of the cells that carry it;
- an off-grid point beyond its bound leaves out the timing group it was drawn from.
The medians are computed again over what remains, so the written library meets every bound.
"""
from __future__ import annotations

import random
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import report
from .bounds import BOUNDS, Bound, bound
from .kit import short_name
from .liberty import merge
from .verify import independent as iv
from .verify import offgrid

SEED = 20261217
LEFT_OUT_COLUMNS = ("left out", "cells", "netlist", "measured", "bound", "specification key")
PER_CELL = "## Median error per cell and table kind"
PER_CELL_COLUMNS = ("cell", "netlist", "kind", "tables", "median error", "bound", "independent experiment")
PER_CELL_ROW = re.compile(r"\| (\w+) \| (extracted|plain) \| (\w+) \| \d+ \| (?:(?:[\d.]+|nan) %|no kit table) \| "
                          r"([^|]+) \|([^|]*)\|")
REPORT_NAME = re.compile(r"asap7_(R|L|SL)_(TT|FF|SS)")   # a characterisation report of a flavour and corner
ELSEWHERE = re.compile(r" \(missed at (\w+ \w+)\)$")    # a left-out row another corner of the flavour missed

CELL_KINDS = report.DELAY_KINDS + ("rise_capacitance", "fall_capacitance")


def median_bound(kind: str, netlist: str) -> Bound:
    """The specification's bound of one table kind (a delay, transition or capacitance kind, else a
    constraint timing_type) for one netlist kind."""
    if kind not in CELL_KINDS:
        return bound("kit_median.constraint")
    return bound("kit_median.extracted" if netlist == "extracted" else "kit_median.plain")


@dataclass(frozen=True)
class Miss:
    """A model left out: what, the cells that carried it, the figure that missed and its bound."""
    model: str                       # "cell ASYNC_DFFHx1", "non_seq_setup_rising", "DFFHQNx1 CLK->QN rising_edge"
    cells: tuple[str, ...]
    netlist: str
    measured: str                    # the figure as the report prints it
    bound: Bound
    timing_type: str | None = None   # None: the cells whole; else the arcs of this timing_type
    arc: tuple | None = None         # (pin, related, timing_type, when) of one timing group (off-grid)

    @property
    def whole(self) -> bool:
        """True when the miss leaves out its cells whole."""
        return self.timing_type is None and self.arc is None

    def covers(self, cell: str, pin: str, related: str, timing_type: str, when: str) -> bool:
        """True when this miss leaves out that timing group (or pin capacitance) of `cell`."""
        if cell not in self.cells:
            return False
        if self.arc is not None:
            return (pin, related, timing_type, when) == self.arc
        return self.whole or timing_type == self.timing_type

    def drops(self, cell: str, arc) -> bool:
        """True when this miss leaves out a recognised `arc` of `cell`."""
        return self.covers(cell, arc.pin, arc.related_pin, arc.timing_type.value, arc.when or "")


def kind_medians(rows: list[dict], netlist: str) -> dict[str, float | None]:
    """Table kind → median of the tables' median errors over one netlist kind, of the tables that have
    a kit table to compare with (None: none of them has)."""
    out: dict[str, float | None] = {}
    for kind in sorted({_kind(r) for r in rows if r["netlist"] == netlist}):
        errors = [r["median_error"] for r in rows if r["netlist"] == netlist and _kind(r) == kind and "median_error" in r]
        out[kind] = float(np.median(errors)) if errors else None
    return out


def cell_medians(rows: list[dict]) -> dict[tuple[str, str], tuple[str, float | None, int]]:
    """(cell, table kind) → (netlist kind, median of that cell's tables' median errors, tables)."""
    out = {}
    for cell, kind in sorted({(r["cell"], _kind(r)) for r in rows}):
        mine = [r for r in rows if r["cell"] == cell and _kind(r) == kind]
        median = float(np.median([r["median_error"] for r in mine])) if all("median_error" in r for r in mine) else None
        out[(cell, kind)] = (mine[0]["netlist"], median, len(mine))
    return out


def _kind(row: dict) -> str:
    """A row's table kind as the gate judges it: the table name, or a constraint's timing_type."""
    return row["timing_type"] if "runs_per_point" in row else row["table"]


def kit_misses(rows: list[dict]) -> list[Miss]:
    """Every model the kit-median gate leaves out of the library written from `rows`, in this order:
    the cells with a delay, transition or capacitance table no kit table can show within its bound
    (whole); then, over the rest, the cells that carry a delay, transition or capacitance kind whose
    median misses (whole); then, over the cells that remain, a constraint arc without a kit table (its
    cell's arcs of that timing_type) and each constraint timing_type whose median misses (its arcs)."""
    cell = lambda r: _kind(r) in CELL_KINDS
    unseen: dict[str, list[str]] = {}
    for r in rows:
        if cell(r) and "median_error" not in r:
            unseen.setdefault(r["cell"], []).append(r["table"])
    out = [Miss(f"cell {c}", (c,), _netlist(rows, c), "no kit table for " + ", ".join(sorted(set(k))),
                median_bound(k[0], _netlist(rows, c))) for c, k in sorted(unseen.items())]
    left = [r for r in rows if r["cell"] not in unseen]
    for netlist in sorted({r["netlist"] for r in left}):
        missed = {k: m for k, m in kind_medians(left, netlist).items()
                  if k in CELL_KINDS and not median_bound(k, netlist).holds(m)}
        if missed:
            cells = sorted({r["cell"] for r in left if r["netlist"] == netlist and _kind(r) in missed})
            measured = ", ".join(f"{k} {100 * m:.1f} %" for k, m in missed.items())
            out += [Miss(f"cell {c}", (c,), netlist, measured, median_bound(next(iter(missed)), netlist)) for c in cells]
    gone = {c for m in out for c in m.cells}
    left = [r for r in rows if r["cell"] not in gone and not cell(r)]
    unseen_arcs = sorted({(r["cell"], _kind(r)) for r in left if "median_error" not in r})
    out += [Miss(kind, (c,), _netlist(rows, c), "no kit table", median_bound(kind, "extracted"), timing_type=kind)
            for c, kind in unseen_arcs]
    left = [r for r in left if (r["cell"], _kind(r)) not in unseen_arcs]
    for netlist in sorted({r["netlist"] for r in left}):
        for kind, median in kind_medians(left, netlist).items():
            if median is not None and not median_bound(kind, netlist).holds(median):
                cells = tuple(sorted({r["cell"] for r in left if r["netlist"] == netlist and _kind(r) == kind}))
                out.append(Miss(kind, cells, netlist, f"{100 * median:.1f} %", median_bound(kind, netlist),
                                timing_type=kind))
    return out


def _netlist(rows: list[dict], cell: str) -> str:
    return next(r["netlist"] for r in rows if r["cell"] == cell)


def offgrid_misses(points, netlists: dict[str, str]) -> list[Miss]:
    """One miss per timing group with an off-grid figure beyond the specification's offgrid bound."""
    b = bound("offgrid")
    found: dict[tuple, list[str]] = {}
    for p in points:
        for k, e in p.errors().items():
            if not b.holds(e):
                found.setdefault((p.cell, p.pin, p.related, p.timing_type, p.when), []).append(
                    f"{k} {100 * e:.2f} % at slew {p.slew:g}, load {p.load:g}")
    return [Miss(f"{cell} {related}->{pin} {tt}" + (f" when {when}" if when else ""), (cell,), netlists[cell],
                 "; ".join(figures), b, arc=(pin, related, tt, when))
            for (cell, pin, related, tt, when), figures in found.items()]


def leave_out(results: list, misses: list[Miss]) -> list:
    """The results as they are written: cells left out whole dropped, arcs left out removed from the
    tables (a library holds only measured arcs). The measured results themselves are not changed."""
    out = []
    for res in results:
        if any(m.whole and m.cells == (res.name,) for m in misses):
            continue
        arcs = {a.key(): a for a in res.recognised.arcs}
        tables = {k: t for k, t in res.tables.items() if not any(m.drops(res.name, arcs[k]) for m in misses)}
        out.append(replace(res, tables=tables))
    return out


@dataclass(frozen=True)
class Outlier:
    """A cell whose median error in one table kind is past the kind's bound, and how Igra's tables and
    the kit's fare against the independent experiment (`igra verify`'s) at grid points of that kind."""
    cell: str
    kind: str
    netlist: str
    median: float
    bound: Bound
    igra: tuple[int, int] = (0, 0)    # (consistent, checked)
    kit: tuple[int, int] = (0, 0)


def outliers(rows: list[dict]) -> list[Outlier]:
    """Every (cell, table kind) whose own median error is past the bound of its kind."""
    return [Outlier(cell, kind, netlist, median, median_bound(kind, netlist))
            for (cell, kind), (netlist, median, _) in cell_medians(rows).items()
            if median is not None and not median_bound(kind, netlist).holds(median)]


def picks(lib: iv.Library, cell: str, kind: str, points: int, seed: int = SEED) -> dict[str, list]:
    """`points` grid points (a fixed seed) of one cell's tables of one kind, as `iv.verify` takes them."""
    rng = random.Random(f"{seed}:{cell}:{kind}")
    if kind in ("rise_capacitance", "fall_capacitance"):
        groups = [g for g in lib.groups if short_name(g.cell) == cell and g.timing_type == "capacitance" and kind in g.tables]
        return {"capacitance": [(g, "", ()) for g in groups[:points]]}
    if kind in report.DELAY_KINDS:
        d = "rise" if "rise" in kind else "fall"
        tables = [(g, g.tables[kind]) for g in lib.groups if short_name(g.cell) == cell and g.check is None and kind in g.tables]
        chosen = [rng.choice(tables) for _ in range(points)] if tables else []
        return {kind: [(g, d, tuple(rng.choice(i) for i in t.index)) for g, t in chosen]}
    tables = [(g, name) for g in lib.groups if short_name(g.cell) == cell and g.timing_type == kind for name in g.tables]
    chosen = [rng.choice(tables) for _ in range(points)] if tables else []
    return {kind: [(g, name, tuple(rng.randrange(len(i)) for i in g.tables[name].index)) for g, name in chosen]}


def _verdicts(path: Path, kit, found: list[Outlier], points: int, jobs: int, work: Path) -> dict:
    """(cell, kind) → (consistent, checked) of the library at `path` at `points` grid points each."""
    lib = iv.Library.read(path)
    chosen: dict[str, list] = {}
    for o in found:
        for k, ps in picks(lib, o.cell, o.kind, points).items():
            chosen.setdefault(k, []).extend(p for p in ps if p not in chosen[k])
    if not any(chosen.values()):
        return {}
    findings = iv.verify(path, kit, points, jobs, work, picks=chosen)
    out = {}
    for o in found:
        mine = [f for f in findings if short_name(f.group.cell) == o.cell and
                (f.group.timing_type == o.kind or f.table == o.kind)]
        out[(o.cell, o.kind)] = (sum(f.consistent for f in mine), len(mine))
    return out


def verify_outliers(ch, results, found: list[Outlier], points: int, work: Path) -> list[Outlier]:
    """Each outlier checked by the independent experiment on Igra's measured tables (the ungated library,
    written under `work`) and on the kit's shipped tables of the same cell and kind."""
    if not found or not points:
        return found
    cells = sorted({o.cell for o in found})
    mine = [r for r in results if r.name in cells]
    ungated = merge.write(ch.write(mine, work / "ungated"), work / "ungated" / "outliers.lib")
    igra = _verdicts(ungated, ch.kit, found, points, ch.opts.jobs, ch.opts.work)
    kit = {}
    for shipped in sorted({r.shipped for r in mine if r.shipped is not None}):
        kit.update(_verdicts(shipped, ch.kit, [o for o in found if any(r.name == o.cell and r.shipped == shipped
                                                                         for r in mine)],
                             points, ch.opts.jobs, ch.opts.work))
    return [replace(o, igra=igra.get((o.cell, o.kind), (0, 0)), kit=kit.get((o.cell, o.kind), (0, 0)))
            for o in found]


@dataclass
class Gated:
    """A characterisation run after the gate: the libraries written and what was left out of them."""
    paths: list[Path]
    rows: list[dict]                 # every measured table, written or left out
    misses: list[Miss]
    points: list = field(default_factory=list)      # off-grid points
    outliers: list[Outlier] = field(default_factory=list)

    def left_out(self) -> list[dict]:
        """The misses as the report's rows (reports/unmet.md lists them from there)."""
        return [dict(zip(LEFT_OUT_COLUMNS, (m.model, ", ".join(m.cells), m.netlist, m.measured, m.bound.limit,
                                            m.bound.key))) for m in self.misses]

    def per_cell(self) -> list[dict]:
        """The median error of every cell and table kind against its kind's bound, outliers with the
        independent experiment's verdict on Igra's tables and on the kit's."""
        verdicts = {(o.cell, o.kind): o for o in self.outliers}
        out = []
        for (cell, kind), (netlist, median, tables) in cell_medians(self.rows).items():
            b = median_bound(kind, netlist)
            o = verdicts.get((cell, kind))
            out.append({"cell": cell, "netlist": netlist, "kind": kind, "tables": tables, "median_error": median,
                        "bound": b.limit, "within": median is not None and b.holds(median),
                        "independent": None if o is None or not o.igra[1] else
                        f"Igra {o.igra[0]} of {o.igra[1]}, kit {o.kit[0]} of {o.kit[1]} consistent"})
        return out


def write_gated(ch, results, offgrid_points: int = 0, outlier_points: int = 0, elsewhere: tuple = ()) -> Gated:
    """Write what meets every bound: the kit-median gate first, with the models the same flavour left out
    at its other corners (`elsewhere`, see `missed_elsewhere`), then the off-grid check on the written
    libraries (a timing group with a point beyond its bound is left out and the cell written again);
    each outlier cell and kind is then put to the independent experiment. A left-out cell's file from
    an earlier run is removed, so a folder never holds a model that misses."""
    rows = report.table_rows(results)
    names = {r.name for r in results}
    misses = kit_misses(rows)
    for m in elsewhere:      # once each, and not where this corner missed it itself
        if set(m.cells) & names and not any((o.model, o.cells) == (m.model, m.cells) for o in misses):
            misses.append(m)
    written = leave_out(results, misses)
    paths = ch.write(written)
    points = offgrid.check(ch, written, {r.name: p for r, p in zip(written, paths)}, offgrid_points) \
        if offgrid_points else []
    late = offgrid_misses(points, {r.name: r.netlist_kind for r in results})
    if late:
        misses += late
        written = leave_out(results, misses)
        paths = ch.write(written)
    for res in results:
        if res.name not in {r.name for r in written}:
            (Path(ch.opts.out) / f"{res.name}.lib").unlink(missing_ok=True)
    found = verify_outliers(ch, results, outliers(rows), outlier_points, Path(ch.opts.work) / ch.kit.tag)
    return Gated(paths, rows, misses, points, found)


def written_misses(paths: list[Path], misses: list[Miss]) -> list[str]:
    """What the written libraries hold that the gate left out, one line each (empty: the gate held)."""
    out = []
    for path in paths:
        lib = iv.Library.read(path)
        for g in lib.groups:
            cell = short_name(g.cell)
            out += [f"{path.name}: {g.label} ({m.model}, {m.measured}, {m.bound.name})" for m in misses
                    if m.covers(cell, g.pin, g.related, g.timing_type, g.when)]
    return out


def missed_elsewhere(reports: list[Path]) -> list[Miss]:
    """The models that other corners of a flavour missed there (their reports' own left-out rows, not the
    ones they took from elsewhere): left out at this corner too, so that every corner of a flavour holds
    the same arcs and a multi-corner analysis reads one arc set (OpenSTA warns, 1111, where they differ)."""
    out = []
    for path in reports:
        name = REPORT_NAME.fullmatch(Path(path).stem)
        if name is None:
            raise ValueError(f"{path}: a report of another corner is named asap7_<flavour>_<corner>.md, "
                             "the corner it was written at")
        corner = " ".join(name.groups())          # asap7_R_FF → "R FF"
        out += [replace(m, measured=f"{m.measured} (missed at {corner})")
                for m in read_left_out(Path(path).read_text(), str(path)) if not ELSEWHERE.search(m.measured)]
    return out


def read_left_out(text: str, where: str = "the report") -> list[Miss]:
    """The misses a characterisation report names in its one left-out section: the line NOTHING_LEFT_OUT,
    or the table `Gated.left_out` writes. A report without the section, with it written otherwise, or with
    a bound that is not the specification's is an error, so that a stale report cannot hide a miss."""
    lines = text.splitlines()
    at = [i for i, line in enumerate(lines) if line == report.LEFT_OUT]
    if len(at) != 1:
        raise ValueError(f"{where} has {len(at) or 'no'} section '{report.LEFT_OUT}' (one expected)")
    end = next((i for i in range(at[0] + 1, len(lines)) if lines[i].startswith("## ")), len(lines))
    first = "\n".join(lines[at[0] + 1:end]).strip().split("\n\n")[0].splitlines()
    if first == [report.NOTHING_LEFT_OUT]:
        return []
    if first[:2] != report.table_head(LEFT_OUT_COLUMNS) or len(first) < 3:
        raise ValueError(f"{where}: section '{report.LEFT_OUT}' begins with neither '{report.NOTHING_LEFT_OUT}' nor "
                         f"the table {report.table_line(LEFT_OUT_COLUMNS)} with a row per model left out")
    out = []
    for line in first[2:]:
        cells = [c.strip() for c in line.strip().removeprefix("|").removesuffix("|").split("|")]
        if not line.startswith("|") or len(cells) != len(LEFT_OUT_COLUMNS):
            raise ValueError(f"{where}: '{line}' is not a row of the table of '{report.LEFT_OUT}'")
        model, names, netlist, measured, limit, key = cells
        if netlist not in ("extracted", "plain"):
            raise ValueError(f"{where}: '{line}' gives netlist {netlist!r} (extracted or plain)")
        if key not in BOUNDS or BOUNDS[key].limit != limit:
            raise ValueError(f"{where}: '{line}' gives bound {limit} as {key}, the specification's is "
                             f"{BOUNDS[key].limit if key in BOUNDS else 'no such bound'}")
        b, cells_ = BOUNDS[key], tuple(names.split(", "))
        arc = re.fullmatch(r"\S+ (\S+)->(\S+) (\S+)(?: when (.+))?", model)
        if model.startswith("cell "):
            out.append(Miss(model, cells_, netlist, measured, b))
        elif arc:
            related, pin, tt, when = arc.groups()
            out.append(Miss(model, cells_, netlist, measured, b, arc=(pin, related, tt, when or "")))
        else:
            out.append(Miss(model, cells_, netlist, measured, b, timing_type=model))
    return out


def read_per_cell(text: str, where: str = "the report",
                  required: bool = False) -> dict[tuple[str, str], tuple[str, str]]:
    """(cell, table kind) → (netlist kind, the independent experiment's verdict or "") of a report's
    per-cell table. The section twice, its table written otherwise, without a row, a row that does not
    read or a bound that is not the specification's is an error naming the report and the line. Where it
    is `required` (a whole report), a report without the section or ending with it (cut short: the
    report's table of tables follows it) is an error too; without it and not required: no verdicts."""
    lines = text.splitlines()
    at = [i for i, line in enumerate(lines) if line == PER_CELL]
    if not at and not required:
        return {}
    if len(at) != 1:
        raise ValueError(f"{where} has {len(at) or 'no'} section '{PER_CELL}' (one expected)")
    end = next((i for i in range(at[0] + 1, len(lines)) if lines[i].startswith("## ")), len(lines))
    if required and end == len(lines):
        raise ValueError(f"{where} ends in section '{PER_CELL}': the sections that follow it are missing")
    table = [(i, lines[i]) for i in range(at[0] + 1, end) if lines[i].startswith("|")]
    if [line for _, line in table[:2]] != report.table_head(PER_CELL_COLUMNS) or len(table) < 3:
        raise ValueError(f"{where}: section '{PER_CELL}' holds no table {report.table_line(PER_CELL_COLUMNS)} "
                         "with a row per cell and table kind")
    out = {}
    for i, line in table[2:]:
        m = PER_CELL_ROW.fullmatch(line)
        if m is None:
            raise ValueError(f"{where}, line {i + 1}: '{line}' is not a row of the table of '{PER_CELL}'")
        cell, netlist, kind, limit, verdict = m.groups()
        if limit != median_bound(kind, netlist).limit:
            raise ValueError(f"{where}, line {i + 1}: '{line}' gives bound {limit} for {kind} ({netlist}), the "
                             f"specification's is {median_bound(kind, netlist).limit}")
        out[(cell, kind)] = (netlist, verdict.strip().removeprefix("**past** "))
    return out
