"""Benchmark: throughput and parallel efficiency on the 49-point DFFHQNx1 CLK->QN table.

For each worker count the same 49 transients run cold (fresh cache) in one process pool, spawned and
with ngspice loaded before the clock starts (as within a characterisation run). Prints per
count: wall time, transients per second, per second per core, parallel efficiency (T1 / (n · Tn)),
and the overhead ratio (wall · n / ngspice's own solve time summed over the workers). Beside it, the
machine's own ceiling: the efficiency of n processes each running the same fixed CPU-bound loop
(no ngspice, no Igra), which no scheduling of ours can exceed.
Usage: python bench/parallel.py [--workers 1,2,4,8] [--report reports/parallel.md]
(--report also writes the figures as Markdown, with the line `igra unmet` reads.)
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


def write_report(path: Path, rows: list[tuple]) -> None:
    """The figures as Markdown; the last line, at the most workers, is the one `igra unmet` reads."""
    n, efficiency, machine = rows[-1][0], rows[-1][4], rows[-1][6]
    lines = ["# Parallel efficiency", "",
             f"`python bench/parallel.py --report {path}` on a host of {os.cpu_count()} vCPUs: the 49 transients of "
             "DFFHQNx1's CLK->QN table, cold, per number of workers. Efficiency: T1 / (n · Tn); overhead: wall · n / "
             "ngspice's own solve time; machine: the efficiency of n processes of a pure CPU loop on this host.", "",
             "| workers | wall s | runs/s | runs/s/core | efficiency | overhead | machine |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {r[0]} | {r[1]:.2f} | {r[2]:.2f} | {r[3]:.2f} | {r[4]:.2f} | {r[5]:.2f} | {r[6]:.2f} |" for r in rows]
    lines += ["", f"parallel efficiency at {n} workers: {efficiency:.2f}; the machine's own at {n} processes: {machine:.2f}"]
    path.write_text("\n".join(lines) + "\n")


def main() -> None:
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--workers", default=",".join(str(n) for n in (1, 2, 4, os.cpu_count()) if n <= os.cpu_count()))
    p.add_argument("--report", type=Path, help="also write the figures here as Markdown (reports/parallel.md)")
    args = p.parse_args()
    counts = [int(n) for n in args.workers.split(",")]
    base = spun = None
    rows = []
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
        row = (n, wall, len(jobs) / wall, len(jobs) / wall / n, base / (n * wall), wall * n / stats.solve_seconds,
               spun / machine)
        rows.append(row)
        print(f"{n:>7} {row[1]:8.2f} {row[2]:8.2f} {row[3]:11.2f} {row[4]:10.2f} {row[5]:8.2f} {row[6]:8.2f}")
    if args.report:
        write_report(args.report, rows)


if __name__ == "__main__":
    main()
