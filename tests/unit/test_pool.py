"""The Dask executor gives the same values as the process pool, on a LocalCluster."""
from __future__ import annotations

import pytest

from igra.characterize import Characterizer, Options


@pytest.mark.parametrize("executor", ["process", "dask"])
def test_executors_agree(executor, tmp_path):
    base = Characterizer(Options(cells=["INVx1"], work=tmp_path / "a", jobs=2, checks=False))
    other = Characterizer(Options(cells=["INVx1"], work=tmp_path / "b", jobs=2, checks=False, executor=executor))
    a, b = base.run(), other.run()
    assert other.stats.simulated == base.stats.simulated > 0
    for key, tables in a[0].tables.items():
        for t, u in zip(tables, b[0].tables[key]):
            assert (t.values == u.values).all(), (key, t.name)
