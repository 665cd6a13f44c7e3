"""The accuracy gate (igra/gate.py) on planted figures: each table kind just past its bound on each side
(left out) and just inside (written), for each netlist kind; one kind missing among several; a table no
kit table can show within; the off-grid gate per point; what a written library must not hold; and the
committed samples of every corner gated from their own reports."""
from __future__ import annotations

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from igra import gate, report
from igra.arcs import Role, TimingType
from igra.bounds import bound
from igra.characterize import CellResult
from igra.verify.offgrid import Point

REPO = Path(__file__).parents[2]
EPS = 1e-6
SIDES = pytest.mark.parametrize("sign", (1, -1), ids=("above", "below"))
LIMIT = pytest.mark.parametrize("margin, passes", ((EPS, False), (-EPS, True)), ids=("past", "inside"))
CONSTRAINTS = sorted(t.value for t in TimingType if t.role is Role.CHECK)
KIT = {"cell_rise": [[12.0, 25.0], [31.0, 64.0]], "cell_fall": [[9.5, 20.0], [27.0, 55.0]],
       "rise_transition": [[6.0, 18.0], [11.0, 40.0]], "fall_transition": [[5.0, 15.0], [9.0, 33.0]],
       "rise_capacitance": [0.52], "fall_capacitance": [0.49]}


def planted(theirs, error: float, floor: float = 0.0) -> np.ndarray:
    theirs = np.asarray(theirs, float)
    return theirs + error * np.maximum(np.abs(theirs), floor)


def _rows(kind: str, error: float, cell: str = "DFFx1", netlist: str = "extracted") -> list[dict]:
    """Three tables of one kind of one cell, off the kit's by 0, `error` and 5 × `error`: the median of
    their medians is |error|, the worst point far past it. A constraint kind is a timing_type."""
    check = kind not in KIT
    floor = report.CHECK_FLOOR if check else 0.0
    theirs = [[-2.0, 4.0], [12.0, 30.0]] if check else KIT[kind]
    extra = {"timing_type": kind, "runs_per_point": {"mean": 3.0, "max": 5}} if check else {"timing_type": ""}
    return [{"cell": cell, "netlist": netlist, "table": "rise_constraint" if check else kind, **extra,
             **report.table_errors(planted(theirs, e, floor), theirs, floor)} for e in (0.0, error, 5 * error)]


@pytest.mark.parametrize("netlist", ("extracted", "plain"))
@pytest.mark.parametrize("kind", gate.CELL_KINDS)
@SIDES
@LIMIT
def test_a_delay_transition_or_capacitance_kind_past_its_bound_leaves_its_cells_out(kind, netlist, sign, margin,
                                                                                      passes):
    b = gate.median_bound(kind, netlist)
    assert b.key == f"kit_median.{netlist}"
    rows = _rows(kind, sign * (b.value + margin), "DFFx1", netlist) + _rows(kind, sign * (b.value + margin), "INVx1",
                                                                             netlist)
    assert gate.kind_medians(rows, netlist)[kind] == pytest.approx(b.value + margin, rel=1e-9)
    misses = gate.kit_misses(rows)
    if passes:
        assert misses == []
    else:
        assert [(m.model, m.cells, m.timing_type, m.bound.key) for m in misses] == [
            ("cell DFFx1", ("DFFx1",), None, b.key), ("cell INVx1", ("INVx1",), None, b.key)]
        assert misses[0].measured == f"{kind} {100 * (b.value + margin):.1f} %"


@pytest.mark.parametrize("netlist", ("extracted", "plain"))
@pytest.mark.parametrize("timing_type", CONSTRAINTS)
@SIDES
@LIMIT
def test_a_constraint_kind_past_its_bound_leaves_its_arcs_out(timing_type, netlist, sign, margin, passes):
    b = gate.median_bound(timing_type, netlist)
    assert b.key == "kit_median.constraint"
    rows = _rows(timing_type, sign * (b.value + margin), "DFFx1", netlist) + _rows("cell_rise", 0.0, "DFFx1", netlist)
    misses = gate.kit_misses(rows)
    assert [(m.model, m.cells, m.timing_type) for m in misses] == (
        [] if passes else [(timing_type, ("DFFx1",), timing_type)])


