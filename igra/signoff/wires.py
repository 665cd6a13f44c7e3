"""The wire experiment of reference 004 on a routed design: its SPEF scaled by hand in the spec's cases
(capacitance alone, or capacitance and resistance together, 20 % down or up), the setup slack at the scene
that signs setup off and the hold slack at the one that signs hold off, each with Igra's libraries.

As the reference does (it scales one net of its path's data part), the nets of the data part of the
worst setup path and of the worst hold path are scaled, and those two paths timed again in each case:
setup slack must be smallest with the slowest wires and hold slack with the fastest. The same cases on
every net (what an RC corner changes) are reported beside them, with each path's data arrival and
capturing clock, since scaled everywhere the wires also move the clock.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import spef, sta
from .judge import path_pins
from .spec import Design, Spec, WireCase

SCOPES = {"data": "the data nets of the worst setup and hold paths", "every": "every net"}


@dataclass(frozen=True)
class WireRow:
    case: WireCase
    scope: str                       # a key of SCOPES
    setup: sta.TimedPath             # the typical case's worst setup path at the setup scene, timed again
    hold: sta.TimedPath              # the worst hold path at the hold scene, timed again
    worst_setup: float               # the design's worst slacks at those scenes
    worst_hold: float


def data_nets(path: sta.TimedPath, instances: dict) -> set[str]:
    """The nets of a path's data part: from the launching register's output, or the input port that
    launches it, to the endpoint."""
    pins = [p for p in path_pins(path, instances) if p.section == "arrival"]
    start = next(k for k, p in enumerate(pins) if p.name == path.startpoint or p.instance == path.startpoint)
    return {p.net for p in pins[start + (pins[start].instance is not None):]}


def signing_scene(spec: Spec, check: str) -> str:
    return next(s.name for s in spec.scenes if check in s.signs_off)


def experiment(spec: Spec, design: Design, netlist: Path, spef_path: Path, sdc: Path,
               scenes: list[sta.SceneLibraries], worst: dict, instances: dict, folder: Path) -> list[WireRow]:
    """Every case of the spec in both scopes, OpenSTA at the scenes that sign setup and hold off."""
    keys = [(signing_scene(spec, c), c) for c in ("setup", "hold")]
    paths = [worst[k] for k in keys]
    nets = set().union(*(data_nets(p, instances) for p in paths))
    text = spef_path.read_text()
    used = [s for s in scenes if s.name in {k[0] for k in keys}]
    rows = []
    for scope in SCOPES:
        for case in spec.wire_cases:
            tag = f"{scope}-{re.sub(r'[^a-z0-9]+', '_', case.name.lower())}"
            scaled = folder / f"{tag}.spef"
            scaled.parent.mkdir(parents=True, exist_ok=True)
            scaled.write_text(spef.scaled(text, case.c, case.r, nets if scope == "data" else None))
            t = sta.run(design.top, netlist, scaled, used, sdc, folder / tag, again=paths)
            rows.append(WireRow(case, scope, t.again[keys[0]], t.again[keys[1]], t.worst[keys[0]].slack,
                                t.worst[keys[1]].slack))
    return rows


def slowest(cases) -> WireCase:
    """The case with the slowest wires: the largest RC product (Elmore), then the largest C."""
    return max(cases, key=lambda c: (c.c * c.r, c.c))


def fastest(cases) -> WireCase:
    return min(cases, key=lambda c: (c.c * c.r, c.c))


def direction(rows: list[WireRow], scope: str = "data") -> list[str]:
    """How the slacks of one scope depart from reference 004's direction, one line each (empty: as it
    states): setup slack smallest with the slowest wires and largest with the fastest; hold slack the
    other way round."""
    these = [r for r in rows if r.scope == scope]
    cases = [r.case for r in these]
    slow, fast = slowest(cases), fastest(cases)
    out = []
    for check, least, most in (("setup", slow, fast), ("hold", fast, slow)):
        slack = {r.case: getattr(r, check).slack for r in these}
        low, high = min(slack, key=slack.get), max(slack, key=slack.get)
        if slack[least] != slack[low]:
            out.append(f"{check} slack is smallest with {low.name} ({slack[low]:.3f} ps), not with {least.name} "
                       f"({slack[least]:.3f} ps)")
        if slack[most] != slack[high]:
            out.append(f"{check} slack is largest with {high.name} ({slack[high]:.3f} ps), not with {most.name} "
                       f"({slack[most]:.3f} ps)")
    return out


def parts(path: sta.TimedPath) -> tuple[float, float | None]:
    """(data arrival, capturing clock arrival at the register) of a timed path."""
    clock = [s for s in path.required if s.is_pin]
    return path.arrival[-1].time, clock[-1].time if clock else None
