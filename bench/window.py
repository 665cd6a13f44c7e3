"""Benchmark: where a constraint trial's solve time goes, and what the settled start saved.

On the DFFHQNx1 setup check (D rising to CLK rising, 20 ps edges, τ = 30 ps: D's edge is over before
CLK's starts, so the trial may stop early), ngspice's
own solve time of the same trial as
  whole walk   the walk and the check's edges in one deck from uic (every trial before the settled start)
  settled      from the walk's settled state (.ic), run to the end of its window
  stop when    the same, stopped once the output is within 10 % of VDD of its rail, as Igra runs it
  op           the operating point from the settled state alone (a 1 ps transient)
each the median of --repeat runs in this one process, interleaved, so the ratios share the machine's
state. Also prints the delay each gives (whole walk and settled must agree).
Usage: python bench/window.py [--repeat 7]
"""
from __future__ import annotations

import argparse
import statistics
import tempfile
from dataclasses import replace
from pathlib import Path

from igra.arcs import Role
from igra.characterize import Characterizer, Options
from igra.decks import render
from igra.measure.constraint import CheckRun, TableTask, scenario
from igra.simulate import Simulator

SLEW = 20.0       # library units (ps)
TAU = 30e-12      # s: D's 20 ps edge is over before CLK's starts (from 27 ps)


def main() -> None:
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--repeat", type=int, default=7)
    args = p.parse_args()
    with tempfile.TemporaryDirectory() as tmp:
        ch = Characterizer(Options(cells=["DFFHQNx1"], work=Path(tmp)))
        rec, path = ch.recognise("DFFHQNx1")
        chk = next(c for a in rec.arcs if a.timing_type.role is Role.CHECK for _, cs in a.probes for c in cs
                   if c.kind == "setup" and c.constrained_rising)
        task = TableTask(ch.bench(rec, path), scenario(rec.machine, chk), (SLEW,), (SLEW,), ch.pace,
                         min(ch.template.indices[1]), "bench window", ch.conventions.time_scale)
        sim = Simulator(ch.setup)
        run = CheckRun(task.bench, task.scen, SLEW, SLEW, task.pace, task.load, task.context, task.starts(sim)[0])
        trial, _, optional = run.transient(TAU)
        decks = {"whole walk": render(task.bench, task.whole(trial)),
                 "settled": render(task.bench, replace(trial, stop_when=None)),
                 "stop when": render(task.bench, trial),
                 "op": render(task.bench, replace(trial, stop=1e-12, measures=(), stop_when=None))}
        times = {k: [] for k in decks}
        delays = {}
        for _ in range(args.repeat):
            for name, deck in decks.items():
                result = sim.engine.run(deck, ["d"] if name != "op" else [], optional=optional)
                times[name].append(result.seconds)
                delays[name] = result.measures.get("d")
    base = statistics.median(times["whole walk"])
    print(f"DFFHQNx1 setup D rise -> CLK rise, slews {SLEW:g} ps, tau {TAU * 1e12:g} ps; "
          f"median of {args.repeat} runs each")
    print(f"{'deck':>11} {'solve s':>8} {'ratio':>6} {'delay ps':>9}")
    for name in decks:
        t = statistics.median(times[name])
        d = delays[name]
        print(f"{name:>11} {t:8.3f} {t / base:6.2f} {'' if d is None else f'{d * 1e12:9.4f}'}")


if __name__ == "__main__":
    main()
