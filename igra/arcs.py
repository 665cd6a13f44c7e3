"""Timing arcs: Liberty's `timing_type` strings kept apart from their meaning, and the arcs of a cell
derived from its recognised behaviour and its switch-level state machine.

Every arc names what must be simulated to measure it: for a delay table, the events (related-pin edge
under a side-input assignment, output edge); for a check, the constrained and related edges.

`when` conditions follow the conventions of the kit's shipped libraries, stated once here:
- side-input assignments under which an arc exists are grouped into classes of identical internal
  state (the values of every gate-driving net, settled with the switching pins unknown); each class
  becomes one `when`, written as a minimised sum of products;
- a delay arc with several classes in one direction gets one conditional arc per class and a default
  arc without `when`; every delay table is the worst over every side assignment its group covers
  (each measured); clock-to-output edge arcs carry no `when` and are measured with one event each way;
- a check is conditioned on each side assignment under which the constrained pin matters (no
  grouping), with a default arc unless the one assignment is always true; every check table is the
  worst over every side assignment its group covers (a default arc: over all of them), each measured:
  two assignments with the same internal state can still differ in time (SDFHx2's SE setup with D=1,
  SI=0 is 26 ps longer than with D=0, SI=1);
- min_pulse_width is conditioned on the value being written (no default); pulse-width and
  non-sequential checks of asynchronous pins are conditioned on the clock and other asynchronous pins.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from enum import Enum

from .boolean import Function
from .recognize.behaviour import Behaviour, Combinational
from .recognize.fsm import Machine
from .recognize.switch import X


class Role(Enum):
    DELAY = "delay"
    CHECK = "check"


class TimingType(str, Enum):
    """Liberty `timing_type` values Igra writes."""

    COMBINATIONAL = "combinational"
    COMBINATIONAL_RISE = "combinational_rise"
    COMBINATIONAL_FALL = "combinational_fall"
    RISING_EDGE = "rising_edge"
    FALLING_EDGE = "falling_edge"
    PRESET = "preset"
    CLEAR = "clear"
    SETUP_RISING = "setup_rising"
    SETUP_FALLING = "setup_falling"
    HOLD_RISING = "hold_rising"
    HOLD_FALLING = "hold_falling"
    RECOVERY_RISING = "recovery_rising"
    RECOVERY_FALLING = "recovery_falling"
    REMOVAL_RISING = "removal_rising"
    REMOVAL_FALLING = "removal_falling"
    NON_SEQ_SETUP_RISING = "non_seq_setup_rising"
    NON_SEQ_SETUP_FALLING = "non_seq_setup_falling"
    NON_SEQ_HOLD_RISING = "non_seq_hold_rising"
    NON_SEQ_HOLD_FALLING = "non_seq_hold_falling"
    MIN_PULSE_WIDTH = "min_pulse_width"

    @property
    def role(self) -> Role:
        delay = {"combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
                 "preset", "clear"}
        return Role.DELAY if self.value in delay else Role.CHECK

    @property
    def generic(self) -> str:
        """The check this is an instance of: recovery is a setup, removal a hold (as in OpenSTA)."""
        v = self.value.replace("non_seq_", "")
        for word, generic in (("recovery", "setup"), ("removal", "hold")):
            v = v.replace(word, generic)
        return v.split("_")[0]


def edge_type(prefix: str, rising: bool) -> TimingType:
    return TimingType(f"{prefix}_{'rising' if rising else 'falling'}")


@dataclass(frozen=True)
class Event:
    """A related-pin edge under fixed side inputs, and the output edge it causes."""

    related: str
    related_rising: bool
    output: str
    output_rising: bool
    side: tuple[tuple[str, int], ...]


@dataclass(frozen=True)
class Check:
    """A constrained-pin edge against a related-pin edge under fixed side inputs.

    `kind` is the generic check (setup, hold or pulse); `writes` the value the cell must end up storing
    when the constrained edge comes in time."""

    kind: str
    constrained: str
    constrained_rising: bool
    related: str
    related_rising: bool
    side: tuple[tuple[str, int], ...]


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: TimingType
    timing_sense: str                       # "" for checks
    when: str                               # "" for none
    probes: tuple[tuple[str, tuple], ...]   # table group → events/checks measured (worst of them)

    @property
    def tables(self) -> tuple[str, ...]:
        return tuple(t for t, _ in self.probes)

    @property
    def delay_events(self) -> list:
        """The first event of each cell_rise / cell_fall probe: one walk through them measures a delay arc."""
        return [evs[0] for name, evs in self.probes if name.startswith("cell_")]

    def key(self) -> tuple:
        return (self.pin, self.related_pin, self.timing_type.value, self.timing_sense, self.when)


DELAY_TABLES = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}
CHECK_TABLE = {True: "rise_constraint", False: "fall_constraint"}


class ArcFinder:
    def __init__(self, machine: Machine, behaviour: Behaviour):
        self.m, self.b = machine, behaviour
        self.inputs = machine.inputs
        self._signatures: dict = {}

    # --- helpers over the state machine --------------------------------------------------------------
    def _signature(self, side: tuple[tuple[str, int], ...]) -> tuple:
        """Values of every gate-driving net with the side inputs set and the other pins unknown."""
        if side not in self._signatures:
            vector = {p: X for p in self.inputs} | dict(side)
            model = self.m.model
            values = model.apply(model.initial(), vector)
            self._signatures[side] = tuple(values[i] for i in self.m.observed)
        return self._signatures[side]

    def _events(self, related: str, output: str, side_pins: list[str]) -> list[Event]:
        """Every (side assignment, related edge) that switches the output, from a binary state."""
        found = set()
        ri = self.inputs.index(related)
        for sid in self.m.binary_states():
            s = self.m.states[sid]
            nid = s.moves[related]
            if not self.m.states[nid].binary:
                continue
            before, after = self.m.output(sid, output), self.m.output(nid, output)
            if before == after:
                continue
            side = tuple((p, s.vector[self.inputs.index(p)]) for p in side_pins)
            found.add(Event(related, s.vector[ri] == 0, output, after == 1, side))
        return sorted(found, key=lambda e: (e.related_rising, e.output_rising, [v for _, v in e.side]))

    def _classes(self, sides) -> list[list[tuple]]:
        groups: dict[tuple, list] = {}
        for side in sorted(set(sides), key=lambda s: [v for _, v in s]):
            groups.setdefault(self._signature(side), []).append(side)
        return list(groups.values())

    @staticmethod
    def _when(cls: list[tuple], pins: list[str]) -> str:
        minterms = frozenset(sum(dict(side)[p] << i for i, p in enumerate(pins)) for side in cls)
        return Function(tuple(pins), minterms).sop()

    @staticmethod
    def _tautology(cls: list[tuple], pins: list[str]) -> bool:
        return len(set(cls)) == 1 << len(pins)

    def _sense(self, events) -> str:
        same = {e.related_rising == e.output_rising for e in events}
        return "non_unate" if len(same) == 2 else ("positive_unate" if same.pop() else "negative_unate")

    # --- delay arcs ---------------------------------------------------------------------------------
    def delay_arcs(self) -> list[Arc]:
        b = self.b
        if isinstance(b, Combinational):
            arcs = []
            for out, fn in b.functions.items():
                for rel in fn.support():
                    arcs += self._combinational(rel, out, [p for p in self.inputs if p != rel])
            return arcs
        arcs = []
        side_all = lambda rel: [p for p in self.inputs if p != rel]
        if b.kind in ("ff", "latch"):
            # a flip-flop's capturing edge, a latch's opening edge; the data selects the direction
            events = [e for e in self._events(b.clock, b.output, side_all(b.clock))
                      if e.related_rising == bool(b.active) and b.async_inactive(dict(e.side))]
            probes = tuple((t, (next(e for e in events if e.output_rising == r),))
                           for r in (True, False) if any(e.output_rising == r for e in events)
                           for t in DELAY_TABLES[r])
            tt = TimingType.RISING_EDGE if b.active else TimingType.FALLING_EDGE
            arcs.append(Arc(b.output, b.clock, tt, "non_unate", "", probes))
        if b.kind == "latch":
            for d in b.data_pins:
                arcs += self._combinational(d, b.output, side_all(d), lambda side: dict(side)[b.clock] == b.active
                                            and b.async_inactive(dict(side)))
        if b.kind == "clock_gate":
            arcs += self._combinational(b.clock, b.output, side_all(b.clock))
        for a in b.asyncs:
            arcs += self._async(a.pin, b.output, side_all(a.pin))
        return arcs

    def _combinational(self, rel: str, out: str, side_pins: list[str], keep=lambda side: True) -> list[Arc]:
        events = [e for e in self._events(rel, out, side_pins) if keep(e.side)]
        by_dir = {r: [e for e in events if e.output_rising == r] for r in (True, False)}
        parts = {r: self._classes([e.side for e in evs]) for r, evs in by_dir.items() if evs}
        arcs = []
        partitions = {tuple(sorted(tuple(sorted(c)) for c in cl)) for cl in parts.values()}
        if len(partitions) == 1:
            # the same classes in every direction: one arc per class (plain when there is one class)
            classes = next(iter(parts.values()))
            for cls in classes:
                evs = [e for e in events if e.side in cls]
                when = "" if len(classes) == 1 else self._when(cls, side_pins)
                arcs.append(Arc(out, rel, TimingType.COMBINATIONAL, self._sense(evs), when, self._probes(evs)))
            return arcs
        for r, classes in parts.items():
            if len(classes) > 1:
                for cls in classes:
                    evs = [e for e in by_dir[r] if e.side in cls]
                    tt = TimingType.COMBINATIONAL_RISE if r else TimingType.COMBINATIONAL_FALL
                    arcs.append(Arc(out, rel, tt, self._sense(evs), self._when(cls, side_pins), self._probes(evs)))
        arcs.append(Arc(out, rel, TimingType.COMBINATIONAL, self._sense(events), "", self._probes(events)))
        return arcs

    def _async(self, rel: str, out: str, side_pins: list[str]) -> list[Arc]:
        events = self._events(rel, out, side_pins)
        sense = self._sense(events)
        arcs = []
        for rising, tt in ((True, TimingType.PRESET), (False, TimingType.CLEAR)):
            evs = [e for e in events if e.output_rising == rising]
            if not evs:
                continue
            classes = self._classes([e.side for e in evs])
            if len(classes) > 1:
                for cls in classes:
                    arcs.append(Arc(out, rel, tt, sense, self._when(cls, side_pins),
                                    self._probes([e for e in evs if e.side in cls])))
            arcs.append(Arc(out, rel, tt, sense, "", self._probes(evs)))
        return arcs

    def _probes(self, events) -> tuple:
        """Table group → every event of the arc in each output direction: a table holds the worst of
        them. One event per class of identical internal state is not enough: OAI21xp5's B->Y falls
        13 % later with one of A1, A2 high than with both (the same class: no net but the output
        tells them apart)."""
        out = []
        for r in (True, False):
            evs = tuple(e for e in events if e.output_rising == r)
            if evs:
                out += [(t, evs) for t in DELAY_TABLES[r]]
        return tuple(out)

    # --- checks -------------------------------------------------------------------------------------
    def check_arcs(self) -> list[Arc]:
        b = self.b
        if isinstance(b, Combinational):
            return []
        arcs = []
        # the edge that ends a write: a flip-flop's capturing edge, a latch's or gate's closing edge
        closing_rising = not b.active if b.kind == "latch" else bool(b.active)
        for d in b.data_pins:
            side_pins = [p for p in self.inputs if p not in (d, b.clock)]
            classes = [[s] for s in self._assignments(side_pins) if self._sensitive(d, dict(s))]
            for kind, prefix in (("setup", "setup"), ("hold", "hold")):
                arcs += self._check_group(d, b.clock, edge_type(prefix, closing_rising), kind, closing_rising,
                                          classes, side_pins)
        for a in b.asyncs:
            release_rising = a.active == 0
            side_pins = [p for p in self.inputs if p not in (a.pin, b.clock)]
            classes = [[s] for s in self._assignments(side_pins) if self._recovers(a, dict(s))]
            for kind, prefix in (("setup", "recovery"), ("hold", "removal")):
                arcs += self._check_group(a.pin, b.clock, edge_type(prefix, closing_rising), kind, closing_rising,
                                          classes, side_pins, directions=(release_rising,))
            for other in b.asyncs:
                if other.pin == a.pin or other.value == a.value:
                    continue
                side = [p for p in self.inputs if p == b.clock]
                cls = [[s] for s in self._assignments(side)]
                for kind, prefix in (("setup", "non_seq_setup"), ("hold", "non_seq_hold")):
                    arcs += self._check_group(a.pin, other.pin, edge_type(prefix, other.active == 0), kind,
                                              other.active == 0, cls, side,
                                              directions=(release_rising,), fixed=self._neutral_data())
        arcs += self._pulse_widths()
        return arcs

    def _assignments(self, pins: list[str]) -> list[tuple]:
        return [tuple(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]

    def _sensitive(self, pin: str, side: dict) -> bool:
        """The stored value depends on `pin` under this side assignment (asynchronous pins inactive)."""
        b = self.b
        if not b.async_inactive({**side, **{a.pin: 1 - a.active for a in b.asyncs if a.pin not in side}}):
            return False
        data = {p: side[p] for p in b.next_state.variables if p in side}
        return b.next_state.value({**data, pin: 0}) != b.next_state.value({**data, pin: 1})

    def _recovers(self, a, side: dict) -> bool:
        """After `a` is released, the next capture changes the stored value (other asyncs inactive)."""
        b = self.b
        if any(side.get(o.pin) == o.active for o in b.asyncs if o.pin != a.pin):
            return False
        return b.next_state.value({p: side[p] for p in b.next_state.variables}) != a.value

    def _neutral_data(self) -> tuple:
        return tuple((p, 0) for p in self.b.data_pins)

    def _check_group(self, pin, related, tt, kind, related_rising, classes, side_pins,
                     directions=(True, False), fixed=()) -> list[Arc]:
        """Conditional arcs (one per class) where the classes are not one always-true assignment, and
        the arc without `when` (over every class) in any case."""
        if not classes:
            return []
        arcs = []
        conditional = not (len(classes) == 1 and self._tautology(classes[0], side_pins))
        for cls in classes if conditional else []:
            arcs.append(self._check_arc(pin, related, tt, kind, related_rising, cls, side_pins, directions, fixed,
                                        self._when(cls, side_pins)))
        arcs.append(self._check_arc(pin, related, tt, kind, related_rising, [s for c in classes for s in c],
                                    side_pins, directions, fixed, ""))
        return arcs

    def _check_arc(self, pin, related, tt, kind, related_rising, sides, side_pins, directions, fixed, when) -> Arc:
        probes = []
        for r in directions:
            checks = tuple(Check(kind, pin, r, related, related_rising, tuple(side) + tuple(fixed))
                           for side in dict.fromkeys(sides))
            probes.append((CHECK_TABLE[r], checks))
        return Arc(pin, related, tt, "", when, tuple(probes))

    def _pulse_widths(self) -> list[Arc]:
        b = self.b
        arcs = []
        side_pins = [p for p in self.inputs if p != b.clock]
        normal = [s for s in self._assignments(side_pins) if b.async_inactive(dict(s))]
        data_value = lambda s: b.next_state.value({p: dict(s)[p] for p in b.next_state.variables})
        for value in (1, 0):
            cls = [s for s in normal if data_value(s) == value]
            if not cls:
                continue
            if b.kind == "ff":
                pulses = (True, False)
            elif b.kind == "latch":
                pulses = (bool(b.active),)
            else:   # clock gate: the latch opens on the inactive level; the output pulses only when enabled
                pulses = (not b.active,) + ((bool(b.active),) if value else ())
            when = "" if self._tautology(cls, side_pins) else self._when(cls, side_pins)
            probes = tuple((CHECK_TABLE[high], tuple(Check("pulse", b.clock, high, b.clock, not high, s) for s in cls))
                           for high in sorted(pulses, reverse=True))
            arcs.append(Arc(b.clock, b.clock, TimingType.MIN_PULSE_WIDTH, "", when, probes))
        for a in b.asyncs:
            side_pins = [p for p in self.inputs if p != a.pin and p not in b.data_pins]
            sides = [s for s in self._assignments(side_pins)
                     if all(dict(s).get(o.pin) != o.active for o in b.asyncs if o.pin != a.pin)]
            for cls in self._classes(sides):
                pulse_high = a.active == 1
                probe = ((CHECK_TABLE[pulse_high], tuple(Check("pulse", a.pin, pulse_high, a.pin, not pulse_high,
                                                               s + self._neutral_data()) for s in cls)),)
                arcs.append(Arc(a.pin, a.pin, TimingType.MIN_PULSE_WIDTH, "", self._when(cls, side_pins), probe))
        return arcs


def find_arcs(machine: Machine, behaviour: Behaviour) -> list[Arc]:
    finder = ArcFinder(machine, behaviour)
    return finder.delay_arcs() + finder.check_arcs()
