"""A recognised cell as a Liberty cell: pins, ff/latch/statetable group, functions and timing groups."""
from __future__ import annotations

import itertools

from ..arcs import Arc
from ..discover import Recognised, RecognitionError
from ..recognize.behaviour import Combinational, Sequential
from .conventions import Conventions
from .model import Cell, Group, Pin, Table, Timing, quoted

LEVEL = {0: "L", 1: "H"}


def _voltage_name(conv: Conventions, port: str, volts: float) -> str:
    names = [n for n, v in conv.voltage_map if abs(v - volts) < 1e-9]
    if not names:
        raise RecognitionError(f"the library's voltage_map has no supply at {volts} V for {port}")
    return port if port in names else names[0]


def clock_gate_roles(rec: Recognised) -> tuple[str, str | None]:
    """(enable pin, test pin) of a clock gate whose enable function ORs two pins.

    The function is symmetric, so the transistors decide: designers put the timing-critical enable on
    the device next to the gate's output and the test pin further along the series stack."""
    b = rec.behaviour
    pins = b.data_pins
    if len(pins) == 1:
        return pins[0], None
    if len(pins) != 2:
        raise RecognitionError(f"clock gate with enable function of {len(pins)} pins: {b.next_state.sop()}")
    distance = {}
    for p in pins:
        fets = [f for f in rec.network.fets if f.gate == p]
        outputs = set().union(*(c.outputs for c in rec.graph.components if any(f in c.fets for f in fets)))
        distance[p] = sum(0 if outputs & set(f.channel()) else 1 for f in fets)
    enable, test = sorted(pins, key=lambda p: (distance[p], p))
    if distance[enable] == distance[test]:
        raise RecognitionError(f"cannot tell the clock gate's enable from its test pin ({', '.join(pins)})")
    return enable, test


def _groups(rec: Recognised) -> tuple[list[Group], dict[str, list], list[Pin]]:
    """The state group, extra attributes per pin, and internal pins."""
    b = rec.behaviour
    attrs: dict[str, list] = {p: [] for p in rec.ports}
    if isinstance(b, Combinational):
        for out, fn in b.functions.items():
            attrs[out].append(("function", quoted(fn.sop())))
        return [], attrs, []
    if b.kind in ("ff", "latch"):
        items = ([("clocked_on", quoted(b.clock if b.active else "!" + b.clock)), ("next_state", quoted(b.next_state.sop()))]
                 if b.kind == "ff" else
                 [("enable", quoted(b.clock if b.active else "!" + b.clock)), ("data_in", quoted(b.next_state.sop()))])
        clears = [a.expression for a in b.asyncs if a.value == 0]
        presets = [a.expression for a in b.asyncs if a.value == 1]
        if clears:
            items.append(("clear", quoted(" + ".join(clears))))
        if presets:
            items.append(("preset", quoted(" + ".join(presets))))
        if b.both_asserted:
            items += [("clear_preset_var1", LEVEL[b.both_asserted[0]]), ("clear_preset_var2", LEVEL[b.both_asserted[1]])]
        attrs[b.output].append(("function", quoted(b.var1)))
        attrs[b.clock].append(("clock", "true"))
        return [Group(f"{b.kind} ({b.var1}, {b.var2})", items)], attrs, []
    # clock gate: a latch transparent while the clock is inactive, gating the clock
    if b.asyncs:
        raise RecognitionError("clock gate with asynchronous pins is not supported")
    enable, test = clock_gate_roles(rec)
    inputs = [b.clock, enable] + ([test] if test else [])
    rows = []
    for bits in itertools.product((0, 1), repeat=len(inputs) - 1):
        a = dict(zip(inputs[1:], bits))
        rows.append(" ".join([LEVEL[1 - b.active]] + [LEVEL[x] for x in bits]) + f" : - : {LEVEL[b.next_state.value(a)]}")
    rows.append(" ".join([LEVEL[b.active]] + ["-"] * (len(inputs) - 1)) + " : - : N")
    table = " , ".join(rows)
    group = Group(f'statetable ("{" ".join(inputs)}", "{b.var1}")', [("table", quoted(table))])
    attrs[b.clock] += [("clock", "true"), ("clock_gate_clock_pin", "true")]
    attrs[enable].append(("clock_gate_enable_pin", "true"))
    if test:
        attrs[test].append(("clock_gate_test_pin", "true"))
    clock_expr = b.clock if b.active else "!" + b.clock
    attrs[b.output] += [("clock_gate_out_pin", "true"), ("state_function", quoted(f"{clock_expr} & {b.var1}"))]
    internal = [Pin(b.var1, "internal", [("internal_node", quoted(b.var1))])]
    return [group], attrs, internal


def cell_kind_attribute(rec: Recognised) -> list[tuple[str, str]]:
    b = rec.behaviour
    if isinstance(b, Sequential) and b.kind == "clock_gate":
        _, test = clock_gate_roles(rec)
        edge = "posedge" if b.active else "negedge"
        return [("clock_gating_integrated_cell", f"latch_{edge}" + ("_precontrol" if test else ""))]
    return []


def build_cell(rec: Recognised, conv: Conventions, tables: dict[tuple, list[Table]] | None = None,
               pin_attributes: dict[str, list] | None = None, area: float | None = None,
               comment: str = "") -> Cell:
    """The Liberty cell. `tables` maps an arc's key to its measured tables; given, only measured arcs are
    written (a library holds no unmeasured arc); None writes every arc without tables (a skeleton)."""
    groups, attrs, internal = _groups(rec)
    for pin, extra in (pin_attributes or {}).items():
        attrs[pin] = list(extra) + attrs[pin]
    pins = []
    timings: dict[str, list[Timing]] = {}
    for arc in rec.arcs:
        if tables is not None and arc.key() not in tables:
            continue
        timing = Timing(arc.related_pin, arc.timing_type.value, arc.timing_sense, arc.when,
                        (tables or {}).get(arc.key(), []))
        timings.setdefault(arc.pin, []).append(timing)
    p = rec.pins
    for name in list(p.outputs) + list(p.inputs):
        pins.append(Pin(name, p.direction(name), attrs[name], timings.get(name, [])))
    pins += internal
    return Cell(rec.cell, p.power, p.ground, _voltage_name(conv, p.power, conv.vdd), _voltage_name(conv, p.ground, 0.0),
                area=area, attributes=cell_kind_attribute(rec), groups=groups, pins=pins, comment=comment)


def arc_label(arc: Arc) -> str:
    when = f" when {arc.when}" if arc.when else ""
    return f"{arc.related_pin}->{arc.pin} {arc.timing_type.value}{when}"