def test_one_kind_past_among_several_leaves_out_that_kind_alone():
    ok = bound("kit_median.constraint").value - 0.01
    rows = (_rows("setup_rising", ok, "A") + _rows("hold_rising", 0.3, "A") + _rows("hold_rising", 0.3, "B")
            + _rows("setup_rising", ok, "B") + _rows("cell_rise", 0.02, "A") + _rows("cell_fall", 0.02, "B"))
    assert [(m.model, m.cells) for m in gate.kit_misses(rows)] == [("hold_rising", ("A", "B"))]


def test_one_cell_kind_past_among_several_leaves_out_every_cell_that_carries_it():
    rows = (_rows("cell_rise", 0.02, "A") + _rows("fall_transition", 0.2, "A") + _rows("cell_rise", 0.02, "B")
            + _rows("setup_rising", 0.9, "A") + _rows("setup_rising", 0.01, "B"))
    misses = gate.kit_misses(rows)
    # A goes whole; the constraint kind is judged again over B alone, and holds
    assert [(m.model, m.measured) for m in misses] == [("cell A", "fall_transition 20.0 %")]


def test_a_table_without_a_kit_table_leaves_out_its_cell_or_its_arcs_alone():
    lone = lambda cell, table, tt="": {"cell": cell, "netlist": "extracted", "table": table, "timing_type": tt,
                                       **({"runs_per_point": {}} if tt else {})}
    rows = _rows("cell_rise", 0.01, "A") + _rows("cell_rise", 0.02, "B") + [lone("B", "fall_transition")]
    assert [(m.model, m.cells, m.measured) for m in gate.kit_misses(rows)] == [
        ("cell B", ("B",), "no kit table for fall_transition")]
    # A's hold arcs have no kit table: they go, B's are judged alone (and hold, though A's would not)
    rows = (_rows("cell_rise", 0.01, "A") + _rows("cell_rise", 0.01, "B") + _rows("hold_rising", 0.02, "B")
            + _rows("hold_rising", 0.9, "A")[:1] + [lone("A", "rise_constraint", "hold_rising")])
    assert [(m.model, m.cells, m.measured, m.timing_type) for m in gate.kit_misses(rows)] == [
        ("hold_rising", ("A",), "no kit table", "hold_rising")]


def test_the_median_is_of_the_tables_medians_whatever_their_order():
    rows = _rows("cell_rise", 0.04, "A") + _rows("cell_rise", 0.2, "B") + _rows("cell_rise", 0.06, "C")
    for order in (rows, rows[::-1]):
        assert gate.kind_medians(order, "extracted")["cell_rise"] == pytest.approx(0.06)
        assert gate.cell_medians(order)[("B", "cell_rise")] == ("extracted", pytest.approx(0.2), 3)


# --- leaving out ---------------------------------------------------------------------------------------------
def _arc(pin, related, timing_type, when=""):
    key = (pin, related, timing_type, when)
    return SimpleNamespace(pin=pin, related_pin=related, when=when, timing_type=SimpleNamespace(value=timing_type),
                           key=lambda: key)


def _result(name: str) -> CellResult:
    arcs = [_arc("QN", "CLK", "rising_edge"), _arc("D", "CLK", "setup_rising"), _arc("D", "CLK", "hold_rising"),
            _arc("QN", "SETN", "preset", "RESETN"), _arc("QN", "SETN", "preset", "!RESETN")]
    return CellResult(name, SimpleNamespace(arcs=arcs), tables={a.key(): [name] for a in arcs})


