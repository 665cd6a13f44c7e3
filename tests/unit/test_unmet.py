"""reports/unmet.md is what `igra unmet` writes from the committed files now (exit 0), so a row can neither be
missing nor outlive its figure; and each derivation of igra/unmet.py on small cases written for the tests
(tests/cases/unmet): a cell not built, a table kind not built, a planted fault without its test, a model
left out of a written library, the sign-off figures just past and just inside their bounds, the parallel
efficiency measured or not; and every reader of a committed report on the report removed and garbled (a
renamed heading, an unreadable row, counts that disagree with the rows listed): each raises naming the
file and the line, and `igra unmet` exits 2."""
from __future__ import annotations

import difflib
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from igra.bounds import bound
from igra.unmet import (PARALLEL, Row, UnmetError, built, cells_not_built, derive, faults_untested, kinds_not_built,
                        left_out, load_target, parallel, signoff, verification)

REPO = Path(__file__).parents[2]
CASES = REPO / "tests" / "cases" / "unmet"
TARGET = load_target()
UNMET = "`igra unmet`"
ACCURACY_WORDS = ("median", "off-grid", "worst error", "timed path")   # never in the figure column


def test_the_committed_list_is_what_igra_unmet_writes():
    """`igra unmet` on the committed files exits 0, prints nothing on stderr and writes reports/unmet.md."""
    committed = (REPO / "reports" / "unmet.md").read_text()
    r = subprocess.run([sys.executable, "-m", "igra.cli", "unmet"], capture_output=True, text=True, cwd=REPO)
    assert (r.returncode, r.stderr) == (0, "")
    diff = "".join(difflib.unified_diff(committed.splitlines(True), r.stdout.splitlines(True),
                                        "reports/unmet.md (committed)", "igra unmet (now)"))
    assert not diff, f"reports/unmet.md differs from what `igra unmet --out reports/unmet.md` writes:\n{diff}"


def test_written_libraries_without_their_characterisation_report_are_an_error(tmp_path):
    (tmp_path / "reports").mkdir()
    for name in ("verification.md", "signoff.md"):
        (tmp_path / "reports" / name).write_text((REPO / "reports" / name).read_text())
    (tmp_path / "samples" / "asap7_R_TT").mkdir(parents=True)
    (tmp_path / "samples" / "asap7_R_TT" / "cells.lib").write_text((CASES / "cells.lib").read_text())
    with pytest.raises(UnmetError, match="samples/asap7_R_TT has no characterisation report reports/asap7_R_TT.md"):
        derive(tmp_path, TARGET)


def test_the_target_is_every_flavour_corner_family_and_kind():
    assert (TARGET.flavours, TARGET.corners) == (("R", "L", "SL"), ("TT", "FF", "SS"))
    assert TARGET.families == {"SEQ": ("ASYNC_DFFHx1",), "INVBUF": (), "SIMPLE": (), "AO": (), "OA": ()}
    assert list(TARGET.kinds) == ["delay", "transition", "capacitance", "constraint", "internal_power", "leakage_power"]
    assert all(path.is_file() for path in TARGET.extra_models.values())
    assert [test.split("::test_")[1][0] for _, test in TARGET.faults] == list("1234567")


def test_a_cell_no_written_library_holds_is_listed():
    assert cells_not_built("SEQ", "R", "TT", ["DFFHQNx1", "DFFHQNx2", "ASYNC_DFFHx1"], {"DFFHQNx1": frozenset()}) == Row(
        "SEQ R TT: cells not built", "2 of 3 not built: DFFHQNx2, ASYNC_DFFHx1", "all 3 built", "target.families.SEQ",
        UNMET, "not built yet")
    assert cells_not_built("SEQ", "R", "TT", ["DFFHQNx1"], {"DFFHQNx1": frozenset()}) is None


