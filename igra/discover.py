"""From a transistor netlist to what the cell is: supplies, pins, structure, behaviour and arcs."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .arcs import Arc, find_arcs
from .netlist import Netlist, read_cell
from .recognize.behaviour import Behaviour, Combinational, Sequential, classify
from .recognize.ccc import ComponentGraph, components
from .recognize.fsm import Machine
from .recognize.network import Network, RecognitionError, build, model_polarities
from .recognize.supply import Pins, find_pins
from .recognize.switch import SwitchModel

__all__ = ["Recognised", "recognise", "RecognitionError", "Combinational", "Sequential"]


@dataclass
class Recognised:
    cell: str
    network: Network
    pins: Pins
    graph: ComponentGraph
    machine: Machine
    behaviour: Behaviour
    arcs: list[Arc]

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(self.network.ports)

    def structure(self) -> dict:
        """What the structural analysis found, for reports: components, loops, clocked stages."""
        g = self.graph
        loops = [sorted({n for i in loop for n in g.components[i].outputs}) for loop in g.loops()]
        clock = self.behaviour.clock if isinstance(self.behaviour, Sequential) else None
        phases = self._phases(clock) if clock else set()
        clocked = []
        for c in g.components:
            gated = [f for f in c.fets if f.gate in phases]
            if gated and c.gates - phases:
                kind = "transmission gate" if self._has_transmission_gate(gated) else "clocked inverter/stack"
                clocked.append({"nets": sorted(c.outputs), "kind": kind, "clock_phases": sorted({f.gate for f in gated})})
        return {"components": len(g.components), "loops": loops, "clock_phases": sorted(phases),
                "clocked_stages": clocked}

    def _phases(self, clock: str) -> set[str]:
        """The clock and the nets that follow it alone (its inverter chain)."""
        phases = {clock}
        changed = True
        while changed:
            changed = False
            for c in self.graph.components:
                if c.gates and c.gates <= phases and not c.outputs <= phases:
                    phases |= set(c.outputs)
                    changed = True
        return phases

    @staticmethod
    def _has_transmission_gate(fets) -> bool:
        pairs = {}
        for f in fets:
            pairs.setdefault(frozenset(f.channel()), set()).add(f.polarity)
        return any(p == {"n", "p"} for p in pairs.values())


def recognise(netlist: Netlist, cell: str, model_card: Path) -> Recognised:
    """Recognise `cell` from its transistors alone; raises RecognitionError with what was found."""
    network = build(netlist, cell, model_polarities(model_card))
    pins = find_pins(network)
    graph = components(network, {pins.power, pins.ground, *pins.inputs})
    model = SwitchModel(network, pins.power, pins.ground, pins.inputs)
    machine = Machine(model, pins.outputs)
    try:
        behaviour = classify(machine, graph.storage_nets())
    except RecognitionError as exc:
        loops = len(graph.loops())
        raise RecognitionError(f"{cell}: found power {pins.power}, ground {pins.ground}, inputs "
                               f"{', '.join(pins.inputs) or 'none'}, outputs {', '.join(pins.outputs)}, "
                               f"{len(graph.components)} channel-connected components, {loops} storage loops; "
                               f"not classified: {exc}") from None
    return Recognised(cell, network, pins, graph, machine, behaviour, find_arcs(machine, behaviour))


def recognise_file(path: Path, subckt: str, model_card: Path) -> tuple[Recognised, str]:
    """`subckt` of a netlist file recognised, with the SPICE text of it and of the parasitic subcircuits it
    instantiates (for a deck that places it)."""
    nl = read_cell(path, subckt)
    return recognise(nl, subckt, model_card), nl.spice_text(subckt)


def discovery_json(rec: Recognised, cell) -> dict:
    """The discovery as plain data: pins, state groups, functions and arcs (Liberty attribute names)."""
    pins = {p.name: p.direction for p in cell.pins}
    groups = {g.head: {k: v.strip('"') for k, v in g.attributes} for g in cell.groups}
    groups.update({k: v for k, v in cell.attributes})
    functions = {p.name: v.strip('"') for p in cell.pins for k, v in p.attributes if k in ("function", "state_function")}
    arcs = [{"pin": a.pin, "related_pin": a.related_pin, "timing_type": a.timing_type.value,
             "timing_sense": a.timing_sense, "when": a.when, "tables": list(a.tables)} for a in rec.arcs]
    return {"cell": rec.cell, "power": rec.pins.power, "ground": rec.pins.ground, "pins": pins,
            "groups": groups, "functions": functions, "structure": rec.structure(), "arcs": arcs}
