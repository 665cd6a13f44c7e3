"""The CI sample characterised afresh: tables on the shipped grids and close to the shipped tables,
read by OpenSTA without a warning, equal to direct ngspice runs off the grid and at a grid point."""
from __future__ import annotations

import itertools
import re
import subprocess

import numpy as np
import pytest

from igra import gate, report
from igra.bounds import bound
from igra.verify import sanity
from igra.measure.delay import delay_task
from igra.stimulus import walk
from igra.opensta import liberty_complaints
from igra.verify.independent.cell import expression


def test_every_delay_table_on_its_grid_and_near_the_shipped_one(library):
    ch, results, paths, _, gated = library
    rows = report.table_rows(results)
    delay = [r for r in rows if r["table"] in report.DELAY_KINDS]
    inputs = {res.name: res.recognised.pins.inputs for res in results}
    for r in delay:
        assert r["transients"] % 49 == 0 and r["grid"] == [7, 7], r
        if r["timing_type"] in ("rising_edge", "falling_edge"):
            assert r["transients"] == 49, r      # one event each way: one transient per grid point
        elif " when " in r["arc"]:
            # one transient per grid point and side assignment the `when` covers
            related, when = r["arc"].split("->")[0], r["arc"].split(" when ")[1]
            sides = [p for p in inputs[r["cell"]] if p != related]
            covered = sum(expression(when)(dict(zip(sides, bits))) == 1
                          for bits in itertools.product((0, 1), repeat=len(sides)))
            assert r["transients"] == 49 * covered, r
    # every delay, transition and capacitance kind of the extracted cells within its bound: no cell left out
    assert [m.model for m in gated.misses if m.whole] == []
    medians = gate.kind_medians(rows, "extracted")
    assert all(bound("kit_median.extracted").holds(medians[k]) for k in gate.CELL_KINDS), medians


def test_the_written_libraries_hold_nothing_the_gate_left_out(library):
    _, results, paths, _, gated = library
    assert gate.written_misses(paths, gated.misses) == []
    assert gate.kit_misses(report.table_rows(results)) == []     # what is written meets every kit-median bound
    assert [p.stem for p in paths] == [r.name for r in results]


def test_clock_to_q_uses_the_x2_grid_where_the_kit_does(library):
    _, results, _, _, _ = library
    dhl = next(r for r in results if r.name == "DHLx2")
    clk = next(t for k, t in dhl.tables.items() if k[1] == "CLK" and k[2] == "rising_edge")
    assert clk[0].index[1][-1] > 46.08     # the shipped DHLx2 table has larger loads than the template


def test_opensta_reads_every_library_without_warning(library):
    _, _, paths, _, _ = library
    assert liberty_complaints(*paths) == []


def test_the_ci_library_passes_library_sanity(merged):
    """The CI sample, merged, checked as every committed sample is (make sanity): no finding."""
    checked = sanity.check_library(merged)
    assert checked.cells == 16 and checked.tables > 100
    assert [f.line() for f in checked.findings] == []


def test_off_grid_points_agree_with_opensta_interpolation(library):
    _, _, _, points, _ = library
    assert len(points) == 20
    assert report.offgrid_beyond(points) == []


def test_a_table_value_equals_a_batch_ngspice_run(library, tmp_path, kit):
    ch, results, _, _, _ = library
    res = next(r for r in results if r.name == "DFFHQNx1")
    rec = res.recognised
    arc = next(a for a in rec.arcs if a.timing_type.value == "rising_edge")
    w = walk(rec.machine, arc.delay_events)
    table = res.tables[arc.key()][0]
    assert table.name == "cell_rise"
    i, j = 3, 4
    task = delay_task(res.bench, w, table.index[0][i], table.index[1][j], res.pace, "batch check")
    deck = tmp_path / "point.sp"
    deck.write_text(task.deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {kit.osdi}\nset num_threads=1\n")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300).stdout
    k = next(n for n, s in enumerate(w.steps) if s.event is not None and s.event.output_rising)
    batch = float(re.search(rf"^d{k}\s*=\s*(\S+)", out, re.M).group(1)) / ch.conventions.time_scale
    assert table.values[i, j] == pytest.approx(batch, rel=1e-6)


def test_confirmation_evidence_for_the_asynchronous_flop(library):
    _, results, _, _, _ = library
    dff = next(r for r in results if r.name == "DFFASRHQNx1")
    sentences = [e.sentence() for e in dff.evidence]
    # QN rises when RESETN falls and falls when SETN falls: preset and clear confirmed at transistor level
    assert any(s.startswith("QN rises") and "after RESETN falls" in s for s in sentences)
    assert any(s.startswith("QN falls") and "after SETN falls" in s for s in sentences)
    assert all(0 < e.delay_ps < 2000 for e in dff.evidence)   # measured at the largest table load


def test_opensta_checks_setup_and_hold_between_two_flops(library):
    from igra.verify.acceptance import two_flop_checks
    _, results, paths, _, _ = library
    libs = [p for r, p in zip(results, paths) if r.name in ("DFFHQNx1", "INVx1")]
    found = two_flop_checks(*libs)
    dff = next(r for r in results if r.name == "DFFHQNx1")
    setup = next(t for k, ts in dff.tables.items() if k[2] == "setup_rising" for t in ts)
    hold = next(t for k, ts in dff.tables.items() if k[2] == "hold_rising" for t in ts)
    # the check values OpenSTA used lie within Igra's own tables (it interpolates them)
    digit = 1e-3      # ps: the last digit OpenSTA prints (report_checks -digits 3)
    assert setup.values.min() - digit <= -found["setup_time"] <= setup.values.max() + digit
    assert hold.values.min() - digit <= found["hold_time"] <= hold.values.max() + digit
    assert found["setup_slack"] > 0 and found["hold_slack"] > 0


def test_constraint_tables_near_the_shipped_ones_with_few_runs(library):
    _, _, _, _, gated = library
    rows = [r for r in gated.rows if "runs_per_point" in r]
    checks = report.check_summary(rows)
    assert {"setup_rising", "hold_rising", "setup_falling", "hold_falling", "min_pulse_width"} <= set(checks)
    # the kinds past their bound are exactly the ones the gate left out, arcs and not cells
    past = {tt for tt, v in checks.items()
            if v["median_error"] is None or not bound("kit_median.constraint").holds(v["median_error"])}
    own = [m for m in gated.misses if not gate.ELSEWHERE.search(m.measured)]
    assert {m.timing_type for m in own if m.timing_type in checks} == past
    assert bound("search.runs_per_point").holds(report.mean_runs_per_point(checks.values()))