def test_a_cell_holds_a_kind_in_any_written_library_of_its_flavour():
    assert built(CASES, "R", TARGET.kinds) == {
        "DFFHQNx1": frozenset(TARGET.kinds), "TIEHIx1": frozenset(),
        "INVx1": frozenset({"capacitance", "delay"})}   # capacitance in cells.lib, delay in INVx1.lib
    assert built(CASES, "L", TARGET.kinds) == {"INVx1": frozenset({"capacitance"})}


def test_a_table_kind_a_built_cell_should_hold_and_does_not_is_listed():
    should = {"DFFHQNx1": frozenset({"delay", "constraint", "internal_power"}),
              "INVx1": frozenset({"delay", "internal_power"}), "TIEHIx1": frozenset()}
    held = {"DFFHQNx1": frozenset({"delay"}), "INVx1": frozenset({"delay"}), "TIEHIx1": frozenset()}
    assert kinds_not_built("L", "TT", should, held, TARGET.kinds) == [
        Row("L TT: constraint not built", "1 of 1 built cells that should hold it: every one",
            "held by every built cell whose kit model holds it", "target.table_kinds.constraint", UNMET, "not built yet"),
        Row("L TT: internal_power not built", "2 of 2 built cells that should hold it: every one",
            "held by every built cell whose kit model holds it", "target.table_kinds.internal_power", UNMET,
            "not built yet")]
    held["INVx1"] = frozenset({"delay", "internal_power"})
    assert [r.measured for r in kinds_not_built("L", "TT", should, held, TARGET.kinds)] == [
        "1 of 1 built cells that should hold it: every one", "1 of 2 built cells that should hold it: DFFHQNx1"]


def test_a_planted_fault_whose_test_does_not_exist_is_listed(tmp_path):
    (tmp_path / "tests" / "sim").mkdir(parents=True)
    (tmp_path / "tests" / "sim" / "test_faults.py").write_text(
        'def test_1_planted(): pass\n# def test_2_planted(): a comment is no test\n')
    faults = [("one", "tests/sim/test_faults.py::test_1_planted"), ("two", "tests/sim/test_faults.py::test_2_planted"),
              ("three", "tests/sim/test_more.py::test_3_planted")]
    assert faults_untested(faults, tmp_path) == [
        Row("planted fault: two", "no tests/sim/test_faults.py::test_2_planted", "caught by its CI test",
            "target.faults", UNMET, "not built yet: no CI test plants it"),
        Row("planted fault: three", "no tests/sim/test_more.py::test_3_planted", "caught by its CI test",
            "target.faults", UNMET, "not built yet: no CI test plants it")]


def test_every_planted_fault_of_the_target_has_its_ci_test():
    assert faults_untested(TARGET.faults, REPO) == []


def left(case: str, text: str | None = None) -> list[Row]:
    return left_out(text or (CASES / case).read_text(), "reports/asap7_R_TT.md", "R", "TT")


def test_a_model_left_out_of_a_written_library_is_listed_with_its_figure():
    plain, constraint, offgrid = bound("kit_median.plain"), bound("kit_median.constraint"), bound("offgrid")
    assert left("report_left_out.md") == [
        Row("ASYNC_DFFHx1 at R TT: left out of the written library", "cell_fall 33.4 %, cell_rise 24.4 %", plain.limit,
            "kit_median.plain", "`make samples` → reports/asap7_R_TT.md", "left out: over its bound (plain netlist)"),
        Row("non_seq_setup_rising of DFFASRHQNx1 at R TT: left out of the written library", "30.8 %", constraint.limit,
            "kit_median.constraint", "`make samples` → reports/asap7_R_TT.md",
            "left out: over its bound (extracted netlist)"),
        Row("SDFHx2 CLK->QN rising_edge at R TT: left out of the written library",
            "cell_rise 5.31 % at slew 31.1, load 32.7", offgrid.limit, "offgrid",
            "`make samples` → reports/asap7_R_TT.md", "left out: over its bound (extracted netlist)")]
    assert left("report_nothing_left_out.md") == []


