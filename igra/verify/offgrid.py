"""Off-grid check: direct ngspice runs at (slew, load) points the tables never saw, against OpenSTA's
interpolation of the written Liberty at the same points."""
from __future__ import annotations

import random
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from ..arcs import Role
from ..measure.delay import delay_task, read_events
from ..stimulus import walk
from . import run_sta

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("igra.verify", "templates"), trim_blocks=True,
                          lstrip_blocks=True, undefined=jinja2.StrictUndefined)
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

    def errors(self) -> dict[str, float]:
        out = {}
        for d in self.direct:
            for k, what in enumerate(("delay", "transition")):
                out[f"{d} {what}"] = abs(self.sta[d][k] - self.direct[d][k]) / abs(self.direct[d][k])
        return out


def eligible(res) -> list:
    """Delay arcs that are the only timing group between their two pins (so OpenSTA's report is theirs)."""
    arcs = [a for a in res.recognised.arcs if a.timing_type.role is Role.DELAY]
    count = {}
    for a in arcs:
        count[(a.related_pin, a.pin)] = count.get((a.related_pin, a.pin), 0) + 1
    return [a for a in arcs if count[(a.related_pin, a.pin)] == 1 and not a.when]


def _between(rng: random.Random, index: tuple[float, ...]) -> float:
    """A value inside the grid's range but on none of its points (log-uniform)."""
    while True:
        v = float(np.exp(rng.uniform(np.log(index[0]), np.log(index[-1]))))
        v = float(f"{v:.3g}")
        if all(abs(v - x) > 1e-6 * x for x in index):
            return v


def choose(ch, results, n: int, seed: int = SEED) -> list[tuple]:
    rng = random.Random(seed)
    pool = [(res, arc) for res in results for arc in eligible(res)]
    picks = []
    for _ in range(n):
        res, arc = rng.choice(pool)
        slews, loads = ch.grid(res, arc)
        picks.append((res, arc, _between(rng, slews), _between(rng, loads)))
    return picks


def sta_dcalc(libs: list[Path], res, related: str, pin: str, slew: float, load: float) -> dict:
    rec = res.recognised
    with tempfile.TemporaryDirectory() as tmp:
        v = Path(tmp) / "top.v"
        v.write_text(_ENV.get_template("one_cell.v.j2").render(
            cell=rec.cell, pins=list(rec.pins.inputs) + list(rec.pins.outputs), inputs=rec.pins.inputs,
            outputs=rec.pins.outputs))
        out = run_sta("arc_dcalc.tcl", {"IGRA_LIBERTY": "\n".join(map(str, libs)), "IGRA_VERILOG": str(v),
                                        "IGRA_FROM": related, "IGRA_TO": pin, "IGRA_SLEW": f"{slew:g}",
                                        "IGRA_LOAD": f"{load:g}"})
    found = {}
    for block in re.split(r"^(?=\S+ [\^v] -> \S+ [\^v]$)", out, flags=re.M):
        head = re.match(r"^\S+ [\^v] -> \S+ ([\^v])$", block, re.M)
        delay = re.search(r"^Delay = (\S+)", block, re.M)
        slew_ = re.search(r"^Slew = (\S+)", block, re.M)
        if head and delay and slew_:
            found["rise" if head.group(1) == "^" else "fall"] = (float(delay.group(1)), float(slew_.group(1)))
    if not found:
        raise RuntimeError(f"OpenSTA reported no arc {related}->{pin} of {rec.cell}: {out[-400:]}")
    return found


def check(ch, results, libs: dict[str, Path], n: int = 20) -> list[Point]:
    picks = choose(ch, results, n)
    tasks, walks = [], []
    for res, arc, slew, load in picks:
        w = walk(res.recognised.machine, arc.delay_events)
        walks.append(w)
        tasks.append(delay_task(res.bench, w, slew, load, res.pace,
                                f"{res.recognised.cell} {arc.related_pin}->{arc.pin} off-grid slew={slew:g} load={load:g}"))
    values = ch.run_tasks(tasks, "off-grid check")
    points = []
    for (res, arc, slew, load), w, v in zip(picks, walks, values):
        measured = read_events(w, v, ch.conventions.time_scale, ch.conventions.slew_derate)
        direct = {("rise" if e.output_rising else "fall"): dt for e, dt in measured.items()}
        sta = sta_dcalc([libs[res.name]], res, arc.related_pin, arc.pin, slew, load)
        points.append(Point(res.name, arc.related_pin, arc.pin, slew, load, direct, sta))
    return points
