"""Library sanity, as a library validator checks it: every timing table of every cell, on the axes its
lu_table_template names (variable_1, variable_2), never on an assumed order.

Checks (CHECKS): a delay or transition that falls as the load grows; a transition that falls as the input
transition grows, and a delay that does where no exception kind explains it; a negative transition; a
table without values (or with a value that is not a finite number, counted as empty), or with values that
do not fill its grid; a constant table; an index that differs from its template's. A library that does
not read (no cell, unbalanced braces, a number that does not read, no time_unit) is an error naming it.
A step against a check that a known physical or deliberate cause explains is kept as an exception of its
kind (EXCEPTIONS, each with its reason): listed and counted apart, never dropped.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.types import Group

from ..bounds import bound
from ..report import table_head, table_line
from ..liberty import shipped
from ..liberty.conventions import Template, unit_scale
from ..liberty.text import CELL, LibertyReadError, group_end, read

LOAD = "total_output_net_capacitance"
SLEW = "input_net_transition"
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
TABLES = DELAYS + TRANSITIONS + ("rise_constraint", "fall_constraint")
LATER_STAGE_SENSES = ("positive_unate", "non_unate")          # an odd number of inverting stages cannot give these
CLOCKED_OR_ASYNCHRONOUS = ("rising_edge", "falling_edge", "preset", "clear")
POWER_GROUPS = re.compile(r"^\s*(internal_power|leakage_power)\s*\(", re.M)   # not checked: cut before parsing
NOISE = bound("sanity.noise").value      # ps: the largest fall a flat-in-slew exception explains
AXIS_NAMES = {LOAD: "load", SLEW: "slew", "constrained_pin_transition": "constrained transition",
              "related_pin_transition": "related transition"}

CHECKS = {
    "load": "a delay or transition that falls as the load grows (along the template's total_output_net_capacitance)",
    "slew": "a transition that falls as the input transition grows (along the template's input_net_transition), "
            "and a delay that does where no exception kind explains it",
    "negative": "a transition below zero",
    "empty": "a table without values, or a value that is not a finite number",
    "shape": "values that do not fill the table's grid (index_1 rows by index_2 columns)",
    "constant": "a table of more than one point whose values are all equal",
    "grid": "an index given in the table that differs from its template's, or a template the library lacks",
}

EXCEPTIONS = {
    "early switching": (
        "slew", "a delay may fall as the input transition grows where the delay is shorter than the input's "
                "transition: the stage switches at its own threshold, not at the input's 50 % point, and a slower "
                "input moves its 50 % crossing later than the output's (most at light loads)"),
    "later stage": (
        "slew", "the transition of an arc that reaches the output through further stages (positive_unate or "
                "non_unate, or a rising_edge, falling_edge, preset or clear arc) is set by the last stage, which the "
                "input's transition reaches only through the earlier ones: flat in the input's transition, it "
                "falls by no more than the measurement's noise (the specification's sanity.noise bound)"),
    "step input": (
        "slew", "a transition may fall as the input transition grows where the input's transition is no longer "
                "than the output's: in this step-input regime the output's edge is set by the stage and its load, "
                "flat in the input's transition, and falls by no more than the measurement's noise (the specification's sanity.noise bound)"),
    "drive-scaled loads": (
        "grid", "the load index is the template's times one factor and every other index is the template's: the "
                "kit scales each cell's load points to its drive strength, and Igra measures each arc on the grid "
                "of the kit's table of that arc so that the two compare point by point"),
}

CONSTANT_NOTE = ("A constraint table may legitimately be constant where it has a single point (a scalar template, "
                 "or one-entry indices: nothing to vary), or where a model states a fixed margin on purpose (a "
                 "memory macro's setup and hold, say); a standard cell's setup, hold, recovery, removal, non_seq and "
                 "min_pulse_width boundaries move with the pins' transitions, which shift their 50 % crossings "
                 "against the cell's internal switching, so in a cell library a constant table of more than one "
                 "point is a finding, a constraint as much as a delay.")


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str


@dataclass(frozen=True)
class Finding:
    """One table against one check; `excused` names the exception kind that explains it ('' for a finding)."""

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str
    table: str
    what: str           # a CHECKS key
    where: str          # the grid points and values, or the indices
    excused: str = ""   # an EXCEPTIONS key
    size: float = 0.0   # the largest step against the check, in the table's unit

    def line(self) -> str:
        when = f" when {self.when}" if self.when else ""
        return (f"{self.cell} {self.related_pin}->{self.pin} {self.timing_type}{when} {self.table}: "
                f"{self.what}: {self.where}")


@dataclass(frozen=True)
class Checked:
    """One library: what was checked and what was found."""

    path: Path
    cells: int
    tables: int
    results: tuple[Finding, ...]

    @property
    def findings(self) -> list[Finding]:
        return [f for f in self.results if not f.excused]

    @property
    def excused(self) -> list[Finding]:
        return [f for f in self.results if f.excused]


def _text(value) -> str:
    return str(value).strip('"') if value is not None else ""


def _index(group: Group, i: int) -> tuple[float, ...]:
    found = group.get_attributes(f"index_{i}")
    if not found:
        return ()
    value = found[0][0] if isinstance(found[0], list) else found[0]
    return tuple(shipped.numbers(value))


def _rows(group: Group) -> list[list[float]]:
    """A table's `values`, one list per row as written (rows may differ in length)."""
    found = group.get_attributes("values")
    rows = found[0] if found else []
    return [shipped.numbers(r) for r in (rows if isinstance(rows, list) else [rows])]


