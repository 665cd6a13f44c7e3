"""A three-valued switch-level model of a CMOS cell (0, 1, X), to reason about logic before SPICE.

Each FET is a switch: an n-FET conducts with gate 1, a p-FET with gate 0, either may conduct with gate X.
A net takes the value of the supplies (or inputs) it is connected to through conducting channels;
a net connected to nothing keeps its charge (its previous value). Channel-connected components are
evaluated in order of depth from the inputs, each seeing its gates' newest values (so a clock's
inverter chain has switched before the stages it clocks are evaluated), and sweeps repeat until
nothing changes. Sufficient for the ratio-free static CMOS of standard cells, where every storage
loop is broken by clocked switches rather than overpowered.
"""
from __future__ import annotations

from collections import deque

import networkx as nx

from .ccc import components
from .network import Network

X = 2


class SwitchModel:
    def __init__(self, net: Network, power: str, ground: str, inputs: tuple[str, ...]):
        self.power, self.ground, self.inputs = power, ground, tuple(inputs)
        self.names = [n for n in net.nets]
        self.index = {n: i for i, n in enumerate(self.names)}
        self.fixed = {self.index[power], self.index[ground], *(self.index[p] for p in inputs)}
        self.fets = [(self.index[f.drain], self.index[f.gate], self.index[f.source], f.polarity == "n")
                     for f in net.fets]
        self.neighbours: list[list[tuple[int, int]]] = [[] for _ in self.names]  # (fet, other end)
        for k, (d, g, s, _) in enumerate(self.fets):
            if d != s:
                self.neighbours[d].append((k, s))
                self.neighbours[s].append((k, d))
        graph = components(net, {power, ground, *inputs})
        self.graph = graph
        self.order = [sorted(self.index[n] for n in graph.components[i].nets)
                      for i in graph.order()]

    def initial(self) -> list[int]:
        """All nets unknown but the supplies."""
        values = [X] * len(self.names)
        values[self.index[self.power]] = 1
        values[self.index[self.ground]] = 0
        return values

    def apply(self, values: list[int], vector: dict[str, int]) -> list[int]:
        """Set the inputs to `vector` and settle; returns the new net values."""
        values = list(values)
        for p in self.inputs:
            values[self.index[p]] = vector[p]
        for _ in range(2 * len(self.order) + 8):
            before = list(values)
            for nets in self.order:
                self._evaluate(values, nets)
            if values == before:
                return values
        # an oscillation: whatever still changes is unknown
        before = list(values)
        for nets in self.order:
            self._evaluate(values, nets)
        return [v if v == w else X for v, w in zip(values, before)]

    def _conducts(self, values: list[int]) -> list[int]:
        """Per FET: 1 on, 0 off, X maybe."""
        out = []
        for _, g, _, is_n in self.fets:
            v = values[g]
            out.append(X if v == X else int(v == (1 if is_n else 0)))
        return out

    def _reach(self, sources: list[int], on: list[int], allow_maybe: bool) -> set[int]:
        seen, queue = set(sources), deque(sources)
        while queue:
            n = queue.popleft()
            for k, m in self.neighbours[n]:
                if m in seen or m in self.fixed:
                    continue
                if on[k] == 1 or (allow_maybe and on[k] == X):
                    seen.add(m)
                    queue.append(m)
        return seen

    def _evaluate(self, values: list[int], nets: list[int]) -> None:
        """New values of one channel-connected component's nets, written in place."""
        on = self._conducts(values)
        ups = [i for i in self.fixed if values[i] in (1, X)]
        downs = [i for i in self.fixed if values[i] in (0, X)]
        sure_up = self._reach([i for i in ups if values[i] == 1], on, False)
        sure_down = self._reach([i for i in downs if values[i] == 0], on, False)
        maybe_up = self._reach(ups, on, True)
        maybe_down = self._reach(downs, on, True)
        new = {}
        for i in nets:
            up, down = i in maybe_up, i in maybe_down
            if i in sure_up and not down:
                new[i] = 1
            elif i in sure_down and not up:
                new[i] = 0
            elif not up and not down:
                new[i] = self._charge(i, values, on)
            elif up and not down:
                new[i] = 1 if values[i] == 1 else X
            elif down and not up:
                new[i] = 0 if values[i] == 0 else X
            else:
                new[i] = X
        for i, v in new.items():
            values[i] = v

    def _charge(self, i: int, values: list[int], on: list[int]) -> int:
        """A floating net keeps its charge unless it shares it with floating nets of another value."""
        group = self._reach([i], on, True)
        held = {values[n] for n in group}
        return values[i] if len(held) == 1 else X

    def gate_nets(self) -> set[str]:
        return {self.names[g] for _, g, _, _ in self.fets}

    def influencing(self, outputs) -> set[str]:
        """Nets whose value can reach one of `outputs` (others, such as decoupling structures, cannot
        matter to the cell's behaviour)."""
        g = self.graph
        ends = {g.owner[o] for o in outputs if o in g.owner}
        comps = ends.union(*(nx.ancestors(g.graph, i) for i in ends))
        return {n for i in comps for n in g.components[i].nets}

    def value(self, values: list[int], net: str) -> int:
        return values[self.index[net]]
