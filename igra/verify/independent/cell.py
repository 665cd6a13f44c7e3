"""A cell as its Liberty file describes it, and nothing else: input and output pins, the output
functions, the storage (`ff`, `latch` or `statetable`) with its asynchronous pins. The independent
check (igra.verify.independent) plans its input sequences on this, so it tests what the library
claims, not what Igra's recognition found.

Values are 0, 1 or None (unknown). A testbench changes one input at a time; `step` gives the state
after such a change, `plan` the shortest sequence from power-up (every stored value unknown) to a
wanted state.
"""
from __future__ import annotations

import itertools
import re
from collections import deque
from dataclasses import dataclass
from functools import lru_cache
from typing import Callable

Value = int | None
Expr = Callable[[dict], Value]

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'*&+|^()]))")


class ExpressionError(ValueError):
    pass


@lru_cache(maxsize=None)
def expression(text: str) -> Expr:
    """A Liberty Boolean expression (`!`, postfix `'`, `*`/`&`/juxtaposition, `+`/`|`, `^`, brackets)
    as a three-valued function of a name → value mapping."""
    tokens = []
    pos, text = 0, text.strip().strip('"')
    while pos < len(text.rstrip()):
        m = _TOKEN.match(text, pos)
        if m is None:
            raise ExpressionError(f"cannot read {text!r} at {text[pos:]!r}")
        tokens.append(("name", m.group(1)) if m.group(1) else ("const", int(m.group(2))) if m.group(2)
                      else ("op", m.group(3)))
        pos = m.end()
    at = [0]

    def peek():
        return tokens[at[0]] if at[0] < len(tokens) else (None, None)

    def take():
        at[0] += 1
        return tokens[at[0] - 1]

    def disjunction():
        terms = [exclusive()]
        while peek() in (("op", "+"), ("op", "|")):
            take()
            terms.append(exclusive())
        return terms[0] if len(terms) == 1 else lambda env: _or([t(env) for t in terms])

    def exclusive():
        terms = [conjunction()]
        while peek() == ("op", "^"):
            take()
            terms.append(conjunction())
        return terms[0] if len(terms) == 1 else lambda env: _xor([t(env) for t in terms])

    def conjunction():
        terms = [negation()]
        while peek() in (("op", "*"), ("op", "&")) or peek()[0] in ("name", "const") or peek() in (
                ("op", "!"), ("op", "(")):
            if peek()[0] == "op" and peek()[1] in "*&":
                take()
            terms.append(negation())
        return terms[0] if len(terms) == 1 else lambda env: _and([t(env) for t in terms])

    def negation():
        if peek() == ("op", "!"):
            take()
            inner = negation()
            return lambda env: _not(inner(env))
        node = atom()
        while peek() == ("op", "'"):
            take()
            node = (lambda f: lambda env: _not(f(env)))(node)
        return node

    def atom():
        kind, value = take() if at[0] < len(tokens) else (None, None)
        if kind == "name":
            return lambda env: env[value]
        if kind == "const":
            return lambda env: value
        if (kind, value) == ("op", "("):
            inner = disjunction()
            if take() != ("op", ")"):
                raise ExpressionError(f"unbalanced brackets in {text!r}")
            return inner
        raise ExpressionError(f"cannot read {text!r}")

    found = disjunction()
    if at[0] != len(tokens):
        raise ExpressionError(f"cannot read {text!r} past token {at[0]}")
    return found


def names(text: str) -> set[str]:
    return {m.group(1) for m in _TOKEN.finditer(text.strip('"')) if m.group(1)}


def _not(a: Value) -> Value:
    return None if a is None else 1 - a


def _and(xs: list[Value]) -> Value:
    return 0 if 0 in xs else None if None in xs else 1


def _or(xs: list[Value]) -> Value:
    return 1 if 1 in xs else None if None in xs else 0


def _xor(xs: list[Value]) -> Value:
    return None if None in xs else sum(xs) % 2


def unquoted(v) -> str:
    """A Liberty attribute's value as plain text, without its quotes."""
    return str(v).strip().strip('"').strip("'")


_FORCED = {"L": 0, "H": 1, "X": None}


