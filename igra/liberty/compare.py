"""Set Igra's arcs and tables beside a shipped Liberty cell (read with liberty-parser).

Pins match case-insensitively (the kit's netlists and Liberty spell some pins differently, e.g.
SETn/SETN); `when` strings match as Boolean functions, not as text.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import boolean
from . import shipped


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


def same_when(a: str, b: str) -> bool:
    if not a or not b:
        return a == b
    fa = boolean.parse(_upper(a))
    fb = boolean.parse(_upper(b))
    return fa.equivalent(fb)


def _names(expr: str) -> set[str]:
    return {t for k, t in boolean._tokens(expr) if k == "name"}


def _upper(expr: str) -> str:
    out = expr
    for n in sorted(_names(expr), key=len, reverse=True):
        out = out.replace(n, n.upper())
    return out


def matches(arc_key: tuple, s: ShippedArc) -> bool:
    pin, related, tt, sense, when = arc_key
    return (pin.upper() == s.pin.upper() and related.upper() == s.related_pin.upper()
            and tt == s.timing_type and same_when(when, s.when))


def find(arcs: list[ShippedArc], arc_key: tuple) -> ShippedArc | None:
    found = [s for s in arcs if matches(arc_key, s)]
    return found[0] if found else None


def shipped_table(path, cell: str, arc_key: tuple, table: str) -> np.ndarray | None:
    group = shipped.find_cell(path, cell)
    if group is None:
        return None
    s = find(shipped_arcs(group), arc_key)
    if s is None or table not in s.tables:
        return None
    return shipped.table(s.tables[table])


def relative_errors(ours: np.ndarray, theirs: np.ndarray, floor: float = 0.0) -> np.ndarray:
    """(ours − theirs) / max(|theirs|, floor), element by element."""
    ours, theirs = np.asarray(ours, float), np.asarray(theirs, float)
    if ours.shape != theirs.shape:
        raise ValueError(f"table shapes differ: {ours.shape} vs {theirs.shape}")
    return (ours - theirs) / np.maximum(np.abs(theirs), floor if floor > 0 else 1e-30)
