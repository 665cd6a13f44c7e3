"""The specification's bounds (spec/bounds.toml), read once into frozen objects.

Every gate, check and criterion of Igra takes its limit from here and names it by its key, so that a
message or a report says "the specification's offgrid bound, 5 %" and the number lives in one place.
"""
from __future__ import annotations

import math
import operator
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import repository

SPEC = repository.SPEC / "bounds.toml"
COMPARISONS = {"<=": operator.le, "<": operator.lt, ">=": operator.ge, ">": operator.gt}


class BoundsError(ValueError):
    """The specification of bounds is missing a bound, or a bound is malformed."""


@dataclass(frozen=True)
class Bound:
    key: str
    value: float
    comparison: str      # the figure must satisfy `figure <comparison> value`
    unit: str
    bounds: str          # what it bounds
    reason: str = ""     # why it is wider than the delay bound, where it is

    def holds(self, figure: float) -> bool:
        """True when `figure` meets the bound."""
        return COMPARISONS[self.comparison](figure, self.value)

    @property
    def shown(self) -> str:
        """The value as the reports print it: a relative bound in %, any other in its unit."""
        if self.unit.startswith("relative") or self.unit.startswith("of "):
            return f"{100 * self.value:g} %"
        return f"{self.value:g} {self.unit}" if len(self.unit) <= 3 else f"{self.value:g}"

    @property
    def name(self) -> str:
        """How a message cites it: "the specification's offgrid bound, 5 %"."""
        return f"the specification's {self.key} bound, {self.shown}"

    @property
    def limit(self) -> str:
        """The bound as a comparison, for tables: "≤ 10 %"."""
        sign = {"<=": "≤", "<": "<", ">=": "≥", ">": ">"}[self.comparison]
        return f"{sign} {self.shown}"


def _flatten(raw: dict, prefix: str = "") -> dict[str, dict]:
    out = {}
    for k, v in raw.items():
        key = f"{prefix}{k}"
        if isinstance(v, dict) and "value" in v:
            out[key] = v
        elif isinstance(v, dict):
            out.update(_flatten(v, key + "."))
        else:
            raise BoundsError(f"{SPEC.name}: {key} is neither a bound nor a group of bounds")
    return out


def load(path: Path = SPEC) -> dict[str, Bound]:
    """Every bound of the specification by key."""
    try:
        raw = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise BoundsError(f"cannot read the specification of bounds {path}: {exc}") from None
    out = {}
    for key, b in _flatten(raw).items():
        missing = {"value", "comparison", "unit", "bounds"} - set(b)
        if missing or b["comparison"] not in COMPARISONS:
            raise BoundsError(f"{Path(path).name}: bound {key} needs value, comparison ({', '.join(COMPARISONS)}), "
                              f"unit and bounds; has {', '.join(sorted(b))}")
        if isinstance(b["value"], bool) or not isinstance(b["value"], (int, float)) or not math.isfinite(b["value"]):
            raise BoundsError(f"{Path(path).name}: bound {key} has value {b['value']!r}, not a finite number")
        out[key] = Bound(key, float(b["value"]), b["comparison"], b["unit"], " ".join(b["bounds"].split()),
                         " ".join(b.get("reason", "").split()))
    return out


BOUNDS = load()


def bound(key: str) -> Bound:
    """One bound by its key (a missing key is an error, never a default)."""
    try:
        return BOUNDS[key]
    except KeyError:
        raise BoundsError(f"the specification of bounds ({SPEC}) has no bound {key!r}") from None
