"""The settled start of a constraint table: the walk to the check's state simulated once, every trial
started from there.

Getting a sequential cell from uic (every node at 0 V) into a known state takes most of a short run's
solve time: the whole cell charges up, then the walk's steps store the wanted value. Every trial of a
table needs the same state, so the walk is run once per table; the voltage of every circuit node at
its end is read back and each trial starts from it with `.ic` (its operating point solves the models'
internal nodes, which `.ic` cannot name). A trial's first edge starts REST after t = 0. The state is
cached under the settling deck's hash like any result.
"""
from __future__ import annotations

from ..decks import Bench, Transient, render
from ..simulate import LevelCheck, Simulator, final_state
from ..stimulus import Pace, Walk, schedule
from .followed import checks_for
from . import values as readings

REST = 1e-12    # s: the settling run ends this long after the walk's last slot, and a trial's first
                # edge starts this long after t = 0. It also sets ngspice's first step after the
                # release of the `.ic` state (a hundredth of the time to the first breakpoint). With
                # ngspice's default abstol (1 pA), runs were sensitive to it: from 1 ps some stayed at
                # over 8 Newton iterations per time point to their end (heavy runs, counted in the
                # report), from 5 ps an ASYNC_DFFHx1 trial and from 10 ps an SDFHx2 trial failed with
                # "timestep too small"; abstol 10 pA (decks/transient.sp.j2) took most of that away.


def settling(bench: Bench, walk: Walk, pace: Pace, farad: float, output: str,
             context: str) -> tuple[Transient, tuple[LevelCheck, ...]]:
    """The walk (fast edges) under `farad` on the observed output, its steps checked against the plan, ending
    REST after its last slot (just the settling from uic where the walk has no step)."""
    conv = bench.shape.conventions
    timed = schedule(walk, bench.shape, pace, farad, pace.fast_slew)
    measures, checks = checks_for(walk, timed, conv.vdd)
    settled = timed.ends[-1] if timed.ends else timed.stop - pace.tail
    run = Transient(purpose=f"{context} settled start", initial=walk.initial, edges=timed.edges,
                    loads=((output, farad),), measures=tuple(measures),
                    stop=settled + REST, saved=("all",))
    return run, tuple(checks)


def start(sim: Simulator, bench: Bench, run: Transient, checks: tuple[LevelCheck, ...]) -> tuple[tuple[str, float], ...]:
    """Every node's voltage at the end of the `settling` run, but those a source drives (supplies,
    inputs). A level or node voltage that is not a finite number, or a run that left no node to start
    from, raises (see measure.values)."""
    deck = render(bench, run)
    values = readings.run(sim, deck, run.measure_names, run.purpose, checks, final=True)
    driven = {p.lower() for p, _ in run.initial} | {bench.power.lower(), bench.ground.lower()}
    state = tuple((n, v) for n, v in final_state(values) if n not in driven)
    bad = [f"node {n} is {v!r}, not a finite number" for n, v in state if not readings.finite(v)]
    if bad or not state:
        raise readings.MeasurementError((bad[0] + (f" ({len(bad)} such)" if len(bad) > 1 else "")) if bad else
                                        "the run left no node voltage to start from", deck=sim.save_failed(deck),
                                        context=run.purpose)
    return state
