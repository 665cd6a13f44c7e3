"""The CI sample merged into one library and used in a flow: OpenSTA reads it cleanly, times flows/pipeline.v
(setup, hold, SDF written and read back) and Yosys maps flows/counter.v onto it alone."""
from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from igra.liberty import merge, text
from igra import signoff_spec
from igra.opensta import liberty_complaints
from igra.verify import acceptance
from igra.verify.acceptance import sta_pipeline, yosys_map


@pytest.fixture(scope="module")
def merged(library, tmp_path_factory):
    _, _, paths, _, _ = library
    return merge.write(paths, tmp_path_factory.mktemp("merged") / "igra_ci.lib")


def _slower(lib, out):
    """A copy of the library with every table value doubled: a library that changed."""
    def double(m):
        return re.sub(r"-?[\d.]+(?:e[+-]?\d+)?", lambda n: repr(2 * float(n.group())), m.group())
    out.write_text(re.sub(r"values \((.*?)\);", double, lib.read_text(), flags=re.S))
    return out


def test_merged_library_reads_cleanly_in_opensta(library, merged):
    _, results, paths, _, _ = library
    raw = merged.read_text()
    names = [m.group(1) for m in text.CELL.finditer(raw)]
    assert names == sorted(f"{r.name}_ASAP7_75t_R" for r in results) and len(names) == len(paths)
    assert len(re.findall(r"^library \(", raw, re.M)) == 1 and "library (igra_ci)" in raw
    assert liberty_complaints(merged) == []


def test_duplicate_cell_or_other_header_fails_with_a_clear_message(library, tmp_path):
    _, _, paths, _, _ = library
    run = [sys.executable, "-m", "igra.cli", "merge", "--out", str(tmp_path / "dup.lib")]
    r = subprocess.run(run + [str(paths[0]), str(paths[1]), str(paths[0])], capture_output=True, text=True)
    assert r.returncode != 0 and not (tmp_path / "dup.lib").exists()
    cell = re.search(r"cell \((\S+)\)", paths[0].read_text()).group(1)
    assert f"duplicate cell {cell}" in r.stderr and str(paths[0]) in r.stderr
    other = tmp_path / "other.lib"
    other.write_text(paths[1].read_text().replace("nom_temperature : 25;", "nom_temperature : 125;"))
    r = subprocess.run(run + [str(paths[0]), str(other)], capture_output=True, text=True)
    assert r.returncode != 0 and f"{other}: header differs" in r.stderr


def test_pipeline_times_writes_and_reads_back_sdf(merged, tmp_path):
    sta = sta_pipeline(merged, tmp_path / "a")
    assert sta.complaints == []
    t = sta.liberty
    period = signoff_spec.load().designs["pipeline"].period
    assert math.isfinite(t.setup) and math.isfinite(t.hold) and abs(t.setup) < period and abs(t.hold) < period
    assert "Path Type: max" in sta.output and "Path Type: min" in sta.output
    assert len(t.arrivals) >= 2 and all(a > 0 for a in t.arrivals)
    if "timing_type : setup_rising" in merged.read_text():
        assert "library setup time" in sta.output and "library hold time" in sta.output
    sdf = sta.sdf_path.read_text()
    assert "(DELAYFILE" in sdf and "(INSTANCE r3)" in sdf and "(INSTANCE cg)" in sdf
    assert sta.annotated[1] > 50 and sta.sdf_complete
    assert sta.sdf.setup == pytest.approx(t.setup, abs=0.01)
    assert sta.sdf.hold == pytest.approx(t.hold, abs=acceptance.SDF_AGREEMENT)
    assert sta.sdf.arrivals == pytest.approx(t.arrivals, abs=0.01)
    slow = sta_pipeline(_slower(merged, tmp_path / "slow.lib"), tmp_path / "b")
    assert slow.complaints == []
    # every arrival through a cell grows; an arrival of the input delay alone (rst_n wired straight to
    # the flops' RESETN, timed by their recovery and removal checks) holds no table to double
    alone = signoff_spec.load().designs["pipeline"].input_delay
    pairs = list(zip(slow.liberty.arrivals, t.arrivals))
    assert all(s > a for s, a in pairs if a != alone) and all(s == a for s, a in pairs if a == alone)
    assert any(a != alone for _, a in pairs) and slow.liberty.setup < t.setup