@dataclass(frozen=True)
class Storage:
    """An `ff` (edge-triggered), `latch` (level-sensitive) or `statetable`, with its variables."""

    kind: str
    variables: tuple[str, ...]
    attributes: dict        # the group's attributes as text (clocked_on, next_state, clear, ...)
    rows: tuple = ()        # statetable: ((input patterns), state pattern, next value)
    table_inputs: tuple[str, ...] = ()

    def _expr(self, name: str) -> Expr | None:
        return expression(self.attributes[name]) if name in self.attributes else None

    def asynchronous(self) -> dict[str, Expr]:
        """`clear` / `preset` expressions of an ff or latch."""
        return {k: e for k in ("clear", "preset") if (e := self._expr(k)) is not None}

    def update(self, old: dict, new: dict, state: tuple) -> tuple:
        """The stored values after the inputs go from `old` to `new` (one pin changed)."""
        if self.kind == "statetable":
            return self._table(new, state)
        v1 = state[0]
        env = lambda levels: {**levels, **dict(zip(self.variables, state))}
        if self.kind == "ff":
            clock = self._expr("clocked_on")
            if clock(env(old)) == 0 and clock(env(new)) == 1:
                v1 = self._expr("next_state")(env(old))
        elif self._expr("enable")(env(new)) == 1:
            v1 = self._expr("data_in")(env(new))
        values = (v1, _not(v1))
        forced = {k: e(new) for k, e in self.asynchronous().items()}
        if forced.get("clear") == 1 and forced.get("preset") == 1:
            def pick(key: str, v: Value) -> Value:
                code = unquoted(self.attributes.get(key, "X"))
                return v if code == "N" else _not(v) if code == "T" else _FORCED.get(code)
            values = (pick("clear_preset_var1", values[0]), pick("clear_preset_var2", values[1]))
        elif forced.get("clear") == 1:
            values = (0, 1)
        elif forced.get("preset") == 1:
            values = (1, 0)
        return values[:len(self.variables)]

    def _env(self, state: tuple) -> dict:
        return dict(zip(self.variables, state))

    def _table(self, new: dict, state: tuple) -> tuple:
        for pattern, current, nxt in self.rows:
            if all(p == "-" or new[pin] == (p == "H") for pin, p in zip(self.table_inputs, pattern)) and (
                    current == "-" or state[0] == (current == "H")):
                return (state[0],) if nxt == "N" else (_FORCED.get(nxt),)
        return (None,)


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict           # output → Liberty expression text
    storage: Storage | None

    @property
    def unknown(self) -> tuple:
        return (None,) * len(self.storage.variables) if self.storage else ()

    def settle(self, levels: dict, state: tuple | None = None) -> tuple:
        """The stored values once `levels` have been applied and held (power-up: from unknown)."""
        state = self.unknown if state is None else state
        return self.storage.update(levels, levels, state) if self.storage else ()

    def step(self, levels: dict, state: tuple, pin: str) -> tuple[dict, tuple]:
        """Toggle `pin`: the new levels and stored values."""
        new = {**levels, pin: 1 - levels[pin]}
        return new, (self.storage.update(levels, new, state) if self.storage else ())

    def output(self, levels: dict, state: tuple, pin: str) -> Value:
        env = {**levels, **(dict(zip(self.storage.variables, state)) if self.storage else {})}
        return expression(self.functions[pin])(env)

    def asynchronous_pins(self) -> dict[str, int]:
        """Pin → the level that asserts it, for the pins of `clear` and `preset`."""
        found = {}
        for f_text in (self.storage.attributes.get(k) for k in ("clear", "preset")) if self.storage else ():
            if f_text is None:
                continue
            f, pins = expression(f_text), sorted(names(f_text))
            for pin in pins:
                rest = [p for p in pins if p != pin]
                for bits in itertools.product((0, 1), repeat=len(rest)):
                    env = dict(zip(rest, bits))
                    for level in (0, 1):
                        if f({**env, pin: level}) == 1 and f({**env, pin: 1 - level}) == 0:
                            found[pin] = level
        return found

    def plan(self, goal: Callable[[dict, tuple], bool], start: tuple[dict, tuple] | None = None,
             held: dict[str, int] | None = None) -> tuple[dict, tuple[str, ...]] | None:
        """The shortest (initial levels, toggled pins) from power-up, or from `start` (levels, state),
        to levels and stored values that satisfy `goal`; pins in `held` keep their level throughout.
        None if there is none."""
        held = held or {}
        if start is None:
            starts = []
            for bits in itertools.product((0, 1), repeat=len(self.inputs)):
                levels = dict(zip(self.inputs, bits))
                if all(levels[p] == v for p, v in held.items()):
                    starts.append((levels, self.settle(levels)))
        else:
            starts = [start]
        key = lambda levels, state: (tuple(levels[p] for p in self.inputs), state)
        queue = deque((levels, state, levels, ()) for levels, state in starts)
        seen = {key(levels, state) for levels, state in starts}
        while queue:
            levels, state, initial, toggles = queue.popleft()
            if goal(levels, state):
                return initial, toggles
            for pin in self.inputs:
                if pin in held:
                    continue
                nxt, nstate = self.step(levels, state, pin)
                k = key(nxt, nstate)
                if k not in seen:
                    seen.add(k)
                    queue.append((nxt, nstate, initial, toggles + (pin,)))
        return None

    def follow(self, initial: dict, toggles: tuple[str, ...]) -> tuple[dict, tuple]:
        levels, state = dict(initial), self.settle(initial)
        for pin in toggles:
            levels, state = self.step(levels, state, pin)
        return levels, state


def read_cell(group) -> Cell:
    """A `cell` group of liberty-parser as a `Cell`."""
    inputs, outputs, functions = [], [], {}
    for pin in group.get_groups("pin"):
        a = {x.name: x.value for x in pin.attributes}
        name, direction = unquoted(pin.args[0]), unquoted(a.get("direction"))
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            outputs.append(name)
            text = a.get("function", a.get("state_function"))
            if text is not None:
                functions[name] = unquoted(text)
    storage = None
    for kind in ("ff", "latch", "statetable"):
        for g in group.get_groups(kind):
            attrs = {x.name: unquoted(x.value) for x in g.attributes}
            if kind == "statetable":
                table_inputs = tuple(unquoted(g.args[0]).split())
                rows = []
                for row in attrs["table"].split(","):
                    ins, cur, nxt = (part.split() for part in row.split(":"))
                    rows.append((tuple(ins), cur[0], nxt[0]))
                storage = Storage(kind, (unquoted(g.args[1]),), attrs, tuple(rows), table_inputs)
            else:
                storage = Storage(kind, tuple(unquoted(v) for v in g.args), attrs)
    return Cell(unquoted(group.args[0]), tuple(inputs), tuple(outputs), functions, storage)
