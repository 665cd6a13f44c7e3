"""Library sanity (igra/verify/sanity.py): each check finds its fault planted in a copy of two small clean
cells (tests/cases/sanity/cells.lib) and names the arc and table it is on, on the axes the template names
in either order; each exception kind explains its own case and no other; reports/sanity.md is what
`igra sanity` writes over every committed sample library and the kit's libraries that hold the same cells."""
from __future__ import annotations

import difflib
from pathlib import Path

import pytest

from igra import cli
from igra.verify import sanity
from igra.verify.sanity import Finding
from igra.liberty.text import LibertyReadError

REPO = Path(__file__).parents[2]
CLEAN = REPO / "tests" / "cases" / "sanity" / "cells.lib"
A_Y = ("NAND2P", "Y", "A", "combinational", "")           # A->Y: slew on index_1, load on index_2
B_Y = ("NAND2P", "Y", "B", "combinational", "")           # B->Y: load on index_1, slew on index_2
CLK_Q = ("DFFP", "Q", "CLK", "rising_edge", "")
SETUP = ("DFFP", "D", "CLK", "setup_rising", "")
PULSE = ("DFFP", "CLK", "CLK", "min_pulse_width", "")


def planted(tmp_path: Path, old: str, new: str) -> Path:
    """A copy of the clean cells with one text replaced (it must occur exactly once)."""
    text = CLEAN.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "planted.lib"
    path.write_text(text.replace(old, new))
    return path


def results(path: Path) -> list[Finding]:
    return list(sanity.check_library(path).results)


def test_the_clean_cells_give_no_finding_and_no_exception():
    checked = sanity.check_library(CLEAN)
    assert (checked.cells, checked.tables, checked.results) == (2, 12, ())


@pytest.mark.parametrize("old, new, arc, table, where", [
    ('"10, 20, 50"', '"10, 9, 50"', A_Y, "cell_fall", "load 1 → 4 at slew 10: 10 → 9"),
    ('"23, 25, 37"', '"23, 25, 32"', B_Y, "fall_transition", "load 1 → 4 at slew 160: 33 → 32"),
], ids=["load-on-index_2", "load-on-index_1"])
def test_a_fall_in_load_is_found_on_its_arc_alone(tmp_path, old, new, arc, table, where):
    assert results(planted(tmp_path, old, new)) == [Finding(*arc, table, "load", where, size=1.0)]


@pytest.mark.parametrize("old, new, arc, table, where", [
    ('"30, 34, 66"', '"11, 34, 66"', A_Y, "fall_transition", "slew 40 → 160 at load 1: 12 → 11"),
    ('"11, 15, 33"', '"11, 15, 14"', B_Y, "fall_transition", "slew 40 → 160 at load 1: 15 → 14"),
], ids=["slew-on-index_1", "slew-on-index_2"])
def test_a_transition_falling_in_input_transition_is_found_on_its_arc_alone(tmp_path, old, new, arc, table,
                                                                            where):
    assert results(planted(tmp_path, old, new)) == [Finding(*arc, table, "slew", where, size=1.0)]


def test_rises_along_both_axes_in_either_template_order_are_no_finding(tmp_path):
    steep = planted(tmp_path, '"12, 16, 27", "22, 26, 37", "52, 56, 67"', '"12, 160, 270", "220, 260, 370", '
                                                                           '"520, 560, 670"')
    assert results(steep) == []


