"""The measurement conventions of a library: units, trip points, templates, driver waveform, PVT.

Read from the shipped header so that Igra's numbers mean what the kit's numbers mean, and written back
into Igra's own header unchanged. Trip points are one small value object used by decks and writer
alike, so the rise threshold can never be written into the fall one.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import shipped

UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)
STRING_UNITS = ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit")


def unit_scale(unit: str, base: str) -> float:
    """Seconds per '1ps', farads per 'ff' and so on."""
    text = unit.strip('"').lower()
    digits = len(text) - len(text.lstrip("0123456789."))
    prefix = text[digits:-len(base)] if text.endswith(base) else None
    if prefix is None or prefix not in UNIT_SCALE:
        raise ValueError(f"unit {unit!r} is not a multiple of {base}")
    return float(text[:digits] or 1) * UNIT_SCALE[prefix]


@dataclass(frozen=True)
class TripPoints:
    """Fractions of the supply at which delays and transitions are measured."""

    delay_in_rise: float
    delay_in_fall: float
    delay_out_rise: float
    delay_out_fall: float
    slew_low_rise: float
    slew_high_rise: float
    slew_low_fall: float
    slew_high_fall: float
    slew_derate: float

    def slew_span(self, rising: bool) -> float:
        return (self.slew_high_rise - self.slew_low_rise) if rising else (self.slew_high_fall - self.slew_low_fall)


@dataclass(frozen=True)
class Template:
    name: str
    kind: str                           # lu_table_template or power_lut_template
    variables: tuple[str, ...]
    indices: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class DriverWaveform:
    """`normalized_driver_waveform`: times (in time units) at which the input reaches each voltage fraction."""

    name: str | None
    template: str
    slews: tuple[float, ...]
    voltages: tuple[float, ...]
    times: tuple[tuple[float, ...], ...]

    def times_for(self, slew: float) -> np.ndarray:
        """Times of the normalized voltages for one input transition: linear between the two rows around
        it, and before the first or past the last row extrapolated from the two nearest, as Liberty's
        table lookup (OpenSTA's too) reads the waveform."""
        table = np.array(self.times)
        slews = np.array(self.slews)
        if slews[0] <= slew <= slews[-1]:
            return np.array([np.interp(slew, slews, table[:, k]) for k in range(table.shape[1])])
        k = 0 if slew < slews[0] else len(slews) - 2
        return table[k] + (slew - slews[k]) / (slews[k + 1] - slews[k]) * (table[k + 1] - table[k])


@dataclass(frozen=True)
class Conventions:
    library: str
    source: Path
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    string_units: tuple[tuple[str, str], ...]
    thresholds: tuple[tuple[str, float], ...]      # Liberty attribute → percent
    slew_derate: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: tuple[str, float, float, float]   # name, process, temperature, voltage
    voltage_map: tuple[tuple[str, float], ...]
    templates: tuple[Template, ...]
    driver_waveforms: tuple[DriverWaveform, ...]
    defaults: tuple[tuple[str, str], ...]   # header attributes that are conventions, not figures (in_place_swap_mode)
    io_voltages: tuple[tuple[str, str, tuple[tuple[str, float], ...]], ...]  # group, name, attributes

    @property
    def time_scale(self) -> float:
        return unit_scale(self.time_unit, "s")

    @property
    def cap_scale(self) -> float:
        number, unit = self.capacitive_load_unit
        return float(number) * unit_scale(unit, "f")

    @property
    def vdd(self) -> float:
        return self.nom_voltage

    @property
    def trip(self) -> TripPoints:
        t = {k: v / 100.0 for k, v in self.thresholds}
        return TripPoints(t["input_threshold_pct_rise"], t["input_threshold_pct_fall"],
                          t["output_threshold_pct_rise"], t["output_threshold_pct_fall"],
                          t["slew_lower_threshold_pct_rise"], t["slew_upper_threshold_pct_rise"],
                          t["slew_lower_threshold_pct_fall"], t["slew_upper_threshold_pct_fall"],
                          self.slew_derate)

    def template(self, name: str) -> Template:
        for t in self.templates:
            if t.name == name:
                return t
        raise shipped.LibertyReadError(f"no template {name!r} in {self.source}")

    def template_for(self, variables: tuple[str, ...]) -> Template:
        """The (first) table template over these variables, e.g. a delay or a constraint template."""
        for t in self.templates:
            if t.variables == variables:
                return t
        raise shipped.LibertyReadError(f"cannot read the table grid: {self.source} has no lu_table_template "
                                       f"over {' × '.join(variables)}")

    def driver_waveform(self, rising: bool) -> DriverWaveform:
        """The named rise/fall driver waveform if there is one, else the library default."""
        want = ":rise" if rising else ":fall"
        named = [w for w in self.driver_waveforms if w.name and w.name.endswith(want)]
        default = [w for w in self.driver_waveforms if w.name is None]
        if not (named or default):
            raise shipped.LibertyReadError(f"{self.source} has no normalized_driver_waveform "
                                           f"{'rise' if rising else 'fall'} and no library default")
        return (named or default)[0]


def _text(value) -> str:
    return str(value).strip('"')


NUMBERS = {"finite": ("a finite number", lambda x: True), "positive": ("a positive number", lambda x: x > 0),
           "percent": ("a percentage (0 to 100)", lambda x: 0 <= x <= 100)}


def _number(path: Path, field: str, value, kind: str = "finite") -> float:
    """A header value as a finite number of its `kind` (NUMBERS); else an error naming the file and field."""
    what, fits = NUMBERS[kind]
    try:
        x = float(_text(value)) if not isinstance(value, bool) else math.nan
    except (TypeError, ValueError):
        x = math.nan
    if not (math.isfinite(x) and fits(x)):
        raise shipped.LibertyReadError(f"{path}: {field} is {_text(value)!r}, not {what}")
    return x


def _row(path: Path, field: str, value) -> tuple[float, ...]:
    """A Liberty index or values row ("1, 2, 3"): at least one number, each finite; else an error naming
    the file and field."""
    text = value[0] if isinstance(value, list) and len(value) == 1 else value
    items = [x for x in _text(text).replace("\\", "").split(",") if x.strip()]
    if not items:
        raise shipped.LibertyReadError(f"{path}: {field} holds no number")
    return tuple(_number(path, field, x.strip()) for x in items)


def _unit(path: Path, field: str, unit: str, base: str) -> None:
    try:
        unit_scale(unit, base)
    except ValueError as exc:
        raise shipped.LibertyReadError(f"{path}: {field}: {exc}") from None


def read_conventions(path: Path) -> Conventions:
    """The header of a Liberty file. Every field Igra reads must be there and read: a missing one, a
    number that is not finite (or a threshold outside 0-100 %, a supply, unit or slew derate that is not
    positive), a unit that is not one, a template or driver waveform whose rows do not read or do not
    match its axes, raise naming the file and the field."""
    lib = shipped.header(path)
    attr = {a.name: a.value for a in lib.attributes}
    missing = [k for k in (*THRESHOLD_ATTRIBUTES, "time_unit", "capacitive_load_unit", "nom_voltage",
                           "nom_temperature", "nom_process", "slew_derate_from_library") if k not in attr]
    if missing:
        raise shipped.LibertyReadError(f"{path}: header lacks {', '.join(missing)}")
    time_unit = _text(attr["time_unit"])
    _unit(path, "time_unit", time_unit, "s")
    load_unit = attr["capacitive_load_unit"]
    if not (isinstance(load_unit, list) and len(load_unit) == 2):
        raise shipped.LibertyReadError(f"{path}: capacitive_load_unit is {load_unit!r}, not (number, unit)")
    number = _number(path, "capacitive_load_unit", load_unit[0], "positive")
    _unit(path, "capacitive_load_unit", _text(load_unit[1]), "f")
    templates = []
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.get_groups(kind):
            a = {x.name: x.value for x in g.attributes}
            name = _text(g.args[0]) if g.args else "?"
            variables = tuple(_text(a[f"variable_{i}"]) for i in (1, 2, 3) if f"variable_{i}" in a)
            indices = tuple(_row(path, f"{kind} ({name}) index_{i}", a[f"index_{i}"]) for i in (1, 2, 3)
                            if f"index_{i}" in a)
            if len(indices) != len(variables):
                raise shipped.LibertyReadError(f"{path}: {kind} ({name}) has {len(variables)} variables and "
                                               f"{len(indices)} indices")
            templates.append(Template(name, kind, variables, indices))
    waveforms = []
    for g in lib.get_groups("normalized_driver_waveform"):
        a = {x.name: x.value for x in g.attributes}
        what = f"normalized_driver_waveform {_text(a.get('driver_waveform_name', '(library default)'))}"
        lacks = [k for k in ("index_1", "index_2", "values") if not g.get_attributes(k)]
        if lacks:
            raise shipped.LibertyReadError(f"{path}: {what} lacks {', '.join(lacks)}")
        slews = _row(path, f"{what} index_1", g.get_attributes("index_1")[0])
        voltages = _row(path, f"{what} index_2", g.get_attributes("index_2")[0])
        rows = g.get_attributes("values")[0]
        times = tuple(_row(path, f"{what} values", r) for r in (rows if isinstance(rows, list) else [rows]))
        if len(times) != len(slews) or any(len(r) != len(voltages) for r in times):
            raise shipped.LibertyReadError(f"{path}: {what} values are {len(times)} rows of "
                                           f"{sorted({len(r) for r in times})} numbers, not {len(slews)} of "
                                           f"{len(voltages)} (index_1 by index_2)")
        waveforms.append(DriverWaveform(
            name=_text(a["driver_waveform_name"]) if "driver_waveform_name" in a else None,
            template=_text(g.args[0]), slews=slews, voltages=voltages, times=times))
    if not waveforms:
        raise shipped.LibertyReadError(f"{path}: header has no normalized_driver_waveform")
    oc = lib.get_groups("operating_conditions")
    if not oc:
        raise shipped.LibertyReadError(f"{path}: header has no operating_conditions")
    oca = {x.name: x.value for x in oc[0].attributes}
    lacks = [k for k in ("process", "temperature", "voltage") if k not in oca]
    if lacks:
        raise shipped.LibertyReadError(f"{path}: operating_conditions lacks {', '.join(lacks)}")
    return Conventions(
        library=_text(lib.args[0]),
        source=Path(path),
        time_unit=time_unit,
        capacitive_load_unit=(number, _text(load_unit[1])),
        string_units=tuple((k, _text(attr[k])) for k in STRING_UNITS if k in attr),
        thresholds=tuple((k, _number(path, k, attr[k], "percent")) for k in THRESHOLD_ATTRIBUTES),
        slew_derate=_number(path, "slew_derate_from_library", attr["slew_derate_from_library"], "positive"),
        nom_process=_number(path, "nom_process", attr["nom_process"]),
        nom_temperature=_number(path, "nom_temperature", attr["nom_temperature"]),
        nom_voltage=_number(path, "nom_voltage", attr["nom_voltage"], "positive"),
        operating_conditions=(_text(oc[0].args[0]),
                              *(_number(path, f"operating_conditions {k}", oca[k])
                                for k in ("process", "temperature", "voltage"))),
        voltage_map=tuple((_text(v[0]), _number(path, f"voltage_map ({_text(v[0])})", v[1]))
                          for v in lib.get_attributes("voltage_map")),
        templates=tuple(templates),
        driver_waveforms=tuple(waveforms),
        defaults=tuple((k, _text(attr[k])) for k in ("in_place_swap_mode",) if k in attr),
        io_voltages=tuple((kind, _text(g.args[0]), tuple((x.name, _number(path, f"{kind} {x.name}", x.value))
                                                          for x in g.attributes))
                          for kind in ("input_voltage", "output_voltage") for g in lib.get_groups(kind)),
    )