def test_leave_out_drops_whole_cells_arcs_of_a_kind_and_single_timing_groups():
    results = [_result("A"), _result("B"), _result("C")]
    b = bound("kit_median.constraint")
    misses = [gate.Miss("cell B", ("B",), "extracted", "", b),
              gate.Miss("hold_rising", ("A",), "extracted", "", b, timing_type="hold_rising"),
              gate.Miss("C SETN->QN preset when !RESETN", ("C",), "extracted", "", bound("offgrid"),
                        arc=("QN", "SETN", "preset", "!RESETN"))]
    written = gate.leave_out(results, misses)
    assert [r.name for r in written] == ["A", "C"]
    assert {k[2] for k in written[0].tables} == {"rising_edge", "setup_rising", "preset"}
    assert sorted(k[3] for k in written[1].tables if k[2] == "preset") == ["RESETN"]
    assert len(results[0].tables) == 5      # the measured results are not changed


# --- off-grid gate per point --------------------------------------------------------------------------------
DIRECT = {"rise": (31.0, 17.0), "fall": (24.0, 12.5)}


def _point(cell: str, error: float, figure: tuple[str, int] = ("fall", 1), when: str = "") -> Point:
    sta = {e: list(v) for e, v in DIRECT.items()}
    sta[figure[0]][figure[1]] = float(planted(DIRECT[figure[0]][figure[1]], error))
    return Point(cell, "CLK", "QN", 17.3, 2.91, DIRECT, {e: tuple(v) for e, v in sta.items()}, "rising_edge", when)


@pytest.mark.parametrize("figure", (("rise", 0), ("rise", 1), ("fall", 0), ("fall", 1)))
@SIDES
@LIMIT
def test_one_off_grid_point_past_its_bound_leaves_out_its_timing_group(figure, sign, margin, passes):
    b = bound("offgrid")
    points = [_point("A", b.value / 2), _point("B", sign * (b.value + margin), figure, "D"), _point("C", -b.value / 2)]
    misses = gate.offgrid_misses(points, {"A": "extracted", "B": "extracted", "C": "plain"})
    if passes:
        assert misses == []
    else:
        assert [(m.model, m.cells, m.arc, m.bound.key) for m in misses] == [
            ("B CLK->QN rising_edge when D", ("B",), ("QN", "CLK", "rising_edge", "D"), "offgrid")]


# --- what a written library must not hold -----------------------------------------------------------------
SAMPLE = REPO / "samples" / "asap7_R_TT" / "DFFHQNx1.lib"


def test_a_written_library_holding_a_left_out_kind_is_found():
    b = bound("kit_median.constraint")
    held = gate.written_misses([SAMPLE], [gate.Miss("hold_rising", ("DFFHQNx1",), "extracted", "30 %", b,
                                                    timing_type="hold_rising")])
    assert held and all("hold_rising" in line and b.name in line for line in held)
    assert gate.written_misses([SAMPLE], [gate.Miss("hold_rising", ("DHLx2",), "extracted", "30 %", b,
                                                    timing_type="hold_rising")]) == []
    whole = gate.written_misses([SAMPLE], [gate.Miss("cell DFFHQNx1", ("DFFHQNx1",), "extracted", "", b)])
    assert any("capacitance" in line for line in whole) and any("rising_edge" in line for line in whole)


def test_the_left_out_section_is_read_back_as_written():
    b = bound("kit_median.constraint")
    misses = [gate.Miss("cell X", ("X",), "plain", "cell_fall 33.4 %", bound("kit_median.plain")),
              gate.Miss("non_seq_setup_rising", ("A", "B"), "extracted", "30.8 %", b, timing_type="non_seq_setup_rising"),
              gate.Miss("A CLK->QN rising_edge when D", ("A",), "extracted", "rise delay 5.10 %", bound("offgrid"),
                        arc=("QN", "CLK", "rising_edge", "D"))]
    text = "\n".join(report.gate_lines(gate.Gated([], [], misses)))
    assert gate.read_left_out(text) == misses
    assert gate.read_left_out("\n".join(report.gate_lines(gate.Gated([], [], [])))) == []
    with pytest.raises(ValueError, match="has no section '## Left out of the written library'"):
        gate.read_left_out("# a report written before the gate\n")
    wrong = "\n".join(report.gate_lines(gate.Gated([], [], misses[:1]))).replace("≤ 25 %", "≤ 30 %")
    with pytest.raises(ValueError, match="gives bound ≤ 30 % as kit_median.plain, the specification's is ≤ 25 %"):
        gate.read_left_out(wrong)


