"""The plan of stimuli, on the cell as the library describes it: the input sequence from power-up to each
condition a group covers (and, for an asynchronous pin, every history before its release), the two
edges of a check with what the library predicts, the related edge of a delay."""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .cell import Cell, expression, names
from .criterion import Expect
from .library import SETUP_LIKE, Group


def sides(cell: Cell, fixed: set[str], when: str):
    """Assignments of the inputs not in `fixed` that satisfy `when` (all of them without one)."""
    others = [p for p in cell.inputs if p not in fixed]
    f = expression(when) if when else None
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if f is None or f(side) == 1:
            yield side


def states(cell: Cell) -> list[tuple]:
    return list(itertools.product((0, 1), repeat=len(cell.storage.variables))) if cell.storage else [()]


def condition_words(levels: dict) -> str:
    return " ".join(f"{p}={v}" for p, v in levels.items())


@dataclass(frozen=True)
class Plan:
    """Power-up levels and the pins toggled in turn, to reach a state; with what it is called."""

    initial: tuple[tuple[str, int], ...]
    toggles: tuple[str, ...]
    name: str = ""


def plan_to(cell: Cell, levels: dict, state: tuple, name: str = "", held: dict | None = None,
          start: tuple | None = None) -> Plan | None:
    found = cell.plan(lambda lv, st: lv == levels and st == state, held=held, start=start)
    return None if found is None else Plan(tuple(found[0].items()), found[1], name)


def _clock(cell: Cell) -> str | None:
    """The pin that clocks the storage: a statetable's first input, else the one pin of clocked_on or
    enable (None if there is no such single pin)."""
    s = cell.storage
    if s is None:
        return None
    if s.kind == "statetable":
        return next((p for p in s.table_inputs if p in cell.inputs), None)
    pins = sorted(names(s.attributes.get("clocked_on", s.attributes.get("enable", ""))))
    return pins[0] if len(pins) == 1 else None


def histories(cell: Cell, levels: dict, state: tuple, pin: str, asserted: int, output: str) -> list[Plan]:
    """Every history before the release of asynchronous `pin`: asserted from power-up; asserted after
    the cell held 0, and after it held 1 (every asynchronous pin inactive; the other inputs at the
    check's levels before the assertion, or after it); each without and with a clock pulse during the
    assertion, just before the check."""
    asyncs = cell.asynchronous_pins()
    inactive = {p: 1 - v for p, v in asyncs.items()}
    clock = _clock(cell)
    held = {pin: asserted}
    bases = []
    first = plan_to(cell, levels, state, "asserted from power-up", held=held)
    if first:
        bases.append(first)
    held_sides = {p: v for p, v in levels.items() if p not in asyncs and p != clock}
    for value, early in itertools.product((0, 1), (False, True)):
        want = inactive | (held_sides if early else {})
        stored = cell.plan(lambda lv, st: cell.output(lv, st, output) == value and all(lv[p] == v for p, v in want.items()))
        if stored is None:
            continue
        rest = plan_to(cell, levels, state, held=held, start=cell.step(*cell.follow(*stored), pin))
        if rest is not None:
            bases.append(Plan(tuple(stored[0].items()), stored[1] + (pin,) + rest.toggles,
                              f"asserted after holding {output}={value}" + (", inputs set before" if early else "")))
    plans = []
    for base in bases:
        plans.append(base)
        if clock is None or clock == pin:
            continue
        lv, st = cell.follow(dict(base.initial), base.toggles + (clock, clock))
        back = plan_to(cell, levels, state, held=held, start=(lv, st))
        if back is not None:
            plans.append(Plan(base.initial, base.toggles + (clock, clock) + back.toggles, base.name + ", clock pulse"))
    unique = {}
    for p in plans:
        unique.setdefault((p.initial, p.toggles), p)
    return list(unique.values())


@dataclass(frozen=True)
class Probe:
    """One condition of a check: the plan to its state, the two edges A then B (pin, rising), which of
    them has the constrained transition, and what the library predicts."""

    plan: Plan
    edges: tuple[tuple[str, bool], tuple[str, bool]]
    constrained: tuple[bool, bool]
    expect: Expect
    condition: str


