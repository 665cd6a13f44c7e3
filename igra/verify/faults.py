"""Check a Liberty library against a reference model of the same cells: the check that catches a wrong
model (a faulty netlist, a writer bug, a wrong unit) by the arc it breaks.

Every table is compared in SI units (each file's own time and capacitance units), point by point,
relative to the reference; a table off by more than the tolerance anywhere is a finding on its arc, and
so is a value that is not a finite number (in either library), whatever the other points of the table.
Arcs pair up by pin, related pin, `when` and kind of check (setup with setup, delay with delay), so a
changed `timing_type` or `timing_sense` is named as such. What the reference has and the tested library
lacks (a cell, pin, arc, table or pin capacitance) is a finding, as is a cell or arc the reference lacks.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..arcs import TimingType
from ..liberty import compare, shipped
from ..liberty.conventions import unit_scale
from ..liberty.text import LibertyReadError
from ..bounds import bound

TOLERANCE = bound("fault").value   # relative, per grid point, against Igra's own model of the unaltered netlist


@dataclass(frozen=True)
class Finding:
    cell: str
    arc: str
    reason: str
    value: str
    bound: str

    def __str__(self) -> str:
        return f"{self.cell} {self.arc}: {self.reason}: {self.value} against {self.bound}"


def _units(lib) -> tuple[float, float]:
    attr = {a.name: a.value for a in lib.attributes}
    missing = [k for k in ("time_unit", "capacitive_load_unit") if k not in attr]
    if missing:
        raise LibertyReadError(f"library {lib.args[0] if lib.args else '(unnamed)'} has no {' and no '.join(missing)}: "
                               "its values cannot be compared")
    number, unit = attr["capacitive_load_unit"]
    return unit_scale(str(attr["time_unit"]), "s"), float(number) * unit_scale(str(unit), "f")


def _family(timing_type: str) -> str:
    t = TimingType(timing_type)
    return "delay" if t.role.value == "delay" else t.generic if "pulse" not in t.value else "pulse"


def _label(a: compare.ShippedArc) -> str:
    return f"{a.related_pin}->{a.pin} {a.timing_type}" + (f" when {a.when}" if a.when else "")


@dataclass(frozen=True)
class Pair:
    """One table of the reference beside the same table of the tested library, in the reference's units."""

    cell: str
    arc: str
    timing_type: str
    table: str
    got: np.ndarray
    ref: np.ndarray