@pytest.mark.parametrize("old, new, expected", [
    ('"9, 21, 61"', '"-1, 21, 61"',
     Finding(*A_Y, "rise_transition", "negative", "1 of 9 values below zero, the lowest -1 at slew 10, load 1")),
    ('          values ("30, 45, 160");\n', "", Finding(*PULSE, "rise_constraint", "empty", "no values")),
    ('values ("30, 45, 160")', 'values ("")', Finding(*PULSE, "rise_constraint", "empty", "no values")),
    ('"12, 8, -2", "18, 14, 4", "35, 31, 21"', '"5, 5, 5", "5, 5, 5", "5, 5, 5"',
     Finding(*SETUP, "rise_constraint", "constant", "every one of 9 values is 5")),
    ('"10, 20, 50"', '"10, 20"', Finding(*A_Y, "cell_fall", "shape", "rows of 2, 3, 3 values on a 3 × 3 grid")),
    ('index_2 ("1, 4, 16");\n          values ("10, 20, 50"', 'index_2 ("1, 5, 16");\n          values ("10, 20, 50"',
     Finding(*A_Y, "cell_fall", "grid", "index_2 (total_output_net_capacitance) 1, 5, 16 against the "
                                           "template's 1, 4, 16")),
    ('index_1 ("10, 40, 160");\n          index_2 ("1, 4, 16");\n          values ("10, 20, 50"',
     'index_1 ("20, 80, 320");\n          index_2 ("1, 4, 16");\n          values ("10, 20, 50"',
     Finding(*A_Y, "cell_fall", "grid", "index_1 (input_net_transition) 20, 80, 320 against the "
                                           "template's 10, 40, 160")),
    ('cell_fall (delay_3x3)', 'cell_fall (delay_9x9)',
     Finding(*A_Y, "cell_fall", "grid", "template delay_9x9 is not in the library")),
], ids=["negative", "no-values", "empty-values", "constant", "shape", "grid", "grid-slew-scaled", "no-template"])
def test_each_check_finds_its_planted_fault_on_its_arc(tmp_path, old, new, expected):
    assert results(planted(tmp_path, old, new)) == [expected]


@pytest.mark.parametrize("old, new, expected", [
    # a delay falling with input transition where it is shorter than the input's transition
    ('"26, 36, 66"', '"14, 36, 66"',
     Finding(*A_Y, "cell_rise", "slew", "slew 40 → 160 at load 1: 15 → 14", "early switching", 1.0)),
    # the same where the delay is longer than the input's transition: a finding
    ('"15, 25, 55"', '"15, 25, 50"',
     Finding(*A_Y, "cell_rise", "slew", "slew 10 → 40 at load 16: 51 → 50", "", 1.0)),
    # a transition of a clocked arc falling with the clock's transition where the clock is slower
    ('"15, 27, 71"', '"14.25, 27, 71"',
     Finding(*CLK_Q, "rise_transition", "slew", "slew 40 → 160 at load 1: 14.5 → 14.25", "later stage", 0.25)),
    # a transition of a one-stage arc falling where the input is faster than the output
    ('"12, 22, 61"', '"12, 22, 59"',
     Finding(*A_Y, "fall_transition", "slew", "slew 10 → 40 at load 16: 60 → 59", "step input", 1.0)),
    # the load index of the template doubled, the slew index the template's
    ('index_2 ("1, 4, 16");\n          values ("10, 20, 50"', 'index_2 ("2, 8, 32");\n          values ("10, 20, 50"',
     Finding(*A_Y, "cell_fall", "grid", "index_2 (total_output_net_capacitance) 2, 8, 32 against the "
                                           "template's 1, 4, 16", "drive-scaled loads")),
], ids=["early-switching", "delay-not-excused", "later-stage", "step-input", "drive-scaled-loads"])
def test_each_exception_kind_explains_its_case_and_a_finding_stays_one(tmp_path, old, new, expected):
    assert results(planted(tmp_path, old, new)) == [expected]


@pytest.mark.parametrize("margin, excused", [(-0.01, True), (0.0, True), (0.01, False)],
                         ids=["just-inside", "at", "just-past"])