def test_yosys_maps_the_counter_onto_the_library_alone(merged, tmp_path):
    yosys = yosys_map(merged, tmp_path)
    assert yosys.returncode == 0 and yosys.complaints == [] and yosys.generic == []
    assert yosys.cells["DFFHQNx1_ASAP7_75t_R"] == 8
    raw = merged.read_text()
    area = {m.group(1): float(re.search(r"area : ([\d.]+);", raw[m.start():]).group(1))
            for m in text.CELL.finditer(raw)}
    assert set(yosys.cells) <= set(area)
    assert yosys.area > 0 and yosys.area == pytest.approx(sum(n * area[c] for c, n in yosys.cells.items()), rel=1e-3)


def test_igra_flow_passes_on_the_merged_library(merged, tmp_path):
    r = subprocess.run([sys.executable, "-m", "igra.cli", "flow", "--lib", str(merged), "--out", str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert not re.search(r"^FAIL", r.stdout, re.M) and r.stdout.rstrip().endswith(f"PASS (logs, SDF and Yosys script in {tmp_path})")
    slacks = [float(s) for s in re.findall(r"^ok\s+worst (?:setup|hold) slack (-?[\d.]+) ps$", r.stdout, re.M)]
    assert len(slacks) == 2 and all(0 <= s < 500 for s in slacks)
    assert (tmp_path / "pipeline.sdf").stat().st_size > 0 and "no generic cell left" in r.stdout


# --- `igra flow --path-check`: exit 0 on the CI sample (its worst setup path at transistor level agrees with
# OpenSTA), exit 1 on the committed R TT library with every table doubled -------------------------------------
SAMPLE_TT = Path(__file__).parents[2] / "samples" / "asap7_R_TT" / "igra_asap7_R_TT.lib"
ROW = re.compile(r"^ +(\S+) (rise|fall): OpenSTA +(-?[\d.]+) ps, ngspice +(-?[\d.]+) ps$", re.M)


def _igra_flow(lib: Path, out: Path, *corner: str):
    return subprocess.run([sys.executable, "-m", "igra.cli", "flow", "--lib", str(lib), "--out", str(out), "--path-check",
                           "--work", str(out / "work"), *corner], capture_output=True, text=True)


def _path_check_line(stdout: str) -> str:
    (line,) = [x for x in stdout.splitlines() if "path check, transistor level against OpenSTA" in x]
    return line


def test_worst_setup_path_at_transistor_level_agrees_with_opensta_and_the_flow_exits_0(merged, tmp_path):
    from igra.verify import pathcheck
    r = _igra_flow(merged, tmp_path, "--flavour", "R", "--corner", "TT")     # the CI library's name gives neither
    assert r.returncode == 0, r.stdout + r.stderr
    assert not re.search(r"^FAIL", r.stdout, re.M)
    worst = re.fullmatch(r"ok    path check, transistor level against OpenSTA, worst stage (\d+\.\d) % \(the "
                         r"specification's timed_path bound, 10 %\):", _path_check_line(r.stdout))
    assert worst and float(worst[1]) <= 100 * pathcheck.BOUND
    rows = [(pin, edge, float(sta), float(spice)) for pin, edge, sta, spice in ROW.findall(r.stdout)]
    assert rows[-1][0].endswith("/D") and len(rows) >= 3
    assert all(spice > 0 for *_, spice in rows[1:])
    assert r.stdout.rstrip().endswith(f"{merged}: PASS (logs, SDF and Yosys script in {tmp_path})")


def test_igra_flow_with_the_path_check_exits_1_on_the_library_with_every_table_doubled(tmp_path):
    """OpenSTA's arrivals double, the transistor-level ones do not: the path check fails the flow."""
    r = _igra_flow(_slower(SAMPLE_TT, tmp_path / "slow.lib"), tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    worst = re.fullmatch(r"FAIL  path check, transistor level against OpenSTA, worst stage (\d+\.\d) % \(the "
                         r"specification's timed_path bound, 10 %\):", _path_check_line(r.stdout))
    assert worst and float(worst[1]) > 10
    assert r.stdout.rstrip().endswith(f"{tmp_path / 'slow.lib'}: FAIL (logs, SDF and Yosys script in {tmp_path})")
