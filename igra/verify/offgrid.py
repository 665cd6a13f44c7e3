"""Off-grid check of a characterisation run: at (slew, load) points the tables never saw, in delay
groups of every timing_type (conditional ones included), the independent check's direct runs
(igra.verify.independent: its own plan, deck and measurement, the worst of every condition the group
covers) against OpenSTA's interpolation of the written Liberty."""
from __future__ import annotations

import math
import random
from dataclasses import dataclass
from pathlib import Path

from ..kit import short_name
from . import independent as iv

SEED = 20261216


@dataclass(frozen=True)
class Point:
    cell: str
    related: str
    pin: str
    slew: float
    load: float
    direct: dict          # "rise"/"fall" → (delay, transition), library units
    sta: dict
    timing_type: str = "combinational"
    when: str = ""

    @property
    def arc(self) -> str:
        return f"{self.related}->{self.pin}" + (f" when {self.when}" if self.when else "")

    def errors(self) -> dict[str, float]:
        """Relative error per figure; a direct run that measured nothing, an interpolation that gave no
        number and a point without a direct run count as infinitely far."""
        out = {}
        for d in self.direct:
            for k, what in enumerate(("delay", "transition")):
                direct = self.direct[d][k]
                out[f"{d} {what}"] = (abs(self.sta[d][k] - direct) / abs(direct) if math.isfinite(direct) and d in self.sta
                                      else math.inf)
        return {k: math.inf if math.isnan(e) else e for k, e in out.items()} or {"direct run": math.inf}


def draw(pool: list[tuple], n: int, seed: int = SEED) -> list[tuple]:
    """`n` (library, group, slew, load), drawn with a fixed seed: a delay group of `pool` ((library,
    group) pairs), a slew inside its index_1 and a load inside its index_2, on no grid point."""
    rng = random.Random(seed)
    picks = []
    for _ in range(n):
        lib, g = rng.choice(pool)
        index = next(t.index for name, t in g.tables.items() if name.startswith("cell_"))
        picks.append((lib, g, iv.between(rng, index[0]), iv.between(rng, index[1])))
    return picks


def check(ch, results, libs: dict[str, Path], n: int = 20, seed: int = SEED) -> list[Point]:
    """`n` points, each in a delay group drawn with a fixed seed from the written libraries."""
    pool = []
    for res in results:
        lib = iv.Library.read(libs[res.name])
        pool += [(lib, g) for g in lib.groups if g.check is None and g.timing_type != "capacitance"]
    if n and not pool:
        raise ValueError("the off-grid check finds no delay group in " + ", ".join(str(libs[r.name]) for r in results))
    picks = draw(pool, n, seed)
    return [Point(short_name(g.cell), g.related, g.pin, slew, load, direct, sta, g.timing_type, g.when)
            for (_, g, slew, load), (direct, sta) in zip(picks, iv.delays_at(picks, ch.kit, ch.run_tasks), strict=True)]
