"""A constraint trial started from the walk's settled state (`.ic` of every node) against the same
edges simulated after the whole walk from uic, and a trial stopped once its output is at its rail
against the same run to the end: neither optimisation may move the measured delay."""
from __future__ import annotations

from dataclasses import replace

import pytest

from igra.arcs import Role
from igra.bounds import bound
from igra.characterize import Characterizer, Options
from igra.decks import render
from igra.measure.constraint import CheckRun, TableTask, scenario
from igra.simulate import Simulator
from igra.spice import SpiceError


@pytest.fixture
def setup_table(work):
    """The DFFHQNx1 setup check of D rising to CLK rising, at one grid point."""
    ch = Characterizer(Options(cells=["DFFHQNx1"], work=work))
    rec, path = ch.recognise("DFFHQNx1")
    chk = next(c for a in rec.arcs if a.timing_type.role is Role.CHECK for _, cs in a.probes for c in cs
               if c.kind == "setup" and c.constrained_rising)
    task = TableTask(ch.bench(rec, path), scenario(rec.machine, chk), (20.0,), (20.0,), ch.pace,
                     min(ch.template.indices[1]), "DFFHQNx1 setup test", ch.conventions.time_scale)
    return task, Simulator(ch.setup)


@pytest.mark.parametrize("tau_ps", [40.0, 12.0])   # relaxed, and pushed out near the boundary
def test_a_trial_from_the_settled_start_equals_the_whole_walk(setup_table, tau_ps):
    task, sim = setup_table
    check = CheckRun(task.bench, task.scen, 20.0, 20.0, task.pace, task.load, task.context, task.starts(sim)[0])
    trial, checks, optional = check.transient(tau_ps * 1e-12)
    short = sim.run(render(task.bench, trial), trial.measure_names, "from the settled start", checks,
                    optional=optional)
    long = sim.run(render(task.bench, task.whole(trial)), ["d"], "after the whole walk", optional=optional)
    assert short["d"] is not None and 20e-12 < short["d"] < 200e-12
    assert bound("run.settled_start").holds(abs(short["d"] - long["d"]) * 1e12), (short["d"], long["d"])


def test_the_settled_start_decides_the_stored_value(setup_table):
    """Started from a state with the other value stored, the trial is refused: the `.ic` takes hold."""
    task, sim = setup_table
    state = task.starts(sim)[0]
    flipped = tuple((n, task.bench.vdd - v) for n, v in state)
    check = CheckRun(task.bench, task.scen, 20.0, 20.0, task.pace, task.load, task.context, flipped)
    trial, checks, optional = check.transient(40e-12)
    # without `stop when`, which would end the run at once: the output starts where it would stop
    deck = render(task.bench, replace(trial, stop_when=None))
    with pytest.raises(SpiceError, match=r"did not follow the plan: v\(QN\) in the settled start"):
        sim.run(deck, trial.measure_names, "flipped start", checks, optional=optional)


def test_a_trial_stops_once_the_output_is_at_its_rail(setup_table):
    """`stop when` ends the run early without moving the delay, where D's edge is over before CLK's
    starts (30 ps apart); where it is not (12 ps), the run goes to the end of its window."""
    task, sim = setup_table
    check = CheckRun(task.bench, task.scen, 20.0, 20.0, task.pace, task.load, task.context, task.starts(sim)[0])
    assert check.transient(12e-12)[0].stop_when is None
    trial, checks, optional = check.transient(30e-12)
    assert trial.stop_when is not None
    stopped = sim.run(render(task.bench, trial), trial.measure_names, "stopped", checks, optional=optional)
    full = sim.run(render(task.bench, replace(trial, stop_when=None)), trial.measure_names, "to the end", checks,
                   optional=optional)
    assert stopped["fin"] is None and full["fin"] is not None
    assert stopped["d"] == full["d"]
