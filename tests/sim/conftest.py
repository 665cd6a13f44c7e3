"""The CI sample characterised afresh, once per test session, into a fresh work folder (no cache),
and the report CI prints at the end: each planted fault with its arc, value and bound, and the time
each stage took."""
from __future__ import annotations

import os
import time
from collections import defaultdict

import pytest

from igra.characterize import Characterizer, Options
from igra.verify import offgrid

# The fixed sample CI characterises: four sequential kinds on the full grid (the constraint tables of
# the flip-flop and the latch too), and the combinational cells Yosys needs to map a small design.
SEQUENTIAL = ["DFFHQNx1", "DHLx2", "ICGx3", "DFFASRHQNx1"]
WITH_CHECKS = ("DFFHQNx1", "DHLx2")
COMBINATIONAL = ["INVx1", "BUFx2", "NAND2xp5", "NOR2xp33", "XOR2xp5", "TIEHIx1", "TIELOx1"]

JOBS = int(os.environ.get("IGRA_JOBS", os.cpu_count() or 1))   # workers (CI sets its core count)
FAULTS: list[str] = []                    # one line per caught fault, printed at the end
STAGES: dict[str, float] = defaultdict(float)


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    start = time.monotonic()
    root = tmp_path_factory.mktemp("library")
    ch = Characterizer(Options(cells=SEQUENTIAL + COMBINATIONAL, out=root / "out", work=root / "work",
                               jobs=JOBS, check_cells=WITH_CHECKS))
    results = ch.run()
    paths = ch.write(results)
    points = offgrid.check(ch, results, dict(zip([r.name for r in results], paths)), 20)
    STAGES["characterise the CI sample (ngspice)"] += time.monotonic() - start
    return ch, results, paths, points


@pytest.fixture(scope="session")
def jobs() -> int:
    return JOBS


@pytest.fixture
def fault_report():
    return FAULTS


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_call(item):
    start = time.monotonic()
    yield
    STAGES[item.module.__name__.split(".")[-1]] += time.monotonic() - start


def pytest_terminal_summary(terminalreporter):
    if FAULTS:
        terminalreporter.section("planted faults, each caught on its arc")
        for line in FAULTS:
            terminalreporter.write_line(line)
    if STAGES:
        terminalreporter.section("stage times")
        for stage, seconds in STAGES.items():
            terminalreporter.write_line(f"{seconds:8.1f} s  {stage}")
