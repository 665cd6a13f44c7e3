"""A small Liberty object model: what Igra writes, built from recognition and measurements."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


@dataclass
class Table:
    name: str                         # Liberty group: cell_rise, rise_constraint, ...
    template: str
    index: tuple[tuple[float, ...], ...]
    values: np.ndarray                # 1-D or 2-D, index_1 along rows

    def rows(self) -> list[str]:
        v = np.atleast_2d(self.values)
        return [", ".join(f"{x:.6g}" for x in row) for row in v]


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str = ""
    when: str = ""
    tables: list[Table] = field(default_factory=list)


@dataclass
class Pin:
    name: str
    direction: str                    # input, output, internal
    attributes: list[tuple[str, str]] = field(default_factory=list)   # (name, Liberty text)
    timings: list[Timing] = field(default_factory=list)


@dataclass
class Group:
    """An ff, latch or statetable group: its head (with arguments) and simple attributes."""

    head: str                         # e.g. 'ff (IQN, IQNN)' or 'statetable ("CLK ENA SE", "IQ")'
    attributes: list[tuple[str, str]]


@dataclass
class Cell:
    name: str
    power: str
    ground: str
    power_voltage: str
    ground_voltage: str
    area: float | None = None
    attributes: list[tuple[str, str]] = field(default_factory=list)
    groups: list[Group] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    comment: str = ""


def quoted(text: str) -> str:
    return f'"{text}"'
