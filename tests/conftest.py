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
