"""Write Liberty text from the object model with the jinja2 template."""
from __future__ import annotations

from pathlib import Path

import jinja2

from .conventions import Conventions
from .model import Cell

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("igra.liberty", "templates"),
                          undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                          keep_trailing_newline=True)
_ENV.filters["numbers"] = lambda xs: ", ".join(f"{x:g}" for x in xs)


def library_text(name: str, conventions: Conventions, cells: list[Cell], comment: list[str]) -> str:
    return _ENV.get_template("library.lib.j2").render(name=name, c=conventions, cells=cells, comment=comment)


def write_library(path: Path, name: str, conventions: Conventions, cells: list[Cell], comment: list[str]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(name, conventions, cells, comment))
    return path