@pytest.mark.parametrize("kind, old, new, arc, table, where, before", [
    ("later stage", '"15, 27, 71"', '"{v:g}, 27, 71"', CLK_Q, "rise_transition", "slew 40 → 160 at load 1", 14.5),
    ("step input", '"12, 22, 61"', '"12, 22, {v:g}"', A_Y, "fall_transition", "slew 10 → 40 at load 16", 60.0),
], ids=["later-stage", "step-input"])
def test_a_transition_flat_in_slew_falls_by_the_noise_bound_at_most(tmp_path, margin, excused, kind, old, new, arc,
                                                                    table, where, before):
    fall = sanity.NOISE + margin
    v = before - fall
    assert results(planted(tmp_path, old, new.format(v=v))) == [
        Finding(*arc, table, "slew", f"{where}: {before:g} → {v:g}", kind if excused else "", pytest.approx(fall))]


def test_falls_of_one_table_are_grouped_per_exception_kind_with_the_largest_named(tmp_path):
    path = planted(tmp_path, '"13, 23, 62", "31, 35, 67"', '"13, 23, 60", "7, 10, 67"')   # A->Y rise_transition
    assert results(path) == [
        Finding(*A_Y, "rise_transition", "slew", "slew 40 → 160 at load 4: 23 → 10 (and 1 more)", "", 13.0),
        Finding(*A_Y, "rise_transition", "slew", "slew 10 → 40 at load 16: 61 → 60", "step input", 1.0)]


@pytest.mark.parametrize("old, new, expected", [
    ('"9, 21, 61"', '"nan, 21, 61"',
     Finding(*A_Y, "rise_transition", "empty", "1 of 9 values not a finite number, the first nan at slew 10, load 1")),
    ('"14, 24, 54"', '"14, 24, inf"',
     Finding(*A_Y, "cell_fall", "empty", "1 of 9 values not a finite number, the first inf at slew 40, load 16")),
    ('"12, 8, -2", "18, 14, 4", "35, 31, 21"', '"nan, nan, nan", "nan, nan, nan", "nan, nan, nan"',
     Finding(*SETUP, "rise_constraint", "empty", "9 of 9 values not a finite number, the first nan at constrained "
                                                 "transition 10, related transition 10")),
    ('values ("30, 45, 160")', 'values ("30, NaN, 160")',
     Finding(*PULSE, "rise_constraint", "empty", "1 of 3 values not a finite number, the first nan at index (0, 1)")),
], ids=["one-nan", "one-inf", "table-of-nan", "one-nan-1d"])
def test_a_value_that_is_not_a_finite_number_is_a_finding_on_its_table_alone(tmp_path, old, new, expected):
    """One table of the twelve garbled: a finding on it, none on the others."""
    checked = sanity.check_library(planted(tmp_path, old, new))
    assert (checked.tables, list(checked.results)) == (12, [expected])


@pytest.mark.parametrize("old, new, error", [
    ('"9, 21, 61"', '"9, twenty-one, 61"', "planted.lib: cell NAND2P: could not convert string to float: ' twenty-one'"),
    ('index_1 ("10, 40, 160");\n    index_2 ("1, 4, 16");\n  }\n  lu_table_template (delay_load_first_3x3)',
     'index_1 ("10, forty, 160");\n    index_2 ("1, 4, 16");\n  }\n  lu_table_template (delay_load_first_3x3)',
     "planted.lib: an lu_table_template's index does not read: could not convert string to float: ' forty'"),
    ('  time_unit : "1ps";\n', "", "planted.lib: no time_unit"),
    ("  cell (NAND2P) {", "  cell (NAND2P) {{", r"planted.lib: unbalanced braces \(32 '\{', 31 '\}'\)"),
], ids=["value-garbled", "index-garbled", "no-time-unit", "braces"])
def test_a_library_that_does_not_read_is_an_error_naming_it(tmp_path, old, new, error):
    with pytest.raises(LibertyReadError, match=error):
        sanity.check_library(planted(tmp_path, old, new))


