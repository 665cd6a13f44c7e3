"""Check a Liberty library against a reference model of the same cells: the check that catches a wrong
model (a faulty netlist, a writer bug, a wrong unit) by the arc it breaks.

Every table is compared in SI units (each file's own time and capacitance units), point by point,
relative to the reference; a table off by more than the tolerance anywhere is a finding on its arc.
Arcs pair up by pin, related pin, `when` and kind of check (setup with setup, delay with delay), so a
changed `timing_type` or `timing_sense` is named as such.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..arcs import TimingType
from ..liberty import compare, shipped
from ..liberty.conventions import unit_scale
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
    return shipped._parse(Path(path).read_text(), Path(path))


def pairs(lib_t, lib_r):
    """Every table of the reference library with its peer in the tested one (both parsed), as `Pair`s;
    what cannot be paired (a missing cell, arc or table, another timing_type or timing_sense, another
    grid) as `Finding`s."""
    (time_t, _), (time_r, _) = _units(lib_t), _units(lib_r)
    cells_t = {str(c.args[0]).strip('"'): c for c in lib_t.get_groups("cell")}
    for cell_r in lib_r.get_groups("cell"):
        name = str(cell_r.args[0]).strip('"')
        cell_t = cells_t.get(name)
        if cell_t is None:
            yield Finding(name, "", "cell missing", "absent", "present")
            continue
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
                ref, got = shipped.table(group), shipped.table(b.tables[table]) * (time_t / time_r)
                if ref.shape != got.shape:
                    flagged.add(_label(a))
                    yield Finding(name, _label(a), f"{table} grid differs", str(got.shape), str(ref.shape))
                    continue
                yield Pair(name, _label(a), a.timing_type, table, got, ref)
        yield from (Finding(name, _label(b), "arc not in the reference", b.timing_type, "absent")
                    for b in arcs_t if _label(b) not in flagged)


def check_library(test: Path, reference: Path, tolerance: float = TOLERANCE) -> list[Finding]:
    lib_t, lib_r = read(test), read(reference)
    findings = []
    for p in pairs(lib_t, lib_r):
        if isinstance(p, Finding):
            findings.append(p)
            continue
        err = np.abs(p.got - p.ref) / np.maximum(np.abs(p.ref), 1e-30)
        worst = np.unravel_index(np.argmax(err), err.shape)
        if err[worst] > tolerance:
            findings.append(Finding(p.cell, p.arc, f"{p.table} value outside tolerance",
                                    f"{p.got[worst]:.4g} vs {p.ref[worst]:.4g} (error {100 * err[worst]:.1f} % "
                                    f"at index {tuple(int(i) for i in worst)})", f"{100 * tolerance:g} %"))
    (_, cap_t), (_, cap_r) = _units(lib_t), _units(lib_r)
    cells_t = {str(c.args[0]).strip('"'): c for c in lib_t.get_groups("cell")}
    for cell_r in lib_r.get_groups("cell"):
        name = str(cell_r.args[0]).strip('"')
        if name in cells_t:
            findings += _capacitance(name, cells_t[name], cell_r, cap_t / cap_r, tolerance)
    return findings


def _capacitance(name, cell_t, cell_r, scale, tolerance) -> list[Finding]:
    out = []
    pins_t = {str(p.args[0]).strip('"'): {a.name: a.value for a in p.attributes} for p in cell_t.get_groups("pin")}
    for p in cell_r.get_groups("pin"):
        pin = str(p.args[0]).strip('"')
        attrs = {a.name: a.value for a in p.attributes}
        for key in ("rise_capacitance", "fall_capacitance"):
            if key in attrs and key in pins_t.get(pin, {}):
                ref, got = float(attrs[key]), float(pins_t[pin][key]) * scale
                if abs(got - ref) > tolerance * abs(ref):
                    out.append(Finding(name, f"pin {pin}", f"{key} value outside tolerance",
                                       f"{got:.4g} vs {ref:.4g}", f"{100 * tolerance:g} %"))
    return out


def shifts(test: Path, reference: Path) -> tuple[dict[tuple[str, str], tuple[float, str]], list[Finding]]:
    """The largest absolute difference per (timing_type, table) over all paired tables, in the
    reference's time unit, with where it is; and what could not be paired: whether a change to how
    Igra measures left the values where they were."""
    worst: dict[tuple[str, str], tuple[float, str]] = {}
    unpaired = []
    for p in pairs(read(test), read(reference)):
        if isinstance(p, Finding):
            unpaired.append(p)
            continue
        diff = np.abs(p.got - p.ref)
        at = np.unravel_index(np.argmax(diff), diff.shape)
        key = (p.timing_type, p.table)
        if diff[at] >= worst.get(key, (0.0, ""))[0]:
            worst[key] = (float(diff[at]), f"{p.cell} {p.arc} at {tuple(int(i) for i in at)}: "
                                           f"{p.got[at]:.4f} vs {p.ref[at]:.4f}")
    return worst, unpaired