# --- the committed samples, every corner ---------------------------------------------------------------------
def _carriers(per_cell: dict) -> dict[tuple[str, str], set[str]]:
    """(netlist kind, table kind) → the cells the report's per-cell table shows carrying it."""
    out: dict = {}
    for (cell, kind), (netlist, _) in per_cell.items():
        out.setdefault((netlist, kind), set()).add(cell)
    return out


def corner_violations(text: str, merged: Path, where: str = "the report") -> list[str]:
    """What a committed corner's report and merged library break of the gate: a kind past its bound (or
    whose median is not a number, or that has no shipped table) whose cells are neither left out whole nor
    left out of that kind, and a left-out model the library holds. Each section it reads must be there
    and read whole (report.read_summary, gate.read_left_out, gate.read_per_cell raise)."""
    misses = gate.read_left_out(text, where)
    carriers = _carriers(gate.read_per_cell(text, where, required=True))
    out = []
    for (netlist, kind), median in report.read_summary(text, where, tuple(sorted({n for n, _ in carriers}))).items():
        if median is not None and gate.median_bound(kind, netlist).holds(median):
            continue
        shown = "no shipped table" if median is None else f"{100 * median:.1f} %"
        out += [f"{netlist} {kind} {shown}: {cell} written" for cell in sorted(carriers[(netlist, kind)])
                if not any(m.whole and m.cells == (cell,) or cell in m.cells and m.timing_type == kind
                           for m in misses)]
    return out + gate.written_misses([merged], misses)


def _committed(corner: str, reports: Path = REPO / "reports") -> tuple[str, Path, str]:
    path = reports / f"asap7_R_{corner}.md"
    return path.read_text(), REPO / "samples" / f"asap7_R_{corner}" / f"igra_asap7_R_{corner}.lib", str(path)


@pytest.mark.parametrize("corner", ("TT", "FF", "SS"))
def test_every_kind_past_its_bound_at_a_committed_corner_is_left_out_of_its_library(corner):
    assert corner_violations(*_committed(corner)) == []


@pytest.mark.parametrize("corner", ("TT", "FF", "SS"))
@LIMIT
def test_a_committed_corners_kind_planted_past_its_bound_is_caught(corner, margin, passes):
    """Each kind of the extracted summary of each committed corner, its median planted just past (0.1 %,
    the report's resolution, beyond) or just at its bound: past, its written cells are caught."""
    text, merged, _ = _committed(corner)
    for (netlist, kind), median in report.read_summary(text).items():
        b = gate.median_bound(kind, netlist)
        if netlist != "extracted" or median is None or not b.holds(median) or any(m.timing_type == kind for m in gate.read_left_out(text)):
            continue
        planted = 100 * b.value + (0.1 if margin > 0 else 0.0)
        row = re.compile(rf"^(\| {kind} \| \d+ \| )[\d.]+ %", re.M)
        section = text.split("## Against the shipped tables, extracted")[1].split("\n## ")[0]
        changed = text.replace(section, row.sub(lambda m: f"{m.group(1)}{planted:.1f} %", section, count=1))
        found = corner_violations(changed, merged)
        assert (found == []) is passes, (corner, kind, found)


def _line(text: str, start: str, after: str = "") -> int:
    """The index of the first line of `text` that starts with `start`, after the line `after` (if given)."""
    lines = text.splitlines()
    first = lines.index(after) if after else 0
    return next(i for i in range(first, len(lines)) if lines[i].startswith(start))


def _garbled(text: str, at: int, line: str) -> str:
    lines = text.splitlines()
    lines[at] = line
    return "\n".join(lines) + "\n"


EXTRACTED = report.AGAINST + "extracted netlists"


