"""The settled start: a walk's initialising steps simulated once, every later run started from there.

Getting a sequential cell from uic (every node at 0 V) into a known state takes most of a short run's
solve time: the whole cell charges up, then the walk's steps store the wanted value. Every grid point
of a table needs the same state, so the steps are run once per (walk, load); the voltage of every
circuit node at their end is read back and each measuring run starts from it with `.ic` (its operating
point solves the models' internal nodes, which `.ic` cannot name). A measuring run's first edge
starts REST after t = 0. The state is cached under the settling deck's hash like any result.
"""
from __future__ import annotations

from ..decks import Bench, Transient, render
from ..simulate import LevelCheck, Simulator, final_state
from ..stimulus import Pace, Walk, schedule
from .followed import checks_for

REST = 5e-12    # s: the settling run ends this long after the walk's last slot, and a measuring run's
                # first edge starts this long after t = 0. It also sets ngspice's first step after the
                # release of the `.ic` state (a hundredth of the time to the first
                # breakpoint): from 1 ps (first step 0.01 ps), some runs of DLLx1 and DFFLQx4 stayed at
                # over 8 Newton iterations per time point to their end, 20 times their usual cost; from
                # 10 ps (0.1 ps), an SDFHx2 setup trial failed with "timestep too small" at 0.07 ps.
                # 5 ps passed the eight cells' full library (bench/full_library.py prints heavy runs)


def settling(bench: Bench, walk: Walk, pace: Pace, farad: float, outputs: tuple[str, ...],
             context: str) -> tuple[Transient, tuple[LevelCheck, ...]]:
    """The walk (fast edges) under `farad` on each output, its steps checked against the plan, ending
    REST after its last slot (just the settling from uic where the walk has no step)."""
    conv = bench.shape.conventions
    timed = schedule(walk, bench.shape, pace, farad, pace.fast_slew)
    measures, checks = checks_for(walk, timed, conv.vdd)
    settled = timed.ends[-1] if timed.ends else timed.stop - pace.tail
    run = Transient(purpose=f"{context} settled start", initial=walk.initial, edges=timed.edges,
                    loads=tuple((o, farad) for o in outputs), measures=tuple(measures),
                    stop=settled + REST, saved=("all",))
    return run, tuple(checks)


def start(sim: Simulator, bench: Bench, run: Transient, checks: tuple[LevelCheck, ...],
          simulate: bool = True) -> tuple[tuple[str, float], ...] | None:
    """Every node's voltage at the end of the `settling` run, but those a source drives (supplies,
    inputs); with `simulate` False only from the cache (None if it is not there)."""
    values = sim.run(render(bench, run), run.measure_names, run.purpose, checks, simulate=simulate, final=True)
    if values is None:
        return None
    driven = {p.lower() for p, _ in run.initial} | {bench.power.lower(), bench.ground.lower()}
    return tuple((n, v) for n, v in final_state(values) if n not in driven)
