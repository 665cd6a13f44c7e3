"""Every gate on planted figures just past its bound (fails) and just inside it (passes), on both sides
(Igra above the reference and below it) and for each kind the gate covers: the off-grid check, the path
check, the sign-off stages, check-lib's tolerance (the kit-median gate: test_accuracy_gate.py)."""
from __future__ import annotations

from pathlib import Path
from string import Template

import numpy as np
import pytest

from igra import report
from igra import opensta
from igra.liberty.text import LibertyReadError
from igra.signoff.verdict import DELAY_FLOOR, STAGE_BOUND, StageRow, stage_rows
from igra.verify import faults, pathcheck
from igra.verify.offgrid import Point

REPO = Path(__file__).parents[2]
NAN = float("nan")
EPS = 1e-6                       # how far past (or short of) a bound a planted error lies
SIDES = pytest.mark.parametrize("sign", (1, -1), ids=("above", "below"))
LIMIT = pytest.mark.parametrize("margin, passes", ((EPS, False), (-EPS, True)), ids=("past", "inside"))


def planted(theirs, error: float, floor: float = 0.0) -> np.ndarray:
    """Values off `theirs` by `error` of max(|theirs|, floor) at every point (negative: below it)."""
    theirs = np.asarray(theirs, float)
    return theirs + error * np.maximum(np.abs(theirs), floor)


# --- off-grid points against OpenSTA's interpolation --------------------------------------------------------
DIRECT = {"rise": (31.0, 17.0), "fall": (24.0, 12.5)}


@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("k, what", ((0, "delay"), (1, "transition")))
@SIDES
@LIMIT
def test_an_off_grid_figure(edge, k, what, sign, margin, passes):
    sta_ = {e: tuple(planted(v, (-1) ** n * report.OFFGRID_BOUND / 2)) for n, (e, v) in enumerate(DIRECT.items())}
    figure = list(sta_[edge])
    figure[k] = float(planted(DIRECT[edge][k], sign * (report.OFFGRID_BOUND + margin)))
    sta_[edge] = tuple(figure)
    p = Point("NAND2xp33", "B", "Y", 17.3, 2.91, DIRECT, sta_)
    assert p.errors()[f"{edge} {what}"] == pytest.approx(report.OFFGRID_BOUND + margin, rel=1e-9)
    assert report.offgrid_beyond([p]) == (
        [] if passes else [f"NAND2xp33 B->Y slew=17.3 load=2.91 {edge} {what}: 5.00 %"])


class _Figures(Point):
    """A point whose errors are given as they are (a NaN as a NaN)."""
    def errors(self) -> dict[str, float]:
        return self.sta


@pytest.mark.parametrize("where", (0, 1, 2), ids=("first", "middle", "last"))
def test_an_off_grid_figure_that_is_not_a_number_is_beyond_its_bound_among_figures_within(where):
    """A NaN error of one figure among points within the bound: listed by the report and a miss of the gate."""
    from igra import gate
    points = [_Figures(c, "B", "Y", 17.3, 2.91, DIRECT, {"rise delay": 0.01, "fall delay": 0.02}) for c in "ABC"]
    points[where] = _Figures(points[where].cell, "B", "Y", 17.3, 2.91, DIRECT, {"rise delay": 0.01, "fall delay": NAN})
    cell = "ABC"[where]
    assert report.offgrid_beyond(points) == [f"{cell} B->Y slew=17.3 load=2.91 fall delay: nan %"]
    assert [(m.cells, m.measured) for m in gate.offgrid_misses(points, dict.fromkeys("ABC", "extracted"))] == [
        ((cell,), "fall delay nan % at slew 17.3, load 2.91")]


@pytest.mark.parametrize("sta, direct, errors", [
    ({"rise": (NAN, 17.0), "fall": (24.0, 12.5)}, DIRECT, {"rise delay": np.inf, "rise transition": 0.0}),
    ({"rise": (31.0, 17.0)}, DIRECT, {"fall delay": np.inf, "fall transition": np.inf}),
    ({"rise": (31.0, 17.0), "fall": (24.0, 12.5)}, {"rise": (31.0, NAN), "fall": (24.0, 12.5)},
     {"rise transition": np.inf}),
    ({"rise": (31.0, 17.0), "fall": (24.0, 12.5)}, {}, {"direct run": np.inf}),
], ids=["interpolation-nan", "interpolation-missing", "direct-nan", "no-direct-run"])
def test_an_off_grid_figure_without_a_number_is_infinitely_far_and_fails(sta, direct, errors):
    p = Point("NAND2xp33", "B", "Y", 17.3, 2.91, direct, sta)
    assert {k: e for k, e in p.errors().items() if k in errors} == errors
    assert [line.split(": ")[0] for line in report.offgrid_beyond([p])] == [
        f"NAND2xp33 B->Y slew=17.3 load=2.91 {k}" for k in errors if errors[k] == np.inf]