def test_a_report_without_the_section_is_an_error_that_names_it():
    with pytest.raises(UnmetError, match=r"reports/asap7_R_TT.md has no section '## Left out of the written library'"):
        left("report_without_section.md")


@pytest.mark.parametrize("change, error", [
    (("| non_seq_setup_rising | DFFASRHQNx1 | extracted | 30.8 % | ≤ 25 % | kit_median.constraint |\n", ""), None),
    (("≤ 25 % | kit_median.constraint", "≤ 20 % | kit_median.constraint"), "gives bound ≤ 20 % as kit_median.constraint"),
    (("| kit_median.constraint |", "| kit_median.nothing |"), "no such bound"),
    (("| ASYNC_DFFHx1 | plain |", "| ASYNC_DFFHx1 |"), "is not a row of the table"),
    (("|---|---|---|---|---|---|\n", ""), "begins with neither"),
    (("offgrid |\n\n", "offgrid |\n"), "is not a row of the table"),
    (("## Tables", "## Left out of the written library"), "has 2 section"),
])
def test_a_left_out_section_written_otherwise_is_an_error(change, error):
    text = (CASES / "report_left_out.md").read_text().replace(*change)
    if error is None:
        assert [r.figure for r in left("", text)] == ["ASYNC_DFFHx1 at R TT: left out of the written library",
                                                      "SDFHx2 CLK->QN rising_edge at R TT: left out of the written library"]
    else:
        with pytest.raises(UnmetError, match=error):
            left("", text)


def judged(worst: str = "7.4 %", decided: int = 5, head: str = "10 %") -> list[Row]:
    text = (CASES / "signoff.md").read_text().replace("7.4 %", worst).replace("decides 5", f"decides {decided}")
    return signoff(text.replace("## Stages beyond 10 %", f"## Stages beyond {head}"))


def test_a_judged_path_past_the_judges_bound_is_listed_and_one_inside_it_not():
    value = 100 * bound("timed_path").value
    assert judged(f"{value + 0.01:.2f} %") == [
        Row("judged sign-off paths with a pin past the transistor-level judge's bound",
            f"counter SS setup {value + 0.01:.2f} %", bound("timed_path").limit, "timed_path",
            "`make signoff` → reports/signoff.md", "Igra's libraries off ngspice on a routed path")]
    assert judged(f"{value - 0.01:.2f} %") == judged(f"{value:g} %") == judged() == []


def test_the_stages_beyond_the_kits_that_the_judge_does_not_decide_are_listed():
    stage = bound("stage_vs_kit")
    assert judged(decided=4) == [
        Row(f"sign-off stages beyond {stage.shown} of the kit's that the transistor-level judge does not decide",
            "1 of 119 stages", stage.limit, "stage_vs_kit", "`make signoff` → reports/signoff.md",
            "not decided: off the paths the judge simulates")]
    with pytest.raises(UnmetError, match="no section '## Stages beyond 10 % of the kit's'"):
        judged(head="11 %")   # counted against another bound: a stale report
    with pytest.raises(UnmetError, match=r"signoff.md:5: the table of '## The transistor-level judge' has no row"):
        signoff((CASES / "signoff.md").read_text().replace("| counter | SS |", "").replace("| pipeline | FF |", ""))


def efficiency(tmp_path, text: str | None) -> list[Row]:
    if text is not None:
        (tmp_path / "parallel.md").write_text(text)
    return parallel(tmp_path / "parallel.md")


