"""The transistor-level judge of sign-off: one of OpenSTA's routed paths simulated in ngspice with its wires.

The deck (igra/decks/path.sp.j2) holds every cell with a pin on a net of the path, each from the kit's
extracted netlist, wired as the routed netlist places it; each net of the path as the SPEF gives it
(resistors, capacitors, coupling grounded on the net's side as OpenSTA reads it); a net that a load cell
drives off the path as its SPEF total; the scene's model card, voltage and temperature (the kit's
library of that corner names them). The ports are driven as the spec's SDC drives them: the clock with
its period and the input transition, an input port that launches the path at its input delay, both with
the library's driver waveform; an output port carries the spec's load.

What sensitises the path comes from the cells' functions as Igra recognises them from their transistors
(never from a library): every side assignment of every stage that passes the stage's edge in the path's
direction is simulated, and the latest arrival kept for a setup path, the earliest for a hold path; a
run that ends in an error fails the path, named by its side levels. The launching register is loaded
with the value the path switches away from one clock cycle before the launching edge (its data pins
driven directly; a register in a loop with its own path is run with one and with two cycles before,
and the run in which every pin starts where the path says is kept).

Every pin's arrival is taken from the crossing of the library's delay threshold and compared with
OpenSTA's: the time since the section's first pin (the port where the clock or the data enters) within
BOUND of OpenSTA's. The check at the capturing register (setup, hold, recovery, removal) is measured
at the slews the simulation gives its pins by the independent experiment of `igra verify`, so the
judge's own slack owes no number to either library.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..decks import template
from ..discover import recognise_file
from ..kit import Kit
from ..liberty.conventions import Conventions
from ..opensta import TimedPath
from ..decks.meas import Delay, Level, Transition
from ..pool import run_tasks
from ..simulate import Setup, Simulator
from ..spice import SpiceError
from ..recognize.behaviour import Combinational, Sequential
from ..verify import independent
from ..waveform import Edge, InputShape
from . import spef
from ..signoff_spec import Design
from ..bounds import bound

BOUND = bound("timed_path").value     # a pin's arrival against OpenSTA's
FLOOR = bound("delay_floor").value     # ps: a delay is judged relative to at least this
START = 200e-12       # s of settling after power-up before the first clock edge
RAMP = 20e-12         # s: the supplies, ties and sources rise from 0 V to their first level
PRE_CYCLES = 1.5      # clock periods before the launching edge (one loads the launching register)
TAIL_SHARE = 0.5      # simulated past the latest arrival OpenSTA gives: this share of the path ...
TAIL = 50e-12         # ... plus this (s)
STEP = 1e-12          # s: the transient's largest step
FINAL = bound("run.path_start").value   # of VDD: how near its old level a pin must be before its edge
MAX_RUNS = 64         # sensitisations of one path, at most


class JudgeError(RuntimeError):
    """A path the judge cannot simulate as OpenSTA times it; the message says where and why."""


# --- the path on the routed netlist ------------------------------------------------------------------
@dataclass(frozen=True)
class Pin:
    section: str       # "arrival" (launch clock and data) or "required" (capture clock)
    name: str          # instance/PIN, or a port
    rising: bool
    sta: float         # OpenSTA's time at the pin (library units)
    net: str

    @property
    def instance(self) -> str | None:
        return self.name.rpartition("/")[0] or None

    @property
    def port(self) -> str:
        return self.name.rpartition("/")[2]


@dataclass(frozen=True)
class Stage:
    """A cell the path passes: its instance, the input pins on the path's net, the output pin, edges."""

    instance: str
    inputs: tuple[str, ...]
    output: str
    input_rising: bool
    output_rising: bool


@dataclass(frozen=True)
class CellView:
    """What the judge needs of a cell type, recognised from its transistors."""

    subckt: str
    text: str
    ports: tuple[str, ...]
    power: str
    ground: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    behaviour: object

    def async_inactive(self) -> dict[str, int]:
        b = self.behaviour
        return {a.pin: 1 - a.active for a in b.asyncs} if isinstance(b, Sequential) else {}

    def rest(self) -> dict[str, int]:
        """Every input at rest: asynchronous pins inactive, the others low."""
        return {**{p: 0 for p in self.inputs}, **self.async_inactive()}


