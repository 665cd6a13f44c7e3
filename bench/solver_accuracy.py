"""Benchmark: the transient solver settings against a fine-step reference, on DFFHQNx1 CLK->QN.

Prints, at three (slew, load) points, delay and transition with Igra's settings (`.tran 10p`,
gear, chgtol 1e-17, trtol 1, rshunt 1e10, abstol 1e-11, as in decks/transient.sp.j2), with trapezoidal integration, and with a
0.25 ps step, and the solve time of each: the evidence for the settings Igra uses.
"""
from __future__ import annotations

import tempfile
from pathlib import Path

from igra.characterize import Characterizer, Options
from igra.measure.delay import delay_task
from igra.spice import NgSpice
from igra.stimulus import Pace, walk

VARIANTS = {
    "igra (gear, 10 ps)": lambda d: d,
    "trapezoidal, 10 ps": lambda d: d.replace("method=gear ", ""),
    "reference (gear, 0.25 ps)": lambda d: d.replace(".tran 1e-11", ".tran 2.5e-13"),
}


def main() -> None:
    with tempfile.TemporaryDirectory() as tmp:
        ch = Characterizer(Options(cells=[], work=Path(tmp)))
        rec, path = ch.recognise("DFFHQNx1")
        bench = ch.bench(rec, path)
        arc = next(a for a in rec.arcs if a.timing_type.value == "rising_edge")
        w = walk(rec.machine, arc.delay_events)
        ng = NgSpice.get([ch.kit.osdi])
        pace = Pace(5, per_farad=25e-12 / 1e-15)
        print(f"{'slew/load':>12} {'settings':28} {'rise d':>8} {'fall d':>8} {'rise t':>8} {'fall t':>8} {'solve s':>8}")
        for slew, load in ((5, 0.72), (40, 5.76), (320, 46.08)):
            task = delay_task(bench, w, slew, load, pace, "solver accuracy")
            for label, change in VARIANTS.items():
                r = ng.run(change(task.deck), list(task.measures))
                values = [r.measures[k] * 1e12 for k in sorted(k for k in r.measures if k[0] in "dt")]
                print(f"{slew:>5g}/{load:<6g} {label:28} " + " ".join(f"{v:8.2f}" for v in values)
                      + f" {r.seconds:8.2f}")


if __name__ == "__main__":
    main()