def test_the_parallel_efficiency_is_listed_when_short_of_its_bound_or_not_measured(tmp_path):
    b, printed = bound("parallel_efficiency"), f"`python bench/parallel.py --report {PARALLEL}`"
    case = (CASES / "parallel.md").read_text()
    assert efficiency(tmp_path, None) == [
        Row("parallel efficiency: not measured", f"no {PARALLEL}", b.limit, "parallel_efficiency", printed,
            "not measured")]
    assert efficiency(tmp_path, case) == [
        Row("parallel efficiency at 8 workers", "0.68", b.limit, "parallel_efficiency", printed,
            "blocked: this host's own efficiency at 8 processes (a pure CPU loop) is 0.74")]
    line = "parallel efficiency at 8 workers: 0.68; the machine's own at 8 processes: 0.74"
    assert efficiency(tmp_path, case.replace(line, line.replace("0.74", "0.95"))).pop().reason == "short of its bound"
    assert efficiency(tmp_path, case.replace("0.68;", f"{b.value - 0.01:.2f};")) != []
    assert efficiency(tmp_path, case.replace("0.68;", f"{b.value:.2f};")) == []
    with pytest.raises(UnmetError, match="has no line 'parallel efficiency at N workers"):
        efficiency(tmp_path, case.replace(line, ""))


def test_the_benchs_report_is_read_as_written(tmp_path):
    spec = importlib.util.spec_from_file_location("parallel_bench", REPO / "bench" / "parallel.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    bench.write_report(tmp_path / "parallel.md", [(1, 30.1, 1.63, 1.63, 1.0, 1.04, 1.0),
                                                  (8, 5.5, 8.91, 1.11, 0.684, 1.52, 0.736)])
    assert [(r.figure, r.measured, r.reason) for r in parallel(tmp_path / "parallel.md")] == [
        ("parallel efficiency at 8 workers", "0.68", "blocked: this host's own efficiency at 8 processes (a pure CPU "
                                                     "loop) is 0.74")]


def test_no_figure_names_an_accuracy_figure():
    rows = (left("report_left_out.md") + judged("99.9 %", decided=0)
            + efficiency(Path("/nonexistent"), None) + [cells_not_built("SEQ", "R", "TT", ["DFFHQNx1"], {})]
            + kinds_not_built("R", "TT", {"INVx1": frozenset(TARGET.kinds)}, {"INVx1": frozenset()}, TARGET.kinds))
    assert len(rows) == 13
    assert [r.figure for r in rows if any(word in r.figure.lower() for word in ACCURACY_WORDS)] == []


def test_a_left_out_models_reason_says_why_and_what_the_independent_experiment_found():
    text = """## Left out of the written library

| left out | cells | netlist | measured | bound | specification key |
|---|---|---|---|---|---|
| cell ASYNC_DFFHx1 | ASYNC_DFFHx1 | plain | no kit table for cell_fall | ≤ 25 % | kit_median.plain |
| hold_rising | ICGx3 | extracted | 38.2 % | ≤ 25 % | kit_median.constraint |
| non_seq_hold_rising | DFFASRHQNx1 | extracted | 27.4 % (missed at R FF) | ≤ 25 % | kit_median.constraint |

## Median error per cell and table kind

| cell | netlist | kind | tables | median error | bound | independent experiment |
|---|---|---|---|---|---|---|
| ASYNC_DFFHx1 | plain | cell_fall | 9 | no kit table | ≤ 25 % | not shown within: no kit table |
| ICGx3 | extracted | hold_rising | 8 | 38.2 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| ICGx3 | extracted | setup_rising | 8 | 8.2 % | ≤ 25 % |  |

## Tables
"""
    assert [r.reason for r in left("", text)] == [
        "left out: no kit table to compare with (plain netlist)",
        "left out: over its bound (extracted netlist); the independent experiment, ICGx3 hold_rising: Igra 3 of 3, "
        "kit 0 of 3 consistent",
        "left out: missed at R FF, and every corner of a flavour holds the same arcs (extracted netlist)"]


VERIFIED = """# Independent verification

## R_TT (igra_asap7_R_TT.lib): 2 of 3 consistent

| entry | points | consistent | worst distance |
|---|---|---|---|
| min_pulse_width rise_constraint | 3 | 2 | 3.16 ps |

Inconsistent:

- SDFHx2_ASAP7_75t_R CLK->CLK min_pulse_width when D rise_constraint at (40): library 56.25, independent 53.09: passes at −δ under every condition (pessimistic)

## R_FF (igra_asap7_R_FF.lib): 3 of 3 consistent

| entry | points | consistent | worst distance |
|---|---|---|---|
| min_pulse_width rise_constraint | 3 | 3 | 1.83 ps |
"""


