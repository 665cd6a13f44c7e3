"""Measured values keyed by the sha256 of everything that decides them.

The key covers the full deck text and the bytes of every file the deck includes or the simulator
loads (model card, OSDI library, libngspice itself, whose bytes pin its version), so a changed
netlist, model or simulator can never return a stale value. Only values are stored, never waveforms. SQLite in WAL mode lets several Igra
processes share one cache file.
"""
from __future__ import annotations

import hashlib
import json
import sqlite3
from functools import lru_cache
from pathlib import Path


class CacheError(RuntimeError):
    """The cache file cannot be used; the message says why and what to do."""


LOCK_WAIT = 60.0    # seconds SQLite waits for another process's write lock before giving up


def _refusal(path: Path, exc: sqlite3.Error, wait: float) -> CacheError:
    """A lock held past the wait by another process (the file is sound: wait, or use another work folder)
    told apart from a file that is not a readable cache (start it afresh)."""
    if isinstance(exc, sqlite3.OperationalError) and ("locked" in str(exc) or "busy" in str(exc)):
        return CacheError(f"cache {path} is locked by another process, still after {wait:g} s ({exc}): "
                          "another Igra run is writing it; let it end, or give this run its own --work folder")
    return CacheError(f"cache {path} is unreadable ({exc}); rerun with --rebuild-cache to start it afresh")


@lru_cache(maxsize=None)
def file_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def deck_key(deck: str, files: list[Path]) -> str:
    h = hashlib.sha256()
    h.update(deck.encode())
    for f in sorted(str(p) for p in files):
        h.update(f"\0{f}\0{file_digest(Path(f))}".encode())
    return h.hexdigest()


class Cache:
    def __init__(self, path: Path, lock_wait: float = LOCK_WAIT):
        self.path = Path(path)
        self.lock_wait = lock_wait
        self.path.parent.mkdir(parents=True, exist_ok=True)
        try:
            self._db = sqlite3.connect(self.path, timeout=lock_wait, isolation_level=None)
            self._db.execute("PRAGMA journal_mode=WAL")
            self._db.execute("CREATE TABLE IF NOT EXISTS result (key TEXT PRIMARY KEY, value TEXT NOT NULL)")
            self._db.execute("SELECT count(*) FROM result").fetchone()
        except sqlite3.DatabaseError as exc:
            raise _refusal(self.path, exc, lock_wait) from None

    def _execute(self, sql: str, args: tuple = ()) -> sqlite3.Cursor:
        try:
            return self._db.execute(sql, args)
        except sqlite3.DatabaseError as exc:
            raise _refusal(self.path, exc, self.lock_wait) from None

    @classmethod
    def rebuild(cls, path: Path) -> "Cache":
        """Delete the cache file (and its WAL companions) and start an empty one."""
        for suffix in ("", "-wal", "-shm"):
            Path(str(path) + suffix).unlink(missing_ok=True)
        return cls(path)

    def get(self, key: str) -> dict[str, float] | None:
        row = self._execute("SELECT value FROM result WHERE key = ?", (key,)).fetchone()
        if row is None:
            return None
        try:
            return json.loads(row[0])
        except json.JSONDecodeError as exc:
            raise CacheError(f"cache {self.path} holds an unreadable value under {key[:16]}… ({exc}); "
                             "rerun with --rebuild-cache to start it afresh") from None

    def put(self, key: str, values: dict[str, float]) -> None:
        self._execute("INSERT OR REPLACE INTO result (key, value) VALUES (?, ?)", (key, json.dumps(values)))

    def __len__(self) -> int:
        return self._execute("SELECT count(*) FROM result").fetchone()[0]

    def close(self) -> None:
        self._db.close()