def templates(library: Group) -> dict[str, Template]:
    """Every lu_table_template of a library by name (an index the template lacks is empty)."""
    out = {}
    for g in library.get_groups("lu_table_template"):
        a = {x.name: _text(x.value) for x in g.attributes}
        variables = tuple(a[f"variable_{i}"] for i in (1, 2, 3) if f"variable_{i}" in a)
        out[_text(g.args[0])] = Template(_text(g.args[0]), g.group_name, variables,
                                         tuple(_index(g, i) for i in range(1, len(variables) + 1)))
    return out


def _steps(values: np.ndarray, axis: int, grid: tuple, names: tuple[str, ...]):
    """Every step along `axis` where the table falls: (size, where, later value, later index value)."""
    v = values.reshape(-1, 1) if len(grid) == 1 else values if axis == 0 else values.T
    along, across = grid[axis], grid[1 - axis] if len(grid) > 1 else ()
    out = []
    for i, j in zip(*np.nonzero(np.diff(v, axis=0) < 0)):
        at = f" at {names[1 - axis]} {across[j]:g}" if len(grid) > 1 else ""
        out.append((v[i, j] - v[i + 1, j], f"{names[axis]} {along[i]:g} → {along[i + 1]:g}{at}: "
                                            f"{v[i, j]:g} → {v[i + 1, j]:g}", v[i + 1, j], along[i + 1]))
    return out


def _slew_excuse(table: str, arc: Arc, value: float, slew: float, fall: float, noise: float) -> str:
    """The exception kind that explains a fall along the input transition ('' for none). A transition flat
    in the input's transition falls by no more than `noise` (the specification's sanity.noise bound)."""
    if table in DELAYS:
        return "early switching" if value < slew else ""
    if fall > noise:
        return ""
    if arc.timing_sense in LATER_STAGE_SENSES or arc.timing_type in CLOCKED_OR_ASYNCHRONOUS:
        return "later stage"
    return "step input" if slew <= value else ""


def _grouped(arc: Arc, table: str, what: str, steps: list, excuse) -> list[Finding]:
    """One finding per table and exception kind (or none) from its falling steps, the largest named."""
    by: dict[str, list] = {}
    for s in steps:
        by.setdefault(excuse(s), []).append(s)
    out = []
    for kind, found in sorted(by.items()):
        size, where, *_ = max(found, key=lambda s: s[0])
        more = f" (and {len(found) - 1} more)" if len(found) > 1 else ""
        out.append(Finding(arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.when, table, what,
                           where + more, kind, float(size)))
    return out


def _grid(arc: Arc, table: str, own: tuple, template: Template) -> list[Finding]:
    differ = [k for k, ix in enumerate(own) if ix and template.indices[k] and ix != template.indices[k]]
    if not differ:
        return []
    where = "; ".join(f"index_{k + 1} ({template.variables[k]}) {', '.join(f'{x:g}' for x in own[k])} against "
                      f"the template's {', '.join(f'{x:g}' for x in template.indices[k])}" for k in differ)
    k = differ[0]
    scaled = (len(differ) == 1 and template.variables[k] == LOAD and len(own[k]) == len(template.indices[k])
              and [f"{x:g}" for x in own[k]] == [f"{x * own[k][0] / template.indices[k][0]:g}"
                                                   for x in template.indices[k]])
    return [Finding(arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.when, table, "grid", where,
                    "drive-scaled loads" if scaled else "")]


