"""The cell as a finite-state machine, explored on the switch-level model.

A state is the input vector with the values of every gate-driving net and output. The machine starts
from every input vector applied to an unknown (all-X) cell and moves by changing one input at a time,
as a testbench does. Paths through it are input sequences that bring the real cell to a wanted state.
"""
from __future__ import annotations

from collections import deque
from dataclasses import dataclass, field

from .switch import X, SwitchModel


@dataclass
class State:
    vector: tuple[int, ...]
    key: tuple[int, ...]             # values of the observed nets
    values: list[int]                # a full net assignment that realises the state
    moves: dict[str, int] = field(default_factory=dict)   # toggled pin → next state index

    @property
    def binary(self) -> bool:
        return X not in self.key


@dataclass
class Path:
    """Pins toggled one at a time, after setting initial input levels on an unknown cell
    (`initial`), or continuing from a known state (`initial` None)."""

    initial: tuple[int, ...] | None
    toggles: tuple[str, ...]


class Machine:
    def __init__(self, model: SwitchModel, outputs: tuple[str, ...], limit: int = 20000):
        self.model = model
        self.inputs = model.inputs
        self.outputs = outputs
        observed = (set(model.gate_nets()) | set(outputs)) & model.influencing(outputs)
        self.observed = [model.index[n] for n in model.names if n in observed and model.index[n] not in model.fixed]
        self.states: list[State] = []
        self._ids: dict[tuple, int] = {}
        self.roots: dict[tuple[int, ...], int] = {}
        self._explore(limit)

    def vector_dict(self, vector: tuple[int, ...]) -> dict[str, int]:
        return dict(zip(self.inputs, vector))

    def _state(self, vector: tuple[int, ...], values: list[int]) -> tuple[int, bool]:
        key = tuple(values[i] for i in self.observed)
        ident = (vector, key)
        if ident in self._ids:
            return self._ids[ident], False
        self._ids[ident] = len(self.states)
        self.states.append(State(vector, key, values))
        return len(self.states) - 1, True

    def _explore(self, limit: int) -> None:
        queue: deque[int] = deque()
        n = len(self.inputs)
        for m in range(1 << n):
            vector = tuple((m >> i) & 1 for i in range(n))
            values = self.model.apply(self.model.initial(), self.vector_dict(vector))
            sid, new = self._state(vector, values)
            self.roots[vector] = sid
            if new:
                queue.append(sid)
        if not n:
            # a cell without inputs (a tie cell) has no input to set it: start it from either
            # charge on its nets, as power-up may leave it, and see what it settles to
            for level in (0, 1):
                values = [level if i not in self.model.fixed else v for i, v in enumerate(self.model.initial())]
                self._state((), self.model.apply(values, {}))
        while queue:
            if len(self.states) > limit:
                raise RuntimeError(f"more than {limit} switch-level states: not a standard cell")
            sid = queue.popleft()
            state = self.states[sid]
            for i, pin in enumerate(self.inputs):
                vector = tuple(v ^ 1 if j == i else v for j, v in enumerate(state.vector))
                values = self.model.apply(state.values, self.vector_dict(vector))
                nid, new = self._state(vector, values)
                state.moves[pin] = nid
                if new:
                    queue.append(nid)

    def output(self, sid: int, pin: str) -> int:
        return self.model.value(self.states[sid].values, pin)

    def binary_states(self) -> list[int]:
        return [i for i, s in enumerate(self.states) if s.binary]

    def path_to(self, goal, start: int | None = None, held: dict[str, int] | None = None) -> Path | None:
        """Shortest input sequence to a binary state satisfying `goal(state index)`.

        From `start` if given (continuing a testbench), else from any initial vector on an unknown cell.
        The pins in `held` stay at the given levels throughout (so does a started path: they are
        never toggled).
        """
        held = held or {}
        if start is None:
            starts = [(sid, Path(vec, ())) for vec, sid in sorted(self.roots.items())
                      if all(vec[self.inputs.index(p)] == v for p, v in held.items())]
        else:
            starts = [(start, Path(None, ()))]
        seen = {sid for sid, _ in starts}
        queue = deque(starts)
        while queue:
            sid, path = queue.popleft()
            if self.states[sid].binary and goal(sid):
                return path
            for pin, nid in self.states[sid].moves.items():
                if pin not in held and nid not in seen:
                    seen.add(nid)
                    queue.append((nid, Path(path.initial, path.toggles + (pin,))))
        return None

    def follow(self, path: Path, start: int | None = None) -> int:
        """The state a path ends in."""
        sid = self.roots[path.initial] if path.initial is not None else start
        for pin in path.toggles:
            sid = self.states[sid].moves[pin]
        return sid