@pytest.mark.parametrize("corner", ("TT", "FF", "SS"))
@pytest.mark.parametrize("section, renamed", [
    (EXTRACTED, "## Against the kit's tables, extracted netlists"),
    (gate.PER_CELL, "## Median error per cell"),
    (report.LEFT_OUT, "## Left out"),
], ids=["summary", "per-cell", "left-out"])
def test_a_committed_corners_report_with_a_section_renamed_fails_its_check(tmp_path, corner, section, renamed):
    text, merged, where = _committed(corner)
    head = text.splitlines()[_line(text, section)]
    changed = text.replace(head, head.replace(section, renamed))
    plain = [line for line in text.splitlines() if line.startswith(report.AGAINST + "plain")]
    error = {EXTRACTED: f"{where} has '{plain[0]}': one section '{report.AGAINST}<netlist kind> netlists (<cells>)' "
                        "expected per netlist kind (extracted, plain)",
             gate.PER_CELL: f"{where} has no section '{gate.PER_CELL}' (one expected)",
             report.LEFT_OUT: f"{where} has no section '{report.LEFT_OUT}' (one expected)"}[section]
    with pytest.raises(ValueError, match=re.escape(error)):
        corner_violations(changed, merged, where)


@pytest.mark.parametrize("corner", ("TT", "FF", "SS"))
@pytest.mark.parametrize("section, start, garble, error", [
    (EXTRACTED, "| cell_fall |", lambda line: line.replace(" % | ", " | ", 1), "is not a row of the table of '{section}"),
    (EXTRACTED, "| setup_rising |", lambda line: line.replace(" | ", " | x", 1), "is not a row of the table of '{section}"),
    (EXTRACTED, "| table kind |", lambda line: line.replace("median error", "median"), "heads no summary table of"),
    (gate.PER_CELL, "| AND2x2 |", lambda line: line.replace(" | extracted | ", " | extract | "),
     "is not a row of the table of '{section}'"),
    (gate.PER_CELL, "| AND2x2 |", lambda line: line.replace("≤ 10 %", "≤ 12 %"), "gives bound ≤ 12 % for"),
    (report.LEFT_OUT, "| ", lambda line: line.rsplit(" | ", 1)[0] + " |", "is not a row of the table of '{section}'"),
], ids=["summary-row", "constraint-row", "summary-head", "per-cell-row", "per-cell-bound", "left-out-row"])
def test_a_committed_corners_report_with_one_row_garbled_among_good_ones_fails_its_check(corner, section, start, garble,
                                                                                          error):
    text, merged, where = _committed(corner)
    at = _line(text, start, next(line for line in text.splitlines() if line.startswith(section)))
    if section == report.LEFT_OUT:
        at += 2                                   # its first row, after the head and the rule
    line = garble(text.splitlines()[at])
    changed = _garbled(text, at, line)
    head = next(h for h in changed.splitlines() if h.startswith(section))
    message = (f"{where}, line {at + 1}: '{line}' " if section != report.LEFT_OUT else f"{where}: '{line}' ") + \
        error.format(section=head)
    with pytest.raises(ValueError, match=re.escape(message)):
        corner_violations(changed, merged, where)


@pytest.mark.parametrize("corner", ("TT", "FF", "SS"))
def test_a_committed_corners_median_that_is_not_a_number_is_past_its_bound(corner):
    """cell_fall's median in the extracted summary replaced by nan: every cell carrying it is written."""
    text, merged, where = _committed(corner)
    at = _line(text, "| cell_fall |", next(line for line in text.splitlines() if line.startswith(EXTRACTED)))
    line = re.sub(r"^(\| cell_fall \| \d+ \| )[\d.]+ %", r"\1nan %", text.splitlines()[at])
    carriers = _carriers(gate.read_per_cell(text, where, required=True))[("extracted", "cell_fall")]
    left = {c for m in gate.read_left_out(text) if m.whole for c in m.cells}
    assert corner_violations(_garbled(text, at, line), merged, where) == [
        f"extracted cell_fall nan %: {cell} written" for cell in sorted(carriers - left)]
    assert len(carriers - left) > 10


