"""The transistor network of one cell: FETs between electrical nets, parasitics collapsed.

Resistors of an extracted netlist join their two nodes into one electrical net; capacitors do not
change the topology and are dropped. A FET's polarity comes from its model card (`type = 1` is n,
`type = -1` is p), never from a name.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..netlist import Netlist, spice_number


class RecognitionError(RuntimeError):
    """The netlist is not something Igra can classify; the message says what was found."""


@dataclass(frozen=True)
class Fet:
    name: str
    polarity: str        # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    nfin: int
    length: float

    def channel(self) -> tuple[str, str]:
        return self.drain, self.source


@lru_cache(maxsize=None)
def model_polarities(model_card: Path) -> dict[str, str]:
    """`.model NAME … type = ±1` of a model card, as {name (lower case): "n" | "p"}."""
    text = Path(model_card).read_text()
    out = {}
    for m in re.finditer(r"^\s*\.model\s+(\S+)\s+\S+(.*?)(?=^\s*\.model|\Z)", text, re.I | re.M | re.S):
        t = re.search(r"\btype\s*=\s*([-+]?\d+)", m.group(2), re.I)
        if t:
            out[m.group(1).lower()] = "n" if int(t.group(1)) > 0 else "p"
    return out


@dataclass
class Network:
    cell: str
    ports: list[str]
    fets: list[Fet]

    @property
    def nets(self) -> list[str]:
        seen: dict[str, None] = {}
        for f in self.fets:
            for n in (f.drain, f.gate, f.source, f.bulk):
                seen.setdefault(n, None)
        return list(seen)

    def gate_nets(self) -> set[str]:
        return {f.gate for f in self.fets}

    def channel_nets(self) -> set[str]:
        return {n for f in self.fets for n in f.channel()}


class _Union:
    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, x: str) -> str:
        self.parent.setdefault(x, x)
        while self.parent[x] != x:
            self.parent[x] = self.parent[self.parent[x]]
            x = self.parent[x]
        return x

    def join(self, a: str, b: str) -> None:
        self.parent[self.find(a)] = self.find(b)


def build(netlist: Netlist, cell: str, polarities: dict[str, str]) -> Network:
    """Flatten `cell`, merge resistor-joined nodes into nets, and keep the FETs."""
    if cell not in netlist:
        raise RecognitionError(f"no subcircuit {cell!r} in {netlist.path}")
    sub = netlist[cell]
    devices = netlist.flatten(cell)
    union = _Union()
    key = {}
    for d in devices:
        for n in d.nodes:
            key.setdefault(n.lower(), n)
            union.find(n.lower())
        if d.kind == "R":
            union.join(d.nodes[0].lower(), d.nodes[1].lower())
    for p in sub.ports:
        union.find(p.lower())
    # name each net after the port on it, else after its alphabetically first node
    members: dict[str, list[str]] = {}
    for n in list(union.parent):
        members.setdefault(union.find(n), []).append(n)
    name = {}
    port_names = {p.lower(): p for p in sub.ports}
    for root, nodes in members.items():
        ports_here = sorted(port_names[n] for n in nodes if n in port_names)
        if len(ports_here) > 1:
            raise RecognitionError(f"{cell}: ports {', '.join(ports_here)} are shorted together")
        label = ports_here[0] if ports_here else key[sorted(nodes)[0]]
        for n in nodes:
            name[n] = label
    fets = []
    for d in devices:
        if d.kind != "M":
            continue
        pol = polarities.get(d.model.lower())
        if pol is None:
            raise RecognitionError(f"{cell}: transistor {d.name} uses model {d.model}, not in the model card")
        nfin = d.param("nfin")
        length = d.param("l")
        fets.append(Fet(d.name, pol, *(name[n.lower()] for n in d.nodes[:4]),
                        nfin=int(float(nfin)) if nfin else 1,
                        length=spice_number(length) if length else 0.0))
    if not fets:
        raise RecognitionError(f"{cell}: no transistors found")
    return Network(cell, list(sub.ports), fets)
