"""The ngspice engine, the cache and failure reporting, on small real decks of the kit's inverter."""
from __future__ import annotations

import sqlite3
from pathlib import Path

import pytest

from igra.cache import Cache, CacheError
from igra.characterize import Characterizer, Options
from igra.measure.delay import delay_task
from igra.simulate import HEAVY, Simulator
from igra.spice import SpiceError
from igra.stimulus import walk


@pytest.fixture
def inverter(work):
    ch = Characterizer(Options(cells=["INVx1"], work=work))
    rec, path = ch.recognise("INVx1")
    events = [e for a in rec.arcs for _, evs in a.probes for e in evs]
    rise = next(e for e in events if e.output_rising)
    fall = next(e for e in events if not e.output_rising)
    w = walk(rec.machine, [rise, fall])
    return ch, ch.bench(rec, path), w


def test_inverter_runs_and_second_run_is_cached(inverter):
    ch, bench, w = inverter
    task = delay_task(bench, w, 20, 1.44, ch.pace, "INVx1 test point")
    first = Simulator(ch.setup)
    values = task(first)
    assert first.stats.simulated == 1 and first.stats.cached == 0
    # ngspice's own effort counters reach the statistics: a healthy run takes a few iterations per point
    assert first.stats.timepoints > 20 and 1 <= first.stats.iterations / first.stats.timepoints < HEAVY
    assert first.stats.heavy == 0
    assert 1e-12 < values["d0"] < 50e-12 and 1e-12 < values["d1"] < 50e-12
    second = Simulator(ch.setup)
    assert task(second) == values
    assert second.stats.simulated == 0 and second.stats.cached == 1


def test_simulator_error_names_the_saved_deck(inverter):
    ch, bench, w = inverter
    task = delay_task(bench, w, 20, 1.44, ch.pace, "INVx1 broken on purpose")
    broken = task.deck.replace(f"X{bench.cell} ", f"X{bench.cell} extra_node ", 1)
    with pytest.raises(SpiceError) as caught:
        Simulator(ch.setup).run(broken, list(task.measures), task.context)
    err = caught.value
    assert err.deck is not None and err.deck.is_file() and err.deck.read_text() == broken
    assert "INVx1 broken on purpose" in str(err) and str(err.deck) in str(err)
    assert "too many" in str(err).lower() or "parameters" in str(err).lower()


def test_a_failed_measurement_never_gives_a_number(inverter):
    ch, bench, w = inverter
    task = delay_task(bench, w, 20, 1.44, ch.pace, "INVx1 measure past the end")
    stop = task.deck.split(".tran ")[1].split()[1]
    late = task.deck.replace(f".tran 1e-11 {stop}", ".tran 1e-11 50e-12")
    with pytest.raises(SpiceError, match="failed|no value"):
        Simulator(ch.setup).run(late, list(task.measures), task.context)


def test_corrupt_cache_is_reported_and_rebuilt(tmp_path):
    path = tmp_path / "cache.sqlite"
    path.write_bytes(b"this is not a database" * 100)
    with pytest.raises(CacheError, match="--rebuild-cache"):
        Cache(path)
    fresh = Cache.rebuild(path)
    fresh.put("k", {"x": 1.0})
    assert fresh.get("k") == {"x": 1.0} and len(fresh) == 1


def test_cache_survives_parallel_writers(tmp_path):
    a, b = Cache(tmp_path / "c.sqlite"), Cache(tmp_path / "c.sqlite")
    for i in range(50):
        a.put(f"a{i}", {"v": i})
        b.put(f"b{i}", {"v": -i})
    assert len(a) == 100 and b.get("a49") == {"v": 49}
    mode = sqlite3.connect(tmp_path / "c.sqlite").execute("PRAGMA journal_mode").fetchone()[0]
    assert mode == "wal"
