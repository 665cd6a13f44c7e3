"""Run a deck once: look it up in the cache, else simulate it with this process's ngspice.

A failing deck is saved under the work folder and named in the exception, with what it measured.
"""
from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

from .cache import Cache, deck_key
from .spice import LIBNGSPICE, NgSpice, SpiceError


HEAVY = 8   # Newton iterations per time point above which a run counts as heavy (a healthy one takes ~3)


class MeasurementError(SpiceError):
    """A measurement that a reading needs is missing from a run's values or is not a finite number."""


def finite(x) -> bool:
    """A finite number (a Boolean or a string is none)."""
    return not isinstance(x, bool) and isinstance(x, (int, float)) and math.isfinite(x)


def problem(values: dict, name: str, may_be_none: bool = False) -> str | None:
    """What is wrong with measurement `name` among `values` (None: nothing)."""
    if name not in values:
        return f"measurement {name} is missing from the run's values"
    v = values[name]
    if v is None:
        return None if may_be_none else f"measurement {name} found nothing"
    return None if finite(v) else f"measurement {name} is {v!r}, not a finite number"


@dataclass
class Stats:
    simulated: int = 0
    cached: int = 0
    solve_seconds: float = 0.0
    iterations: int = 0      # Newton iterations of the simulated runs
    timepoints: int = 0
    heavy: int = 0           # runs above HEAVY iterations per time point

    def add(self, other: "Stats") -> None:
        for f in fields(self):
            setattr(self, f.name, getattr(self, f.name) + getattr(other, f.name))

    def since(self, before: "Stats") -> "Stats":
        return Stats(**{f.name: getattr(self, f.name) - getattr(before, f.name) for f in fields(self)})


NODE = "node:"   # prefix of a node voltage among a run's values (measurement names never hold ':')


def final_state(values: dict[str, float]) -> tuple[tuple[str, float], ...]:
    """The node voltages a `final` run returned, sorted by node, as a deck's `.ic` takes them."""
    return tuple(sorted((k[len(NODE):], v) for k, v in values.items() if k.startswith(NODE)))


@dataclass(frozen=True)
class LevelCheck:
    """A measured voltage (a `Level` measurement) that must be near an expected value."""

    name: str
    volts: float
    tolerance: float
    what: str


@dataclass(frozen=True)
class Setup:
    """What a process needs to simulate: the simulator's files and where to keep results."""

    model_card: Path
    osdi: Path
    cache: Path
    failed_decks: Path


@dataclass
class Simulator:
    setup: Setup
    stats: Stats = field(default_factory=Stats)
    _cache: Cache | None = None

    @property
    def engine(self) -> NgSpice:
        return NgSpice.get([self.setup.osdi])

    @property
    def cache(self) -> Cache:
        if self._cache is None:
            self._cache = Cache(self.setup.cache)
        return self._cache

    def key(self, deck: str) -> str:
        return deck_key(deck, [self.setup.model_card, self.setup.osdi, LIBNGSPICE])

    def cached(self, deck: str, measures: list[str], final: bool = False) -> dict[str, float] | None:
        found = self.cache.get(self.key(deck))
        if found is None or not all(m in found for m in measures):
            return None
        return found if not final or any(k.startswith(NODE) for k in found) else None

    def run(self, deck: str, measures: list[str], context: str,
            levels: tuple[LevelCheck, ...] = (), simulate: bool = True,
            optional: tuple[str, ...] = (), final: bool = False) -> dict[str, float] | None:
        """Values of the named measurements; `levels` are voltages the plan expects, checked every time.
        With `simulate` False, only what the cache holds (None if it holds nothing). `optional`
        measurements may come back None (see NgSpice.run). With `final`, the values also hold every
        node's voltage at the end of the run, keyed `NODE + name` (see `final_state`)."""
        found = self.cached(deck, measures, final)
        if found is not None:
            self.stats.cached += 1
            values = found
        elif not simulate:
            return None
        else:
            try:
                result = self.engine.run(deck, measures, optional=optional, final=final)
            except SpiceError as exc:
                raise SpiceError(str(exc).split(" [")[0], deck=self.save_failed(deck), context=context,
                                 log=exc.log) from None
            self.stats.add(Stats(1, 0, result.seconds, result.iterations, result.timepoints,
                                 int(result.iterations > HEAVY * result.timepoints)))
            values = dict(result.measures) | {NODE + n: v for n, v in result.final.items()}
            self.cache.put(self.key(deck), values)
        unread = [p for c in levels if (p := problem(values, c.name))]   # a level missing or NaN is no pass
        if unread:
            more = f" ({len(unread)} such)" if len(unread) > 1 else ""
            raise MeasurementError(unread[0] + more, deck=self.save_failed(deck), context=context)
        wrong = [c for c in levels if abs(values[c.name] - c.volts) > c.tolerance]
        if wrong:
            c = wrong[0]
            raise SpiceError(f"the cell did not follow the plan: {c.what} is {values[c.name]:.3f} V, "
                             f"expected {c.volts:.3f} V ± {c.tolerance:.3f} ({len(wrong)} such)",
                             deck=self.save_failed(deck), context=context)
        return values

    def save_failed(self, deck: str) -> Path:
        self.setup.failed_decks.mkdir(parents=True, exist_ok=True)
        path = self.setup.failed_decks / f"{hashlib.sha256(deck.encode()).hexdigest()[:16]}.sp"
        path.write_text(deck)
        return path


_WORKER: Simulator | None = None


def worker_simulator(setup: Setup) -> Simulator:
    """This process's simulator (one libngspice per process)."""
    global _WORKER
    if _WORKER is None or _WORKER.setup != setup:
        _WORKER = Simulator(setup)
    return _WORKER
