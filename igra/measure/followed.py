"""Level checks that a run followed its walk: each output at the end of each step, where the
switch-level plan predicts it."""
from __future__ import annotations

from ..simulate import LevelCheck
from ..stimulus import Timed, Walk
from ..decks.meas import Level
from ..bounds import bound

FOLLOWED = bound("run.followed").value   # of VDD: after a step, this close to the level the plan predicts


def checks_for(w: Walk, timed: Timed, vdd: float, prefix: str = "v") -> tuple[list, list[LevelCheck]]:
    """Measurements and checks of each output after each step."""
    measures, checks = [], []
    for k, step in enumerate(w.steps):
        for out, value in step.expect:
            if value in (0, 1):
                name = f"{prefix}{k}_{out}".lower()
                measures.append(Level(name, out, timed.ends[k]))
                checks.append(LevelCheck(name, value * vdd, FOLLOWED * vdd,
                                         f"v({out}) after step {k} ({step.pin} {'rise' if step.rising else 'fall'})"))
    return measures, checks
