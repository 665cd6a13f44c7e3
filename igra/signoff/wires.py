"""The wire experiment of RC corners ("Effect on One Path") on a routed design: its SPEF scaled by Igra (spef.scaled) in the spec's cases
(capacitance alone, or capacitance and resistance together, 20 % down or up), the setup slack at the scene
that signs setup off and the hold slack at the one that signs hold off, each with Igra's libraries.

As the reference does (it scales one net of its path's data part), the nets of the data part of the
worst setup path and of the worst hold path are scaled, and those two paths timed again in each case:
setup slack must be smallest with the slowest wires and hold slack with the fastest. The transistor-level
judge simulates both paths with the slowest and with the fastest wires: with the clock untouched, the data
must arrive later with the slower wires there too. The same cases on every net (what an RC corner
changes) are reported beside them, with each path's data arrival and capturing clock, since scaled
everywhere the wires also move the clock.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..opensta import TimedPath, ToolError
from ..simulate import Setup
from . import judge, spef, sta
from ..signoff_spec import Design, Spec, WireCase

SCOPES = {"data": "the data nets of the worst setup and hold paths", "every": "every net"}


@dataclass(frozen=True)
class WireRow:
    case: WireCase
    scope: str                       # a key of SCOPES
    setup: TimedPath             # the typical case's worst setup path at the setup scene, timed again
    hold: TimedPath              # the worst hold path at the hold scene, timed again
    worst_setup: float               # the design's worst slacks at those scenes
    worst_hold: float


def data_nets(path: TimedPath, instances: dict) -> set[str]:
    """The nets of a path's data part: from the launching register's output, or the input port that
    launches it, to the endpoint."""
    pins = [p for p in judge.path_pins(path, instances) if p.section == "arrival"]
    start = next((k for k, p in enumerate(pins) if p.name == path.startpoint or p.instance == path.startpoint), None)
    if start is None:
        raise ValueError(f"no pin of {path.startpoint} in its path to {path.endpoint} ({path.scene} {path.delay})")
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
    folder.mkdir(parents=True, exist_ok=True)
    for scope in SCOPES:
        for case in spec.wire_cases:
            scaled = spef_file(folder, scope, case)
            scaled.write_text(spef.scaled(text, case.c, case.r, nets if scope == "data" else None, str(spef_path)))
            t = sta.run(design.top, netlist, scaled, used, sdc, folder / scaled.stem, again=paths)
            missing = [f"{what} {k[0]} {k[1]}" for what, found in (("the path timed again at", t.again),
                                                                    ("the worst path at", t.worst))
                       for k in keys if found.get(k) is None]
            if missing:
                raise ToolError(f"{scaled.stem} ({t.script}): OpenSTA found no path: {'; '.join(missing)}")
            rows.append(WireRow(case, scope, t.again[keys[0]], t.again[keys[1]], t.worst[keys[0]].slack,
                                t.worst[keys[1]].slack))
    return rows


def spef_file(folder: Path, scope: str, case: WireCase) -> Path:
    return folder / f"{scope}-{re.sub(r'[^a-z0-9]+', '_', case.name.lower())}.spef"


@dataclass(frozen=True)
class Confirmed:
    """A path of the experiment simulated by the judge with one case's wires."""

    check: str
    case: WireCase
    arrival: float | None        # ngspice: the data's arrival at the endpoint since the path's origin
    opensta: float               # OpenSTA's, the same way


def confirm(spec: Spec, rows: list[WireRow], instances: dict, scenes: dict[str, tuple[judge.Scene, Setup]],
            folder: Path, jobs: int) -> list[Confirmed]:
    """Both paths of the data scope simulated with the slowest and with the fastest wires; `scenes`: the
    judge's view of each signing scene and the setup of its runs."""
    out = []
    these = [r for r in rows if r.scope == "data"]
    for check in ("setup", "hold"):
        scene = signing_scene(spec, check)
        for case in (slowest(spec.wire_cases), fastest(spec.wire_cases)):
            timed = getattr(next(r for r in these if r.case == case), check)
            scaled = spef_file(folder, "data", case)
            sim = judge.simulate(timed, instances, spef.read(scaled.read_text(), str(scaled)), *scenes[scene], jobs, scaled.name)
            end = sim.plan.section("arrival")
            arrival = sim.arrivals.get(("arrival", end[-1].name, end[-1].rising))
            out.append(Confirmed(check, case, None if arrival is None else arrival - end[0].sta,
                                 end[-1].sta - end[0].sta))
    return out


def confirmed_direction(found: list[Confirmed]) -> list[str]:
    """How the judge's arrivals depart from the experiment's premise, one line each (empty: as OpenSTA):
    on each path the data arrives later with the slowest wires than with the fastest. A path not
    simulated with both, or an arrival that is not a number, is a departure too."""
    out = []
    if not found:
        return ["ngspice simulated no path of the experiment"]
    for check in ("setup", "hold"):
        ends = [next((c for c in found if c.check == check and c.case == pick([x.case for x in found])), None)
                for pick in (slowest, fastest)]
        if None in ends:
            out.append(f"ngspice did not simulate the {check} path with both the slowest and the fastest wires")
            continue
        slow, fast = ends
        if slow.arrival is None or fast.arrival is None:
            out.append(f"ngspice did not switch the {check} path in every case")
        elif not (math.isfinite(slow.arrival) and math.isfinite(fast.arrival)):
            out.append(f"ngspice: the {check} path's data arrives at {slow.arrival} ps with {slow.case.name}, "
                       f"{fast.arrival} ps with {fast.case.name}: not numbers")
        elif slow.arrival <= fast.arrival:
            out.append(f"ngspice: the {check} path's data arrives at {slow.arrival:.3f} ps with {slow.case.name}, "
                       f"not later than with {fast.case.name} ({fast.arrival:.3f} ps)")
    return out


def slowest(cases) -> WireCase:
    """The case with the slowest wires: the largest RC product (Elmore), then the largest C."""
    return max(cases, key=lambda c: (c.c * c.r, c.c))


def fastest(cases) -> WireCase:
    return min(cases, key=lambda c: (c.c * c.r, c.c))


def direction(rows: list[WireRow], scope: str = "data", cases: list[WireCase] | None = None) -> list[str]:
    """How the slacks of one scope depart from the direction RC corners ("Effect on One Path") states, one line each (empty: as it
    states): setup slack smallest with the slowest wires and largest with the fastest; hold slack the
    other way round. A case of `cases` (the spec's) not timed once, or a slack that is not a number,
    departs too, and the direction is then not read."""
    these = [r for r in rows if r.scope == scope]
    out = [f"{scope} scope: {c.name} timed {n} times, not once" for c in (cases or [])
           if (n := sum(r.case == c for r in these)) != 1]
    out += [f"{scope} scope: {r.case.name}'s {check} slack is {getattr(r, check).slack}, not a number"
            for r in these for check in ("setup", "hold") if not math.isfinite(getattr(r, check).slack)]
    if not these:
        out.append(f"{scope} scope: no case timed")
    if out:
        return out
    cases = [r.case for r in these]
    slow, fast = slowest(cases), fastest(cases)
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


def parts(path: TimedPath) -> tuple[float, float | None]:
    """(data arrival, capturing clock arrival at the register) of a timed path."""
    clock = [s for s in path.required if s.is_pin]
    return path.arrival[-1].time, clock[-1].time if clock else None
