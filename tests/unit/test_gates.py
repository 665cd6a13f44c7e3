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
from igra.signoff.verdict import DELAY_FLOOR, STAGE_BOUND, StageRow, stage_rows
from igra.verify import faults, pathcheck
from igra.verify.offgrid import Point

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