def test_an_entry_inconsistent_with_its_independent_experiment_is_listed_and_a_consistent_one_is_not():
    rows = verification(VERIFIED)
    assert [(r.figure, r.measured, r.key, r.reason) for r in rows] == [
        ("SDFHx2 CLK->CLK min_pulse_width when D rise_constraint at (40), R TT: inconsistent with its independent "
         "experiment", "library 56.25, independent 53.09", "independent.delta_floor",
         "passes at −δ under every condition (pessimistic)")]
    consistent = VERIFIED.replace("2 of 3 consistent", "3 of 3 consistent").replace("| 3 | 2 | 3.16 ps |", "| 3 | 3 | 3.16 ps |")
    assert verification(consistent.split("Inconsistent:")[0]) == []
    with pytest.raises(UnmetError, match="has no section"):
        verification("# a report of another kind\n")


# --- the readers of committed reports: a removed input and a garbled one each raise, naming file and line ---
def test_a_judged_path_without_a_measured_pin_is_listed_among_judged_ones():
    """A row whose worst pin reads '–' (the judge measured no pin of it) is listed, never dropped; the
    judged rows beside it are read as before."""
    text = (CASES / "signoff.md").read_text().replace("| 5.3 % |", "| – |")
    assert signoff(text) == [
        Row("judged sign-off paths of which the transistor-level judge measured no pin", "pipeline FF hold: worst pin –",
            bound("timed_path").limit, "timed_path", "`make signoff` → reports/signoff.md",
            "not decided: no pin of the path measured")]
    past = text.replace("| 7.4 % |", f"| {100 * bound('timed_path').value + 0.1:.1f} % |")
    assert [r.measured for r in signoff(past)] == [f"counter SS setup {100 * bound('timed_path').value + 0.1:.1f} %",
                                                   "pipeline FF hold: worst pin –"]


@pytest.mark.parametrize("change, error", [
    (("| 7.4 % |", "| 7.4% |"), r"signoff.md:7: '\| counter \| SS \| setup .*' is not a judged path"),
    (("| 7.4 % |", "| nan % |"), r"signoff.md:7: .* is not a judged path"),
    (("| counter | SS | setup |", "| counter | SS | late |"), r"signoff.md:7: .* is not a judged path"),
    (("| met / met / met |\n| pipeline", "|\n| pipeline"), r"signoff.md:7: .* is not a row of the table of '## The "
                                                            r"transistor-level judge' \(8 cells, 9 columns\)"),
    (("| worst pin |", "| worst stage |"), r"signoff.md:5: section '## The transistor-level judge' has no table"),
    (("## The transistor-level judge", "## The judge"), r"signoff.md has no section '## The transistor-level judge'"),
    (("5 of 119 stages; the transistor-level judge decides 5", "5 of 119 stages; the judge decides 5"),
     r"signoff.md:25: '5 of 119 stages; the judge decides 5 of them.*' is not 'N of M stages"),
    (("decides 5 of them", "decides 6 of them"), r"signoff.md:25: .* \(K ≤ N ≤ M\)"),
], ids=["worst-without-space", "worst-nan", "check-unknown", "row-short", "column-renamed", "section-renamed",
        "count-reworded", "count-more-decided-than-counted"])
def test_a_signoff_report_written_otherwise_is_an_error_naming_its_line(change, error):
    text = (CASES / "signoff.md").read_text()
    assert change[0] in text
    with pytest.raises(UnmetError, match=error):
        signoff(text.replace(*change), "reports/signoff.md")


def verified(change=None) -> list[Row]:
    return verification(VERIFIED.replace(*change) if change else VERIFIED)


BULLET = ("- SDFHx2_ASAP7_75t_R CLK->CLK min_pulse_width when D rise_constraint at (40): library 56.25, independent 53.09: "
          "passes at −δ under every condition (pessimistic)")