# --- the path check: transistor-level arrivals against OpenSTA's ------------------------------------------------
@SIDES
@LIMIT
def test_a_path_pin_against_opensta(sign, margin, passes):
    rows = [{"pin": "r1/CLK", "edge": "rise", "opensta": 20.0, "ngspice": 40.0},   # the launching clock: not judged
            {"pin": "r1/QN", "edge": "fall", "opensta": 52.0,
             "ngspice": float(planted(52.0, sign * (pathcheck.BOUND + margin)))},
            {"pin": "r2/D", "edge": "fall", "opensta": 60.0, "ngspice": 63.0}]
    assert pathcheck.worst_error(rows) == pytest.approx(pathcheck.BOUND + margin, rel=1e-9)
    assert (pathcheck.worst_error(rows) <= pathcheck.BOUND) is passes


# --- the sign-off's stages against the kit's ---------------------------------------------------------------
@pytest.mark.parametrize("section, kit, floor", (
    ("arrival", 40.0, DELAY_FLOOR), ("arrival", 0.3, DELAY_FLOOR),      # a cell's stage; a wire's, under the floor
    ("required", 12.0, report.CHECK_FLOOR), ("required", -3.0, report.CHECK_FLOOR)),   # a library check time
    ids=("delay", "delay-under-floor", "check", "check-under-floor"))
@SIDES
@LIMIT
def test_a_stage_against_the_kits(section, kit, floor, sign, margin, passes):
    igra = float(planted(kit, sign * (STAGE_BOUND + margin), floor))
    assert StageRow(section, "x/Y", "^", "INVx1", igra, kit, floor).within is passes


def test_a_stage_the_kits_path_lacks_is_not_within_and_each_stage_has_its_floor():
    assert not StageRow("arrival", "x/Y", "^", "INVx1", 10.0, None, DELAY_FLOOR).within
    recovery = opensta.parse_path((Path(__file__).parents[1] / "cases" / "report_checks_pipeline.txt").read_text()
                              .split("Startpoint: l5")[0], "TT", "max")
    floors = {r.what: r.floor for r in stage_rows(recovery, recovery)}
    assert floors["library recovery time"] == report.CHECK_FLOOR
    assert {f for w, f in floors.items() if "/" in w} == {DELAY_FLOOR}


# --- check-lib: a library against a reference model, point by point -------------------------------------------
LIBERTY = Template("""library (tiny) {
  time_unit : "1$time";
  capacitive_load_unit (1, $cap);
  cell (DFFx1) {
    pin (CLK) { direction : input; }
    pin (D) {
      direction : input;
      rise_capacitance : $rise_capacitance;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("5, 40");
          index_2 ("5, 40");
          values ("$rise_constraint");
        }
      }
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("5, 40");
          index_2 ("1, 8");
          values ("$cell_rise");
        }
      }
    }
  }
}
""")
REFERENCE = {"rise_capacitance": np.array([[0.6]]), "rise_constraint": np.array([[-8.0, 3.5], [12.0, 21.0]]),
             "cell_rise": np.array([[14.0, 30.0], [22.0, 41.0]])}


def _liberty(path: Path, values: dict, unit: tuple[str, str, float, float] = ("ps", "ff", 1.0, 1.0)) -> Path:
    """The tiny library in the given time and capacitance units (with what one of them is in ps and fF)."""
    time, cap, ps, ff = unit
    rows = lambda v: '", "'.join(", ".join(repr(float(x)) for x in row) for row in v)
    path.write_text(LIBERTY.substitute(time=time, cap=cap, **{
        k: rows(v / (ff if k.endswith("capacitance") else ps)) for k, v in values.items()}))
    return path


@pytest.mark.parametrize("table, arc, at", (
    ("cell_rise", "CLK->QN rising_edge", (1, 0)), ("rise_constraint", "CLK->D setup_rising", (0, 0)),
    ("rise_capacitance", "pin D", (0, 0))))