@lru_cache(maxsize=None)
def cell_view(kit: Kit, cell: str) -> CellView:
    rec, text = recognise_file(*kit.locate(cell), kit.model_card)
    return CellView(rec.cell, text, rec.ports, rec.pins.power, rec.pins.ground, rec.pins.inputs,
                    rec.pins.outputs, rec.behaviour)


def path_pins(path: TimedPath, instances: dict) -> list[Pin]:
    """Every pin of a timed path, launch and data then capture clock, with its net in the netlist."""
    out = []
    for section, steps in (("arrival", path.arrival), ("required", path.required)):
        for s in steps:
            if not s.is_pin:
                continue
            inst, _, pin = s.what.rpartition("/")
            if inst and inst not in instances:
                raise JudgeError(f"{s.what} of the path: no instance {inst} in the routed netlist")
            net = instances[inst][1].get(pin) if inst else s.what
            if net is None:
                raise JudgeError(f"{s.what} of the path is connected to no net in the routed netlist")
            out.append(Pin(section, s.what, s.edge == "^", s.time, net))
    return out


def stages(pins: list[Pin], instances: dict, views: dict[str, CellView]) -> list[Stage]:
    """The cells the path passes, from consecutive pins: an output pin after a pin on one of its cell's
    input nets (a cell passed in both sections, the common clock buffers, once per edge). A hop to an
    input pin or a port must stay on the net."""
    found: list[Stage] = []
    for section in ("arrival", "required"):
        seq = [p for p in pins if p.section == section]
        for p, q in zip(seq, seq[1:]):
            view = views[instances[q.instance][0]] if q.instance else None
            if view is None or q.port not in view.outputs:
                if q.net != p.net:
                    raise JudgeError(f"{p.name} and {q.name} follow each other in the path on different nets")
                continue
            ins = tuple(pin for pin, net in instances[q.instance][1].items() if net == p.net and pin in view.inputs)
            if not ins:
                raise JudgeError(f"{q.name} follows {p.name}, but no input of {q.instance} is on net {p.net}")
            stage = Stage(q.instance, ins, q.port, p.rising, q.rising)
            if stage not in found:
                found.append(stage)
    return found


# --- what sensitises it ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Launch:
    """The launching register: its data pins' levels before (old) and after (new) the change."""

    instance: str
    old: tuple[tuple[str, int], ...]
    new: tuple[tuple[str, int], ...]


def _assignments(pins: tuple[str, ...]):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def side_options(stage: Stage, view: CellView, path_nets: set[str], nets_of: dict[str, str]) -> list:
    """Every way to hold the stage's side inputs so that its edge passes in the path's direction: side
    levels (a dict) for a gate or an enabled clock gate; Launch options for the launching register."""
    b = view.behaviour
    free = tuple(p for p in view.inputs if p not in stage.inputs and nets_of.get(p) not in path_nets)
    tied_to_path = [p for p in view.inputs if p not in stage.inputs and nets_of.get(p) in path_nets]
    old_in, new_in = int(not stage.input_rising), int(stage.input_rising)
    old_out, new_out = int(not stage.output_rising), int(stage.output_rising)
    if isinstance(b, Combinational):
        if tied_to_path:
            raise JudgeError(f"{stage.instance}: side inputs {tied_to_path} are on the path (reconvergent)")
        f = b.functions[stage.output]
        return [a for a in _assignments(free)
                if f.value({**a, **{p: old_in for p in stage.inputs}}) == old_out
                and f.value({**a, **{p: new_in for p in stage.inputs}}) == new_out]
    if not isinstance(b, Sequential) or stage.inputs != (b.clock,):
        raise JudgeError(f"{stage.instance}: the path passes {view.subckt} from {stage.inputs}, not from its clock")
    inactive = view.async_inactive()
    data = tuple(p for p in b.next_state.variables if p not in inactive and p != b.clock)
    if b.kind == "clock_gate":
        return [{**inactive, **a} for a in _assignments(data) if b.next_state.value({**inactive, **a}) == 1]
    lead = [a for a in _assignments(data) if b.next_state.value({**inactive, **a}) == new_out]
    back = [a for a in _assignments(data) if b.next_state.value({**inactive, **a}) == old_out]
    if not lead or not back:
        raise JudgeError(f"{stage.instance}: no data makes {view.subckt}'s {stage.output} switch that way")
    new = lead[0]
    old = min(back, key=lambda a: sum(a[p] != new[p] for p in data))
    free_data = {p for p in data if nets_of.get(p) not in path_nets}
    return [Launch(stage.instance, tuple((p, old[p]) for p in sorted(free_data)) + tuple(sorted(inactive.items())),
                   tuple((p, new[p]) for p in sorted(free_data)) + tuple(sorted(inactive.items())))]


