"""DFFHQNx1 characterised afresh: tables on the shipped grid, close to the shipped tables, read by
OpenSTA without a warning, and a table value equal to a direct ngspice batch run of the same deck."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from igra import report
from igra.characterize import Characterizer, Options
from igra.measure.delay import delay_task
from igra.stimulus import walk
from igra.verify import sta_read_liberty


@pytest.fixture(scope="module")
def dff(tmp_path_factory):
    root = tmp_path_factory.mktemp("dff")
    ch = Characterizer(Options(cells=["DFFHQNx1"], out=root / "out", work=root / "work",
                               jobs=os.cpu_count() or 1))
    results = ch.run()
    return ch, results, ch.write(results)


def test_tables_on_the_shipped_grid_and_close_to_it(dff):
    ch, results, _ = dff
    rows = report.table_rows(results)
    clk = [r for r in rows if r["arc"] == "CLK->QN rising_edge"]
    assert sorted(r["table"] for r in clk) == sorted(report.DELAY_KINDS)
    for r in clk:
        assert r["grid"] == [7, 7] and r["transients"] == 49
        assert r["median_error"] <= 0.10, r
    assert ch.stats.simulated == 49 + 1   # the table, and the confirmation run


def test_opensta_reads_it_without_warning(dff):
    _, _, paths = dff
    for path in paths:
        assert sta_read_liberty(path) == []


def test_a_table_value_equals_a_batch_ngspice_run(dff, tmp_path, kit):
    ch, results, _ = dff
    rec = results[0].recognised
    arc = next(a for a in rec.arcs if a.timing_type.value == "rising_edge")
    events = [evs[0] for name, evs in arc.probes if name.startswith("cell_")]
    w = walk(rec.machine, events)
    i, j = 3, 4
    slew, load = ch.template.indices[0][i], ch.template.indices[1][j]
    task = delay_task(ch.bench(rec, ch.kit.netlist), w, slew, load, ch.pace, "batch check")
    deck = tmp_path / "point.sp"
    deck.write_text(task.deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {kit.osdi}\nset num_threads=1\n")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300).stdout
    k = next(n for n, s in enumerate(w.steps) if s.event is not None and s.event.output_rising)
    batch = float(re.search(rf"^d{k}\s*=\s*(\S+)", out, re.M).group(1)) / ch.conventions.time_scale
    table = results[0].tables[arc.key()][0]
    assert table.name == "cell_rise"
    assert table.values[i, j] == pytest.approx(batch, rel=1e-6)
