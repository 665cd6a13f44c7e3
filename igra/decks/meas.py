"""The `.meas` kinds Igra uses: each a small value naming what it measures.

The deck template (`decks/measures.j2`) writes one line per kind; the simulator returns one number per
name. Times are in seconds, thresholds as fractions of the supply.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Delay:
    """Time from the trigger pin's threshold crossing to the target pin's, both after `after`."""

    name: str
    trig: str
    trig_rising: bool
    trig_frac: float
    targ: str
    targ_rising: bool
    targ_frac: float
    after: float
    kind: str = "delay"


@dataclass(frozen=True)
class Transition:
    """Time the pin takes from its low to its high slew threshold (or back), after `after`."""

    name: str
    pin: str
    rising: bool
    low: float
    high: float
    after: float
    kind: str = "transition"


@dataclass(frozen=True)
class Level:
    """The pin's voltage at one instant."""

    name: str
    pin: str
    at: float
    kind: str = "level"


@dataclass(frozen=True)
class Charge:
    """Charge delivered through a pin's source between two instants (integral of its current)."""

    name: str
    pin: str
    start: float
    stop: float
    kind: str = "charge"


@dataclass(frozen=True)
class Extreme:
    """The pin's largest (`which` "MAX") or smallest ("MIN") voltage over an interval."""

    name: str
    pin: str
    which: str
    start: float
    stop: float
    kind: str = "extreme"


Measure = Delay | Transition | Level | Charge | Extreme