def load_levels(view: CellView, on_path: set[str], switching: bool) -> dict[str, int]:
    """Levels of the free inputs of a cell that only loads a net of the path: where it makes an output
    follow its pins on the path (`switching`: their capacitance with the Miller effect, the largest
    load, for a setup path) or hold every output (the smallest, for a hold path); a register's
    asynchronous pins inactive and its other inputs low."""
    base = view.rest()
    b = view.behaviour
    free = tuple(p for p in view.inputs if p not in on_path)
    if not isinstance(b, Combinational) or not on_path:
        return {p: base[p] for p in free}
    for a in _assignments(free):
        follows = any(f.value({**a, **{p: 0 for p in on_path}}) != f.value({**a, **{p: 1 for p in on_path}})
                      for f in b.functions.values())
        if follows == switching:
            return a
    return {p: base[p] for p in free}


# --- the deck --------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Scene:
    """What the deck takes from the scene and the spec: corner, conventions, ports' drive."""

    name: str
    kit: Kit
    conventions: Conventions
    design: Design

    @property
    def scale(self) -> float:
        return self.conventions.time_scale


class Nodes:
    """SPICE node names for OpenSTA's and the SPEF's names: only letters, digits and '_' (ngspice reads
    '$' as a comment and is blind to case), unique."""

    def __init__(self) -> None:
        self.names: dict[str, str] = {}
        self.taken: set[str] = set()

    def __call__(self, name: str) -> str:
        if name not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", name)
            n, k = base, 1
            while n.lower() in self.taken:
                n, k = f"{base}_{k}", k + 1
            self.taken.add(n.lower())
            self.names[name] = n
        return self.names[name]


@dataclass(frozen=True)
class PathRun:
    """One deck of the path (one sensitisation) for the pool: its measurements' values."""

    deck: str
    measures: tuple[str, ...]
    purpose: str

    def __call__(self, sim: Simulator) -> dict:
        try:
            return sim.run(self.deck, list(self.measures), self.purpose, optional=self.measures)
        except SpiceError as exc:
            return {"error": str(exc)}


@dataclass(frozen=True)
class Plan:
    """A path made ready for decks: its pins, nets, cells and the side options of each stage."""

    path: TimedPath
    pins: tuple[Pin, ...]
    nets: frozenset[str]
    cells: tuple[str, ...]                    # instances in the deck
    options: tuple[tuple[str, tuple], ...]    # (instance, its side options) of every stage
    loads: tuple[tuple[str, dict], ...]       # (instance, levels of its free inputs) of every load cell
    loop: bool                                # the launching register's data is on the path

    def section(self, name: str) -> list[Pin]:
        """The pins of one section ("arrival" or "required"), in the path's order."""
        return [q for q in self.pins if q.section == name]

    def choices(self) -> list[tuple[dict, int]]:
        """(side levels by instance, extra cycles before the launch) of every sensitisation."""
        names = [i for i, _ in self.options]
        combos = [dict(zip(names, c)) for c in itertools.product(*(o for _, o in self.options))]
        out = [(c, extra) for c in combos for extra in ((0, 1) if self.loop else (0,))]
        if len(out) > MAX_RUNS:
            raise JudgeError(f"{len(out)} sensitisations of {self.path.startpoint} -> {self.path.endpoint}, "
                             f"more than {MAX_RUNS}")
        return out


