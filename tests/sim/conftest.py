"""The CI sample characterised afresh, once per test session, into a fresh work folder (no cache)."""
from __future__ import annotations

import os

import pytest

from igra.characterize import Characterizer, Options
from igra.verify import offgrid

# The fixed sample CI characterises: four sequential kinds on the full grid, and the combinational
# cells Yosys needs to map a small design.
SEQUENTIAL = ["DFFHQNx1", "DHLx2", "ICGx3", "DFFASRHQNx1"]
COMBINATIONAL = ["INVx1", "BUFx2", "NAND2xp5", "NOR2xp33", "XOR2xp5", "TIEHIx1", "TIELOx1"]


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    root = tmp_path_factory.mktemp("library")
    ch = Characterizer(Options(cells=SEQUENTIAL + COMBINATIONAL, out=root / "out", work=root / "work",
                               jobs=os.cpu_count() or 1))
    results = ch.run()
    paths = ch.write(results)
    points = offgrid.check(ch, results, dict(zip([r.name for r in results], paths)), 20)
    return ch, results, paths, points