@pytest.mark.parametrize("change, error", [
    ((BULLET + "\n", ""), r"verification.md:3: '## R_TT \(igra_asap7_R_TT.lib\): 2 of 3 consistent' counts 1 inconsistent "
                          r"entries, its list holds 0"),
    ((BULLET, BULLET + "\n" + BULLET), r"verification.md:3: .* counts 1 inconsistent entries, its list holds 2"),
    ((BULLET, BULLET.replace(": library 56.25", " library 56.25")), r"verification.md:11: '- SDFHx2.*' is not an "
                                                                     "inconsistent entry"),
    (("2 of 3 consistent", "2 of 4 consistent"), r"verification.md:3: .* disagrees with its table: 2 of 3 consistent"),
    (("| 3 | 2 | 3.16 ps |", "| nan | 2 | 3.16 ps |"), r"verification.md:7: .* gives no count of points"),
    (("| 3 | 2 | 3.16 ps |", "| 3 | 4 | 3.16 ps |"), r"verification.md:7: .* gives no count of points"),
    (("## R_FF (igra_asap7_R_FF.lib): 3 of 3", "## R_FF: 3 of 3"), r"verification.md:13: heading '## R_FF: 3 of 3 "
                                                                     "consistent' is not"),
    (("| entry | points |", "| kind | points |"), r"verification.md:5: section '## R_TT .*' has no table"),
], ids=["bullet-removed", "bullet-doubled", "bullet-garbled", "count-off-table", "points-nan", "more-consistent-than-points",
        "heading-renamed", "column-renamed"])
def test_a_verification_report_written_otherwise_is_an_error_naming_its_line(change, error):
    assert change[0] in VERIFIED
    with pytest.raises(UnmetError, match=error):
        verified(change)


def test_one_garbled_entry_among_good_ones_names_its_line():
    """Three inconsistent entries listed, the middle one garbled: the error names its line alone."""
    good = VERIFIED.replace("2 of 3 consistent", "0 of 3 consistent").replace("| 3 | 2 | 3.16 ps |", "| 3 | 0 | 3.16 ps |")
    three = good.replace(BULLET, "\n".join([BULLET, BULLET.replace("(40)", "(80)"), BULLET.replace("(40)", "(160)")]))
    assert [r.figure.split(", R TT")[0].rsplit(" ", 1)[1] for r in verification(three)] == ["(40)", "(80)", "(160)"]
    with pytest.raises(UnmetError, match=r"verification.md:12: '- SDFHx2.*\(80\).*' is not an inconsistent entry"):
        verification(three.replace("(80): library", "(80): lib"))


@pytest.mark.parametrize("entry, key", [
    ("INVx1_ASAP7_75t_R A->Y combinational cell_rise at (25.5, 9.77)", "offgrid"),
    ("INVx1_ASAP7_75t_R A->Y combinational fall_transition at (25.5, 9.77)", "offgrid"),
    ("INVx1_ASAP7_75t_R A capacitance rise_capacitance_range low at ()", "independent.capacitance"),
    ("INVx1_ASAP7_75t_R A capacitance capacitance (fall) at ()", "independent.capacitance"),
    ("INVx1_ASAP7_75t_R A capacitance capacitance read by OpenSTA at ()", "independent.sta_capacitance"),
    ("DFFHQNx1_ASAP7_75t_R CLK->D setup_rising rise_constraint (worst of the conditional groups) at (5, 10)",
     "independent.worst_of_conditions"),
    ("DFFHQNx1_ASAP7_75t_R CLK->D hold_rising fall_constraint at (5, 10)", "independent.delta_floor"),
])
def test_an_inconsistent_entry_is_listed_with_the_bound_of_its_kind(entry, key):
    text = VERIFIED.replace(BULLET, f"- {entry}: library 1, independent 2: a cause")
    (row,) = verification(text)
    assert (row.key, row.reason) == (key, "a cause")
    assert row.bound == (bound(key).limit if key != "independent.delta_floor" else row.bound)
    with pytest.raises(UnmetError, match="verification.md:11: .* is no kind of entry `igra verify` checks"):
        verification(text.replace(" at (", " somewhere at ("))


