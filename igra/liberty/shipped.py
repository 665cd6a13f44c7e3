"""Read the kit's shipped Liberty files (with liberty-parser): only for conventions and comparison.

No value from a shipped cell enters a library that Igra writes; the header conventions (units,
thresholds, templates, driver waveform) are read so that Igra measures the way the kit's tables were
made, and the cell tables are read to report how far Igra's own measurements are from them.
"""
from __future__ import annotations

import gzip
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Group


class LibertyReadError(RuntimeError):
    pass


@lru_cache(maxsize=8)
def read(path: Path) -> Group:
    path = Path(path)
    try:
        raw = gzip.open(path, "rt").read() if path.suffix == ".gz" else path.read_text()
        return parse_liberty(raw)
    except Exception as exc:  # liberty-parser raises lark errors of several kinds
        raise LibertyReadError(f"cannot read Liberty {path}: {exc}") from None


def numbers(value) -> list[float]:
    """A Liberty index or values row ("1, 2, 3") as floats."""
    text = value if isinstance(value, str) else str(value)
    return [float(x) for x in text.strip('"').replace("\\", "").split(",") if x.strip()]


def table(group: Group) -> np.ndarray:
    """The `values` of a table group as a 2-D array (one row per index_1 entry)."""
    rows = group.get_attributes("values")[0]
    rows = rows if isinstance(rows, list) else [rows]
    return np.array([numbers(r) for r in rows], dtype=float)


def find_cell(path: Path, name: str) -> Group | None:
    lib = read(path)
    for cell in lib.get_groups("cell"):
        if cell.args and str(cell.args[0]).strip('"') == name:
            return cell
    return None


def cell_names(path: Path) -> list[str]:
    return [str(c.args[0]).strip('"') for c in read(path).get_groups("cell")]