def check_table(arc: Arc, table: str, group: Group, known: dict[str, Template], noise: float = NOISE) -> list[Finding]:
    """Every check on one table of one arc (`noise` in the library's time unit)."""
    def finding(what: str, where: str) -> Finding:
        return Finding(arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.when, table, what, where)

    name = _text(group.args[0]) if group.args else "scalar"
    template = known.get(name)
    if template is None and name != "scalar":
        return [finding("grid", f"template {name} is not in the library")]
    template = template or Template("scalar", "lu_table_template", (), ())
    own = tuple(_index(group, i) for i in range(1, len(template.variables) + 1))
    out = _grid(arc, table, own, template)
    rows = _rows(group)
    if not any(rows):
        return out + [finding("empty", "no values")]
    grid = tuple(o or t for o, t in zip(own, template.indices))
    known_grid = bool(grid) and all(grid)
    expected = ([len(grid[1])] * len(grid[0]) if len(grid) > 1 else [len(grid[0])]) if known_grid else None
    lengths = [len(r) for r in rows]
    if len(set(lengths)) > 1 or (expected is not None and lengths != expected):
        on = " × ".join(str(len(ix)) for ix in grid) + " grid" if known_grid else "grid its template does not give"
        return out + [finding("shape", f"rows of {', '.join(map(str, lengths))} values on a {on}")]
    values = np.array(rows, dtype=float)
    if not np.isfinite(values).all():        # a grid point without a value: no other check can judge it
        bad = [tuple(int(i) for i in ix) for ix in np.argwhere(~np.isfinite(values))]
        first = values[bad[0]]
        at = (", ".join(f"{AXIS_NAMES.get(v, v)} {grid[k][bad[0][k]]:g}" for k, v in enumerate(template.variables))
              if known_grid and len(grid) == values.ndim else f"index {bad[0]}")
        return out + [finding("empty", f"{len(bad)} of {values.size} values not a finite number, the first {first:g} "
                                       f"at {at}")]
    if values.size > 1 and np.all(values == values.flat[0]):
        out.append(finding("constant", f"every one of {values.size} values is {values.flat[0]:g}"))
    if table not in DELAYS + TRANSITIONS or not known_grid:
        return out
    names = tuple(AXIS_NAMES.get(v, v) for v in template.variables)
    if table in TRANSITIONS and (values < 0).any():
        worst = np.unravel_index(np.argmin(values), values.shape)
        at = ", ".join(f"{names[k]} {grid[k][worst[k]]:g}" for k in range(len(grid)))
        out.append(finding("negative", f"{int((values < 0).sum())} of {values.size} values below zero, the "
                                       f"lowest {values[worst]:g} at {at}"))
    if LOAD in template.variables:
        out += _grouped(arc, table, "load", _steps(values, template.variables.index(LOAD), grid, names), lambda s: "")
    if SLEW in template.variables:
        out += _grouped(arc, table, "slew", _steps(values, template.variables.index(SLEW), grid, names),
                        lambda s: _slew_excuse(table, arc, s[2], s[3], s[0], noise))
    return out


def check_cell(cell: Group, known: dict[str, Template], noise: float = NOISE) -> tuple[int, list[Finding]]:
    """(tables checked, findings and exceptions) of one cell group."""
    tables, out = 0, []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            a = {x.name: _text(x.value) for x in timing.attributes}
            arc = Arc(_text(cell.args[0]), _text(pin.args[0]), a.get("related_pin", ""),
                      a.get("timing_type", "combinational"), a.get("timing_sense", ""), a.get("when", ""))
            for group in timing.groups:
                if group.group_name in TABLES:
                    tables += 1
                    out += check_table(arc, group.group_name, group, known, noise)
    return tables, out


def _timing_only(raw: str) -> str:
    """A cell's text without its power groups (most of a shipped library's text, and not checked here)."""
    parts, pos = [], 0
    for m in POWER_GROUPS.finditer(raw):
        if m.start() >= pos:
            parts.append(raw[pos:m.start()])
            pos = group_end(raw, m.start())
    return "".join(parts) + raw[pos:]


