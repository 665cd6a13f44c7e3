"""Shared fixtures. The kit and ngspice are required: a missing one fails the tests, never skips them."""
from __future__ import annotations

from pathlib import Path

import pytest

from igra.kit import Kit

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit() -> Kit:
    return Kit.from_env()


@pytest.fixture
def work(tmp_path) -> Path:
    """A fresh work folder (cache, failed decks) per test."""
    return tmp_path / "work"


MUTATION_TABLE = pytest.StashKey[list]()


@pytest.fixture
def mutation_table(request) -> list:
    """Rows (patch, what it plants, its tests, failed as expected) of the planted code bugs run so far."""
    return request.config.stash.setdefault(MUTATION_TABLE, [])


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    rows = config.stash.get(MUTATION_TABLE, [])
    if not rows:
        return
    tr = terminalreporter
    caught = sum(r[3] == "yes" for r in rows)
    tr.section(f"planted code bugs: {caught} of {len(rows)} failed their tests as expected")
    tr.write_line("| patch | planted | tests | failed as expected |")
    tr.write_line("|---|---|---|---|")
    for row in sorted(rows):
        tr.write_line("| " + " | ".join(row) + " |")
