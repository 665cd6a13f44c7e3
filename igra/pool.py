"""A thin process pool over independent tasks, each owning its process's ngspice.

A task is a picklable callable taking a `Simulator`; it may run one deck (a table point) or several
(a constraint search). A task with a `from_cache(simulator)` method that answers is answered in
this process, so a warm rerun starts no worker. Results come back in submission
order. Progress goes to stderr.
"""
from __future__ import annotations

import multiprocessing
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import replace
from typing import Callable, Sequence, TypeVar

from .simulate import Setup, Simulator, Stats, worker_simulator

T = TypeVar("T")
Task = Callable[[Simulator], T]


class Progress:
    """done/total and an ETA on one stderr line, at most twice a second."""

    def __init__(self, total: int, label: str, stream=sys.stderr):
        self.total, self.label, self.stream = total, label, stream
        self.start = self.last = time.monotonic()
        self.done = 0

    def step(self, n: int = 1) -> None:
        self.done += n
        now = time.monotonic()
        if now - self.last < 0.5 and self.done < self.total:
            return
        self.last = now
        rate = self.done / max(now - self.start, 1e-9)
        eta = (self.total - self.done) / rate if rate > 0 else 0.0
        end = "\n" if self.done >= self.total else ""
        self.stream.write(f"\r{self.label}: {self.done}/{self.total} runs, ETA {eta:5.0f} s{end}")
        self.stream.flush()


class Workers:
    """A process pool kept for a whole run: spawned once, each worker's ngspice loaded at start, so the
    stages of a run (confirmation, capacitance, delay, constraints) do not pay for start-up again."""

    def __init__(self, setup: Setup, jobs: int):
        ctx = multiprocessing.get_context("spawn")   # libngspice must not be inherited across fork
        self.jobs = jobs
        self.pool = ProcessPoolExecutor(max_workers=jobs, mp_context=ctx, initializer=_warm, initargs=(setup,))

    def close(self) -> None:
        self.pool.shutdown()


def _warm(setup: Setup) -> None:
    worker_simulator(setup).engine


def _call(setup: Setup, task: Task) -> tuple[object, Stats]:
    sim = worker_simulator(setup)
    before = replace(sim.stats)
    result = task(sim)
    return result, sim.stats.since(before)


EXECUTORS = ("process", "dask")


def run_tasks(setup: Setup, tasks: Sequence[Task], jobs: int, label: str = "simulating",
              stats: Stats | None = None, executor: str = "process", scheduler: str | None = None,
              workers: Workers | None = None) -> list:
    """Run every task; the first failure is raised once the tasks already started have ended.
    `workers` is a pool kept by the caller (else one is made for these tasks). `executor` "dask" runs
    them on a Dask cluster: the scheduler at `scheduler`, else a LocalCluster of `jobs` single-threaded
    worker processes."""
    if executor not in EXECUTORS:
        raise ValueError(f"unknown executor {executor!r}: choose one of {', '.join(EXECUTORS)}")
    stats = stats if stats is not None else Stats()
    progress = Progress(len(tasks), label)
    local = Simulator(setup)
    local.cache   # made here, before any worker opens it: two processes putting a fresh file in WAL mode
                  # race, and one fails with "database is locked"
    results: list = [None] * len(tasks)
    todo = []
    for i, task in enumerate(tasks):
        lookup = getattr(task, "from_cache", None)
        found = lookup(local) if lookup else None
        if found is None:
            todo.append(i)
        else:
            results[i] = found
            progress.step()
    stats.add(local.stats)
    if not todo:            # nothing to run (no task, or every one answered from the cache): no executor is asked
        return results
    if executor == "dask":
        return _run_dask(setup, tasks, todo, jobs, scheduler, results, stats, progress)
    if jobs <= 1 or len(todo) <= 1:
        for i in todo:
            results[i], delta = _call(setup, tasks[i])
            stats.add(delta)
            progress.step()
        return results
    own = workers is None
    workers = workers or Workers(setup, min(jobs, len(todo)))
    try:
        futures = {workers.pool.submit(_call, setup, tasks[i]): i for i in todo}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for f in done:
                if f.exception() is not None:
                    for p in pending:
                        p.cancel()
                    raise f.exception()
                results[futures[f]], delta = f.result()
                stats.add(delta)
                progress.step()
        return results
    finally:
        if own:
            workers.close()


def _run_dask(setup, tasks, todo, jobs, scheduler, results, stats, progress) -> list:
    from dask.distributed import Client, LocalCluster, as_completed

    cluster = None if scheduler else LocalCluster(n_workers=max(jobs, 1), threads_per_worker=1, processes=True,
                                                  dashboard_address=None)
    try:
        with Client(scheduler or cluster) as client:
            futures = {client.submit(_call, setup, tasks[i], pure=False): i for i in todo}
            for f in as_completed(futures):
                results[futures[f]], delta = f.result()
                stats.add(delta)
                progress.step()
    finally:
        if cluster is not None:
            cluster.close()
    return results