@pytest.mark.parametrize("unit", (("ps", "ff", 1.0, 1.0), ("ns", "pf", 1e3, 1e3)), ids=("ps-ff", "ns-pf"))
@SIDES
@LIMIT
def test_a_value_against_the_reference_model(tmp_path, table, arc, at, unit, sign, margin, passes):
    tested = {k: v.copy() for k, v in REFERENCE.items()}
    tested[table][at] = planted(REFERENCE[table][at], sign * (faults.TOLERANCE + margin))
    findings = faults.check_library(_liberty(tmp_path / "tested.lib", tested, unit),
                                    _liberty(tmp_path / "reference.lib", REFERENCE))
    assert [(f.cell, f.arc, f.reason, f.bound) for f in findings] == ([] if passes else [
        ("DFFx1", arc, f"{table} value outside tolerance", f"{100 * faults.TOLERANCE:g} %")])
    if not passes and table != "rise_capacitance":
        assert findings[0].value.endswith(f"(error 10.0 % at index {at})")


# --- check-lib: what it cannot judge is a finding or an error, never a pass ------------------------------------


@pytest.mark.parametrize("table", ("cell_rise", "rise_constraint"))
@pytest.mark.parametrize("nan_at, far_at", (((0, 0), (1, 1)), ((1, 1), (0, 0))), ids=("nan-first", "nan-last"))
def test_a_value_that_is_not_a_number_is_a_finding_that_hides_no_other_point(tmp_path, table, nan_at, far_at):
    """A NaN at one point of one table, 2300 % off at another, the other tables within: both found on
    their arc and point, whichever comes first."""
    tested = {k: v.copy() for k, v in REFERENCE.items()}
    tested[table][nan_at] = NAN
    tested[table][far_at] = 24 * REFERENCE[table][far_at]
    arc = {"cell_rise": "CLK->QN rising_edge", "rise_constraint": "CLK->D setup_rising"}[table]
    ref = REFERENCE[table]
    findings = faults.check_library(_liberty(tmp_path / "tested.lib", tested), _liberty(tmp_path / "reference.lib", REFERENCE))
    assert [(f.cell, f.arc, f.reason, f.value, f.bound) for f in findings] == [
        ("DFFx1", arc, f"{table} value not a finite number", f"nan vs {ref[nan_at]:.4g} at index {nan_at}",
         "a finite number"),
        ("DFFx1", arc, f"{table} value outside tolerance",
         f"{24 * ref[far_at]:.4g} vs {ref[far_at]:.4g} (error 2300.0 % at index {far_at})", f"{100 * faults.TOLERANCE:g} %")]


def test_a_reference_value_that_is_not_a_number_and_a_table_of_nan_are_findings(tmp_path):
    reference = {k: v.copy() for k, v in REFERENCE.items()}
    reference["cell_rise"][0, 1] = NAN
    findings = faults.check_library(_liberty(tmp_path / "tested.lib", REFERENCE), _liberty(tmp_path / "ref.lib", reference))
    assert [(f.arc, f.reason, f.value) for f in findings] == [
        ("CLK->QN rising_edge", "cell_rise value not a finite number", "30 vs nan at index (0, 1)")]
    tested = {k: np.full_like(v, NAN) for k, v in REFERENCE.items()}
    findings = faults.check_library(_liberty(tmp_path / "nan.lib", tested), _liberty(tmp_path / "reference.lib", REFERENCE))
    assert [(f.arc, f.reason, f.value) for f in findings] == [
        ("CLK->D setup_rising", "rise_constraint value not a finite number", "nan vs -8 at index (0, 0) (and 3 more)"),
        ("CLK->QN rising_edge", "cell_rise value not a finite number", "nan vs 14 at index (0, 0) (and 3 more)"),
        ("pin D", "rise_capacitance value not a finite number", "nan vs 0.6")]


