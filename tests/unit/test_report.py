"""Corner and flavour ratios between libraries, on hand-made tables; what the corners cannot compare;
a characterisation report's worst figures where one is not a number."""
import re
from pathlib import Path

import numpy as np
import pytest

from igra import corners, report
from igra.report import CHECK_FLOOR

ARC = ("QN", "CLK", "rising_edge", "inverting", "")
HOLD = ("D", "CLK", "hold_rising", "", "")


def _tables(scale: float, flavour: str = "R", cell: str = "DFFHQNx1") -> dict:
    base = np.array([[10.0, 20.0], [30.0, 40.0]])
    name = f"{cell}_ASAP7_75t_{flavour}"
    return {(name, ARC, "cell_rise"): base * scale, (name, ARC, "cell_fall"): base * scale,
            (name, ARC, "rise_transition"): base,
            (name, HOLD, "rise_constraint"): np.array([[-2.0, 10.0], [-20.0, 6.0]]) * scale}


def test_a_corner_against_tt_and_a_flavour_against_r():
    ss = corners.ratios(_tables(1.5), _tables(1.0), "R")
    assert ss["delay"] == pytest.approx([1.5, 1.5])                  # transitions left out
    assert ss["hold_rising"] == pytest.approx([1.5])
    lvt = corners.ratios(_tables(0.8, "L"), _tables(1.0, "R"), "R")
    assert lvt["delay"] == pytest.approx([0.8, 0.8])


def test_tables_of_other_cells_are_not_compared():
    assert corners.ratios(_tables(0.7, cell="DHLx2"), _tables(1.0), "R") == {}


def test_a_constraint_ratio_leaves_out_points_near_zero_and_of_the_other_sign():
    base = np.array([-2.0, 10.0, -20.0, 6.0, 4.99])
    ours = np.array([-3.0, 15.0, 5.0, 9.0, 100.0])
    # kept: 10 → 15 and 6 → 9 (|base| ≥ 5 ps, same sign); -2 and 4.99 are under the floor, -20 → 5 flips
    assert corners.ratio(ours, base, CHECK_FLOOR) == pytest.approx(1.5)
    assert corners.ratio(np.array([1.0]), np.array([2.0]), CHECK_FLOOR) is None
    assert corners.run_of("work/corners/asap7_SL_FF") == ("SL", "FF")


# --- what the corners cannot compare is an error, never a table left out -----------------------------------------
REPO = Path(__file__).parents[2]
SAMPLES = REPO / "samples" / "asap7_R_TT"
FIRST_ROW = '"7.19089, 10.2395, 16.208, 28.0033, 51.2775, 97.8854, 191.152"'   # INVx1's cell_rise


def _run(tmp_path: Path, changed: str | None = None) -> Path:
    """A run folder of three committed sample libraries, INVx1's first cell_rise row replaced by `changed`."""
    folder = tmp_path / "asap7_R_TT"
    folder.mkdir()
    for cell in ("BUFx2", "INVx1", "NAND2xp5"):
        text = (SAMPLES / f"{cell}.lib").read_text()
        assert text.count(FIRST_ROW) == (cell == "INVx1")
        (folder / f"{cell}.lib").write_text(text.replace(FIRST_ROW, changed or FIRST_ROW))
    return folder


def test_the_corners_read_every_table_of_a_run(tmp_path):
    tables = corners.read_tables(_run(tmp_path))
    assert sorted({k[0] for k in tables}) == ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
    assert tables[("INVx1_ASAP7_75t_R", ("Y", "A", "combinational", "negative_unate", ""), "cell_rise")][0, 0] == 7.19089


@pytest.mark.parametrize("changed, error", [
    ('"nan, 10.2395, 16.208, 28.0033, 51.2775, 97.8854, 191.152"', "a value that is not a finite number"),
    ('"7.19089, 10.2395, 16.208, 28.0033, 51.2775, 97.8854"', "values do not read (setting an array element with a "
                                                              "sequence. The requested array has an inhomogeneous shape "
                                                              "after 1 dimensions. The detected shape was (7,) + "
                                                              "inhomogeneous part.)"),
    ('"7.19089, 10.2395, 16.208, 28.0033, 51.2775, 97.8854, many"', "values do not read (could not convert string to "
                                                                   "float: ' many')"),
], ids=["nan", "row-short", "garbled"])
def test_a_run_with_one_table_that_does_not_read_among_good_ones_is_an_error_naming_it(tmp_path, changed, error):
    folder = _run(tmp_path, changed)
    with pytest.raises(ValueError, match=re.escape(f"{folder / 'INVx1.lib'}: cell INVx1_ASAP7_75t_R A->Y combinational "
                                                   f"cell_rise: {error}")):
        corners.read_tables(folder)


