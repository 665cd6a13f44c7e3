"""The CI sample characterised afresh, once per test session, into a fresh work folder (no cache),
and the report CI prints at the end: each planted fault with its arc, value and bound, and the time
each stage took."""
from __future__ import annotations

import os
import time
from collections import defaultdict
from pathlib import Path

import pytest

from igra import gate
from igra.characterize import Characterizer, Options
from igra.liberty import merge
from igra import signoff_spec
from igra.signoff import verdict

# The fixed sample CI characterises: four sequential kinds on the full grid with every constraint
# table (the sign-off times the pipeline, which uses all four, at TT with them), and the combinational
# cells of the R_TT sample that Yosys and the flow use for the counter and the pipeline, so that CI
# signs off the same netlists as `make signoff` (with fewer cells the counter maps deeper and slower).
SEQUENTIAL = ["DFFHQNx1", "DHLx2", "ICGx3", "DFFASRHQNx1"]
COMBINATIONAL = ["INVx1", "BUFx2", "NAND2xp5", "NOR2xp33", "AND2x2", "OR2x2", "XOR2xp5", "XNOR2xp5", "AOI21xp5",
                 "OAI21xp5", "TIEHIx1", "TIELOx1"]
SAMPLES = Path(__file__).parents[2] / "samples"
REPORTS = Path(__file__).parents[2] / "reports"

JOBS = int(os.environ.get("IGRA_JOBS", os.cpu_count() or 1))   # workers (CI sets its core count)
OFFGRID_POINTS = 20     # points no table saw, drawn with a fixed seed
# No cell and kind past its bound is put to the independent experiment here: with the kit's tables too, that
# takes longer than CI has on 2 cores (`make samples` does it, 3 points each; test_accuracy_gate.py reads it)
FAULTS: list[str] = []                    # one line per caught fault, printed at the end
NOTES: list[str] = []                     # what the sign-off timed, and its verdict table
GATE: list[str] = []                      # what the accuracy gate left out of the CI sample, and why
STAGES: dict[str, float] = defaultdict(float)


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    start = time.monotonic()
    root = tmp_path_factory.mktemp("library")
    ch = Characterizer(Options(cells=SEQUENTIAL + COMBINATIONAL, out=root / "out", work=root / "work",
                               jobs=JOBS))
    results = ch.run()
    # what the committed FF and SS samples left out is left out here too: the sign-off times all three at once
    elsewhere = gate.missed_elsewhere([REPORTS / f"asap7_R_{c}.md" for c in ("FF", "SS")])
    gated = gate.write_gated(ch, results, OFFGRID_POINTS, elsewhere=elsewhere)
    STAGES["characterise the CI sample (ngspice)"] += time.monotonic() - start
    GATE.extend([f"{m.model} ({m.netlist}): {m.measured}, {m.bound.name}" for m in gated.misses] or ["nothing left out"])
    GATE.extend(f"a cell's own median past its kind's bound: {r['cell']} {r['kind']} {100 * r['median_error']:.1f} % "
                f"({r['bound']})" for r in gated.per_cell() if not r["within"] and r["median_error"] is not None)
    return ch, gate.leave_out(results, gated.misses), gated.paths, gated.points, gated


@pytest.fixture(scope="session")
def merged(library, tmp_path_factory) -> Path:
    """The CI sample's cells in one library (as `make samples` merges each corner)."""
    return merge.write(library[2], tmp_path_factory.mktemp("merged") / "igra_ci_TT.lib")


@pytest.fixture(scope="session")
def signoff(library, merged, tmp_path_factory):
    """Counter and pipeline through ORFS on the CI sample's TT library, timed at every scene of the spec:
    TT with the CI sample, FF and SS with the committed samples (no time on 2 cores for fresh ones)."""
    root = tmp_path_factory.mktemp("signoff")
    spec = signoff_spec.load()
    libraries = {"TT": merged,
                 **{c: SAMPLES / f"asap7_R_{c}" / f"igra_asap7_R_{c}.lib" for c in ("FF", "SS")}}
    results, _ = verdict.signoff(spec, list(spec.designs), libraries, library[0].kit, root / "run", JOBS)
    for res in results:
        for stage, seconds in res.seconds.items():
            STAGES[f"sign-off: {res.design.name} {stage}"] += seconds
    text = verdict.report(spec, results, [f"{c}: {p.name}" for c, p in libraries.items()])
    NOTES.append("Sign-off: the TT library characterised afresh by CI; FF and SS from the committed samples "
                 "(samples/asap7_R_FF, samples/asap7_R_SS).")
    NOTES.extend(text.split("## Gates")[0].split("## Verdicts")[1].strip().splitlines())
    judged = text.split("## The transistor-level judge")[1].split("Verdicts that differ")[0].strip().splitlines()
    NOTES.extend(["", "The transistor-level judge (ngspice with the routed wires against OpenSTA):"] + judged[2:] + [""])
    return spec, libraries, results, root


@pytest.fixture(scope="session")
def jobs() -> int:
    return JOBS


@pytest.fixture
def fault_report():
    return FAULTS


@pytest.fixture(scope="session")
def notes():
    return NOTES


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
    if GATE:
        terminalreporter.section("accuracy gate: left out of the CI sample's libraries")
        for line in GATE:
            terminalreporter.write_line(line)
    if NOTES:
        terminalreporter.section("sign-off")
        for line in NOTES:
            terminalreporter.write_line(line)
    if STAGES:
        terminalreporter.section("stage times")
        for stage, seconds in STAGES.items():
            terminalreporter.write_line(f"{seconds:8.1f} s  {stage}")
