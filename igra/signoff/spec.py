"""The sign-off spec (spec/signoff.toml): constraints per design, limits, derates and scenes.

The SDC of each design is written from it; `sdc_differences` compares an SDC as a tool holds it (its
own write_sdc) with the spec, so that a value lost or changed on the way is a failure, not a surprise.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from ..verify import FLOWS
from ..bounds import bound

SPEC = FLOWS.parent / "spec" / "signoff.toml"
CHECKS = ("setup", "hold")
TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("igra.signoff", "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                               keep_trailing_newline=True)


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Scene:
    name: str
    library: str             # the library corner: TT, FF or SS
    rc_corner: str           # typical, RCworst, RCbest, ... (RC corners, "The Four Corners")
    signs_off: tuple[str, ...]   # the checks this scene signs off (reference documents)


@dataclass(frozen=True)
class Design:
    name: str
    verilog: Path
    top: str
    clock_port: str
    period: float
    uncertainty_setup: float
    uncertainty_hold: float
    input_delay: float
    output_delay: float
    input_transition: float
    output_load: float
    must_meet: dict[str, tuple[str, ...]]   # scene → checks that must have at least min_slack


@dataclass(frozen=True)
class WireCase:
    name: str
    c: float          # every capacitance times this
    r: float          # every resistance times this


@dataclass(frozen=True)
class Spec:
    path: Path
    platform: str
    die_area: tuple[float, ...]
    core_area: tuple[float, ...]
    dont_use: tuple[str, ...]
    max_transition: float
    max_capacitance: float
    min_slack: float
    derate_early: float
    derate_late: float
    rc_corners: dict[str, str]    # RC corner → the extraction rules that stand for it
    scenes: tuple[Scene, ...]
    designs: dict[str, Design]
    wire_design: str                 # the design of the wire experiment (RC corners, "Effect on One Path")
    wire_cases: tuple[WireCase, ...]


def load(path: Path = SPEC) -> Spec:
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
        scenes = tuple(Scene(n, s["library"], s["rc_corner"], tuple(s["signs_off"]))
                       for n, s in raw["scenes"].items())
        designs = {n: Design(n, path.parent / d["verilog"], d["top"], d["clock_port"], float(d["period"]),
                             float(d["uncertainty_setup"]), float(d["uncertainty_hold"]), float(d["input_delay"]),
                             float(d["output_delay"]), float(d["input_transition"]), float(d["output_load"]),
                             {s: tuple(c) for s, c in d["must_meet"].items()})
                   for n, d in raw["designs"].items()}
        spec = Spec(path, raw["flow"]["platform"], tuple(raw["flow"]["die_area"]), tuple(raw["flow"]["core_area"]),
                    tuple(raw["flow"]["dont_use"]), float(raw["limits"]["max_transition"]),
                    float(raw["limits"]["max_capacitance"]), float(raw["limits"]["min_slack"]),
                    float(raw["derate"]["early"]), float(raw["derate"]["late"]), dict(raw["rc_corners"]),
                    scenes, designs, raw["wire_experiment"]["design"],
                    tuple(WireCase(c["name"], float(c["c"]), float(c["r"])) for c in raw["wire_experiment"]["cases"]))
    except (OSError, KeyError, TypeError, ValueError) as exc:
        raise SpecError(f"{path}: {type(exc).__name__}: {exc}") from None
    for s in scenes:
        if s.rc_corner not in spec.rc_corners:
            raise SpecError(f"{path}: scene {s.name} names RC corner {s.rc_corner}, which rc_corners lacks")
        if set(s.signs_off) - set(CHECKS):
            raise SpecError(f"{path}: scene {s.name} signs off {s.signs_off}; checks are {CHECKS}")
    if spec.wire_design not in designs:
        raise SpecError(f"{path}: the wire experiment's design {spec.wire_design} is no design of the spec")
    for d in designs.values():
        for scene, checks in d.must_meet.items():
            if scene not in {s.name for s in scenes} or set(checks) - set(CHECKS):
                raise SpecError(f"{path}: design {d.name} must meet {checks} at {scene}, which is no scene/check")
    return spec


def sdc_text(spec: Spec, design: Design) -> str:
    """The design's SDC, written from the spec (igra/signoff/templates/constraint.sdc.j2)."""
    return TEMPLATES.get_template("constraint.sdc.j2").render(spec=spec, d=design)


