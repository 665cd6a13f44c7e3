"""The independent check's transients: what the library states about its own measurements (supply,
temperature, thresholds, driver waveform, units), the input edges built from it, and the deck
(templates/experiment.sp.j2) of one experiment. Nothing here comes from Igra's characteriser: the
library under test says how its numbers are meant, and each run starts from power-up.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np
from liberty.parser import parse_liberty

from .cell import unquoted

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("igra.verify.independent", "templates"), trim_blocks=True,
                          lstrip_blocks=True, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
MAX_STEP = 1e-12     # s: the largest time step of an experiment (delays within 0.03 ps, transitions 0.1 ps of a 0.5 ps step)
_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


def numbers(value) -> list[float]:
    """A Liberty index or values attribute (one string or a list of rows) as a flat list of floats."""
    rows = value if isinstance(value, list) else [value]
    return [float(x) for r in rows for x in str(r).strip('"').replace("\\", "").split(",") if x.strip()]


@dataclass(frozen=True)
class Waveform:
    """One normalized_driver_waveform: per input transition (index_1), the times (index values) at
    which the edge has done each fraction of its swing (index_2)."""

    slews: tuple[float, ...]
    fractions: tuple[float, ...]
    times: tuple[tuple[float, ...], ...]

    def at(self, slew: float) -> np.ndarray:
        """Times (library units) of each fraction for this transition: linear between the rows, and before
        the first or past the last row extrapolated from the two nearest (Liberty's table lookup)."""
        t, s = np.array(self.times), np.array(self.slews)
        if s[0] <= slew <= s[-1]:
            return np.array([np.interp(slew, s, t[:, k]) for k in range(len(self.fractions))])
        k = 0 if slew < s[0] else len(s) - 2
        return t[k] + (slew - s[k]) / (s[k + 1] - s[k]) * (t[k + 1] - t[k])


@dataclass(frozen=True)
class Header:
    """The library's own statement of how its numbers were made."""

    vdd: float
    temperature: float
    time_unit: float                 # s
    cap_unit: float                  # F
    input_threshold: dict            # "rise"/"fall" → fraction
    output_threshold: dict
    slew_low: dict
    slew_high: dict
    slew_derate: float
    drivers: dict                    # "rise"/"fall" → Waveform
    templates: dict = field(default_factory=dict)   # template name → (variable_1, variable_2, ...)

    def edge(self, rising: bool, slew: float, crossing: float) -> list[tuple[float, float]]:
        """(s, V) of one edge of `slew` (library units) crossing the input threshold at `crossing` (s)."""
        w = self.drivers["rise" if rising else "fall"]
        times = w.at(slew) * self.time_unit
        done = np.array(w.fractions)
        threshold = self.input_threshold["rise" if rising else "fall"]
        t_cross = float(np.interp(threshold if rising else 1 - threshold, done, times))
        volts = done * self.vdd if rising else (1 - done) * self.vdd
        return [(crossing + t - t_cross, float(v)) for t, v in zip(times, volts)]

    def lead(self, rising: bool, slew: float) -> tuple[float, float]:
        """(s before, s after) the threshold crossing that an edge takes."""
        points = self.edge(rising, slew, 0.0)
        return -points[0][0], points[-1][0]


@lru_cache(maxsize=16)
def header(path: Path) -> Header:
    text = Path(path).read_text()
    cut = text.find("\n  cell (")
    lib = parse_liberty(text[:cut] + "\n}\n" if cut > 0 else text)
    a = {x.name: x.value for x in lib.attributes}
    number, unit = a["capacitive_load_unit"]
    time_unit = unquoted(a["time_unit"])
    pct = lambda key: float(a[key]) / 100
    drivers = {}
    for g in lib.get_groups("normalized_driver_waveform"):
        attrs = {x.name: x.value for x in g.attributes}
        name = unquoted(attrs.get("driver_waveform_name", ""))
        slews, fractions = numbers(attrs["index_1"]), numbers(attrs["index_2"])
        values = np.array(numbers(attrs["values"])).reshape(len(slews), len(fractions))
        w = Waveform(tuple(slews), tuple(fractions), tuple(tuple(r) for r in values))
        for d in ("rise", "fall"):
            if name.endswith(f":{d}") or (not name and d not in drivers):
                drivers[d] = w
    templates = {}
    for g in lib.get_groups("lu_table_template"):
        attrs = {x.name: x.value for x in g.attributes}
        templates[unquoted(g.args[0])] = tuple(unquoted(attrs[k]) for k in ("variable_1", "variable_2", "variable_3")
                                            if k in attrs)
    return Header(vdd=float(a["nom_voltage"]), temperature=float(a["nom_temperature"]),
                  time_unit=float(time_unit[:-2] or 1) * _UNITS[time_unit[-2:]],
                  cap_unit=float(number) * _UNITS[str(unit).lower()],
                  input_threshold={d: pct(f"input_threshold_pct_{d}") for d in ("rise", "fall")},
                  output_threshold={d: pct(f"output_threshold_pct_{d}") for d in ("rise", "fall")},
                  slew_low={d: pct(f"slew_lower_threshold_pct_{d}") for d in ("rise", "fall")},
                  slew_high={d: pct(f"slew_upper_threshold_pct_{d}") for d in ("rise", "fall")},
                  slew_derate=float(a.get("slew_derate_from_library", 1.0)), drivers=drivers,
                  templates=templates)


@dataclass(frozen=True)
class Edge:
    pin: str
    rising: bool
    slew: float          # library units
    crossing: float      # s: when it crosses the input threshold


@dataclass(frozen=True)
class Measure:
    """One `.meas` line of the template (see its kinds there); times in s, levels in V."""

    kind: str
    name: str
    params: tuple = ()

    def __getattr__(self, key):
        for k, v in self.params:
            if k == key:
                return v
        raise AttributeError(key)


def measure(kind: str, name: str, **params) -> Measure:
    return Measure(kind, name, tuple(sorted(params.items())))


@dataclass(frozen=True)
class Run:
    """One experiment: input levels at power-up, every later edge, loads, measurements, end."""

    purpose: str
    initial: tuple[tuple[str, int], ...]
    edges: tuple[Edge, ...]
    loads: tuple[tuple[str, float], ...]      # node → F
    measures: tuple[Measure, ...]
    stop: float


@dataclass(frozen=True)
class Bench:
    """What every run of one cell shares: its netlist, ports, supplies and the library's header."""

    cell: str
    subckt: str
    ports: tuple[str, ...]
    supplies: tuple[tuple[str, float], ...]
    model_card: Path
    header: Header
    outputs: tuple[str, ...]
    min_load: float                  # F: on every output that is not measured
    settle: float                    # s: for an output under min_load to settle after an edge

    def deck(self, run: Run) -> str:
        h = self.header
        pins = []
        for pin, level in run.initial:
            edges = sorted((e for e in run.edges if e.pin == pin), key=lambda e: e.crossing)
            expected = level
            for e in edges:
                if e.rising == bool(expected):
                    raise ValueError(f"{run.purpose}: {pin} {'rises' if e.rising else 'falls'} at "
                                     f"{e.crossing:g} s but is already {'high' if expected else 'low'}")
                expected = int(e.rising)
            names = [f"v({pin}_e{k})" for k in range(len(edges))]
            pins.append({"name": pin, "level": level * h.vdd, "envelope": _envelope(level, names),
                         "edges": [h.edge(e.rising, e.slew, e.crossing) for e in edges]})
        unknown = {e.pin for e in run.edges} - {p for p, _ in run.initial}
        if unknown:
            raise ValueError(f"{run.purpose}: edges on pins without a level: {sorted(unknown)}")
        return _ENV.get_template("experiment.sp.j2").render(
            purpose=run.purpose, cell=self.cell, temperature=h.temperature, vdd=h.vdd,
            model_card=self.model_card, subckt=self.subckt, ports=self.ports, supplies=self.supplies,
            pins=pins, loads=run.loads, stop=run.stop, max_step=MAX_STEP, measures=run.measures)


def _envelope(level: int, edges: list[str]) -> str:
    """A pin's waveform from its edge sources: pulses of the other level, each the lower (for a high
    pulse) or higher (low pulse) of its two edges, joined by the higher (lower) of the pulses."""
    if not edges:
        return "0"
    inner, outer = ("min", "max") if level == 0 else ("max", "min")
    pulses = [f"{inner}({a}, {b})" for a, b in zip(edges[::2], edges[1::2])] + (
        [edges[-1]] if len(edges) % 2 else [])
    out = pulses[0]
    for p in pulses[1:]:
        out = f"{outer}({out}, {p})"
    return out
