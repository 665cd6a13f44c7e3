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
    """The cache file cannot be used; the message says how to rebuild it."""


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
    def __init__(self, path: Path):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        try:
            self._db = sqlite3.connect(self.path, timeout=60, isolation_level=None)
            self._db.execute("PRAGMA journal_mode=WAL")
            self._db.execute("CREATE TABLE IF NOT EXISTS result (key TEXT PRIMARY KEY, value TEXT NOT NULL)")
            self._db.execute("SELECT count(*) FROM result").fetchone()
        except sqlite3.DatabaseError as exc:
            raise CacheError(f"cache {self.path} is unreadable ({exc}); "
                             f"rerun with --rebuild-cache to start it afresh") from None

    @classmethod
    def rebuild(cls, path: Path) -> "Cache":
        """Delete the cache file (and its WAL companions) and start an empty one."""
        for suffix in ("", "-wal", "-shm"):
            Path(str(path) + suffix).unlink(missing_ok=True)
        return cls(path)

    def get(self, key: str) -> dict[str, float] | None:
        row = self._db.execute("SELECT value FROM result WHERE key = ?", (key,)).fetchone()
        return json.loads(row[0]) if row else None

    def put(self, key: str, values: dict[str, float]) -> None:
        self._db.execute("INSERT OR REPLACE INTO result (key, value) VALUES (?, ?)", (key, json.dumps(values)))

    def __len__(self) -> int:
        return self._db.execute("SELECT count(*) FROM result").fetchone()[0]

    def close(self) -> None:
        self._db.close()
