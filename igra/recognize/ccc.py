"""Channel-connected components (CCCs) and the graph between them.

A CCC is a set of nets joined by FET channels (supplies and input ports cut the joins). Its gate inputs
are the nets on its FETs' gates; its outputs are its nets that drive a gate elsewhere or are output
ports. The CCC graph (networkx) has an edge A → B when an output of A gates a FET of B; its cycles
are the storage loops, and an order of evaluation follows its edges with the loops cut.
"""
from __future__ import annotations

from collections import deque
from dataclasses import dataclass, field

import networkx as nx

from .network import Fet, Network


@dataclass
class Component:
    index: int
    nets: frozenset[str]
    fets: list[Fet]
    gates: frozenset[str]        # nets on the gates of its FETs
    outputs: frozenset[str] = field(default_factory=frozenset)


@dataclass
class ComponentGraph:
    components: list[Component]
    graph: nx.DiGraph
    owner: dict[str, int]        # net → index of the CCC it belongs to

    def loops(self) -> list[list[int]]:
        """Elementary cycles of CCCs: each a storage loop (a cross-coupled pair or longer ring)."""
        return sorted((sorted(c) for c in nx.simple_cycles(self.graph)), key=lambda c: (len(c), c))

    def storage_nets(self) -> set[str]:
        """Outputs of CCCs that lie on a loop: the nets that hold a cell's state."""
        on_loop = {i for loop in self.loops() for i in loop}
        return {n for i in on_loop for n in self.components[i].outputs}

    def order(self) -> list[int]:
        """CCCs in evaluation order: every CCC after those that gate it, loops entered where driven."""
        dag = nx.condensation(self.graph)
        out: list[int] = []
        for scc in nx.topological_sort(dag):
            members = set(dag.nodes[scc]["members"])
            entries = sorted(i for i in members if any(p not in members for p in self.graph.predecessors(i)))
            depth = {i: 0 for i in entries or [min(members)]}
            queue = deque(depth)
            while queue:
                i = queue.popleft()
                for j in self.graph.successors(i):
                    if j in members and j not in depth:
                        depth[j] = depth[i] + 1
                        queue.append(j)
            out.extend(sorted(members, key=lambda i: (depth.get(i, len(members)), i)))
        return out


def components(net: Network, cut: set[str]) -> ComponentGraph:
    """CCCs of `net`; `cut` holds the nets that do not join channels (supplies, input ports)."""
    g = nx.Graph()
    for f in net.fets:
        for n in f.channel():
            if n not in cut:
                g.add_node(n)
        if f.drain not in cut and f.source not in cut:
            g.add_edge(f.drain, f.source)
    comps: list[Component] = []
    owner: dict[str, int] = {}
    for i, nets in enumerate(sorted((frozenset(c) for c in nx.connected_components(g)), key=sorted)):
        fets = [f for f in net.fets if f.drain in nets or f.source in nets]
        comps.append(Component(i, nets, fets, frozenset(f.gate for f in fets)))
        owner.update({n: i for n in nets})
    gates = net.gate_nets()
    ports = set(net.ports)
    graph = nx.DiGraph()
    graph.add_nodes_from(range(len(comps)))
    for c in comps:
        c.outputs = frozenset(n for n in c.nets if n in gates or n in ports)
        for other in comps:
            if other.gates & c.outputs:
                graph.add_edge(c.index, other.index)
    return ComponentGraph(comps, graph, owner)
