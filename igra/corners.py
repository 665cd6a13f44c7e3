"""Corners and flavours beside each other and beside the kit, from the libraries Igra wrote.

Each run is a folder of per-cell Liberty files named asap7_<flavour>_<corner>. Per run: the error of
each table kind (delays) and timing_type (constraints) against the kit's shipped table. Between runs
(a corner against TT of its flavour, a flavour against R at its corner): the ratio of each table to its
twin, the kit's own ratio on the same tables beside it. A constraint ratio is taken only at grid points
where the reference value is at least CHECK_FLOOR in size and of the same sign (hold times near zero
have no meaningful ratio). A table that does not read, or is not compared where it should be (a run
without a library, a value that is not a finite number, a kit twin missing or of another size, a twin of
another shape), is an error naming it; a table whose twin the reference run does not hold has no ratio.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .kit import Kit, in_flavour as cell_in_flavour
from .liberty import compare, shipped
from .report import CHECK_FLOOR

DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
# Characterization and corners, "The Same Cell at Three Corners": sky130 and2_0 delay against typical
SKY130_RATIOS = {"SS": 1.9, "FF": 0.66}

Key = tuple[str, tuple, str]              # (cell, arc key, table name)


def run_of(folder: Path) -> tuple[str, str]:
    m = re.fullmatch(r"asap7_(R|L|SL)_(TT|FF|SS)", Path(folder).name)
    if m is None:
        raise ValueError(f"{folder}: a run folder is named asap7_<flavour>_<corner>")
    return m.group(1), m.group(2)


def read_tables(folder: Path) -> dict[Key, np.ndarray]:
    """Every table of the per-cell libraries in `folder` (merged libraries, igra_*.lib, left out). A folder
    without one, or a table whose values do not read or are not all finite numbers, is an error."""
    out = {}
    paths = [p for p in sorted(Path(folder).glob("*.lib")) if not p.name.startswith("igra_")]
    if not paths:
        raise ValueError(f"{folder}: no per-cell library (*.lib) of a run")
    for path in paths:
        for cell in shipped.cell_names(path):
            for a in compare.shipped_arcs(shipped.find_cell(path, cell)):
                key = (a.pin, a.related_pin, a.timing_type, a.timing_sense, a.when)
                for name, group in a.tables.items():
                    where = f"{path}: cell {cell} {a.related_pin}->{a.pin} {a.timing_type}" + (
                        f" when {a.when}" if a.when else "") + f" {name}"
                    try:
                        values = shipped.table(group)
                    except (IndexError, ValueError) as exc:
                        raise ValueError(f"{where}: values do not read ({exc})") from None
                    if not np.isfinite(values).all():
                        raise ValueError(f"{where}: a value that is not a finite number")
                    out[(cell, key, name)] = values
    return out


def kind(key: Key) -> str:
    """The kind a table is summarised under: its name for delays, its timing_type for constraints."""
    _, arc, name = key
    return arc[2] if name in CONSTRAINTS else name


def _floor(key: Key) -> float:
    return CHECK_FLOOR if key[2] in CONSTRAINTS else 0.0


def errors(tables: dict[Key, np.ndarray], flavour: str, corner: str) -> dict[str, list[float]]:
    """Per kind, the median relative error of each table against the kit's shipped twin (extracted
    netlists only: a cell characterised from a plain netlist is not comparable)."""
    kit = Kit.from_env(flavour, corner)
    plain = {c for c in {k[0] for k in tables} if kit.locate(c)[0].suffix.lower() == ".cdl"}
    shipped_twins = kit_tables(tables, flavour, corner)
    out: dict[str, list[float]] = {}
    for key, ours in tables.items():
        if key[0] in plain:
            continue
        theirs = shipped_twins.get(key)
        if theirs is None or theirs.size != ours.size:
            raise ValueError(f"{flavour} {corner}: {key[0]} {key[1][1]}->{key[1][0]} {key[1][2]} {key[2]}: the kit's "
                             "shipped library " + ("has no such table" if theirs is None else
                                                   f"has it of {theirs.size} values, not {ours.size}"))
        err = np.abs(compare.relative_errors(ours, theirs.reshape(ours.shape), _floor(key)))
        out.setdefault(kind(key), []).append(float(np.median(err)))
    return out


def ratio(ours: np.ndarray, base: np.ndarray, floor: float) -> float | None:
    """Median over the grid of ours / base, at points where |base| ≥ floor and the signs agree."""
    ours, base = np.asarray(ours, float), np.asarray(base, float)
    keep = (np.abs(base) >= max(floor, 1e-30)) & (np.sign(ours) == np.sign(base))
    return float(np.median(ours[keep] / base[keep])) if keep.any() else None


def in_flavour(key: Key, flavour: str) -> Key:
    """The same table of the same cell in another flavour."""
    return (cell_in_flavour(key[0], flavour), key[1], key[2])


def ratios(tables: dict[Key, np.ndarray], base: dict[Key, np.ndarray], base_flavour: str) -> dict[str, list[float]]:
    """Per kind (delays together, each constraint timing_type), each table's median ratio to its twin."""
    out: dict[str, list[float]] = {}
    for key, values in tables.items():
        twin = base.get(in_flavour(key, base_flavour))
        if key[2] in TRANSITIONS or twin is None:
            continue
        if twin.shape != values.shape:
            raise ValueError(f"{key[0]} {key[1][1]}->{key[1][0]} {key[1][2]} {key[2]}: a grid of {values.shape} "
                             f"against its twin's {twin.shape} in {base_flavour}")
        r = ratio(values, twin, _floor(key))
        if r is not None:
            out.setdefault("delay" if key[2] in DELAYS else kind(key), []).append(r)
    return out


