"""A run's measurements as the characteriser reads them: each one it needs present and a finite number.

A measurement missing from a run's values, or NaN or infinite there, is an error that names it
(`MeasurementError`, with the run's context and, where the deck is at hand, the deck saved): no level
check, verdict or table value is ever read from it. A measurement that may find nothing (an optional
one, see NgSpice.run: a trial whose output never switched) may be None, never NaN.
"""
from __future__ import annotations

from ..simulate import LevelCheck, MeasurementError, Simulator, finite, problem

__all__ = ["MeasurementError", "finite", "problem", "run", "value"]


def value(values: dict, name: str, context: str = "", may_be_none: bool = False) -> float | None:
    """Measurement `name` of a run, a finite number (or None, where `may_be_none`); else it raises."""
    found = problem(values, name, may_be_none)
    if found:
        raise MeasurementError(found, context=context)
    v = values[name]
    return None if v is None else float(v)


def run(sim: Simulator, deck: str, names, context: str, levels: tuple[LevelCheck, ...] = (),
        optional: tuple[str, ...] = (), final: bool = False, simulate: bool = True) -> dict | None:
    """`Simulator.run`, every named measurement then checked: present and a finite number (an `optional`
    one may be None). The first bad one raises, naming it, with the deck saved. None: with `simulate`
    False, nothing cached."""
    values = sim.run(deck, list(names), context, levels, simulate=simulate, optional=optional, final=final)
    if values is None:
        return None
    bad = [p for n in names if (p := problem(values, n, n in optional))]
    if bad:
        more = f" ({len(bad)} such)" if len(bad) > 1 else ""
        raise MeasurementError(bad[0] + more, deck=sim.save_failed(deck), context=context)
    return values
