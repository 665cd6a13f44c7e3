"""What a cell does, read off its state machine: combinational, flip-flop, latch or clock gate.

Per input vector an output is either *forced* (the same in every reachable state) or *held* (it
depends on history). A pin whose one level forces the output is an asynchronous set/clear when the
forced value is a constant and releasing it holds that value; a latch enable when the forced value
follows other inputs; a gated clock when releasing it captures other inputs. A flip-flop's clock is
the pin whose one edge overwrites the held value with a function of the inputs while every other
change between held vectors keeps it. The names used (clocked_on, next_state, enable, data_in,
clear, preset) are those of Liberty's ff and latch groups.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..boolean import Function
from .fsm import Machine
from .network import RecognitionError


@dataclass(frozen=True)
class Async:
    pin: str
    active: int          # the level that asserts it
    value: int           # the value it forces on the stored bit (1: preset, 0: clear)

    @property
    def expression(self) -> str:
        return self.pin if self.active else "!" + self.pin


@dataclass(frozen=True)
class Combinational:
    functions: dict[str, Function]
    kind: str = "combinational"


@dataclass(frozen=True)
class Sequential:
    """A storage element seen from one output, whose value is the stored bit (var1)."""

    kind: str                      # "ff", "latch" or "clock_gate"
    output: str
    clock: str                     # clocked_on pin, enable pin, or the gated clock
    active: int                    # ff: level after the capturing edge; latch/gate: transparent level
    next_state: Function           # ff next_state, latch data_in, gate: the enable function
    asyncs: tuple[Async, ...] = ()
    both_asserted: tuple[int, int] | None = None   # (var1, var2) with clear and preset both asserted
    gated_level: int = 0           # clock gate: the output's level while the clock is inactive
    notes: tuple[str, ...] = field(default=())

    @property
    def var1(self) -> str:
        return "IQ" if self.kind == "clock_gate" else "I" + self.output

    @property
    def var2(self) -> str:
        return self.var1 + "N"

    @property
    def data_pins(self) -> tuple[str, ...]:
        return self.next_state.support()

    def async_inactive(self, vector: dict[str, int]) -> bool:
        return all(vector[a.pin] != a.active for a in self.asyncs)


Behaviour = Combinational | Sequential


def _forced(m: Machine, out: str) -> tuple[dict, set]:
    seen: dict[tuple, set[int]] = {}
    for sid in m.binary_states():
        seen.setdefault(m.states[sid].vector, set()).add(m.output(sid, out))
    forced = {v: next(iter(vals)) for v, vals in seen.items() if len(vals) == 1}
    held = set(seen) - set(forced)
    return forced, held


def classify(m: Machine, storage: set[str] = frozenset()) -> Behaviour:
    """`storage`: the nets on storage loops, where the second state variable is read."""
    inputs = m.inputs
    n = len(inputs)
    all_vectors = [tuple((k >> i) & 1 for i in range(n)) for k in range(1 << n)]
    per_output = {o: _forced(m, o) for o in m.outputs}
    for o, (forced, held) in per_output.items():
        missing = [v for v in all_vectors if v not in forced and v not in held]
        if missing:
            shown = "; ".join(" ".join(f"{p}={b}" for p, b in zip(inputs, v)) for v in missing[:3])
            raise RecognitionError(f"{o} never settles to a known value for some inputs ({shown}): "
                                   "an oscillation or a fight between drivers")
    if all(not held for _, held in per_output.values()):
        return Combinational({o: Function(inputs, frozenset(
            sum(b << i for i, b in enumerate(v)) for v, val in per_output[o][0].items() if val))
            for o in m.outputs})
    sequential = [o for o, (_, held) in per_output.items() if held]
    if len(sequential) != 1 or len(m.outputs) != 1:
        raise RecognitionError(f"{len(m.outputs)} outputs, {len(sequential)} of them holding state: "
                               "Igra classifies sequential cells with one output")
    out = sequential[0]
    forced, held = per_output[out]
    idx = {p: i for i, p in enumerate(inputs)}

    # pins one of whose levels always forces the output
    candidates = [(p, lv) for p in inputs for lv in (0, 1)
                  if all(v in forced for v in all_vectors if v[idx[p]] == lv)]
    asyncs, enables, gates = [], [], []
    for p, lv in candidates:
        others = [(q, l) for q, l in candidates if q != p]
        alone = [v for v in all_vectors if v[idx[p]] == lv and all(v[idx[q]] != l for q, l in others)]
        values = {forced[v] for v in alone}
        release = _release(m, out, p, lv, others)
        if len(values) == 1 and release == "hold":
            asyncs.append(Async(p, lv, values.pop()))
        elif len(values) == 1 and release == "capture":
            gates.append((p, lv, next(iter({forced[v] for v in alone}))))
        elif len(values) > 1 and release == "hold":
            enables.append((p, lv))
    normal = [v for v in all_vectors if all(v[idx[a.pin]] != a.active for a in asyncs)]
    both = _both_asserted(m, out, asyncs, forced, all_vectors, idx, storage)

    if enables and not gates:
        if len(enables) != 1:
            raise RecognitionError(f"several pins act as latch enables: {enables}")
        e, lv = enables[0]
        data = [q for q in inputs if q != e and q not in {a.pin for a in asyncs}]
        fn = _function(data, lambda a: forced[_vec(inputs, {**a, e: lv, **_inactive(asyncs)})])
        return Sequential("latch", out, e, lv, fn, tuple(asyncs), both)
    if gates and not enables:
        if len(gates) != 1:
            raise RecognitionError(f"several pins gate the output: {gates}")
        c, lv, level = gates[0]
        data = [q for q in inputs if q != c and q not in {a.pin for a in asyncs}]
        captured = _capture(m, out, c, lv, normal)
        if captured is None:
            raise RecognitionError(f"{c} gates {out} but its release does not capture a function of the inputs")
        fn = _function(data, lambda a: captured[_vec(inputs, {**a, c: lv, **_inactive(asyncs)})])
        return Sequential("clock_gate", out, c, 1 - lv, fn, tuple(asyncs), both, gated_level=level)
    if enables or gates:
        raise RecognitionError(f"both latch-like {enables} and gate-like {gates} pins: not classified")

    found = []
    for c in inputs:
        if c in {a.pin for a in asyncs}:
            continue
        for lv in (0, 1):
            captured = _capture(m, out, c, lv, [v for v in normal if v in held])
            if captured is not None and _holds_otherwise(m, out, c, lv, held, asyncs):
                found.append((c, 1 - lv, captured))
    if len(found) != 1:
        detail = "no input" if not found else ", ".join(f"{c} ({'rising' if e else 'falling'})" for c, e, _ in found)
        raise RecognitionError(f"{out} holds state, but no single clock edge writes it: {detail} "
                               f"captures; asynchronous pins found: {[a.pin for a in asyncs] or 'none'}")
    c, edge, captured = found[0]
    data = [q for q in inputs if q != c and q not in {a.pin for a in asyncs}]
    fn = _function(data, lambda a: captured[_vec(inputs, {**a, c: 1 - edge, **_inactive(asyncs)})])
    return Sequential("ff", out, c, edge, fn, tuple(asyncs), both)


def _vec(inputs, assignment: dict[str, int]) -> tuple[int, ...]:
    return tuple(assignment[p] for p in inputs)


def _inactive(asyncs) -> dict[str, int]:
    return {a.pin: 1 - a.active for a in asyncs}


def _function(pins: list[str], value) -> Function:
    return Function.from_callable(tuple(pins), lambda a: bool(value(a)))


def _release(m: Machine, out: str, pin: str, level: int, others) -> str:
    """What the output does when `pin` leaves `level` (the other forcing pins released):
    "hold" its value or "capture" new data."""
    changed = False
    for sid in m.binary_states():
        s = m.states[sid]
        if s.vector[m.inputs.index(pin)] != level or any(s.vector[m.inputs.index(q)] == l for q, l in others):
            continue
        nid = s.moves[pin]
        if not m.states[nid].binary:
            return "unknown"
        changed |= m.output(nid, out) != m.output(sid, out)
    return "capture" if changed else "hold"


def _capture(m: Machine, out: str, pin: str, level: int, vectors) -> dict | None:
    """Output after `pin` leaves `level`, per pre-edge vector, if the same from every state."""
    vectors = set(vectors)
    result: dict[tuple, int] = {}
    overwritten = False
    for sid in m.binary_states():
        s = m.states[sid]
        if s.vector not in vectors or s.vector[m.inputs.index(pin)] != level:
            continue
        nid = s.moves[pin]
        if not m.states[nid].binary:
            return None
        value = m.output(nid, out)
        if result.setdefault(s.vector, value) != value:
            return None
        overwritten |= value != m.output(sid, out)
    wanted = {v for v in vectors if v[m.inputs.index(pin)] == level}
    return result if overwritten and set(result) == wanted else None


def _holds_otherwise(m: Machine, out: str, clock: str, level: int, held, asyncs) -> bool:
    """Every change between held vectors other than the capturing edge keeps the output."""
    async_pins = {a.pin for a in asyncs}
    for sid in m.binary_states():
        s = m.states[sid]
        if s.vector not in held:
            continue
        for pin, nid in s.moves.items():
            if pin in async_pins or (pin == clock and s.vector[m.inputs.index(pin)] == level):
                continue
            if m.states[nid].vector in held and m.output(nid, out) != m.output(sid, out):
                return False
    return True


def _both_asserted(m: Machine, out: str, asyncs, forced, vectors, idx, storage) -> tuple[int, int] | None:
    """(var1, var2) while a clear and a preset are both asserted.

    var1 is the output. var2, the complement variable, is read on the other side of the storage loop:
    the loop net that follows the output in every normal state, inverted; so a loop forced into a
    non-complementary state (both sides high, say) shows as var1 == var2."""
    clears = [a for a in asyncs if a.value == 0]
    presets = [a for a in asyncs if a.value == 1]
    if not (clears and presets):
        return None
    both = [v for v in vectors if any(v[idx[a.pin]] == a.active for a in clears)
            and any(v[idx[a.pin]] == a.active for a in presets)]
    values = {forced[v] for v in both}
    if len(values) != 1:
        raise RecognitionError("with clear and preset both asserted the output is not one value")
    var1 = values.pop()
    normal = [sid for sid in m.binary_states()
              if all(m.states[sid].vector[m.inputs.index(a.pin)] != a.active for a in asyncs)]
    follower = next((m.model.names[i] for i in m.observed if m.model.names[i] in storage
                     and m.model.names[i] != out and normal
                     and all(m.states[sid].values[i] == m.output(sid, out) for sid in normal)), None)
    if follower is None:
        return var1, 1 - var1
    held = {m.model.value(m.states[sid].values, follower) for sid in m.binary_states() if m.states[sid].vector in both}
    if len(held) != 1:
        raise RecognitionError(f"with clear and preset both asserted the storage net {follower} is not one value")
    return var1, 1 - held.pop()
