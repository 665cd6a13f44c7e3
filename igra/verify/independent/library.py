"""The library under test as the independent check reads it (liberty-parser, never Igra's Liberty code):
its timing groups and tables, its cells (cell.py) and its header (experiment.py)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ...kit import short_name
from .cell import read_cell, unquoted
from .experiment import Header, header, numbers

CHECKS = ("setup", "hold", "recovery", "removal", "non_seq_setup", "non_seq_hold")
SETUP_LIKE = ("setup", "recovery", "non_seq_setup")     # the constrained edge comes before the related one


@dataclass(frozen=True)
class Table:
    name: str                       # cell_rise, rise_constraint, ...
    template: str
    index: tuple[tuple[float, ...], ...]
    values: np.ndarray


@dataclass(frozen=True, eq=False)
class Group:
    """One timing group of the library under test (or a pin's capacitance, timing_type "capacitance")."""

    cell: str
    pin: str
    related: str
    timing_type: str
    sense: str
    when: str
    tables: dict                    # name → Table (capacitance: name → value)

    @property
    def label(self) -> str:
        return (f"{self.cell} {self.related}->{self.pin} {self.timing_type}" if self.timing_type != "capacitance"
                else f"{self.cell} {self.pin} capacitance") + (f" when {self.when}" if self.when else "")

    @property
    def check(self) -> str | None:
        """setup, hold, recovery, ... or pulse; None for a delay or capacitance."""
        if self.timing_type == "min_pulse_width":
            return "pulse"
        base = re.sub(r"_(rising|falling)$", "", self.timing_type)
        return base if base in CHECKS else None


def read_groups(cell_group) -> list[Group]:
    cell = unquoted(cell_group.args[0])
    found = []
    for pin in cell_group.get_groups("pin"):
        a = {x.name: x.value for x in pin.attributes}
        name = unquoted(pin.args[0])
        if unquoted(a.get("direction")) == "input":
            caps = {k: float(a[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance") if k in a}
            for k in ("rise_capacitance_range", "fall_capacitance_range"):
                if k in a:
                    caps[k] = tuple(float(x) for x in a[k])
            found.append(Group(cell, name, name, "capacitance", "", "", caps))
        for t in pin.get_groups("timing"):
            ta = {x.name: x.value for x in t.attributes}
            tables = {}
            for g in t.groups:
                ga = {x.name: x.value for x in g.attributes}
                index = tuple(tuple(numbers(ga[k])) for k in ("index_1", "index_2") if k in ga)
                values = np.array(numbers(ga["values"])).reshape(tuple(len(i) for i in index))
                tables[g.group_name] = Table(g.group_name, unquoted(g.args[0]), index, values)
            found.append(Group(cell, name, unquoted(ta.get("related_pin")), unquoted(ta.get("timing_type", "combinational")),
                               unquoted(ta.get("timing_sense", "")), unquoted(ta.get("when", "")), tables))
    return found


@dataclass(frozen=True)
class Library:
    path: Path
    header: Header
    cells: dict                     # name → Cell
    groups: tuple[Group, ...]

    @classmethod
    def read(cls, path: Path) -> "Library":
        lib = parse_liberty(Path(path).read_text())
        cells, groups = {}, []
        for c in lib.get_groups("cell"):
            cell = read_cell(c)
            cells[cell.name] = cell
            groups += read_groups(c)
        return cls(Path(path), header(Path(path)), cells, tuple(groups))


def entry(lib: Library, cell: str, pin: str, related: str, timing_type: str, when: str = "") -> Group:
    """The group of the library with these attributes (cell by its short or full name)."""
    found = [g for g in lib.groups if short_name(g.cell) == short_name(cell) and g.pin == pin
             and g.related == related and g.timing_type == timing_type and g.when == when]
    if len(found) != 1:
        raise ValueError(f"{len(found)} groups {cell} {related}->{pin} {timing_type} when {when!r} in {lib.path}")
    return found[0]
