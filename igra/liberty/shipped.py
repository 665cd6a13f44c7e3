"""Read the kit's shipped Liberty files (with liberty-parser): only for conventions and comparison.

No value from a shipped cell enters a library that Igra writes; the header conventions (units,
thresholds, templates, driver waveform) are read so that Igra measures the way the kit's tables were
made, and the cell tables are read to report how far Igra's own measurements are from them.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Group

from .text import CELL, LibertyReadError, group_end
from .text import read as text


def _parse(source: str, path: Path) -> Group:
    try:
        return parse_liberty(source)
    except Exception as exc:  # liberty-parser raises lark errors of several kinds
        raise LibertyReadError(f"cannot read Liberty {path}: {exc}") from None


@lru_cache(maxsize=16)
def read(path: Path) -> Group:
    """The whole library (slow on large files: prefer `header` and `find_cell`)."""
    return _parse(text(path), Path(path))


@lru_cache(maxsize=16)
def header(path: Path) -> Group:
    """The library group with its header only: everything before the first cell."""
    raw = text(path)
    first = CELL.search(raw)
    return _parse(raw[:first.start()] + "\n}\n" if first else raw, Path(path))


def numbers(value) -> list[float]:
    """A Liberty index or values row ("1, 2, 3") as floats; an empty row as none (its reader judges
    it). An empty entry in a row ("1, , 3") or one that is not a number raises ValueError."""
    text = value if isinstance(value, str) else str(value)
    entries = text.strip('"').replace("\\", "").split(",")
    return [float(x) for x in entries] if "".join(entries).strip() else []


def table(group: Group) -> np.ndarray:
    """The `values` of a table group as a 2-D array (one row per index_1 entry)."""
    rows = group.get_attributes("values")[0]
    rows = rows if isinstance(rows, list) else [rows]
    return np.array([numbers(r) for r in rows], dtype=float)


@lru_cache(maxsize=256)
def find_cell(path: Path, name: str) -> Group | None:
    """One cell group, parsed on its own."""
    raw = text(path)
    for m in CELL.finditer(raw):
        if m.group(1) == name:
            try:
                end = group_end(raw, m.start())
            except LibertyReadError as exc:     # a truncated file: the cell's group never closes
                raise LibertyReadError(f"{path}: cell {name}: {exc}") from None
            lib = _parse("library (cut) {\n" + raw[m.start():end] + "\n}\n", Path(path))
            return lib.get_groups("cell")[0]
    return None


@lru_cache(maxsize=16)
def cell_names(path: Path) -> tuple[str, ...]:
    return tuple(m.group(1) for m in CELL.finditer(text(path)))
