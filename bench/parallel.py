"""Benchmark: throughput and parallel efficiency on the 49-point DFFHQNx1 CLK->QN table.

For each worker count the same 49 transients run cold (fresh cache) in one process pool, spawned and
with ngspice loaded before the clock starts (as within a characterisation run). Prints per
count: wall time, transients per second, per second per core, parallel efficiency (T1 / (n · Tn)),
and the overhead ratio (wall · n / ngspice's own solve time summed over the workers). Beside it, the
machine's own ceiling: the efficiency of n processes each running the same fixed CPU-bound loop
(no ngspice, no Igra), which no scheduling of ours can exceed.
Usage: python bench/parallel.py [--workers 1,2,4,8]
"""
from __future__ import annotations

import argparse
import multiprocessing
import os
import tempfile
import time
from pathlib import Path

from igra.arcs import Role
from igra.characterize import Characterizer, Options
from igra.measure.delay import delay_task
from igra.pool import Workers, run_tasks
from igra.simulate import Stats
from igra.stimulus import walk


def tasks(work: Path):
    ch = Characterizer(Options(cells=["DFFHQNx1"], work=work))
    rec, path = ch.recognise("DFFHQNx1")
    bench = ch.bench(rec, path)
    arc = next(a for a in rec.arcs if a.timing_type.role is Role.DELAY)
    w = walk(rec.machine, arc.delay_events)
    slews, loads = ch.template.indices
    return ch, [delay_task(bench, w, s, c, ch.pace, f"bench {s:g}/{c:g}") for s in slews for c in loads]


def spin(barrier) -> None:
    """A fixed amount of pure CPU work, started when every process is ready."""
    barrier.wait()
    total = 0
    for k in range(50_000_000):
        total += k * k % 7


def spin_wall(n: int) -> float:
    """Wall time of n processes spinning at the same time (T1 / Tn is the machine's own parallel
    efficiency); they start together once all have been spawned."""
    ctx = multiprocessing.get_context("spawn")
    barrier = ctx.Barrier(n + 1)
    procs = [ctx.Process(target=spin, args=(barrier,)) for _ in range(n)]
    for p in procs:
        p.start()
    barrier.wait()
    start = time.perf_counter()
    for p in procs:
        p.join()
    return time.perf_counter() - start


def main() -> None:
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--workers", default=",".join(str(n) for n in (1, 2, 4, os.cpu_count()) if n <= os.cpu_count()))
    args = p.parse_args()
    counts = [int(n) for n in args.workers.split(",")]
    base = spun = None
    print(f"{'workers':>7} {'wall s':>8} {'runs/s':>8} {'runs/s/core':>11} {'efficiency':>10} {'overhead':>8} "
          f"{'machine':>8}")
    for n in counts:
        with tempfile.TemporaryDirectory() as tmp:
            ch, jobs = tasks(Path(tmp))
            stats = Stats()
            workers = Workers(ch.setup, n) if n > 1 else None   # spawned and warm before the clock starts
            if workers:
                list(workers.pool.map(abs, range(n)))
            start = time.perf_counter()
            run_tasks(ch.setup, jobs, n, f"{n} workers", stats, workers=workers)
            wall = time.perf_counter() - start
            if workers:
                workers.close()
        base = base or wall * n
        machine = spin_wall(n)
        spun = spun or machine
        print(f"{n:>7} {wall:8.2f} {len(jobs) / wall:8.2f} {len(jobs) / wall / n:11.2f} "
              f"{base / (n * wall):10.2f} {wall * n / stats.solve_seconds:8.2f} {spun / machine:8.2f}")


if __name__ == "__main__":
    main()
