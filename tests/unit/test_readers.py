"""The readers of tools' output refuse what they do not understand, naming the file (or source) and the
line: OpenSTA's exit status and time-out, its path reports, the SPEF, the SDF annotation report,
`when` and function strings compared with the shipped Liberty, and ngspice's .meas results. Each input
is removed and garbled (truncated, a row of another word count, a NaN, an unknown line), one bad item
among good ones; the inputs are in tests/cases/readers/ and tests/cases/."""
from __future__ import annotations

from pathlib import Path

import pytest

from igra.kit import Kit
from igra.liberty import compare, shipped
from igra.opensta import ToolError, parse_path, run_tcl
from igra.signoff import spef
from igra.simulate import LevelCheck, MeasurementError, Setup, Simulator
from igra.spice import SpiceError
from igra.verify.acceptance import read_annotation

CASES = Path(__file__).parents[1] / "cases"
READERS = CASES / "readers"


# --- OpenSTA's exit status ----------------------------------------------------------------------------------
def test_a_tcl_error_in_opensta_raises_naming_the_script_the_status_and_what_it_printed():
    path = READERS / "tcl_error.tcl"
    with pytest.raises(ToolError) as raised:
        run_tcl(path)
    assert str(raised.value) == (f"OpenSTA exited with status 1 on {path}; it printed last:\nigra-before\n"
                                 'Error: tcl_error.tcl, 3 invalid command name "no_such_command"')


def test_a_script_that_exits_with_a_status_raises():
    path = READERS / "tcl_exit.tcl"
    with pytest.raises(ToolError) as raised:
        run_tcl(path)
    assert str(raised.value) == f"OpenSTA exited with status 3 on {path}; it printed last:\nigra-before"


def test_a_script_past_its_time_out_raises():
    path = READERS / "tcl_wait.tcl"
    with pytest.raises(ToolError) as raised:
        run_tcl(path, timeout=2)
    assert str(raised.value) == f"OpenSTA did not finish {path} within 2 s; it printed last:\nigra-before"


def test_a_missing_script_raises(tmp_path):
    path = tmp_path / "none.tcl"
    with pytest.raises(ToolError) as raised:
        run_tcl(path)
    assert str(raised.value).startswith(f"OpenSTA exited with status 1 on {path}; it printed last:\n")


# --- report_checks paths ------------------------------------------------------------------------------------
REPORT = (CASES / "report_checks_pipeline.txt").read_text()
HOLD = (CASES / "report_checks_pipeline_FF_hold.txt").read_text()


def _line(text: str, part: str) -> tuple[int, str]:
    """(line number, line) of the one line of `text` holding `part`."""
    found = [(k, l) for k, l in enumerate(text.splitlines(), 1) if part in l]
    assert len(found) == 1, found
    return found[0]


def _path_error(text: str, scene: str = "TT", delay: str = "max") -> str:
    with pytest.raises(ToolError) as raised:
        parse_path(text, scene, delay)
    return str(raised.value)


def test_the_committed_reports_read_with_their_named_lines():
    p = parse_path(HOLD, "FF", "min")
    assert [(s.what, s.edge, s.time) for s in p.arrival if not s.is_pin] == [
        ("clock clk (rise edge)", "", 0.0), ("clock network delay (propagated)", "", 0.0),
        ("input external delay", "", 60.0)]
    assert (p.startpoint, p.check, p.slack) == ("rst_n", "removal", 22.315)


def test_an_empty_report_is_refused_and_no_paths_found_is_none():
    assert _path_error("") == "OpenSTA's path report (TT, max) holds no path and no 'No paths found.': ''"
    assert _path_error("igra-worst: TT max\n", "", "min") == \
        "OpenSTA's path report (no scene, min) holds no path and no 'No paths found.': 'igra-worst: TT max'"
    assert parse_path("No paths found.\n", "TT", "max") is None


@pytest.mark.parametrize("cut, what", [
    ("data required time", "its end: no data required time"),
    ("slack (VIOLATED)", "its end: no slack line"),
    ("Description", "its end: no column head (... Delay Time Description) of the path"),
], ids=["required", "slack", "head"])
def test_a_report_cut_short_is_refused(cut, what):
    last = REPORT.rindex("Startpoint: ")
    text = REPORT[:REPORT.rindex("\n", 0, REPORT.index(cut, last)) + 1]     # cut before the line holding `cut`
    start = REPORT[last:].splitlines()[0]
    assert _path_error(text) == f"OpenSTA's path report (TT, max) from {start!r}, {what}"