def check_library(path: Path) -> Checked:
    """Every cell of a Liberty file, each cut out and parsed on its own. A file without a cell, with
    unbalanced braces (a truncated file), without a time_unit or with a number that does not read is an
    error naming it."""
    path, raw = Path(path), read(Path(path))
    if raw.count("{") != raw.count("}"):
        raise LibertyReadError(f"{path}: unbalanced braces ({raw.count('{')} '{{', {raw.count('}')} '}}'): a "
                               "truncated or garbled library")
    header = shipped.header(path)
    try:
        known = templates(header)
    except ValueError as exc:
        raise LibertyReadError(f"{path}: an lu_table_template's index does not read: {exc}") from None
    time_unit = next((_text(a.value) for a in header.attributes if a.name == "time_unit"), None)
    if time_unit is None:
        raise LibertyReadError(f"{path}: no time_unit: the noise bound cannot be set in its unit")
    noise = NOISE * unit_scale("1ps", "s") / unit_scale(time_unit, "s")
    cells, tables, out = 0, 0, []
    for m in CELL.finditer(raw):
        try:
            cut = _timing_only(raw[m.start():group_end(raw, m.start())])
            cell = shipped._parse("library (cut) {\n" + cut + "\n}\n", path).get_groups("cell")[0]
            n, found = check_cell(cell, known, noise)
        except (LibertyReadError, ValueError) as exc:
            raise LibertyReadError(f"{path}: cell {m.group(1)}: {exc}") from None
        cells, tables, out = cells + 1, tables + n, out + found
    if not cells:
        raise LibertyReadError(f"{path}: no cell to check")
    return Checked(path, cells, tables, tuple(out))


# --- the report ---------------------------------------------------------------------------------------------
def _counts(checked: Checked) -> list[str]:
    found = checked.findings
    return [str(sum(f.what == c for f in found)) for c in CHECKS]


def _excused(checked: Checked) -> list[str]:
    out = []
    for kind in EXCEPTIONS:
        fs = [f for f in checked.excused if f.excused == kind]
        largest = max((f.size for f in fs), default=0.0)
        out.append(f"{len(fs)} (≤ {largest:.3g})" if fs and largest else str(len(fs)))
    return out


def _section(title: str, checked: list[Checked], shown, listed: bool) -> list[str]:
    lines = ["", f"## {title}", "", *table_head(["library", "cells", "tables", *CHECKS]),
             *[table_line([shown(c.path), str(c.cells), str(c.tables), *_counts(c)]) for c in checked],
             "", "Exceptions (tables of each kind; after ≤, the largest fall it explains, in the library's time "
                 "unit):",
             "", *table_head(["library", *EXCEPTIONS]),
             *[table_line([shown(c.path), *_excused(c)]) for c in checked]]
    if listed:
        found = [(c, f) for c in checked for f in c.findings]
        lines += ["", "Findings:", ""] + ([f"- {shown(c.path)}: {f.line()}" for c, f in found] or ["none"])
    return lines


def render(ours: list[Checked], theirs: list[Checked], shown=lambda p: str(p), unmatched: tuple[str, ...] = ()) -> str:
    """The report: the checks, the exception kinds with their reasons, then per library its counts; every
    finding of `ours` listed, `theirs` (the kit's libraries, for comparison) in figures only, and the cells
    of `ours` that no kit library holds (`unmatched`), named so that none is left out unseen."""
    ours, theirs = sorted(ours, key=lambda c: shown(c.path)), sorted(theirs, key=lambda c: c.path.name)
    kit = (" and, for comparison, the kit's shipped libraries that hold the same cells at the same flavour and "
           "corner (`--kit`)") if theirs else ""
    lines = ["# Library sanity", "", f"Written by `igra sanity` over Igra's libraries{kit}; `make sanity` gives it "
             "every committed sample library. Every timing table (cell_rise, cell_fall, rise_transition, "
             "fall_transition, rise_constraint, fall_constraint) of every cell is checked on the axes its "
             "lu_table_template names. Counts are tables.", "", *table_head(["check", "finds"]),
             *[table_line([c, what]) for c, what in CHECKS.items()], "", CONSTANT_NOTE, "",
             "Exception kinds: a step against a check that one of these explains is counted and listed apart, "
             "not as a finding.", "", *table_head(["kind", "check", "reason"]),
             *[table_line([k, c, reason]) for k, (c, reason) in EXCEPTIONS.items()]]
    lines += _section("Igra's libraries", ours, shown, True)
    if theirs:
        lines += _section("The kit's libraries, for comparison", theirs, lambda p: p.name, False)
    if unmatched:
        lines += ["", "Cells of Igra's libraries that no shipped library of the kit holds at their flavour and corner "
                  f"(nothing beside them): {', '.join(sorted(set(unmatched)))}."]
    return "\n".join(lines) + "\n"
