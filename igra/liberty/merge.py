"""Join per-cell Liberty files written by Igra into one library, on the text.

The header (everything before the first cell) comes from the first file; every other file must have
the same header apart from its `library (...)` line. Cells are written sorted by name; a cell found
twice is an error.
"""
from __future__ import annotations

import re
from pathlib import Path

from .text import CELL, LibertyReadError, group_end, read

LIBRARY = re.compile(r"^library\s*\(\s*\"?([^\"\s)]*)\"?\s*\)\s*\{", re.M)


class MergeError(LibertyReadError):
    pass


def split(path: Path) -> tuple[str, dict[str, str]]:
    """(header, {cell name: cell group text}) of one library; nothing but blanks may lie between cells."""
    raw = read(Path(path))
    cells, pos, header = {}, None, raw
    for m in CELL.finditer(raw):
        if pos is not None and raw[pos:m.start()].strip():
            raise MergeError(f"{path}: text between cell groups before {m.group(1)}")
        if m.group(1) in cells:
            raise MergeError(f"{path}: cell {m.group(1)} appears twice")
        if pos is None:
            header = raw[:m.start()]
        try:
            pos = group_end(raw, m.start())
        except LibertyReadError as exc:     # a truncated file: the cell's group never closes
            raise MergeError(f"{path}: cell {m.group(1)}: {exc}") from None
        cells[m.group(1)] = raw[m.start():pos].strip()
    if pos is None or raw[pos:].strip() != "}":
        raise MergeError(f"{path}: expected cell groups followed by the library's closing brace")
    if not LIBRARY.search(header):
        raise MergeError(f"{path}: no library (...) line before the first cell")
    return header, cells


def merge(paths: list[Path], name: str) -> str:
    """The text of one library named `name` holding every cell of `paths`."""
    if not paths:
        raise MergeError("no Liberty file to merge")
    header, cells, origin = None, {}, {}
    for path in paths:
        head, found = split(path)
        if header is None:
            header = head
        elif LIBRARY.sub("", head).strip() != LIBRARY.sub("", header).strip():
            raise MergeError(f"{path}: header differs from that of {paths[0]} (beyond the library name)")
        for cell, group in found.items():
            if cell in cells:
                raise MergeError(f"duplicate cell {cell}: in {origin[cell]} and in {path}")
            cells[cell], origin[cell] = group, path
    return _join(header, cells, name)


def _join(header: str, cells: dict[str, str], name: str) -> str:
    header = LIBRARY.sub(f"library ({name}) {{", header, count=1).rstrip()
    return header + "\n\n" + "\n\n".join("  " + cells[c] for c in sorted(cells)) + "\n}\n"


def subset(path: Path, keep: set[str], out: Path, name: str | None = None) -> tuple[Path, list[str]]:
    """The library at `path` with only the cells in `keep`, written to `out` (named after the file unless
    `name` is given); returns the file and the cells left out."""
    header, cells = split(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(_join(header, {c: g for c, g in cells.items() if c in keep}, name or out.stem))
    return out, sorted(set(cells) - keep)


def write(paths: list[Path], out: Path, name: str | None = None) -> Path:
    """Merge `paths` into `out`; the library is named after the file unless `name` is given."""
    text = merge([Path(p) for p in paths], name or out.stem)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