# --- what a tool holds, read back from its own write_sdc ---------------------------------------------
_PORT = r"\[get_ports \{([^}]+)\}\]"      # write_sdc puts every name in braces


@dataclass(frozen=True)
class HeldSdc:
    """The constraints an SDC written by OpenSTA or OpenROAD (write_sdc) holds."""
    periods: dict[str, float]                 # clock port → period
    uncertainty: dict[str, float]             # setup / hold
    input_delay: dict[str, float]             # port → delay
    output_delay: dict[str, float]
    input_transition: dict[str, float]
    load: dict[str, float]
    max_transition: float | None
    max_capacitance: float | None
    derates: dict[str, float]                 # early / late → factor (absent: 1, no derate)


def read_sdc(text: str) -> HeldSdc:
    lines = [l.strip() for l in text.splitlines() if l.strip() and not l.startswith("#")]

    def per_port(command: str) -> dict[str, float]:
        out = {}
        for l in lines:
            m = re.match(rf"{command}\s+(?:-pin_load\s+)?(-?[\d.]+).*{_PORT}$", l)
            if m:
                out[m.group(2)] = float(m.group(1))
        return out

    def design_limit(command: str) -> float | None:
        found = [float(m.group(1)) for l in lines if (m := re.match(rf"{command}\s+(-?[\d.]+)\s+\[current_design\]", l))]
        return found[-1] if found else None

    periods = {m.group(2): float(m.group(1)) for l in lines
               if (m := re.match(rf"create_clock .*-period\s+([\d.]+)\s+{_PORT}", l))}
    uncertainty = {m.group(1): float(m.group(2)) for l in lines
                   if (m := re.match(r"set_clock_uncertainty\s+-(setup|hold)\s+([\d.]+)", l))}
    return HeldSdc(periods, uncertainty, per_port("set_input_delay"), per_port("set_output_delay"),
                   per_port("set_input_transition"), per_port("set_load"), design_limit("set_max_transition"),
                   design_limit("set_max_capacitance"),
                   {m.group(1): float(m.group(2)) for l in lines
                    if (m := re.match(r"set_timing_derate\s+-(early|late)\s+([\d.]+)$", l))})


RESOLUTION = bound("sdc_resolution").value   # write_sdc prints four decimals


def sdc_differences(spec: Spec, design: Design, held: HeldSdc, ports: dict[str, str], who: str) -> list[str]:
    """Every way an SDC as `who` holds it differs from the spec, one line each (empty: as specified).
    `ports`: the design's ports → direction ("input" / "output"), as OpenSTA lists them."""
    out = []

    def same(what: str, found, want: float) -> None:
        if found is None or abs(found - want) > RESOLUTION:
            out.append(f"{who}: {what} is {'missing' if found is None else f'{found:g}'}, the spec says {want:g}")

    same(f"clock {design.clock_port} period", held.periods.get(design.clock_port), design.period)
    same("setup uncertainty", held.uncertainty.get("setup"), design.uncertainty_setup)
    same("hold uncertainty", held.uncertainty.get("hold"), design.uncertainty_hold)
    for port, direction in sorted(ports.items()):
        if direction == "input":
            same(f"input transition of {port}", held.input_transition.get(port), design.input_transition)
            if port != design.clock_port:
                same(f"input delay of {port}", held.input_delay.get(port), design.input_delay)
        elif direction == "output":
            same(f"output delay of {port}", held.output_delay.get(port), design.output_delay)
            same(f"load of {port}", held.load.get(port), design.output_load)
    same("max_transition", held.max_transition, spec.max_transition)
    same("max_capacitance", held.max_capacitance, spec.max_capacitance)
    for kind, want in (("early", spec.derate_early), ("late", spec.derate_late)):
        same(f"{kind} derate", held.derates.get(kind, 1.0), want)
    return out
