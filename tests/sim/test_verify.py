"""`igra verify` on the libraries CI writes: every kind of entry consistent with its independent
experiment (a fixed count of points per kind), and six planted faults each caught on the entry they
were planted in, for the reason they must be."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from igra.verify import independent as iv

from igra.verify.independent import criterion as iv_criterion, library as iv_library, report as iv_report, run as iv_run


POINTS = 1      # entries checked per kind of entry on the CI library
SAMPLES = Path(__file__).parents[2] / "samples"


@pytest.fixture(scope="session")
def verified(merged, library, jobs, tmp_path_factory, notes):
    findings = iv.verify(merged, library[0].kit, POINTS, jobs, tmp_path_factory.mktemp("verify"))
    notes.append("Independent verification of the CI library (igra verify, "
                 f"{POINTS} point per kind of entry):")
    notes.extend(f"  {k}: {c} of {n} consistent, worst distance {w}" for k, n, c, w in iv_report.rows(findings))
    return findings


def test_every_sampled_entry_of_the_ci_library_is_consistent(verified):
    bad = [str(f) for f in verified if not f.consistent]
    assert not bad, "\n".join(bad)


def test_every_kind_of_entry_the_library_holds_was_checked(verified, merged):
    checked = {f.kind.split(" (")[0] for f in verified}
    lib = iv.Library.read(merged)
    for kind in iv_run.kinds(lib):
        if kind == "capacitance":
            assert {"rise_capacitance", "fall_capacitance"} <= checked
        elif kind.endswith((" rise", " fall")):
            tt, d = kind.rsplit(" ", 1)
            assert {f"{tt} cell_{d}", f"{tt} {d}_transition"} <= checked, kind
        else:
            assert kind in checked, kind


# --- planted faults ---------------------------------------------------------------------------------
def _groups(lib, cell, pin):
    c = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"').startswith(cell + "_"))
    return c, next(p for p in c.get_groups("pin") if str(p.args[0]).strip('"') == pin)


def _timing(pin_group, related, timing_type, when=""):
    for t in pin_group.get_groups("timing"):
        a = {x.name: str(x.value).strip('"') for x in t.attributes}
        if a.get("related_pin") == related and a.get("timing_type") == timing_type and a.get("when", "") == when:
            return t
    raise LookupError((related, timing_type, when))


def _values(table_group) -> np.ndarray:
    rows = next(a.value for a in table_group.attributes if a.name == "values")
    return np.array([[float(x) for x in str(r).strip('"').split(",")] for r in np.atleast_1d(rows)])


def _set_values(table_group, values: np.ndarray) -> None:
    for attr in table_group.attributes:
        if attr.name == "values":
            attr.value = ['"' + ", ".join(f"{v:g}" for v in row) + '"' for row in np.atleast_2d(values)]


def _plant(src: Path, dst: Path, edit) -> Path:
    lib = parse_liberty(src.read_text())
    edit(lib)
    dst.write_text(str(lib))
    return dst


def _check(path: Path, kit, jobs, work, cell, pin, related, timing_type, table, point, when=""):
    lib = iv.Library.read(path)
    g = iv_library.entry(lib, cell, pin, related, timing_type, when)
    (finding,) = iv.verify(path, kit, 0, jobs, work, picks={iv_run.kind_of(g, table): [(g, table, point)]})
    return finding


def _record(report, name, finding):
    report.append(f"verify: {name}: caught on {finding}")


def _largest(values: np.ndarray) -> tuple[int, ...]:
    return tuple(int(i) for i in np.unravel_index(int(np.argmax(np.abs(values))), values.shape))


@pytest.mark.parametrize("timing_type, factor", (("setup_rising", 0.5), ("hold_rising", -1.0)), ids=("halved", "negated"))
def test_a_constraint_table_scaled(merged, kit, jobs, tmp_path, fault_report, timing_type, factor):
    _, pin = _groups(parse_liberty(merged.read_text()), "DFFHQNx1", "D")
    original = _values(_timing(pin, "CLK", timing_type).get_groups("fall_constraint")[0])
    point = _largest(original)

    def scale(lib):
        t = _timing(_groups(lib, "DFFHQNx1", "D")[1], "CLK", timing_type).get_groups("fall_constraint")[0]
        _set_values(t, factor * _values(t))
    f = _check(_plant(merged, tmp_path / "scaled.lib", scale), kit, jobs, tmp_path, "DFFHQNx1", "D", "CLK",
               timing_type, "fall_constraint", point)
    lower = factor * original[point] < original[point]
    assert not f.consistent and ("optimistic" if lower else "pessimistic") in f.reason
    _record(fault_report, f"{timing_type} fall_constraint times {factor:g}", f)


def test_rise_and_fall_constraint_swapped(merged, kit, jobs, tmp_path, fault_report):
    _, pin = _groups(parse_liberty(merged.read_text()), "DFFHQNx1", "D")
    t = _timing(pin, "CLK", "hold_rising")
    rise, fall = (_values(t.get_groups(n)[0]) for n in ("rise_constraint", "fall_constraint"))
    point = _largest(rise - fall)
    lowered = "rise_constraint" if fall[point] < rise[point] else "fall_constraint"

    def swap(lib):
        t = _timing(_groups(lib, "DFFHQNx1", "D")[1], "CLK", "hold_rising")
        r, f_ = t.get_groups("rise_constraint")[0], t.get_groups("fall_constraint")[0]
        r.group_name, f_.group_name = "fall_constraint", "rise_constraint"
    f = _check(_plant(merged, tmp_path / "swapped.lib", swap), kit, jobs, tmp_path, "DFFHQNx1", "D", "CLK",
               "hold_rising", lowered, point)
    assert not f.consistent and "optimistic" in f.reason
    _record(fault_report, "hold rise_constraint and fall_constraint swapped", f)


def test_setup_rising_written_as_setup_falling(merged, kit, jobs, tmp_path, fault_report):
    def falling(lib):
        t = _timing(_groups(lib, "DFFHQNx1", "D")[1], "CLK", "setup_rising")
        for attr in t.attributes:
            if attr.name == "timing_type":
                attr.value = "setup_falling"
    f = _check(_plant(merged, tmp_path / "falling.lib", falling), kit, jobs, tmp_path, "DFFHQNx1", "D", "CLK",
               "setup_falling", "rise_constraint", (3, 3))
    assert not f.consistent and "no condition of the group makes the check observable" in f.reason
    _record(fault_report, "setup_rising written as setup_falling", f)


def test_a_group_without_when_given_the_smallest_of_its_conditional_tables(kit, jobs, tmp_path, fault_report):
    src = SAMPLES / "asap7_R_TT" / "SDFHx2.lib"
    _, pin = _groups(parse_liberty(src.read_text()), "SDFHx2", "SE")
    tables = [_values(_timing(pin, "CLK", "setup_rising", w).get_groups("fall_constraint")[0])
              for w in ("!D * SI", "D * !SI")]
    point = _largest(np.max(tables, axis=0) - np.min(tables, axis=0))

    def smallest(lib):
        t = _timing(_groups(lib, "SDFHx2", "SE")[1], "CLK", "setup_rising").get_groups("fall_constraint")[0]
        _set_values(t, np.min(tables, axis=0))
    path = _plant(src, tmp_path / "smallest.lib", smallest)
    static = [f for f in iv_run.worst_of_conditionals(iv.Library.read(path)) if not f.consistent]
    assert [(f.group.pin, f.group.timing_type, f.table.split()[0]) for f in static] == \
        [("SE", "setup_rising", "fall_constraint")]
    f = _check(path, kit, jobs, tmp_path, "SDFHx2", "SE", "CLK", "setup_rising", "fall_constraint", point)
    assert not f.consistent and "optimistic" in f.reason
    _record(fault_report, "SDFHx2 SE setup fall_constraint without when given the smaller conditional table", f)


def test_a_capacitance_off_by_two(merged, kit, jobs, tmp_path, fault_report):
    def double(lib):
        _, pin = _groups(lib, "DFFHQNx1", "D")
        for attr in pin.attributes:
            if attr.name in ("capacitance", "rise_capacitance"):
                attr.value = 2 * float(attr.value)
            elif attr.name == "rise_capacitance_range":
                attr.value = [2 * float(v) for v in attr.value]
    path = _plant(merged, tmp_path / "doubled.lib", double)
    g = iv_library.entry(iv.Library.read(path), "DFFHQNx1", "D", "D", "capacitance")
    found = iv.verify(path, kit, 0, jobs, tmp_path, picks={"capacitance": [(g, "", ())]})
    bad = {f.table: f for f in found if not f.consistent}
    assert set(bad) == {"rise_capacitance", "rise_capacitance_range low", "rise_capacitance_range high"}
    assert bad["rise_capacitance"].library == pytest.approx(2 * bad["rise_capacitance"].independent,
                                                         rel=iv_criterion.CAP_TOLERANCE)
    _record(fault_report, "D rise_capacitance doubled", bad["rise_capacitance"])


# --- `igra verify`'s exit status on one small cell: 0 when every entry is consistent, 1 when one is not ---------
@pytest.fixture(scope="module")
def verify_work(tmp_path_factory) -> Path:
    """One work folder (cache) for both runs: the copy differs in one table, so its other runs are cache hits."""
    return tmp_path_factory.mktemp("verify-exit")


def _igra_verify(lib: Path, work: Path):
    import subprocess
    import sys
    return subprocess.run([sys.executable, "-m", "igra.cli", "verify", str(lib), "--points", "1", "--jobs", "2",
                           "--work", str(work)], capture_output=True, text=True)


def _verdicts(stdout: str) -> dict[str, str]:
    """Entry (cell, group and table) → ok or FAIL, from the lines `igra verify` prints."""
    return {line[6:].split(" at (")[0]: line[:6].strip() for line in stdout.splitlines()}


INVX1_ENTRIES = ["A capacitance rise_capacitance", "A capacitance rise_capacitance_range low",
                 "A capacitance rise_capacitance_range high", "A capacitance fall_capacitance",
                 "A capacitance fall_capacitance_range low", "A capacitance fall_capacitance_range high",
                 "A capacitance capacitance read by OpenSTA", "A->Y combinational cell_fall",
                 "A->Y combinational fall_transition", "A->Y combinational cell_rise", "A->Y combinational rise_transition"]


def test_igra_verify_exits_0_on_a_consistent_cell(verify_work):
    r = _igra_verify(SAMPLES / "asap7_R_TT" / "INVx1.lib", verify_work)
    assert r.returncode == 0, r.stdout + r.stderr
    assert _verdicts(r.stdout) == {f"INVx1_ASAP7_75t_R {e}": "ok" for e in INVX1_ENTRIES}
    assert r.stderr.splitlines()[-1] == "11 of 11 entries consistent with their independent experiment"


def test_igra_verify_exits_1_on_a_cell_whose_cell_rise_is_doubled(verify_work, tmp_path):
    def double(lib):
        _, pin = _groups(lib, "INVx1", "Y")
        t = _timing(pin, "A", "combinational").get_groups("cell_rise")[0]
        _set_values(t, 2 * _values(t))
    path = _plant(SAMPLES / "asap7_R_TT" / "INVx1.lib", tmp_path / "INVx1.lib", double)
    r = _igra_verify(path, verify_work)
    assert r.returncode == 1, r.stdout + r.stderr
    assert _verdicts(r.stdout) == {f"INVx1_ASAP7_75t_R {e}": "FAIL" if e.endswith("cell_rise") else "ok"
                                   for e in INVX1_ENTRIES}
    assert r.stderr.splitlines()[-1] == "10 of 11 entries consistent with their independent experiment"