def _altered(tmp_path: Path, old: str, new: str) -> Path:
    """The tiny library at the reference's values with one text replaced (it must occur exactly once)."""
    text = _liberty(tmp_path / "clean.lib", REFERENCE).read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "altered.lib"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, expected", [
    ("      rise_capacitance : 0.6;\n", "", [("pin D", "rise_capacitance missing", "absent", "present")]),
    ("    pin (CLK) { direction : input; }\n", "", [("pin CLK", "pin missing", "absent", "present")]),
    ("        cell_rise (delay_template) {\n          index_1 (\"5, 40\");\n          index_2 (\"1, 8\");\n"
     "          values (\"14.0, 30.0\", \"22.0, 41.0\");\n        }\n", "",
     [("CLK->QN rising_edge", "cell_rise missing", "absent", "present")]),
    ("timing_type : rising_edge;", "timing_type : falling_edge;",
     [("CLK->QN rising_edge", "timing_type mismatch", "falling_edge", "rising_edge"),
      ("CLK->QN falling_edge", "arc not in the reference", "falling_edge", "absent")]),
    ('values ("14.0, 30.0", "22.0, 41.0")', 'values ("14.0, 30.0", "22.0")',
     [("CLK->QN rising_edge", "cell_rise values unreadable", None, "a table of numbers")]),
    ('values ("14.0, 30.0", "22.0, 41.0")', 'values ("14.0, 30.0", "22.0, forty-one")',
     [("CLK->QN rising_edge", "cell_rise values unreadable", "could not convert string to float: ' forty-one'",
       "a table of numbers")]),
], ids=["capacitance-removed", "pin-removed", "table-removed", "arc-renamed", "row-truncated", "value-garbled"])
def test_what_the_tested_library_lacks_or_garbles_is_a_finding_on_its_arc(tmp_path, old, new, expected):
    """One pin, table or arc of the tested library removed or garbled among good ones: a finding on it alone."""
    findings = faults.check_library(_altered(tmp_path, old, new), _liberty(tmp_path / "reference.lib", REFERENCE))
    assert [(f.arc, f.reason, f.value if e[2] is not None else None, f.bound) for f, e in zip(findings, expected)] == \
        expected and len(findings) == len(expected)
    assert all(f.cell == "DFFx1" for f in findings)


def test_a_cell_either_library_lacks_is_a_finding(tmp_path):
    reference = _liberty(tmp_path / "reference.lib", REFERENCE)
    two = tmp_path / "two.lib"
    two.write_text(reference.read_text().replace("  cell (DFFx1) {", "  cell (INVx9) { }\n  cell (DFFx1) {"))
    assert [(f.cell, f.reason) for f in faults.check_library(two, reference)] == [("INVx9", "cell not in the reference")]
    assert [(f.cell, f.reason) for f in faults.check_library(reference, two)] == [("INVx9", "cell missing")]


@pytest.mark.parametrize("old, new, error", [
    ("  cell (DFFx1) {", "  cell (DFFx1) {{", "cannot read Liberty .*altered.lib"),
    ('  time_unit : "1ps";\n', "", "library tiny has no time_unit: its values cannot be compared"),
    ("rise_capacitance : 0.6;", "rise_capacitance : much;", r"altered.lib: cell DFFx1 pin D rise_capacitance is "
                                                             r"'much', not a number"),
], ids=["braces", "no-time-unit", "capacitance-garbled"])
@pytest.mark.parametrize("side", ("tested", "reference"))
def test_a_library_that_does_not_read_is_an_error_naming_it(tmp_path, old, new, error, side):
    altered, clean = _altered(tmp_path, old, new), _liberty(tmp_path / "reference.lib", REFERENCE)
    with pytest.raises(LibertyReadError, match=error):
        faults.check_library(*((altered, clean) if side == "tested" else (clean, altered)))


def test_a_reference_without_a_cell_or_a_tolerance_that_is_no_number_is_an_error(tmp_path):
    tested = _liberty(tmp_path / "tested.lib", REFERENCE)
    empty = tmp_path / "empty.lib"
    empty.write_text('library (empty) {\n  time_unit : "1ps";\n  capacitive_load_unit (1, ff);\n}\n')
    with pytest.raises(LibertyReadError, match=f"{empty} holds no cell: {tested} cannot be checked against it"):
        faults.check_library(tested, empty)
    for tolerance in (NAN, 0.0, -0.1, np.inf):
        with pytest.raises(ValueError, match=f"a tolerance of {tolerance} judges nothing"):
            faults.check_library(tested, tested, tolerance)


# --- igra check-lib's exit status, on a sample library ----------------------------------------------------------
INV = REPO / "samples" / "asap7_R_TT" / "INVx1.lib"
INV_CELL_RISE = ('            "7.19089, 10.2395, 16.208, 28.0033, 51.2775, 97.8854, 191.152", \\\n'
                 '            "9.01134, 12.0841, 18.0155, 29.9348, 53.2398, 99.8458, 193.148", \\\n')