def plan(path: TimedPath, instances: dict, wires: dict[str, spef.Net], kit: Kit) -> Plan:
    """The path on the routed netlist and its wires: pins, nets, the cells on them (each recognised
    from its transistors), every stage's side options, the levels of the cells that only load it."""
    pins = path_pins(path, instances)
    nets = frozenset(p.net for p in pins)
    missing = sorted(n for n in nets if n not in wires)
    if missing:
        raise JudgeError(f"nets of the path without wires in the SPEF: {missing}")
    cells = tuple(sorted(i for i, (_, conn) in instances.items() if set(conn.values()) & nets))
    views = {instances[i][0]: cell_view(kit, instances[i][0]) for i in cells}
    found = stages(pins, instances, views)
    options: dict[str, list] = {}
    loop = False
    for s in found:
        view = views[instances[s.instance][0]]
        opts = side_options(s, view, nets, instances[s.instance][1])
        if opts and isinstance(opts[0], Launch):
            b = view.behaviour
            loop = any(instances[s.instance][1].get(p) in nets for p in b.next_state.variables if p != b.clock)
        # a cell passed twice (both clock sections) keeps the levels that pass both of its edges
        options[s.instance] = [o for o in opts if o in options.get(s.instance, opts)]
        if not options[s.instance]:
            raise JudgeError(f"no level of {s.instance}'s side inputs passes its edge {s.inputs} -> {s.output}")
    passed = {s.instance for s in found}
    loads = tuple((i, load_levels(views[instances[i][0]], {p for p, n in instances[i][1].items() if n in nets},
                                  path.delay == "max")) for i in cells if i not in passed)
    return Plan(path, tuple(pins), nets, cells, tuple((i, tuple(o)) for i, o in options.items()),
                loads, loop)


def _launch_edge(p: Plan) -> float:
    """OpenSTA's time of the clock edge that launches the path (its first pin's time if none is named)."""
    for s in p.path.arrival:
        if re.match(r"clock \S+ \((rise|fall) edge\)", s.what):
            return s.time
    return p.pins[0].sta


