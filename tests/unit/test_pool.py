"""The Dask executor gives the same values as the process pool, on a LocalCluster; a stage with nothing to run
asks no executor."""
from __future__ import annotations

from pathlib import Path

import pytest

from igra.characterize import Characterizer, Options
from igra.pool import run_tasks
from igra.simulate import Setup


@pytest.mark.parametrize("executor", ["process", "dask"])
def test_executors_agree(executor, tmp_path):
    base = Characterizer(Options(cells=["INVx1"], work=tmp_path / "a", jobs=2, checks=False))
    other = Characterizer(Options(cells=["INVx1"], work=tmp_path / "b", jobs=2, checks=False, executor=executor))
    a, b = base.run(), other.run()
    assert other.stats.simulated == base.stats.simulated > 0
    for key, tables in a[0].tables.items():
        for t, u in zip(tables, b[0].tables[key]):
            assert (t.values == u.values).all(), (key, t.name)


class Answered:
    """A task the cache answers in the calling process."""
    def __init__(self, value):
        self.value = value

    def from_cache(self, simulator):
        return self.value

    def __call__(self, simulator):
        raise AssertionError("a task the cache answers is never run")


UNREACHABLE = "tcp://127.0.0.1:9"     # the discard port: no scheduler answers there


@pytest.mark.parametrize("tasks", [[], [Answered(3), Answered(1), Answered(2)]], ids=["no-task", "all-cached"])
def test_a_stage_with_nothing_to_run_asks_no_executor(tasks, tmp_path):
    """A combinational cell's constraint stage, or a stage the cache answers wholly, returns at once on Dask:
    the scheduler named is never contacted."""
    setup = Setup(Path("model.pm"), Path("bsimcmg.osdi"), tmp_path / "cache.sqlite", tmp_path / "failed")
    assert run_tasks(setup, tasks, 2, executor="dask", scheduler=UNREACHABLE) == [t.value for t in tasks]


@pytest.mark.parametrize("tasks", [[], [Answered(1)]], ids=["no-task", "all-cached"])
def test_an_unknown_executor_is_refused_even_with_nothing_to_run(tasks, tmp_path):
    setup = Setup(Path("model.pm"), Path("bsimcmg.osdi"), tmp_path / "cache.sqlite", tmp_path / "failed")
    with pytest.raises(ValueError, match="unknown executor 'threads': choose one of process, dask"):
        run_tasks(setup, tasks, 2, executor="threads")