@pytest.mark.parametrize("report", ["reports/verification.md", "reports/signoff.md"])
def test_a_missing_committed_report_is_an_error_naming_it(tmp_path, report):
    (tmp_path / "reports").mkdir()
    for name in ("verification.md", "signoff.md"):
        if f"reports/{name}" != report:
            (tmp_path / "reports" / name).write_text((REPO / "reports" / name).read_text())
    with pytest.raises(UnmetError, match=f"{report} is missing: write it with `make "):
        derive(tmp_path, TARGET)


@pytest.mark.parametrize("change, error", [
    (("## Median error per cell and table kind", "## Median error per cell"),
     "reports/asap7_R_TT.md has no section '## Median error per cell and table kind'"),
    (("| DFFASRHQNx1 | extracted | cell_fall | 9 |", "| DFFASRHQNx1 | extracted | cell_fall | nine |"),
     r"reports/asap7_R_TT.md, line 28: '\| DFFASRHQNx1 \| extracted \| cell_fall \| nine .*' is not a row of the "
     "table of '## Median error per cell and table kind': regenerate it with `make samples`"),
    (("| SDFHx2 | extracted | cell_rise | 8 | 4.1 % | ≤ 10 % |  |", "| SDFHx2 | extracted | cell_rise | 8 | 4.1 % |"),
     r"reports/asap7_R_TT.md, line 30: '\| SDFHx2 \| extracted \| cell_rise \| 8 \| 4.1 % \|' is not a row of"),
], ids=["section-renamed", "row-garbled", "row-short"])
def test_the_per_cell_section_of_a_report_written_otherwise_is_an_error(change, error):
    text = (CASES / "report_left_out.md").read_text()
    assert change[0] in text
    with pytest.raises(UnmetError, match=error):
        left("", text.replace(*change))


def test_a_planted_fault_test_file_that_does_not_parse_is_an_error(tmp_path):
    (tmp_path / "tests" / "sim").mkdir(parents=True)
    (tmp_path / "tests" / "sim" / "test_faults.py").write_text("def test_1_planted(): pass\ndef test_2(:\n")
    with pytest.raises(UnmetError, match=r"tests/sim/test_faults.py:2: .*: its planted-fault tests cannot be read"):
        faults_untested([("one", "tests/sim/test_faults.py::test_1_planted")], tmp_path)


def test_a_garbled_parallel_efficiency_is_an_error(tmp_path):
    case = (CASES / "parallel.md").read_text()
    for garbled in ("0.6.8;", "nan;"):
        with pytest.raises(UnmetError, match="has no line 'parallel efficiency at N workers"):
            efficiency(tmp_path, case.replace("0.68;", garbled))


# --- `igra unmet`'s exit status: 0 on the committed files (the first test), 2 on a removed or garbled one ------
@pytest.fixture
def copied(tmp_path) -> Path:
    """A copy of the repository whose reports/ is a folder of copies, to remove or garble one."""
    from planted import copy_repository
    root = copy_repository(tmp_path / "repo")
    (root / "reports").unlink()
    (root / "reports").mkdir()
    for f in (REPO / "reports").glob("*.md"):
        (root / "reports" / f.name).write_text(f.read_text())
    return root