def test_a_run_without_a_library_is_an_error_and_igra_corners_exits_2(tmp_path, capsys):
    from igra import cli
    folder = tmp_path / "asap7_R_FF"
    folder.mkdir()
    (folder / "igra_asap7_R_FF.lib").write_text("")              # a merged library is not a run's
    with pytest.raises(ValueError, match=re.escape(f"{folder}: no per-cell library (*.lib) of a run")):
        corners.read_tables(folder)
    assert cli.main(["corners", str(folder), "--out", str(tmp_path / "corners.md")]) == 2
    assert capsys.readouterr().err == f"igra: error: {folder}: no per-cell library (*.lib) of a run\n"
    assert not (tmp_path / "corners.md").exists()


def test_a_table_the_kit_lacks_or_holds_on_another_grid_is_an_error(tmp_path):
    tables = corners.read_tables(_run(tmp_path))
    key = ("INVx1_ASAP7_75t_R", ("Y", "A", "combinational", "negative_unate", ""), "cell_rise")
    assert set(corners.errors(tables, "R", "TT")) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    moved = {**tables, (key[0], ("Y", "B", "combinational", "negative_unate", ""), "cell_rise"): tables[key]}
    with pytest.raises(ValueError, match=re.escape("R TT: INVx1_ASAP7_75t_R B->Y combinational cell_rise: the kit's "
                                                   "shipped library has no such table")):
        corners.errors(moved, "R", "TT")
    with pytest.raises(ValueError, match=re.escape("R TT: INVx1_ASAP7_75t_R A->Y combinational cell_rise: the kit's "
                                                   "shipped library has it of 49 values, not 42")):
        corners.errors({**tables, key: tables[key][:6]}, "R", "TT")
    with pytest.raises(ValueError, match=re.escape("INVx1_ASAP7_75t_R A->Y combinational cell_rise: a grid of (6, 7) "
                                                   "against its twin's (7, 7) in R")):
        corners.ratios({**tables, key: tables[key][:6]}, tables, "R")


# --- a characterisation report's worst figures: a NaN is never hidden by another ---------------------------------
NAN = float("nan")
ORDER = pytest.mark.parametrize("order", (1, -1), ids=("forward", "reversed"))


def _row(median: float, worst: float, errors: list[float]) -> dict:
    return {"cell": "X", "netlist": "extracted", "arc": "A->Y combinational", "timing_type": "combinational",
            "table": "cell_rise", "grid": [1, 2], "transients": 2, "median_error": median, "max_error": worst,
            "errors": errors}


@ORDER
def test_a_kinds_worst_point_is_not_a_number_if_one_tables_is_not(order):
    rows = [_row(0.01, 0.05, [0.01, 0.05]), _row(NAN, NAN, [0.03, NAN]), _row(0.02, 0.40, [0.02, 0.40])][::order]
    s = report.summary(rows)["cell_rise"]
    assert (s["tables"], np.isnan(s["median_error"]), np.isnan(s["max_error"])) == (3, True, True)
    assert report.histogram(rows, "cell_rise") == [1, 2, 1, 0, 1, 0]             # the NaN in no bin
    assert report.text_histograms(rows, width=6) == [
        "cell_rise (6 points)", "      0–2 % | #      1", "      2–5 % | ##     2", "     5–10 % | #      1",
        "    10–20 % |        0", "    20–50 % | #      1", "     ≥ 50 % |        0", "  no number | #      1"]


@ORDER
def test_the_off_grid_sections_worst_error_is_not_a_number_if_one_figure_is_not(tmp_path, order):
    points = [{"cell": "INVx1", "arc": "A->Y", "slew": 12.0, "load": 2.0, "errors": {"rise delay": r, "fall delay": f}}
              for r, f in ((0.01, 0.03), (0.04, NAN), (0.02, 0.05))][::order]
    report.write(tmp_path / "r.md", tmp_path / "r.json", "run", {}, [], offgrid=points)
    text = (tmp_path / "r.md").read_text()
    assert "Worst error: fall delay nan %, rise delay 4.00 %" in text
    assert [line.split("|")[-2].strip() for line in text.splitlines() if line.startswith("| INVx1")] == \
        ["3.00 %", "nan %", "5.00 %"][::order]