class DeckWriter:
    """The deck of one path for one sensitisation, part by part: the wires of its nets, the cells with
    their pins wired, held or driven, the ports, the measurements."""

    def __init__(self, p: Plan, instances: dict, wires: dict[str, spef.Net], scene: Scene, extra: int):
        self.p, self.instances, self.wires, self.scene = p, instances, wires, scene
        self.c, self.d = scene.conventions, scene.design
        self.shape = InputShape(self.c)
        self.node = Nodes()
        self.shift = START - (_launch_edge(p) - (PRE_CYCLES + extra) * self.d.period) * scene.scale
        self.extra = extra

    def at(self, t: float) -> float:
        """The simulated time (s) of OpenSTA's time `t` (library units)."""
        return t * self.scene.scale + self.shift

    def edge(self, pin: str, t: float, rising: bool) -> Edge:
        return Edge(pin, self.at(t), rising, self.d.input_transition)

    def view(self, inst: str) -> CellView:
        return cell_view(self.scene.kit, self.instances[inst][0])

    def wiring(self) -> tuple[list, list]:
        """The resistors and capacitors of the path's nets."""
        node, resistors, capacitors = self.node, [], []
        for net in sorted(self.p.nets):
            w = self.wires[net]
            resistors += [(f"{node(net)}_{k}", node(a), node(b), ohm) for k, (a, b, ohm) in enumerate(w.resistors)]
            capacitors += [(f"{node(net)}_{k}", node(a), f) for k, (a, _, f) in enumerate(w.capacitors) if f > 0]
        return resistors, capacitors

    def cells(self, choice: dict) -> tuple[list, list, list, list]:
        """(instances, ties, loads, sources): each cell's pins on the path's nets, its outputs off the path
        loaded by their nets, its other inputs held at the sensitisation's levels (the launching register's
        data driven from the old level to the new a quarter period before its clock pin's edge)."""
        node, p, vdd = self.node, self.p, self.c.vdd
        sides = {**dict(p.loads), **{i: v for i, v in choice.items() if isinstance(v, dict)}}
        launch = next((v for v in choice.values() if isinstance(v, Launch)), None)
        placed, ties, loads, sources = [], [], [], []
        for inst in p.cells:
            conn, view = self.instances[inst][1], self.view(inst)
            nodes = []
            for port in view.ports:
                net, pin = conn.get(port), f"{inst}/{port}"
                if port in (view.power, view.ground):
                    nodes.append("VDD" if port == view.power else "VSS")
                    continue
                nodes.append(node(pin))
                if net in p.nets:
                    if pin not in self.wires[net].nodes:
                        raise JudgeError(f"the SPEF's net {net} has no node for {pin}")
                elif port in view.outputs:
                    if net in self.wires and self.wires[net].total > 0:
                        loads.append((node(pin), node(pin), self.wires[net].total))
                elif launch is not None and inst == launch.instance and \
                        dict(launch.old).get(port) != dict(launch.new).get(port):
                    clock_pin = next(q for q in p.pins if q.instance == inst and q.section == "arrival")
                    new = dict(launch.new)[port]
                    sources.append((node(pin), node(pin), self.shape.pwl(
                        1 - new, [self.edge(pin, clock_pin.sta - self.d.period / 4, bool(new))])))
                else:
                    level = (dict(launch.old) if launch is not None and inst == launch.instance else
                             sides.get(inst, {})).get(port, view.rest()[port])
                    ties.append((node(pin), node(pin), level * vdd))
            placed.append((node(inst), nodes, view.subckt))
        return placed, ties, loads, sources

    def ports(self) -> tuple[list, list]:
        """(sources, loads): the clock's edges from PRE_CYCLES before the launch to the last pin, an input
        port that launches the path, the spec's load on every output port of the path's nets."""
        p, d, node = self.p, self.d, self.node
        clock, origin = d.clock_port, p.pins[0]
        sources, loads = [], []
        if clock in p.nets:
            half = d.period / 2
            first = np.ceil((_launch_edge(p) - (PRE_CYCLES + self.extra) * d.period) / half) * half
            times = np.arange(first, max(q.sta for q in p.pins) + half, half)
            edges = [self.edge(clock, t, int(round(t / half)) % 2 == 0) for t in times]
            sources.append((node(clock), node(clock), self.shape.pwl(int(not edges[0].rising), edges)))
        if origin.name != clock:
            sources.append((node(origin.name), node(origin.name), self.shape.pwl(
                int(not origin.rising), [self.edge(origin.name, origin.sta, origin.rising)])))
        for net in sorted(p.nets):
            for port, kind, direction in self.wires[net].pins:
                if kind == "P" and direction == "O":
                    loads.append((f"{node(port)}_load", node(port), d.output_load * self.c.cap_scale))
                elif kind == "P" and port not in (clock, origin.name):
                    raise JudgeError(f"input port {port} drives net {net} of the path, which does not start there")
        return sources, loads

    def measures(self) -> list:
        """Per pin, its delay from its section's origin and its level before the origin's edge; the
        transition at each section's last pin (the capturing register's data and clock pins)."""
        trip, node, out = self.c.trip, self.node, []
        for section in ("arrival", "required"):
            seq = self.p.section(section)
            if not seq:
                continue
            o = seq[0]
            after = self.shape.edge(self.edge(o.name, o.sta, o.rising))[0][0] - STEP
            for k, q in enumerate(seq):
                tag = f"{section[0]}{k}"
                is_output = q.instance is not None and q.port in self.view(q.instance).outputs
                targ = ((trip.delay_out_rise if q.rising else trip.delay_out_fall) if is_output else
                        (trip.delay_in_rise if q.rising else trip.delay_in_fall))
                out += [Delay(f"d{tag}", node(o.name), o.rising, trip.delay_in_rise if o.rising else trip.delay_in_fall,
                              node(q.name), q.rising, targ, after),
                        Level(f"v{tag}", node(q.name), after)]
            end = seq[-1]
            low, high = ((trip.slew_low_rise, trip.slew_high_rise) if end.rising else
                         (trip.slew_low_fall, trip.slew_high_fall))
            out.append(Transition(f"t{section[0]}", node(end.name), end.rising, low, high, after))
        return out

    def render(self, choice: dict, wires_from: str) -> tuple[str, tuple[str, ...]]:
        """The deck's text and the names of its measurements."""
        p, c = self.p, self.c
        resistors, capacitors = self.wiring()
        placed, ties, loads, sources = self.cells(choice)
        port_sources, port_loads = self.ports()
        measures = self.measures()
        last, first = max(q.sta for q in p.pins), min(q.sta for q in p.pins)
        stop = self.at(last) + TAIL_SHARE * (last - first) * self.scene.scale + TAIL
        subckts = {self.view(i).subckt: self.view(i).text for i in p.cells}
        text = template("path.sp.j2").render(
            purpose=f"judge {p.path.startpoint} -> {p.path.endpoint} ({self.scene.name} {p.path.delay}) "
                    + describe(choice, self.extra),
            corner=self.scene.kit.corner, temperature=c.nom_temperature, vdd=c.vdd, input_shape=self.shape.describe(),
            wires_from=wires_from, model_card=self.scene.kit.model_card, subckt="\n".join(subckts.values()),
            resistors=resistors, capacitors=capacitors, instances=placed, power="VDD", ground="VSS", ties=ties,
            sources=[(n, x, _powered(pts)) for n, x, pts in sources + port_sources], loads=loads + port_loads,
            saved=sorted({f"v({self.node(q.name)})" for q in p.pins}), ramp=RAMP, tstep=STEP, tstop=stop,
            measures=measures)
        return text, tuple(m.name for m in measures)


