"""Set Igra's arcs and tables beside a shipped Liberty cell (read with liberty-parser).

Pins match case-insensitively (the kit's netlists and Liberty spell some pins differently, e.g.
SETn/SETN); `when` strings, functions and ff/latch expressions match as Boolean functions, not as text:
one that igra/boolean.py cannot read raises ComparisonError naming the cell, the pin and the text.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import boolean
from . import shipped


class ComparisonError(boolean.ExpressionError):
    """A `when`, function or ff/latch expression that is no Boolean expression Igra reads; the message
    names the cell, the pin or group, and the text."""


def _text(v) -> str:
    return str(v).strip('"') if v is not None else ""


@dataclass(frozen=True)
class ShippedArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    tables: dict


def shipped_arcs(cell_group) -> list[ShippedArc]:
    out = []
    for pin in cell_group.get_groups("pin"):
        for t in pin.get_groups("timing"):
            a = {x.name: x.value for x in t.attributes}
            tables = {g.group_name: g for g in t.groups}
            out.append(ShippedArc(_text(pin.args[0]), _text(a.get("related_pin")),
                                  _text(a.get("timing_type", "combinational")), _text(a.get("timing_sense")),
                                  _text(a.get("when")), tables))
    return out


def _expression(text: str, what: str) -> boolean.Function:
    try:
        return boolean.parse(_upper(text))
    except boolean.ExpressionError as exc:
        raise ComparisonError(f"{what}: {text!r} is no Boolean expression Igra reads ({exc})") from None


def same_when(a: str, b: str, what: str = "when") -> bool:
    """Whether two `when` strings (or expressions) are the same function; an empty one equals only an
    empty one. `what` names them in the ComparisonError of one that does not parse."""
    fa, fb = (_expression(x, what) if x else None for x in (a, b))
    if fa is None or fb is None:
        return fa is fb
    return fa.equivalent(fb)


def _names(expr: str) -> set[str]:
    return {t for k, t in boolean._tokens(expr) if k == "name"}


def _upper(expr: str) -> str:
    out = expr
    for n in sorted(_names(expr), key=len, reverse=True):
        out = out.replace(n, n.upper())
    return out


def matches(arc_key: tuple, s: ShippedArc, cell: str = "") -> bool:
    pin, related, tt, sense, when = arc_key
    return (pin.upper() == s.pin.upper() and related.upper() == s.related_pin.upper()
            and tt == s.timing_type and same_when(when, s.when, f"{cell} pin {s.pin} when (from {s.related_pin})"))


def find(arcs: list[ShippedArc], arc_key: tuple, cell: str = "") -> ShippedArc | None:
    found = [s for s in arcs if matches(arc_key, s, cell)]
    return found[0] if found else None


def shipped_table(path, cell: str, arc_key: tuple, table: str) -> np.ndarray | None:
    group = shipped.find_cell(path, cell)
    if group is None:
        return None
    s = find(shipped_arcs(group), arc_key, cell)
    if s is None or table not in s.tables:
        return None
    return shipped.table(s.tables[table])


def shipped_indices(path, cell: str, arc_key: tuple, table: str) -> tuple[tuple[float, ...], ...] | None:
    """The index grid written in the shipped table itself (a cell may override its template's)."""
    group = shipped.find_cell(path, cell)
    s = find(shipped_arcs(group), arc_key, cell) if group is not None else None
    if s is None or table not in s.tables:
        return None
    t = s.tables[table]
    found = [t.get_attributes(f"index_{i}") for i in (1, 2, 3)]
    indices = tuple(tuple(shipped.numbers(a[0] if isinstance(a[0], str) else a[0][0])) for a in found if a)
    return indices or None


def relative_errors(ours: np.ndarray, theirs: np.ndarray, floor: float = 0.0) -> np.ndarray:
    """(ours − theirs) / max(|theirs|, floor), element by element."""
    ours, theirs = np.asarray(ours, float), np.asarray(theirs, float)
    if ours.shape != theirs.shape:
        raise ValueError(f"table shapes differ: {ours.shape} vs {theirs.shape}")
    return (ours - theirs) / np.maximum(np.abs(theirs), floor if floor > 0 else 1e-30)


# --- arc sets -----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class ArcView:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    tables: frozenset

    def label(self) -> str:
        when = f" when {self.when}" if self.when else ""
        sense = f" {self.timing_sense}" if self.timing_sense else ""
        return f"{self.related_pin}->{self.pin} {self.timing_type}{sense}{when} [{', '.join(sorted(self.tables))}]"


@dataclass(frozen=True)
class CellView:
    """What a cell says about itself, from either side: arcs, state group, functions, pins."""

    arcs: tuple[ArcView, ...]
    groups: dict            # group head kind (ff/latch/statetable) → {attribute: value}
    functions: dict         # pin → function or state_function
    directions: dict        # pin → direction
    cell_attributes: dict
    cell: str = ""          # its name, for the messages of ComparisonError


def shipped_view(cell_group) -> CellView:
    arcs = tuple(ArcView(a.pin, a.related_pin, a.timing_type, a.timing_sense, a.when,
                         frozenset(t for t in a.tables if t.startswith(("cell_", "rise_", "fall_"))))
                 for a in shipped_arcs(cell_group))
    groups = {g.group_name: {x.name: _text(x.value) for x in g.attributes if x.name != "power_down_function"}
              for g in cell_group.groups if g.group_name in ("ff", "latch", "statetable")}
    functions, directions = {}, {}
    for pin in cell_group.get_groups("pin"):
        a = {x.name: x.value for x in pin.attributes}
        name = _text(pin.args[0])
        directions[name] = _text(a.get("direction"))
        f = a.get("function", a.get("state_function"))
        if f is not None:
            functions[name] = _text(f)
    attrs = {x.name: _text(x.value) for x in cell_group.attributes if x.name == "clock_gating_integrated_cell"}
    return _read(CellView(arcs, groups, functions, directions, attrs, _text(cell_group.args[0])))


def igra_view(rec, cell) -> CellView:
    """From a recognised cell and its Liberty cell model (skeleton)."""
    arcs = tuple(ArcView(a.pin, a.related_pin, a.timing_type.value, a.timing_sense, a.when, frozenset(a.tables))
                 for a in rec.arcs)
    groups = {g.head.split()[0]: {k: v.strip('"') for k, v in g.attributes} for g in cell.groups}
    functions = {p.name: v.strip('"') for p in cell.pins for k, v in p.attributes if k in ("function", "state_function")}
    directions = {p.name: p.direction for p in cell.pins}
    return _read(CellView(arcs, groups, functions, directions, {k: v for k, v in cell.attributes}, rec.cell))


_EXPRESSIONS = {"clocked_on", "next_state", "clear", "preset", "enable", "data_in"}


def _read(view: CellView) -> CellView:
    """The view, once every `when`, function and ff/latch expression of it reads as a Boolean expression
    (else ComparisonError naming the cell, the pin or group, and the text)."""
    for a in view.arcs:
        if a.when:
            _expression(a.when, f"{view.cell} pin {a.pin} when (from {a.related_pin})")
    for pin, f in view.functions.items():
        _expression(f.replace("&", "*"), f"{view.cell} pin {pin} function")
    for kind, attributes in view.groups.items():
        for key, value in attributes.items():
            if key in _EXPRESSIONS and value:
                _expression(value, f"{view.cell} {kind} {key}")
    return view


def _same_value(key: str, a: str, b: str, what: str) -> bool:
    if key in _EXPRESSIONS:
        return same_when(a, b, what)
    if key == "table":
        norm = lambda t: " ".join(t.replace("\\", " ").replace(",", " , ").split())
        return norm(a) == norm(b)
    return a == b


def differences(ours: CellView, theirs: CellView) -> list[str]:
    """Every way Igra's cell differs from the shipped one, one line each (empty: identical)."""
    out, cell = [], theirs.cell or ours.cell
    upper = lambda d: {k.upper(): (k, v) for k, v in d.items()}
    for pin, (name, d) in upper(theirs.directions).items():
        mine = upper(ours.directions).get(pin)
        if mine is None:
            out.append(f"pin {name}: shipped has it ({d}), Igra has no such pin")
        elif mine[1] != d:
            out.append(f"pin {name}: direction {mine[1]} in Igra, {d} shipped")
        elif mine[0] != name:
            out.append(f"pin {name}: spelt {mine[0]} in the netlist (Igra uses the netlist's name)")
    for pin, (name, _) in upper(ours.directions).items():
        if pin not in upper(theirs.directions):
            out.append(f"pin {name}: Igra has it, the shipped cell does not")
    for pin, (name, f) in upper(theirs.functions).items():
        mine = upper(ours.functions).get(pin)
        if mine is None or not _same_function(mine[1], f, f"{cell} pin {name} function"):
            out.append(f"pin {name}: function {mine[1] if mine else '(none)'} in Igra, {f} shipped")
    for pin, (name, f) in upper(ours.functions).items():
        if pin not in upper(theirs.functions):
            out.append(f"pin {name}: function {f} in Igra, (none) shipped")
    for kind in sorted(set(ours.groups) | set(theirs.groups)):
        a, b = ours.groups.get(kind), theirs.groups.get(kind)
        if a is None or b is None:
            out.append(f"{kind} group: {'Igra' if b is None else 'shipped'} only")
            continue
        for key in sorted(set(a) | set(b)):
            if key not in a or key not in b or not _same_value(key, a[key], b[key], f"{cell} {kind} {key}"):
                out.append(f"{kind} {key}: {a.get(key, '(none)')} in Igra, {b.get(key, '(none)')} shipped")
    for key in sorted(set(ours.cell_attributes) | set(theirs.cell_attributes)):
        if ours.cell_attributes.get(key) != theirs.cell_attributes.get(key):
            out.append(f"{key}: {ours.cell_attributes.get(key)} in Igra, {theirs.cell_attributes.get(key)} shipped")
    unmatched = list(theirs.arcs)
    for arc in ours.arcs:
        twin = next((s for s in unmatched if _same_arc(arc, s, cell)), None)
        if twin is None:
            out.append(f"arc only in Igra: {arc.label()}")
            continue
        unmatched.remove(twin)
        if arc.timing_sense != twin.timing_sense:
            out.append(f"arc {arc.label()}: timing_sense {arc.timing_sense or '(none)'} in Igra, "
                       f"{twin.timing_sense or '(none)'} shipped")
        if arc.tables != twin.tables:
            out.append(f"arc {arc.label()}: shipped tables {', '.join(sorted(twin.tables))}")
    out += [f"arc only shipped: {s.label()}" for s in unmatched]
    return out


def _same_arc(a: ArcView, b: ArcView, cell: str) -> bool:
    return (a.pin.upper() == b.pin.upper() and a.related_pin.upper() == b.related_pin.upper()
            and a.timing_type == b.timing_type
            and same_when(a.when, b.when, f"{cell} pin {b.pin} when (from {b.related_pin})"))


def _same_function(a: str, b: str, what: str) -> bool:
    return same_when(a.replace("&", "*"), b.replace("&", "*"), what)