def read(path: Path):
    """A whole Liberty file, parsed (a file that cannot be read or parsed is an error naming it)."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise LibertyReadError(f"cannot read Liberty {path}: {exc}") from None
    return shipped._parse(text, Path(path))


def pairs(lib_t, lib_r):
    """Every table of the reference library with its peer in the tested one (both parsed), as `Pair`s;
    what cannot be paired (a missing cell, arc or table, another timing_type or timing_sense, another
    grid, values that do not read, a cell or arc the reference lacks) as `Finding`s."""
    (time_t, _), (time_r, _) = _units(lib_t), _units(lib_r)
    cells_t = {str(c.args[0]).strip('"'): c for c in lib_t.get_groups("cell")}
    for cell_r in lib_r.get_groups("cell"):
        name = str(cell_r.args[0]).strip('"')
        cell_t = cells_t.get(name)
        if cell_t is None:
            yield Finding(name, "", "cell missing", "absent", "present")
            continue
        cells_t.pop(name)
        arcs_t = compare.shipped_arcs(cell_t)
        flagged = set()      # arcs already named in a finding
        for a in compare.shipped_arcs(cell_r):
            peers = [b for b in arcs_t if b.pin == a.pin and b.related_pin == a.related_pin
                     and compare.same_when(a.when, b.when) and _family(b.timing_type) == _family(a.timing_type)]
            same = [b for b in peers if b.timing_type == a.timing_type]
            if not same:
                got = ", ".join(sorted({b.timing_type for b in peers})) or "no such arc"
                flagged.add(_label(a))
                yield Finding(name, _label(a), "timing_type mismatch", got, a.timing_type)
                continue
            b = same[0]
            arcs_t.remove(b)
            if b.timing_sense != a.timing_sense:
                flagged.add(_label(a))
                yield Finding(name, _label(a), "timing_sense mismatch", b.timing_sense or "(none)",
                              a.timing_sense or "(none)")
            for table, group in a.tables.items():
                if table not in b.tables:
                    flagged.add(_label(a))
                    yield Finding(name, _label(a), f"{table} missing", "absent", "present")
                    continue
                try:
                    ref, got = shipped.table(group), shipped.table(b.tables[table]) * (time_t / time_r)
                except (IndexError, ValueError) as exc:     # no values, a row that is not numbers, ragged rows
                    flagged.add(_label(a))
                    yield Finding(name, _label(a), f"{table} values unreadable", str(exc), "a table of numbers")
                    continue
                if ref.shape != got.shape:
                    flagged.add(_label(a))
                    yield Finding(name, _label(a), f"{table} grid differs", str(got.shape), str(ref.shape))
                    continue
                yield Pair(name, _label(a), a.timing_type, table, got, ref)
        yield from (Finding(name, _label(b), "arc not in the reference", b.timing_type, "absent")
                    for b in arcs_t if _label(b) not in flagged)
    yield from (Finding(name, "", "cell not in the reference", "present", "absent") for name in cells_t)


def check_library(test: Path, reference: Path, tolerance: float = TOLERANCE) -> list[Finding]:
    """Every finding of the library `test` against the reference model `reference`; a reference without
    a cell is an error (there is nothing to check against)."""
    if not 0 < tolerance < math.inf:
        raise ValueError(f"a tolerance of {tolerance} judges nothing: a positive number is needed")
    lib_t, lib_r = read(test), read(reference)
    if not lib_r.get_groups("cell"):
        raise LibertyReadError(f"{reference} holds no cell: {test} cannot be checked against it")
    findings = []
    for p in pairs(lib_t, lib_r):
        findings += [p] if isinstance(p, Finding) else _table(p, tolerance)
    (_, cap_t), (_, cap_r) = _units(lib_t), _units(lib_r)
    cells_t = {str(c.args[0]).strip('"'): c for c in lib_t.get_groups("cell")}
    for cell_r in lib_r.get_groups("cell"):
        name = str(cell_r.args[0]).strip('"')
        if name in cells_t:
            findings += _capacitance(name, cells_t[name], cell_r, cap_t / cap_r, tolerance, (test, reference))
    return findings


def _table(p: Pair, tolerance: float) -> list[Finding]:
    """One paired table: a finding for its points that are not finite numbers (the first named), and one
    if its worst finite point is off by more than `tolerance`."""
    out = []
    finite = np.isfinite(p.got) & np.isfinite(p.ref)
    if not finite.all():
        at = [tuple(int(i) for i in ix) for ix in np.argwhere(~finite)]
        more = f" (and {len(at) - 1} more)" if len(at) > 1 else ""
        out.append(Finding(p.cell, p.arc, f"{p.table} value not a finite number",
                           f"{p.got[at[0]]:.4g} vs {p.ref[at[0]]:.4g} at index {at[0]}{more}", "a finite number"))
    with np.errstate(invalid="ignore"):
        err = np.where(finite, np.abs(p.got - p.ref) / np.maximum(np.abs(p.ref), 1e-30), -np.inf)
    worst = np.unravel_index(np.argmax(err), err.shape)
    if err[worst] > tolerance:
        out.append(Finding(p.cell, p.arc, f"{p.table} value outside tolerance",
                           f"{p.got[worst]:.4g} vs {p.ref[worst]:.4g} (error {100 * err[worst]:.1f} % "
                           f"at index {tuple(int(i) for i in worst)})", f"{100 * tolerance:g} %"))
    return out


def _number(value, where: Path, what: str) -> float:
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LibertyReadError(f"{where}: {what} is {value!r}, not a number") from None


def _capacitance(name, cell_t, cell_r, scale, tolerance, where: tuple[Path, Path]) -> list[Finding]:
    """The reference's pin capacitances against the tested cell's: a pin or capacitance the tested cell
    lacks, or a value that is not a finite number, is a finding like a value outside `tolerance`."""
    out = []
    pins_t = {str(p.args[0]).strip('"'): {a.name: a.value for a in p.attributes} for p in cell_t.get_groups("pin")}
    for p in cell_r.get_groups("pin"):
        pin = str(p.args[0]).strip('"')
        attrs = {a.name: a.value for a in p.attributes}
        if pin not in pins_t:
            out.append(Finding(name, f"pin {pin}", "pin missing", "absent", "present"))
            continue
        for key in ("rise_capacitance", "fall_capacitance"):
            if key not in attrs:
                continue
            if key not in pins_t[pin]:
                out.append(Finding(name, f"pin {pin}", f"{key} missing", "absent", "present"))
                continue
            ref = _number(attrs[key], where[1], f"cell {name} pin {pin} {key}")
            got = _number(pins_t[pin][key], where[0], f"cell {name} pin {pin} {key}") * scale
            if not (math.isfinite(got) and math.isfinite(ref)):
                out.append(Finding(name, f"pin {pin}", f"{key} value not a finite number", f"{got:.4g} vs {ref:.4g}",
                                   "a finite number"))
            elif abs(got - ref) > tolerance * abs(ref):
                out.append(Finding(name, f"pin {pin}", f"{key} value outside tolerance",
                                   f"{got:.4g} vs {ref:.4g}", f"{100 * tolerance:g} %"))
    return out


def shifts(test: Path, reference: Path) -> tuple[dict[tuple[str, str], tuple[float, str]], list[Finding]]:
    """The largest absolute difference per (timing_type, table) over all paired tables, in the
    reference's time unit, with where it is; and what could not be paired: whether a change to how
    Igra measures left the values where they were. A value that is not a number (in either library) is an
    infinite shift."""
    worst: dict[tuple[str, str], tuple[float, str]] = {}
    unpaired = []
    for p in pairs(read(test), read(reference)):
        if isinstance(p, Finding):
            unpaired.append(p)
            continue
        diff = np.abs(p.got - p.ref)
        diff[np.isnan(diff)] = np.inf
        at = np.unravel_index(np.argmax(diff), diff.shape)
        key = (p.timing_type, p.table)
        if diff[at] >= worst.get(key, (0.0, ""))[0]:
            worst[key] = (float(diff[at]), f"{p.cell} {p.arc} at {tuple(int(i) for i in at)}: "
                                           f"{p.got[at]:.4f} vs {p.ref[at]:.4f}")
    return worst, unpaired