def test_a_pin_line_without_its_cell_in_one_path_among_good_ones_is_refused():
    good = "  0.603    7.186    8.528   85.708 v g2/Y (XOR2xp5_ASAP7_75t_R)"
    assert HOLD.count(good) == 1
    garbled = HOLD.replace(good, "  0.603    7.186    8.528   85.708 v g2/Y")
    no, line = _line(garbled, "85.708 v g2/Y")
    assert _path_error(garbled, "FF", "min") == ("OpenSTA's path report (FF, min) from 'Startpoint: c (input port "
                                                 f"clocked by clk)', line {no}: {line!r}: not a step of the path")


@pytest.mark.parametrize("good, bad, what", [
    ("16.712   76.712 ^ hold12/Y", "16.712   nan ^ hold12/Y", "not a step of the path"),
    ("5.000   50.498   clock uncertainty", "5.000   clock uncertainty", "not a step of the path"),
    ("Path Group: asynchronous", "Path Grp: asynchronous", "not a line of a path's head"),
    ("22.315   slack (MET)", "22.315   slack (UNKNOWN)", "not a line of the slack's sum"),
], ids=["nan", "one-number", "head", "slack"])
def test_a_garbled_line_of_a_path_is_refused_naming_it(good, bad, what):
    assert HOLD.count(good) == 1
    garbled = HOLD.replace(good, bad)
    no, line = _line(garbled, bad.strip())
    assert _path_error(garbled, "FF", "min") == ("OpenSTA's path report (FF, min) from 'Startpoint: rst_n (input "
                                                 f"port clocked by clk)', line {no}: {line!r}: {what}")


# --- SPEF ---------------------------------------------------------------------------------------------------
SPEF_PATH = READERS / "two_nets.spef.txt"   # .spef files are ignored by git
SPEF = SPEF_PATH.read_text()


def _spef_error(text: str) -> str:
    with pytest.raises(spef.SpefError) as raised:
        spef.read(text, str(SPEF_PATH))
    with pytest.raises(spef.SpefError) as scaled:
        spef.scaled(text, 1.2, 0.8, source=str(SPEF_PATH))
    assert str(scaled.value) == str(raised.value)
    return str(raised.value)


def test_a_spef_reads_in_farads_and_ohms():
    nets = spef.read(SPEF, str(SPEF_PATH))
    assert nets["n1"].pins == (("a", "P", "I"), ("u1/A", "I", "I"))
    farads = lambda x: pytest.approx(x, rel=1e-9, abs=0)
    assert nets["n2"].capacitors == (("u1/Y", None, farads(1.5e-15)), ("n2:1", None, farads(0.25e-15)),
                                     ("n2:1", "a", farads(0.25e-15)))
    assert nets["n2"].resistors == (("u1/Y", "n2:1", 10.0), ("n2:1", "y", 5.0))
    assert spef.read(spef.scaled(SPEF, 2.0, 3.0, {"n2"}))["n2"].resistors == (("u1/Y", "n2:1", 30.0),
                                                                              ("n2:1", "y", 15.0))


@pytest.mark.parametrize("text, error", [
    ("", "no *C_UNIT line"),
    (SPEF[:SPEF.index("*D_NET")], "no *D_NET"),
    (SPEF.replace("*C_UNIT 1 FF\n", ""), "19: '*D_NET *1 1.5': a net before the *C_UNIT line"),
], ids=["empty", "no-net", "no-unit"])
def test_a_spef_without_its_nets_or_units_is_refused(text, error):
    if error[0].isdigit():
        assert _line(text, "*D_NET *1")[0] == int(error.split(":")[0])
    assert _spef_error(text) == f"{SPEF_PATH}{':' if error[0].isdigit() else ': '}{error}"


