"""The cache: values round-trip; a file that is not a cache, or a row that does not read, sends the user to
--rebuild-cache; a lock another process holds past the wait is told apart from both (the file is sound, so
the message never asks for it to be rebuilt), and a lock released within the wait is waited for."""
from __future__ import annotations

import sqlite3
import threading

import pytest

from igra.cache import Cache, CacheError


def test_values_round_trip(tmp_path):
    c = Cache(tmp_path / "cache.sqlite")
    c.put("k", {"tpd": 1.25e-11, "node:q": 0.7})
    assert c.get("k") == {"tpd": 1.25e-11, "node:q": 0.7}
    assert c.get("other") is None and len(c) == 1


def test_a_file_that_is_not_a_cache_asks_for_a_rebuild(tmp_path):
    path = tmp_path / "cache.sqlite"
    path.write_bytes(b"garbage" * 1000)
    with pytest.raises(CacheError, match=r"is unreadable \(file is not a database\); rerun with --rebuild-cache"):
        Cache(path)


def test_a_garbled_row_asks_for_a_rebuild(tmp_path):
    path = tmp_path / "cache.sqlite"
    Cache(path).put("k", {"tpd": 1.0})
    with sqlite3.connect(path) as db:
        db.execute("UPDATE result SET value = ? WHERE key = ?", ('{"tpd": 1.0', "k"))
    with pytest.raises(CacheError, match=r"holds an unreadable value under k… .*--rebuild-cache"):
        Cache(path).get("k")


def _holder(path, mode: str) -> sqlite3.Connection:
    """Another process's connection holding a lock on the file."""
    db = sqlite3.connect(path, isolation_level=None, check_same_thread=False)
    db.execute(f"BEGIN {mode}")
    return db


def test_a_lock_held_past_the_wait_at_opening_is_a_lock_not_a_corrupt_file(tmp_path):
    path = tmp_path / "cache.sqlite"
    holder = _holder(path, "EXCLUSIVE")      # a fresh file, not yet in WAL mode: every access waits
    try:
        with pytest.raises(CacheError) as err:
            Cache(path, lock_wait=0.2)
    finally:
        holder.rollback()
    assert "is locked by another process, still after 0.2 s (database is locked)" in str(err.value)
    assert "rebuild" not in str(err.value)


def test_a_write_lock_held_past_the_wait_at_a_put_is_a_lock(tmp_path):
    path = tmp_path / "cache.sqlite"
    c = Cache(path, lock_wait=0.2)
    holder = _holder(path, "IMMEDIATE")      # another writer
    try:
        with pytest.raises(CacheError, match=r"is locked by another process, still after 0.2 s") as err:
            c.put("k", {"tpd": 1.0})
    finally:
        holder.rollback()
    assert "rebuild" not in str(err.value)
    c.put("k", {"tpd": 1.0})                 # the lock gone, the same cache writes
    assert c.get("k") == {"tpd": 1.0}


def test_a_write_lock_released_within_the_wait_is_waited_for(tmp_path):
    path = tmp_path / "cache.sqlite"
    c = Cache(path, lock_wait=60)
    holder = _holder(path, "IMMEDIATE")
    holder.execute("INSERT INTO result (key, value) VALUES ('other', '{\"v\": 2.0}')")
    release = threading.Timer(0.3, holder.commit)
    release.start()
    try:
        c.put("k", {"tpd": 1.0})             # waits for the other writer's commit, then writes
    finally:
        release.join()
    assert c.get("k") == {"tpd": 1.0} and c.get("other") == {"v": 2.0}