def _outcome(cell: Cell, levels: dict, state: tuple, pins: list[str]):
    for pin in pins:
        levels, state = cell.step(levels, state, pin)
    return levels, state


def check_probes(cell: Cell, g: Group, table: str) -> list[Probe]:
    """Every condition of a check or pulse-width group for one table, each with its best state (one
    where the output switches in the passing order, if any) and, for an asynchronous constrained pin,
    every history."""
    kind = g.check
    rising = table.startswith("rise")
    if kind == "pulse":
        a, b = (g.pin, rising), (g.pin, not rising)
        fixed = {g.pin}
        constrained = (True, True)
    else:
        c = (g.pin, rising)
        r = (g.related, g.timing_type.endswith("_rising"))
        a, b = (c, r) if kind in SETUP_LIKE else (r, c)
        constrained = (True, False) if kind in SETUP_LIKE else (False, True)
        fixed = {g.pin, g.related}
    asyncs = cell.asynchronous_pins()
    probes = []
    for side in sides(cell, fixed, g.when):
        pre = {b[0]: 0 if b[1] else 1, a[0]: 0 if a[1] else 1}
        levels = {p: pre.get(p, side.get(p)) for p in cell.inputs}
        best = None
        for state in states(cell):
            plan = plan_to(cell, levels, state)
            if plan is None:
                continue
            for out in cell.outputs:
                before = cell.output(levels, state, out)
                if before is None:
                    continue
                mid_lv, mid_st = _outcome(cell, levels, state, [a[0]])
                mid = cell.output(mid_lv, mid_st, out)
                end = cell.output(*_outcome(cell, levels, state, [a[0], b[0]]), out)
                other = before if kind == "pulse" else cell.output(*_outcome(cell, levels, state, [b[0], a[0]]), out)
                through = kind == "pulse" and mid != before and end == before
                if None in (mid, end, other) or (end == other and not through):
                    continue
                trigger = 0 if mid != before else (1 if end != before else None)
                rank = 0 if trigger is not None else 1
                if best is None or rank < best[0]:
                    best = (rank, state, plan, Expect(out, before, end, trigger, through,
                                                      rising if kind == "pulse" else None))
        if best is None:
            continue
        _, state, plan, expect = best
        condition = condition_words(side)
        if g.pin in asyncs and kind != "pulse":
            plans = histories(cell, levels, state, g.pin, asyncs[g.pin], expect.output)
        else:
            plans = [plan]
        probes += [Probe(p, (a, b), constrained, expect, condition + (f" [{p.name}]" if p.name else ""))
                   for p in plans]
    return probes


@dataclass(frozen=True)
class Event:
    """One condition of a delay group: the plan to its state, the related edge, the output edge."""

    plan: Plan
    related_rising: bool
    output: str
    output_rising: bool
    condition: str


def delay_events(cell: Cell, g: Group, output_rising: bool) -> list[Event]:
    """Every input assignment (with a stored value that allows it) the group covers in which an edge of
    the related pin switches the output in this direction."""
    tt = g.timing_type
    if tt in ("rising_edge", "falling_edge"):
        directions = [tt == "rising_edge"]
    elif g.sense == "positive_unate":
        directions = [output_rising]
    elif g.sense == "negative_unate":
        directions = [not output_rising]
    else:
        directions = [True, False]
    found = []
    for side in sides(cell, {g.related}, g.when):
        for r in directions:
            levels = {p: (side[p] if p != g.related else 0 if r else 1) for p in cell.inputs}
            for state in states(cell):
                before = cell.output(levels, state, g.pin)
                after = cell.output(*cell.step(levels, state, g.related), g.pin)
                if (before, after) != (0 if output_rising else 1, 1 if output_rising else 0):
                    continue
                plan = plan_to(cell, levels, state)
                if plan is not None:
                    found.append(Event(plan, r, g.pin, output_rising, condition_words(side)))
                    break
    return found