def kit_tables(keys, flavour: str, corner: str) -> dict[Key, np.ndarray]:
    """The kit's shipped tables of these keys at a flavour and corner (the same cells and arcs)."""
    kit = Kit.from_env(flavour, corner)
    out = {}
    for key in keys:
        twin = in_flavour(key, flavour)
        lib = kit.library_holding(twin[0])
        t = compare.shipped_table(lib, *twin) if lib else None
        if t is not None:
            out[twin] = t
    return out


def _median(values: list[float]) -> str:
    return f"{np.median(values):.2f}" if values else "–"


def write(path: Path, folders: list[Path]) -> Path:
    """corners.md from the run folders."""
    runs = {run_of(f): read_tables(f) for f in folders}
    kinds = [k for k in DELAYS + TRANSITIONS if any(key[2] == k for t in runs.values() for key in t)]
    checks = sorted({kind(k) for t in runs.values() for k in t if k[2] in CONSTRAINTS})
    lines = ["# Corners and flavours", "",
             "Written by `igra corners` from the libraries in " + ", ".join(f"`{f}`" for f in folders) + ".", "",
             "Error against the kit's shipped library of the same flavour and corner, extracted netlists: per "
             "table kind (delays) and timing_type (constraints, relative to max(|shipped|, "
             f"{CHECK_FLOOR:g} ps)) the median of the tables' median errors; – where the run has no such table.",
             "", "| flavour | corner | " + " | ".join(kinds + checks) + " |", "|---|---|" + "---|" * len(kinds + checks)]
    for (flavour, corner), tables in runs.items():
        err = errors(tables, flavour, corner)
        lines.append(f"| {flavour} | {corner} | " + " | ".join(
            f"{100 * np.median(err[k]):.1f} %" if k in err else "–" for k in kinds + checks) + " |")
    lines += ["", "Each run against its reference (a corner against TT of its flavour, a flavour against R at its "
              "corner): per table the median ratio over its grid, then the median over the tables of a kind "
              "(delay = cell_rise and cell_fall; constraints per timing_type, at grid points where the "
              f"reference is at least {CHECK_FLOOR:g} ps in size and of the same sign). The kit's ratio is the "
              "same figure on its shipped tables of the same arcs; sky130's (Characterization and corners, "
              "\"The Same Cell at Three Corners\", and2_0) for information.", "",
              "| flavour | corner | against | kind | tables | Igra | range | kit | sky130 |",
              "|---|---|---|---|---|---|---|---|---|"]
    for (flavour, corner), tables in runs.items():
        refs = [(flavour, "TT")] * (corner != "TT") + [("R", corner)] * (flavour != "R")
        for ref in (r for r in refs if r in runs):
            ours = ratios(tables, runs[ref], ref[0])
            kit = ratios(kit_tables(tables, flavour, corner), kit_tables(runs[ref], *ref), ref[0])
            for k in ["delay"] + checks:
                if k not in ours:
                    continue
                sky = SKY130_RATIOS.get(corner, "") if ref[1] == "TT" and k == "delay" else ""
                lines.append(f"| {flavour} | {corner} | {ref[0]} {ref[1]} | {k} | {len(ours[k])} | "
                             f"{_median(ours[k])} | {min(ours[k]):.2f}–{max(ours[k]):.2f} | {_median(kit.get(k, []))} "
                             f"| {sky} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