def test_a_truncated_library_or_one_without_a_cell_is_an_error_naming_it(tmp_path):
    text = CLEAN.read_text()
    for name, cut in (("truncated.lib", text[:text.index("  cell (DFFP)") + 40]), ("between.lib", text[:text.rindex("}")]),
                      ("no-cell.lib", text[:text.index("  cell (NAND2P)")] + "}\n")):
        path = tmp_path / name
        path.write_text(cut)
        with pytest.raises(LibertyReadError, match=f"{path}: " + ("no cell to check" if name == "no-cell.lib"
                                                                 else "unbalanced braces")):
            sanity.check_library(path)
    with pytest.raises(LibertyReadError, match=f"cannot read Liberty {tmp_path / 'missing.lib'}"):
        sanity.check_library(tmp_path / "missing.lib")


def test_igra_sanity_exits_1_on_a_value_that_is_no_number_and_2_on_a_library_it_cannot_read(tmp_path, capsys):
    nan = planted(tmp_path, '"9, 21, 61"', '"nan, 21, 61"')
    assert cli.main(["sanity", str(CLEAN), str(nan), "--jobs", "1"]) == 1
    assert f"- {nan}: NAND2P A->Y combinational rise_transition: empty: 1 of 9 values not a finite number" in \
        capsys.readouterr().out
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(CLEAN.read_text()[:-3])
    assert cli.main(["sanity", str(CLEAN), str(truncated), "--jobs", "1"]) == 2
    assert capsys.readouterr().err == f"igra: error: {truncated}: unbalanced braces (31 '{{', 30 '}}'): a truncated or " \
                                      "garbled library\n"


def test_the_report_counts_each_check_and_lists_each_finding(tmp_path):
    ours = sanity.check_library(planted(tmp_path, '"10, 20, 50"', '"10, 9, 50"'))
    text = sanity.render([ours], [sanity.check_library(CLEAN)], lambda p: p.name)
    assert "| planted.lib | 2 | 12 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |" in text
    assert "| cells.lib | 2 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |" in text
    assert "- planted.lib: NAND2P A->Y combinational cell_fall: load: load 1 → 4 at slew 10: 10 → 9\n" in text
    assert [line for line in text.splitlines() if line.startswith("- ")] == [   # the kit's: figures only
        "- planted.lib: NAND2P A->Y combinational cell_fall: load: load 1 → 4 at slew 10: 10 → 9"]


def test_igra_sanity_exits_1_on_a_finding_and_0_on_clean_cells(tmp_path, capsys):
    assert cli.main(["sanity", str(CLEAN)]) == 0
    assert cli.main(["sanity", str(planted(tmp_path, '"9, 21, 61"', '"-1, 21, 61"'))]) == 1
    assert "NAND2P A->Y combinational rise_transition: negative" in capsys.readouterr().out


def test_the_committed_report_is_what_igra_sanity_writes_over_the_samples(tmp_path):
    libraries = sorted(str(p) for p in (REPO / "samples").glob("*/*.lib"))
    written = tmp_path / "sanity.md"
    assert cli.main(["sanity", *libraries, "--kit", "--jobs", "2", "--report", str(written)]) == 0
    committed = (REPO / "reports" / "sanity.md").read_text()
    diff = "".join(difflib.unified_diff(committed.splitlines(True), written.read_text().splitlines(True),
                                        "reports/sanity.md (committed)", "igra sanity (now)"))
    assert not diff, f"reports/sanity.md differs from what `make sanity` writes:\n{diff}"


def test_a_cell_no_kit_library_holds_is_named_not_left_out_unseen():
    ours = sanity.check_library(CLEAN)
    text = sanity.render([ours], [], lambda p: p.name, ("NAND2P at TT", "AND9x1 at TT", "NAND2P at TT"))
    assert text.endswith("\n\nCells of Igra's libraries that no shipped library of the kit holds at their flavour "
                         "and corner (nothing beside them): AND9x1 at TT, NAND2P at TT.\n")
    assert "no shipped library" not in sanity.render([ours], [], lambda p: p.name)