@pytest.mark.parametrize("report, change, error", [
    ("verification.md", None, "reports/verification.md is missing: write it with `make verification`"),
    ("verification.md", ("146 of 147 consistent", "147 of 147 consistent"),
     "reports/verification.md:5: '## R_TT (igra_asap7_R_TT.lib): 147 of 147 consistent' disagrees with its table: "
     "146 of 147 consistent"),
    ("signoff.md", None, "reports/signoff.md is missing: write it with `make signoff`"),
    ("asap7_R_TT.md", ("## Median error per cell and table kind", "## Median errors"),
     "reports/asap7_R_TT.md has no section '## Median error per cell and table kind' (one expected): regenerate it "
     "with `make samples`"),
], ids=["verification-removed", "verification-garbled", "signoff-removed", "characterisation-report-garbled"])
def test_igra_unmet_exits_2_on_a_removed_or_garbled_committed_report(copied, report, change, error):
    from planted import python_in
    path = copied / "reports" / report
    if change is None:
        path.unlink()
    else:
        assert change[0] in path.read_text()
        path.write_text(path.read_text().replace(*change, 1))
    r = python_in(copied, "-m", "igra.cli", "unmet", "--out", str(copied / "unmet.md"))
    assert (r.returncode, r.stdout, r.stderr) == (2, "", f"igra unmet: error: {error}\n")
    assert not (copied / "unmet.md").exists()


# --- the target (spec/target.toml) -------------------------------------------------------------------------
TARGET_TEXT = (Path(__file__).parents[2] / "spec" / "target.toml").read_text()


@pytest.mark.parametrize("old, new, error", [
    ('flavours = ["R", "L", "SL"]\n', "", r"target.toml: no flavours"),
    ('[table_kinds.delay]\ngroups = ["cell_rise", "cell_fall"]\n', "[table_kinds.delay]\n",
     r"table_kinds.delay names no groups and no pin_attributes"),
    ("SEQ = { extra = [", "SEQ = { extras = [", r"families.SEQ: unknown key\(s\) extras"),
    ("[table_kinds.transition]\ngroups =", "[table_kinds.transition]\ngroup =",
     r"table_kinds.transition: unknown key\(s\) group"),
    ("[extra_models]", "[extra_model]", r"target.toml: unknown key\(s\) extra_model; no extra_models"),
    ('corners = ["TT", "FF", "SS"]', 'corners = "TT"', r"corners is 'TT', not a list of names"),
    ('groups = ["leakage_power"]', 'groups = ["leakage_power", 3]', r"table_kinds.leakage_power.groups is"),
    ("test = \"tests/sim/test_faults.py::test_1", "tests = \"tests/sim/test_faults.py::test_1",
     r"faults\[0\]: unknown key\(s\) tests; no test"),
], ids=["section-removed", "kind-emptied", "extra-renamed", "groups-renamed", "table-renamed", "not-a-list",
        "not-a-name", "fault-key-renamed"])
def test_a_target_with_a_key_removed_renamed_or_garbled_is_an_error_naming_it(tmp_path, old, new, error):
    assert old in TARGET_TEXT
    path = tmp_path / "target.toml"
    path.write_text(TARGET_TEXT.replace(old, new, 1))
    with pytest.raises(UnmetError, match=error):
        load_target(path)


@pytest.mark.parametrize("text", ["", TARGET_TEXT[:len(TARGET_TEXT) // 2] + "[[faults"], ids=["empty", "truncated"])
def test_a_target_emptied_or_cut_short_is_an_error(tmp_path, text):
    path = tmp_path / "target.toml"
    path.write_text(text)
    with pytest.raises(UnmetError, match="target"):
        load_target(path)


def test_a_missing_target_is_an_error_naming_it(tmp_path):
    with pytest.raises(UnmetError, match=f"cannot read the target {tmp_path / 'nokit.toml'}"):
        load_target(tmp_path / "nokit.toml")


def test_the_committed_target_reads_as_written():
    assert (TARGET.flavours, TARGET.corners) == (("R", "L", "SL"), ("TT", "FF", "SS"))
    assert TARGET.families == {"SEQ": ("ASYNC_DFFHx1",), "INVBUF": (), "SIMPLE": (), "AO": (), "OA": ()}
    assert TARGET.kinds["capacitance"].pin_attributes == {"capacitance", "rise_capacitance", "fall_capacitance"}
    assert TARGET.kinds["constraint"].groups == {"rise_constraint", "fall_constraint", "min_pulse_width"}
    assert len(TARGET.faults) == TARGET_TEXT.count("[[faults]]")
