"""The measurement conventions of a library: units, trip points, templates, driver waveform, PVT.

Read from the shipped header so that Igra's numbers mean what the kit's numbers mean, and written back
into Igra's own header unchanged. Trip points are one small value object used by decks and writer
alike, so the rise threshold can never be written into the fall one.
"""
from __future__ import annotations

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
            raise KeyError(f"{self.source} has no normalized_driver_waveform")
        return (named or default)[0]


def _text(value) -> str:
    return str(value).strip('"')


def read_conventions(path: Path) -> Conventions:
    lib = shipped.header(path)
    attr = {a.name: a.value for a in lib.attributes}
    missing = [k for k in (*THRESHOLD_ATTRIBUTES, "time_unit", "capacitive_load_unit", "nom_voltage",
                           "slew_derate_from_library") if k not in attr]
    if missing:
        raise shipped.LibertyReadError(f"{path}: header lacks {', '.join(missing)}")
    templates = []
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.get_groups(kind):
            a = {x.name: x.value for x in g.attributes}
            variables = tuple(_text(a[f"variable_{i}"]) for i in (1, 2, 3) if f"variable_{i}" in a)
            indices = tuple(tuple(shipped.numbers(a[f"index_{i}"][0] if isinstance(a[f"index_{i}"], list)
                                                  else a[f"index_{i}"]))
                            for i in (1, 2, 3) if f"index_{i}" in a)
            templates.append(Template(_text(g.args[0]), kind, variables, indices))
    waveforms = []
    for g in lib.get_groups("normalized_driver_waveform"):
        a = {x.name: x.value for x in g.attributes}
        waveforms.append(DriverWaveform(
            name=_text(a["driver_waveform_name"]) if "driver_waveform_name" in a else None,
            template=_text(g.args[0]),
            slews=tuple(shipped.numbers(g.get_attributes("index_1")[0][0])),
            voltages=tuple(shipped.numbers(g.get_attributes("index_2")[0][0])),
            times=tuple(tuple(r) for r in shipped.table(g))))
    oc = lib.get_groups("operating_conditions")
    if not oc:
        raise shipped.LibertyReadError(f"{path}: header has no operating_conditions")
    oca = {x.name: x.value for x in oc[0].attributes}
    number, unit = attr["capacitive_load_unit"]
    return Conventions(
        library=_text(lib.args[0]),
        source=Path(path),
        time_unit=_text(attr["time_unit"]),
        capacitive_load_unit=(float(number), _text(unit)),
        string_units=tuple((k, _text(attr[k])) for k in STRING_UNITS if k in attr),
        thresholds=tuple((k, float(attr[k])) for k in THRESHOLD_ATTRIBUTES),
        slew_derate=float(attr["slew_derate_from_library"]),
        nom_process=float(attr.get("nom_process", 1)),
        nom_temperature=float(attr["nom_temperature"]),
        nom_voltage=float(attr["nom_voltage"]),
        operating_conditions=(_text(oc[0].args[0]), float(oca["process"]), float(oca["temperature"]),
                              float(oca["voltage"])),
        voltage_map=tuple((_text(v[0]), float(v[1])) for v in lib.get_attributes("voltage_map")),
        templates=tuple(templates),
        driver_waveforms=tuple(waveforms),
        defaults=tuple((k, _text(attr[k])) for k in ("in_place_swap_mode",) if k in attr),
        io_voltages=tuple((kind, _text(g.args[0]), tuple((x.name, float(x.value)) for x in g.attributes))
                          for kind in ("input_voltage", "output_voltage") for g in lib.get_groups(kind)),
    )