@pytest.mark.parametrize("good, bad, what", [
    ("2 *2:1 0.25\n", "2 *2:1 a 0.25 7\n", "not a line Igra reads in *CAP of *D_NET *2"),
    ("2 *2:1 y 5\n", "2 *2:1 y\n", "not a line Igra reads in *RES of *D_NET *2"),
    ("2 *2:1 0.25\n", "2 *2:1 nan\n", "the capacitance is nan"),
    ("2 *2:1 y 5\n", "2 *2:1 y five\n", "the resistance 'five' is not a number"),
    ("*RES\n1 *3:Y", "*INDUC\n1 *3:Y", "not a line Igra reads in *CAP of *D_NET *2"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 XF", "not a unit Igra reads (*C_UNIT <number> F/PF/FF/NF/UF/OHM/KOHM/MOHM)"),
    ("*DELIMITER :", "*DELIMITER .", "Igra reads names with *DELIMITER : only"),
    ("*D_NET *2 2\n", "*D_NET *2\n", "*D_NET takes a net and its total capacitance"),
], ids=["cap-words", "res-words", "cap-nan", "res-word", "unknown-section", "unit", "delimiter", "d-net"])
def test_a_garbled_line_of_the_second_net_or_the_header_is_refused_naming_it(good, bad, what):
    assert SPEF.count(good) == 1
    garbled = SPEF.replace(good, bad)
    no, line = _line(garbled, bad.split("\n")[0])
    assert _spef_error(garbled) == f"{SPEF_PATH}:{no}: {line.strip()!r}: {what}"


def test_a_spef_cut_inside_a_net_or_missing_an_end_is_refused():
    cut = SPEF[:SPEF.index("*RES\n1 *3:Y")]
    assert _spef_error(cut) == f"{SPEF_PATH}: *D_NET *2 (line 31) has no *END"
    first_end = SPEF.index("*END\n")
    no_end = SPEF[:first_end] + SPEF[first_end + len("*END\n"):]
    assert _spef_error(no_end) == f"{SPEF_PATH}:30: '*D_NET *2 2': *D_NET *1 (line 20) has no *END"


def test_a_name_map_index_without_its_entry_is_refused():
    text = SPEF.replace("*3 u1\n", "")
    assert _spef_error(text) == f"{SPEF_PATH}:{_line(text, '*I *3:A')[0]}: *3 is not in the *NAME_MAP"


# --- the SDF annotation report ------------------------------------------------------------------------------
def _annotation(text: str, source: str = "annotation.txt"):
    lines = text.splitlines()
    return read_annotation(lines, 0, len(lines), source)


def _annotation_error(text: str) -> str:
    with pytest.raises(ToolError) as raised:
        _annotation(text)
    return str(raised.value)


ANNOTATION = (READERS / "annotation.txt").read_text()
TWO_MISSING = (READERS / "annotation_two_missing.txt").read_text()


def test_the_annotation_report_reads_its_counts_and_its_unannotated_arcs():
    assert _annotation(ANNOTATION) == ((86, 86), [])
    assert _annotation(TWO_MISSING) == ((86, 88), ["non-sequential hold r1/RESETN -> r1/SETN",
                                                   "delay              r1/CLK -> r1/QN"])
    # OpenSTA's warnings among its lines are the complaints' (the acceptance verdict fails on them)
    warned = TWO_MISSING.replace("Unannotated Arcs\n", "Unannotated Arcs\nWarning: pipeline.sdf line 3, x.\n")
    assert _annotation(warned) == _annotation(TWO_MISSING)


def test_an_empty_or_cut_annotation_report_is_refused():
    assert _annotation_error("") == "annotation.txt: nothing after line 0: not the head of report_annotated_delay"
    cut = TWO_MISSING[:TWO_MISSING.index("Unannotated Arcs")]
    assert _annotation_error(cut) == "annotation.txt: nothing after line 10: no 'Unannotated Arcs' list"
    no_total = TWO_MISSING[:TWO_MISSING.index("                                     88")]
    assert _annotation_error(no_total) == \
        "annotation.txt: nothing after line 8: not the total of the counts above it (88, 86)"


@pytest.mark.parametrize("good, bad, what", [
    ("cell arcs                            57          55           2",
     "cell arcs                            57          54           2", "a delay type twice, or counts that do not add up"),
    ("                                     88          86           2",
     "                                     88          86           3", "not the total of the counts above it (88, 86)"),
    ("net arcs to primary outputs           2           2           0",
     "constant arcs                         2           2           0",
     "not a count of a delay type nor the rule under them"),
    (" delay              r1/CLK -> r1/QN", "delay r1/CLK r1/QN", "not an arc of the 'Unannotated Arcs' list"),
    ("Delay type                        Total    Annotated   Annotated", "Delay type Total Annotated",
     "not the head of report_annotated_delay"),
], ids=["count", "total", "unknown-row", "arc", "head"])
def test_a_garbled_row_of_the_annotation_report_is_refused_naming_it(good, bad, what):
    assert TWO_MISSING.count(good) == 1
    garbled = TWO_MISSING.replace(good, bad)
    no, line = _line(garbled, bad)
    assert _annotation_error(garbled) == f"annotation.txt:{no}: {line!r}: {what}"


# --- `when` and function strings beside the shipped Liberty -------------------------------------------------
NAND2 = (READERS / "nand2.lib").read_text()


def _view(tmp_path, text: str) -> compare.CellView:
    path = tmp_path / "nand2.lib"
    path.write_text(text)
    return compare.shipped_view(shipped.find_cell(path, "NAND2_case"))


def test_a_cell_compared_with_itself_has_no_difference_and_a_function_removed_is_one(tmp_path):
    ours = compare.shipped_view(shipped.find_cell(READERS / "nand2.lib", "NAND2_case"))
    assert compare.differences(ours, ours) == []
    theirs = _view(tmp_path, NAND2.replace('      function : "!(A * B)";\n', ""))
    assert compare.differences(ours, theirs) == ["pin Y: function !(A * B) in Igra, (none) shipped"]
    assert compare.differences(theirs, ours) == ["pin Y: function (none) in Igra, !(A * B) shipped"]


@pytest.mark.parametrize("good, bad, error", [
    ('when : "A";', 'when : "A &";',
     "NAND2_case pin Y when (from B): 'A &' is no Boolean expression Igra reads ('A &': ends too soon)"),
    ('function : "!(A * B)";', 'function : "!(A * B";',
     "NAND2_case pin Y function: '!(A * B' is no Boolean expression Igra reads ('!(A * B': missing ))"),
], ids=["when", "function"])
def test_an_unparsable_when_or_function_among_good_ones_raises_naming_the_cell_and_pin(tmp_path, good, bad, error):
    with pytest.raises(compare.ComparisonError) as raised:
        _view(tmp_path, NAND2.replace(good, bad))
    assert str(raised.value) == error


def test_an_unparsable_expression_is_never_compared_as_text():
    view = compare.shipped_view(shipped.find_cell(READERS / "nand2.lib", "NAND2_case"))
    garbled = compare.CellView(view.arcs, {"ff": {"next_state": "D (", "clocked_on": "CLK"}}, view.functions,
                               view.directions, {}, "NAND2_case")
    with pytest.raises(compare.ComparisonError) as raised:
        compare.differences(garbled, garbled)
    assert str(raised.value) == "NAND2_case ff next_state: 'D (' is no Boolean expression Igra reads ('D (': ends too soon)"


# --- ngspice's .meas results --------------------------------------------------------------------------------
@pytest.fixture
def sim(kit: Kit, tmp_path) -> Simulator:
    return Simulator(Setup(kit.model_card, kit.osdi, tmp_path / "cache.sqlite", tmp_path / "failed"))


def test_a_measurement_that_did_not_cross_is_none_only_where_the_caller_expects_it(sim):
    deck = (READERS / "rc_meas.sp").read_text()
    values = sim.run(deck, ["tr", "never"], "planted rc", optional=("never",))
    assert values["never"] is None and values["tr"] == pytest.approx(1e3 * 1e-12 * 0.6931, rel=0.01)


def test_a_measurement_that_failed_raises_naming_it_and_the_saved_deck(sim):
    deck = (READERS / "rc_meas.sp").read_text()
    with pytest.raises(SpiceError) as raised:
        sim.run(deck, ["tr", "never"], "planted rc")
    assert str(raised.value) == ("ngspice reported a failure: .meas tran never trig v(in) val=0.5 rise=1 targ v(out) "
                                 f"val=2 rise=1 failed! [planted rc]; deck saved at {raised.value.deck}")
    assert raised.value.deck.read_text() == deck


def test_a_measurement_the_deck_does_not_hold_raises_naming_it(sim):
    deck = (READERS / "rc_meas.sp").read_text()
    with pytest.raises(SpiceError) as raised:
        sim.run(deck, ["tr", "gone"], "planted rc", optional=("never",))
    assert str(raised.value) == f"measurement gone produced no value [planted rc]; deck saved at {raised.value.deck}"


def test_a_measurement_without_a_value_raises(sim):
    deck = (READERS / "rc_bad_value.sp").read_text()
    with pytest.raises(SpiceError) as raised:
        sim.run(deck, ["tr", "bad"], "planted rc")
    assert str(raised.value) == f"ngspice reported a failure: Error: Bad value. [planted rc]; deck saved at " \
                                f"{raised.value.deck}"


@pytest.mark.parametrize("level, error", [
    (None, "measurement lv is missing from the run's values"),
    (float("nan"), "measurement lv is nan, not a finite number"),
    (float("inf"), "measurement lv is inf, not a finite number"),
], ids=["removed", "nan", "inf"])
def test_a_level_the_engine_checks_missing_or_not_a_number_is_refused_not_passed(sim, level, error):
    """Simulator.run's own level check (every caller's, the independent experiment's and the judge's too): a
    level it cannot compare is refused before the comparison, with the deck saved; one within its tolerance passes."""
    deck = "* a deck answered from the cache\n.end\n"
    check = LevelCheck("lv", 0.7, 0.05, "v(Q) after the clock")
    sim.cache.put(sim.key(deck), {"tr": 1e-12, "lv": 0.72})
    assert sim.run(deck, ["tr"], "planted", levels=(check,))["lv"] == 0.72
    sim.cache.put(sim.key(deck), {"tr": 1e-12} | ({} if level is None else {"lv": level}))
    with pytest.raises(MeasurementError) as raised:
        sim.run(deck, ["tr"], "planted", levels=(check,))
    assert str(raised.value) == f"{error} [planted]; deck saved at {raised.value.deck}"
    assert raised.value.deck.read_text() == deck


@pytest.mark.parametrize("printed, error", [
    ("tr                  =  nan", "measurement tr is nan"),
    ("tr                  =  failed", "measurement tr gave 'failed'"),
], ids=["nan", "failed"])
def test_a_measurement_printed_as_no_number_raises(sim, printed, error):
    engine = sim.engine
    engine._log[:] = ["Measurements for Transient Analysis", printed]
    with pytest.raises(SpiceError) as raised:
        engine._measures(["tr"])
    assert str(raised.value) == error


def test_the_worst_slacks_of_a_stage_are_one_number_each_or_refused():
    from igra.verify.acceptance import _timing
    good = "igra-worst-setup: 156.910\nigra-worst-hold: 25.374\n"
    assert (_timing(good, "pipeline.log, stage liberty").setup, _timing(good, "x").hold) == (156.91, 25.374)
    for text, found in ((good.split("\n", 1)[1], "[]"), (good.replace("156.910", "nan"), "['nan']"),
                        (good + "igra-worst-setup: 1.000\n", "['156.910', '1.000']")):
        with pytest.raises(ToolError) as raised:
            _timing(text, "pipeline.log, stage liberty")
        assert str(raised.value) == f"pipeline.log, stage liberty: not one igra-worst-setup line with a number: {found}"


# --- the two flops' setup and hold checks, read with the path reader ----------------------------------------
def _two_flops(monkeypatch, change) -> str:
    from igra.verify import acceptance
    real = acceptance.run_sta
    monkeypatch.setattr(acceptance, "run_sta", lambda script, env, timeout=600: change(real(script, env, timeout)))
    samples = Path(__file__).parents[2] / "samples" / "asap7_R_TT"
    with pytest.raises(ToolError) as raised:
        acceptance.two_flop_checks(samples / "DFFHQNx1.lib", samples / "INVx1.lib")
    return str(raised.value)


def test_the_two_flop_checks_without_their_hold_report_are_refused(monkeypatch):
    cut = lambda out: out[:out.rindex("Startpoint: ")]
    assert _two_flops(monkeypatch, cut).startswith(
        "OpenSTA reported 1 paths between the flops, not a setup and a hold one:\n")


def test_the_two_flop_checks_with_a_garbled_check_or_step_are_refused(monkeypatch):
    renamed = lambda out: out.replace("library hold time", "library hold tme")
    assert _two_flops(monkeypatch, renamed).startswith(
        "OpenSTA's min path between the flops ends in 'library hold tme', not the library hold time:\n")
    lost = lambda out: out.replace(" (DFFHQNx1_ASAP7_75t_R)", "", 1)
    error = _two_flops(monkeypatch, lost)
    assert error.startswith("OpenSTA's path report (two flops, max) from 'Startpoint: ff1 (rising edge-triggered "
                            "flip-flop clocked by clk)', line ") and error.endswith(" ff1/CLK': not a step of the path")