def _inv(tmp_path: Path, change=None) -> Path:
    """A copy of the committed INVx1 sample, its cell_rise's first two rows changed by `change`."""
    text = INV.read_text()
    assert text.count(INV_CELL_RISE) == 1
    rows = INV_CELL_RISE
    if change is not None:
        rows = "".join(f'            "{", ".join(change(float(x)) for x in line.split(chr(34))[1].split(", "))}", \\\n'
                       for line in INV_CELL_RISE.splitlines())
    path = tmp_path / "INVx1.lib"
    path.write_text(text.replace(INV_CELL_RISE, rows))
    return path


@pytest.mark.parametrize("change, status, found", [
    (None, 0, []),
    (lambda x: repr(1.09 * x), 0, []),                                          # a close copy: 9 % off
    (lambda x: repr(2 * x), 1, ["INVx1_ASAP7_75t_R A->Y combinational: cell_rise value outside tolerance: 14.38 vs 7.191 "
                                 "(error 100.0 % at index (0, 0)) against 10 %"]),
    (lambda x: "nan" if x == 12.0841 else repr(x), 1,
     ["INVx1_ASAP7_75t_R A->Y combinational: cell_rise value not a finite number: nan vs 12.08 at index (1, 1) against a finite "
      "number"]),
], ids=["itself", "close-copy", "one-table-doubled", "one-nan"])
def test_igra_check_lib_exits_0_on_a_pass_and_1_on_a_finding(tmp_path, capsys, change, status, found):
    from igra import cli
    tested = _inv(tmp_path, change)
    assert cli.main(["check-lib", str(tested), "--against", str(INV)]) == status
    out, err = capsys.readouterr()
    assert out.splitlines() == found
    assert err == f"{len(found)} findings: {tested} against {INV} (tolerance 10 % per grid point)\n"


def test_igra_check_lib_exits_2_on_a_library_it_cannot_read_or_a_tolerance_that_is_no_number(tmp_path, capsys):
    from igra import cli
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(INV.read_text()[:len(INV.read_text()) // 2])
    assert cli.main(["check-lib", str(truncated), "--against", str(INV)]) == 2
    assert capsys.readouterr().err.startswith(f"igra: error: cannot read Liberty {truncated}: ")
    assert cli.main(["check-lib", str(INV), "--against", str(tmp_path / "missing.lib")]) == 2
    assert capsys.readouterr().err.startswith(f"igra: error: cannot read Liberty {tmp_path / 'missing.lib'}: ")
    assert cli.main(["check-lib", str(INV), "--against", str(INV), "--tolerance", "nan"]) == 2
    assert capsys.readouterr().err == "igra: error: a tolerance of nan judges nothing: a positive number is needed\n"


def test_the_igra_command_exits_with_check_libs_status(tmp_path):
    """The installed command, not only its function: 0 against itself, 1 with a table doubled."""
    import subprocess
    import sys
    igra = Path(sys.executable).parent / "igra"
    run = lambda lib: subprocess.run([str(igra), "check-lib", str(lib), "--against", str(INV)], capture_output=True,
                                     text=True)
    assert run(INV).returncode == 0
    doubled = run(_inv(tmp_path, lambda x: repr(2 * x)))
    assert (doubled.returncode, doubled.stdout.count("value outside tolerance")) == (1, 1)


@pytest.mark.parametrize("order", (1, -1), ids=("forward", "reversed"))
def test_a_shift_that_is_not_a_number_is_the_largest_of_its_kind_whatever_the_order(monkeypatch, order):
    ref = np.array([[10.0, 20.0], [40.0, 50.0]])
    moved = [ref + np.array([[0.0, 9.0], [0.0, 0.0]]), np.where(ref == 40.0, NAN, ref + 0.1)]
    found = [faults.Pair("AND2x2", f"{pin}->Y combinational", "combinational", "cell_rise", got, ref)
             for pin, got in zip("AB", moved)][::order]
    monkeypatch.setattr(faults, "read", lambda path: path)
    monkeypatch.setattr(faults, "pairs", lambda test, reference: iter(found))
    worst, unpaired = faults.shifts(Path("tested.lib"), Path("reference.lib"))
    assert worst == {("combinational", "cell_rise"): (np.inf, "AND2x2 B->Y combinational at (1, 0): nan vs 40.0000")}
    assert unpaired == []