@pytest.mark.parametrize("corner", ("TT", "FF", "SS"))
@pytest.mark.parametrize("cut", ("before-per-cell", "in-per-cell", "in-summary-row"))
def test_a_committed_corners_report_cut_short_or_missing_fails_its_check(tmp_path, corner, cut):
    text, merged, where = _committed(corner)
    lines = text.splitlines(True)
    per_cell = _line(text, gate.PER_CELL)
    if cut == "before-per-cell":
        short, error = "".join(lines[:per_cell]), f"{where} has no section '{gate.PER_CELL}' (one expected)"
    elif cut == "in-per-cell":
        short, error = "".join(lines[:per_cell + 9]), f"{where} ends in section '{gate.PER_CELL}': the sections " \
                                                      "that follow it are missing"
    else:
        at = _line(text, "| cell_rise |")
        short, error = "".join(lines[:at]) + lines[at][:len(lines[at]) // 2], f"{where} has no section '{report.LEFT_OUT}'"
        head = _line(text, EXTRACTED)
        with pytest.raises(ValueError, match=re.escape(f"{where}, line {head + 1}: section '{lines[head].strip()}' is "
                                                       "the last one: the report ends before the sections that follow")):
            report.read_summary(short, where)
    with pytest.raises(ValueError, match=re.escape(error)):
        corner_violations(short, merged, where)
    (tmp_path / f"asap7_R_{corner}.md").write_text(short)
    with pytest.raises(ValueError, match=re.escape(error.replace(where, str(tmp_path / f"asap7_R_{corner}.md")))):
        corner_violations(*_committed(corner, tmp_path))
    with pytest.raises(FileNotFoundError, match=f"asap7_R_{corner}.md"):
        _committed(corner, tmp_path / "nowhere")


def test_the_summary_tables_are_read_back_as_written_a_nan_as_a_nan(tmp_path):
    rows = [{**r, "arc": "A->Y combinational", "grid": [2, 2], "transients": 4}
            for r in _rows("cell_rise", 0.04, "A") + _rows("hold_rising", 0.1, "A") + _rows("cell_fall", 0.02, "B", "plain")]
    rows[1] = {**rows[1], "median_error": float("nan"), "max_error": float("nan")}
    report.write(tmp_path / "r.md", tmp_path / "r.json", "run", {}, rows)
    read = report.read_summary((tmp_path / "r.md").read_text(), "r.md", ("extracted", "plain"))
    assert read.keys() == {("extracted", "cell_rise"), ("extracted", "hold_rising"), ("plain", "cell_fall")}
    assert np.isnan(read[("extracted", "cell_rise")])
    assert (read[("extracted", "hold_rising")], read[("plain", "cell_fall")]) == (pytest.approx(0.1), pytest.approx(0.02))


# --- NaN in the kit-median gate ------------------------------------------------------------------------------
@pytest.mark.parametrize("at", (0, 1, 2), ids=("first", "middle", "last"))
@pytest.mark.parametrize("kind", ("cell_rise", "hold_rising"))
def test_a_table_whose_error_is_not_a_number_leaves_its_kind_out(kind, at):
    """One table's median error NaN among tables well within: the kind's median is no number, and misses."""
    rows = _rows(kind, 0.01, "A") + _rows("cell_fall", 0.01, "A")
    rows[at] = {**rows[at], "median_error": float("nan")}
    assert np.isnan(gate.kind_medians(rows, "extracted")[kind])
    expected = ("cell A", "cell_rise nan %", None) if kind == "cell_rise" else ("hold_rising", "nan %", "hold_rising")
    assert [(m.model, m.measured, m.timing_type) for m in gate.kit_misses(rows)] == [expected]
    assert [(r["kind"], r["within"]) for r in gate.Gated([], rows, []).per_cell()] == sorted(
        [("cell_fall", True), (kind, False)])


# --- other corners' reports read back --------------------------------------------------------------------------
def test_another_corners_report_that_is_missing_misnamed_or_garbled_is_an_error(tmp_path):
    good = "\n".join(report.gate_lines(gate.Gated([], [], [gate.Miss("hold_rising", ("A",), "extracted", "30.1 %",
                                                                           bound("kit_median.constraint"),
                                                                           timing_type="hold_rising")])))
    (tmp_path / "asap7_R_SS.md").write_text(good)
    (tmp_path / "asap7_R_FF.md").write_text(good.replace("| extracted |", "| extractd |"))
    (tmp_path / "report.md").write_text(good)
    with pytest.raises(FileNotFoundError, match="asap7_R_TT.md"):
        gate.missed_elsewhere([tmp_path / "asap7_R_SS.md", tmp_path / "asap7_R_TT.md"])
    with pytest.raises(ValueError, match=re.escape(f"{tmp_path / 'report.md'}: a report of another corner is named "
                                                   "asap7_<flavour>_<corner>.md")):
        gate.missed_elsewhere([tmp_path / "asap7_R_SS.md", tmp_path / "report.md"])
    with pytest.raises(ValueError, match=re.escape(f"{tmp_path / 'asap7_R_FF.md'}: '| hold_rising | A | extractd | "
                                                   "30.1 % | ≤ 25 % | kit_median.constraint |' gives netlist 'extractd'")):
        gate.missed_elsewhere([tmp_path / "asap7_R_SS.md", tmp_path / "asap7_R_FF.md"])
    assert [(m.model, m.measured) for m in gate.missed_elsewhere([tmp_path / "asap7_R_SS.md"])] == [
        ("hold_rising", "30.1 % (missed at R SS)")]


def test_an_outlier_is_put_to_the_independent_experiment_at_grid_points_of_its_own_kind():
    from igra.verify import independent as iv
    lib = iv.Library.read(REPO / "samples" / "asap7_R_TT" / "ICGx3.lib")
    (kind, chosen), = gate.picks(lib, "ICGx3", "hold_rising", 3).items()
    assert kind == "hold_rising" and len(chosen) == 3
    for g, table, at in chosen:
        assert g.timing_type == "hold_rising" and table in g.tables
        assert all(0 <= i < len(ix) for i, ix in zip(at, g.tables[table].index))
    assert gate.picks(lib, "ICGx3", "hold_rising", 3) == gate.picks(lib, "ICGx3", "hold_rising", 3)   # fixed seed
    (kind, chosen), = gate.picks(lib, "ICGx3", "fall_transition", 2).items()
    assert kind == "fall_transition" and {d for _, d, _ in chosen} == {"fall"}
    assert all(at[0] in g.tables["fall_transition"].index[0] and at[1] in g.tables["fall_transition"].index[1]
               for g, _, at in chosen)                                    # a grid point, where the kit has a value
    (kind, chosen), = gate.picks(lib, "ICGx3", "rise_capacitance", 5).items()
    assert kind == "capacitance" and {g.pin for g, _, _ in chosen} == {"CLK", "ENA", "SE"}


def test_a_model_missed_at_another_corner_is_left_out_here_too_and_not_passed_on_again(tmp_path):
    b = bound("kit_median.constraint")
    own = gate.Miss("non_seq_hold_rising", ("DFFASRHQNx1",), "extracted", "27.4 %", b, timing_type="non_seq_hold_rising")
    taken = gate.Miss("non_seq_setup_rising", ("DFFASRHQNx1",), "extracted", "30.8 % (missed at R TT)", b,
                      timing_type="non_seq_setup_rising")
    (tmp_path / "asap7_R_FF.md").write_text("\n".join(report.gate_lines(gate.Gated([], [], [own, taken]))))
    (tmp_path / "asap7_R_SS.md").write_text("\n".join(report.gate_lines(gate.Gated([], [], []))))
    found = gate.missed_elsewhere([tmp_path / "asap7_R_FF.md", tmp_path / "asap7_R_SS.md"])
    assert [(m.model, m.measured) for m in found] == [("non_seq_hold_rising", "27.4 % (missed at R FF)")]
    assert gate.ELSEWHERE.search(found[0].measured).group(1) == "R FF"
