"""Liberty as text: files read once, cell groups found by name and cut out by brace matching."""
from __future__ import annotations

import gzip
import re
from functools import lru_cache
from pathlib import Path


class LibertyReadError(RuntimeError):
    pass


CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)\s*\{", re.M)


@lru_cache(maxsize=16)
def read(path: Path) -> str:
    """A Liberty file's text (.gz read transparently)."""
    path = Path(path)
    try:
        return gzip.open(path, "rt").read() if path.suffix == ".gz" else path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise LibertyReadError(f"cannot read Liberty {path}: {exc}") from None


def group_end(raw: str, start: int) -> int:
    """The index just past the `}` that closes the group whose `{` is the first one at or after start."""
    depth = 0
    for i in range(raw.index("{", start), len(raw)):
        if raw[i] == "{":
            depth += 1
        elif raw[i] == "}":
            depth -= 1
            if depth == 0:
                return i + 1
    raise LibertyReadError("unbalanced braces")