def _powered(points: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """A source's waveform rising from 0 V to its first level over RAMP (its first edge comes later)."""
    if points[1][0] <= RAMP if len(points) > 1 else False:
        raise JudgeError(f"a source switches at {points[1][0]:g} s, within the power-up ramp")
    return [(0.0, 0.0), (RAMP, points[0][1])] + points[1:]


def describe(choice: dict, extra: int) -> str:
    """A sensitisation in words: each stage's side levels (and the launching register's data)."""
    parts = []
    for inst, v in sorted(choice.items()):
        if isinstance(v, Launch):
            changed = [f"{p} {dict(v.old)[p]}->{n}" for p, n in v.new if dict(v.old)[p] != n]
            if changed:
                parts.append(f"{inst}: " + ", ".join(changed))
        elif v:
            parts.append(f"{inst}: " + ", ".join(f"{p}={x}" for p, x in sorted(v.items())))
    if extra:
        parts.append(f"{extra} more cycle before the launch")
    return "; ".join(parts) or "no side input"


# --- the verdict -----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    section: str
    pin: str
    rising: bool
    cell: str
    igra: float            # OpenSTA with Igra's libraries (library units, since the section's origin)
    kit: float | None      # OpenSTA with the kit's libraries on the same path
    ngspice: float | None

    @property
    def error(self) -> float | None:
        """|ngspice − OpenSTA (Igra)| relative to OpenSTA's delay since the origin (at least FLOOR)."""
        return None if self.ngspice is None else error(self.igra, self.ngspice)

    @property
    def within(self) -> bool:
        return self.error is not None and self.error <= BOUND


def error(sta: float, ngspice: float) -> float:
    return abs(ngspice - sta) / max(abs(sta), FLOOR)


@dataclass
class Judged:
    """One path, judged: its pins beside OpenSTA's, the check at the capturing register, the slacks."""

    scene: str
    check: str                          # setup / hold: the check the path is the worst of
    path: TimedPath                     # OpenSTA's, Igra's libraries
    kit_path: TimedPath | None          # the same path timed with the kit's libraries
    simulated: "Simulated"
    rows: list[Row]
    check_line: str = ""                # the library check line ("library setup time"), if any
    check_independent: float | None = None
    check_note: str = ""
    slack_ngspice: float | None = None
    failures: list[str] = field(default_factory=list)

    @property
    def slack_igra(self) -> float:
        return self.path.slack

    @property
    def slack_kit(self) -> float | None:
        return None if self.kit_path is None else self.kit_path.slack

    @property
    def check_igra(self) -> float | None:
        return check_value(self.path)

    @property
    def check_kit(self) -> float | None:
        return None if self.kit_path is None else check_value(self.kit_path)

    @property
    def worst(self) -> float | None:
        errors = [r.error for r in self.rows if r.error is not None]
        return max(errors) if errors else None

    @property
    def passed(self) -> bool:
        return not self.failures


def compare(path: TimedPath, kit_path: TimedPath | None, arrivals: dict[tuple[str, str, bool], float],
            pins: tuple[Pin, ...]) -> list[Row]:
    """Each pin of `path` (OpenSTA) beside its simulated arrival, both since the section's origin pin."""
    theirs = {}
    if kit_path is not None:
        for section, steps in (("arrival", kit_path.arrival), ("required", kit_path.required)):
            theirs.update({(section, s.what, s.edge == "^"): s.time for s in steps if s.is_pin})
    rows = []
    for section, steps in (("arrival", path.arrival), ("required", path.required)):
        seq = [s for s in steps if s.is_pin]
        if not seq:
            continue
        o = seq[0]
        ko = theirs.get((section, o.what, o.edge == "^"))
        for s in seq:
            key = (section, s.what, s.edge == "^")
            sim = arrivals.get(key)
            k = theirs.get(key)
            rows.append(Row(section, s.what, s.edge == "^", s.cell, s.time - o.time,
                            None if k is None or ko is None else k - ko, None if sim is None else sim - o.time))
    return rows


def arrivals(p: Plan, values: dict, scale: float, vdd: float) -> dict | None:
    """OpenSTA-style times (library units) of every pin of a run, or None if some pin did not start at
    its old level or never switched (the run did not sensitise the whole path)."""
    out = {}
    for section in ("arrival", "required"):
        seq = p.section(section)
        for k, q in enumerate(seq):
            tag = f"{section[0]}{k}"
            d, v = values.get(f"d{tag}"), values.get(f"v{tag}")
            if d is None or v is None or abs(v - (0 if q.rising else vdd)) > FINAL * vdd:
                return None
            out[(section, q.name, q.rising)] = seq[0].sta + d / scale
    return out


def slack(path: TimedPath, arrival: float, clock: float | None, check: float | None) -> float:
    """The slack of `path` with its data arrival, capture clock arrival and library check time replaced
    (None: OpenSTA's), each in OpenSTA's times."""
    pins = [s for s in path.required if s.is_pin]
    line = path.check_step
    required = path.required[-1].time
    if pins and clock is not None:
        required += clock - pins[-1].time
    if line is not None and check is not None:
        required += _contribution(path.check, check) - line.delay
    return required - arrival if path.delay == "max" else arrival - required


def _contribution(check: str, value: float) -> float:
    """What a check time adds to the required time: a setup-like one comes before the clock edge."""
    return -value if check in independent.SETUP_LIKE else value


def check_value(path: TimedPath) -> float | None:
    """The library check time OpenSTA used on the path, as its table holds it."""
    line = path.check_step
    return None if line is None else _contribution(path.check, line.delay)


def check_task(p: Plan, instances: dict, library: Path, kit: Kit, slews: tuple[float, float]):
    """The independent experiment of the path's check at the capturing register, at the slews the
    simulation gives its constrained (data) and related (clock) pins (None: the path has no such check)."""
    path = p.path
    value = check_value(path)
    ends = p.section("required")
    if value is None or not ends:
        return None
    data, clock = p.section("arrival")[-1], ends[-1]
    cell = instances[data.instance][0]
    timing_type = f"{path.check}_{'rising' if clock.rising else 'falling'}"
    name = "rise_constraint" if data.rising else "fall_constraint"
    return independent.check_at(library, kit, cell, data.port, clock.port, timing_type, name, slews, value)


# --- the whole judgement ---------------------------------------------------------------------------------
@dataclass
class Simulated:
    """A path's transistor-level arrivals: of the sensitisation that is latest (setup) or earliest (hold);
    none where a run ended in an error (`errors` names each)."""

    plan: Plan
    arrivals: dict                   # (section, pin, rising) → OpenSTA-style time
    slews: tuple[float, float] | None   # (data, clock) transitions at the capturing pins, library units
    sensitisation: str
    runs: int
    valid: int
    deck: str
    errors: list[str]


def simulate(path: TimedPath, instances: dict, wires: dict[str, spef.Net], scene: Scene, setup: Setup,
             jobs: int, wires_from: str) -> Simulated:
    p = plan(path, instances, wires, scene.kit)
    choices = p.choices()
    decks = [DeckWriter(p, instances, wires, scene, e).render(c, wires_from) for c, e in choices]
    tasks = [PathRun(text, names, f"judge {path.startpoint} -> {path.endpoint} ({scene.name})")
             for text, names in decks]
    values = run_tasks(setup, tasks, jobs, f"path judge {scene.name} {path.delay}")
    c = scene.conventions
    runs = [(describe(choice, extra), text, v) for (choice, extra), (text, _), v in zip(choices, decks, values)]
    best, valid, errors = sensitised(p, runs, scene.scale, c.vdd)
    if best is None:
        return Simulated(p, {}, None, "", len(tasks), valid, decks[0][0], errors or
                         ["no sensitisation switched every pin of the path as OpenSTA's path says"])
    a, v, words, text = best
    to_lib = lambda t: None if t is None else t / scene.scale / c.slew_derate
    slews = (to_lib(v["ta"]), to_lib(v["tr"])) if v.get("ta") is not None and v.get("tr") is not None else None
    return Simulated(p, a, slews, words, len(tasks), valid, text, errors)


def sensitised(p: Plan, runs: list[tuple[str, str, dict]], scale: float, vdd: float) -> tuple[tuple | None, int, list[str]]:
    """Of the runs (sensitisation in words, deck, values): the one whose data arrives latest (a setup
    path) or earliest (a hold path) as (arrivals, values, words, deck), how many switched the whole path,
    and every run that ended in an error, named by its sensitisation. A run in error leaves none chosen:
    the path fails rather than be judged on the sensitisations that ran."""
    errors = [f"the run with {words} failed: {v['error']}" for words, _, v in runs if "error" in v]
    found = [(a, v, words, text) for words, text, v in runs
             if "error" not in v and (a := arrivals(p, v, scale, vdd)) is not None]
    if errors or not found:
        return None, len(found), errors
    last = p.section("arrival")[-1]
    key = lambda f: f[0][(last.section, last.name, last.rising)]
    return (max if p.path.delay == "max" else min)(found, key=key), len(found), errors


def judge(check: str, path: TimedPath, kit_path: TimedPath | None, sim: Simulated, instances: dict,
          library: Path, scene: Scene, setup: Setup) -> Judged:
    """The path's pins beside OpenSTA's (Igra's libraries and the kit's), the check at its capturing
    register by the independent experiment at the simulated slews, and the slack ngspice gives."""
    rows = compare(path, kit_path, sim.arrivals, sim.plan.pins)
    j = Judged(scene.name, check, path, kit_path, sim, rows)
    if not sim.arrivals:
        j.failures = list(sim.errors)
        return j
    task = check_task(sim.plan, instances, library, scene.kit, sim.slews) \
        if sim.slews is not None else None
    if task is not None:
        finding = run_tasks(setup, [task], 1, "independent check at the capturing register")[0]
        j.check_line = path.check_step.what
        step = independent.resolution(finding.library)
        j.check_note = (f"at {sim.slews[0]:.1f} / {sim.slews[1]:.1f} ps (data / clock), to {step:.2f} ps; "
                        + ("Igra's value consistent ±δ" if finding.consistent else finding.reason))
        if finding.independent is None or not np.isfinite(finding.independent):
            j.failures.append(f"the independent {path.check} time was not found: {finding.reason}")
        else:
            j.check_independent = finding.independent
    if task is None or j.check_independent is not None:
        last, ends = sim.plan.section("arrival")[-1], sim.plan.section("required")
        clock = sim.arrivals[("required", ends[-1].name, ends[-1].rising)] if ends else None
        j.slack_ngspice = slack(path, sim.arrivals[("arrival", last.name, last.rising)], clock, j.check_independent)
    j.failures += [f"{r.pin}: ngspice {r.ngspice:.1f} ps, OpenSTA {r.igra:.1f} ps ({100 * r.error:.1f} %)"
                   if r.ngspice is not None else f"{r.pin}: no arrival" for r in rows if not r.within]
    return j


def stage_delays(rows: list[Row]) -> dict[tuple[str, str, bool], float]:
    """ngspice's delay of each pin since the pin before it in its section (the net to it and the arc of
    its cell), as OpenSTA reports a stage."""
    out, last = {}, {}
    for r in rows:
        if r.section in last and r.ngspice is not None and last[r.section] is not None:
            out[(r.section, r.pin, r.rising)] = r.ngspice - last[r.section]
        last[r.section] = r.ngspice
    return out
