"""The characterisation side refuses a measurement it needs that is missing or garbled, and never reads
one into a verdict, a level check or a table value:
- a constraint run's verdict (CheckRun.judge): each measurement it reads (final level, delay, stray
  peak, pulse swing, output pulse) removed or NaN, and a relaxed delay that is NaN;
- the levels a run must reach (run.settled before a measured edge, run.followed after each step, in a
  delay run, a levels run, a settled start and a constraint trial) removed or NaN, one bad step among
  good ones; the settled start's node voltages NaN or none; two settled starts that leave different
  nodes (run.same_state cannot compare them);
- the delay and transition reading (read_events), the capacitance reading (read_capacitance) and the
  confirmation's evidence: one measurement removed or NaN among good ones;
- the constraint search: a NaN start, a NaN trial among good ones;
- a table value that is not a finite number.
A removed measurement is one absent from the run's values; a garbled one is NaN or infinite there.
"""
from __future__ import annotations

import json
import math
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pytest

from igra.arcs import Event
from igra import signoff_spec
from igra.characterize import finite_table
from igra.confirm import evidence
from igra.decks import Bench
from igra.liberty.conventions import NUMBERS, THRESHOLD_ATTRIBUTES, read_conventions
from igra.liberty.merge import MergeError, merge
from igra.liberty.text import CELL, LibertyReadError, read as liberty_text
from igra.measure import delay, settled
from igra.measure.capacitance import capacitance_task, read_capacitance
from igra.measure.constraint import BOUND, FIRST_STEP, CheckRun, Scenario, TableTask, Trial, search
from igra.measure.values import MeasurementError
from igra.repository import REPO
from igra.signoff_spec import SpecError
from igra.simulate import NODE
from igra.spice import SpiceError
from igra.stimulus import Pace, Step, Walk
from igra.waveform import InputShape
from replay import replay

PS = 1e-12
NAN, INF = float("nan"), float("inf")
PACE = Pace(fast_slew=5.0)
WALK = Walk((("CLK", 0), ("D", 0)), (Step("CLK", True, None, (("QN", 1),)), Step("CLK", False, None, (("QN", 1),))),
            (("QN", 1),))
GARBLED = pytest.mark.parametrize("bad", (NAN, INF, -INF), ids=("nan", "inf", "-inf"))


def missing(name: str) -> str:
    return f"measurement {name} is missing from the run's values"


def garbled(name: str, bad: float) -> str:
    return f"measurement {name} is {bad!r}, not a finite number"


def message(exc: pytest.ExceptionInfo) -> str:
    """The error's own words, without the run's context and the saved deck."""
    return str(exc.value).split(" [")[0]


@pytest.fixture(scope="module")
def conventions(kit):
    return read_conventions(kit.shipped_liberty("SEQ"))


@pytest.fixture(scope="module")
def bench(kit, conventions) -> Bench:
    """A flip-flop's ports and the kit's conventions; no run is simulated, so the cell itself is empty."""
    return Bench("DFFx1", ("CLK", "D", "QN", "VDD", "VSS"), "VDD", "VSS", ".subckt DFFx1 CLK D QN VDD VSS\n.ends\n",
                 kit.model_card, kit.corner, conventions.nom_temperature, InputShape(conventions), ("QN",))


def without(values: dict, name: str) -> dict:
    return {k: v for k, v in values.items() if k != name}


# --- a constraint run's verdict --------------------------------------------------------------------------------
CONFIGS = {   # kind, trigger, through: what the verdict reads
    "setup-switching": ("setup", 1, False),
    "setup-holding": ("setup", None, False),
    "hold-switching": ("hold", 1, False),
    "pulse-switching": ("pulse", 1, False),
    "pulse-holding": ("pulse", None, False),
    "pulse-through": ("pulse", 0, True),
}
READ = {"setup-switching": ("fin", "d"), "setup-holding": ("fin", "peak"), "hold-switching": ("fin", "d"),
        "pulse-switching": ("fin", "swing", "d"), "pulse-holding": ("fin", "swing", "peak"),
        "pulse-through": ("fin", "swing", "d", "peak")}
JUDGED = [(c, n) for c, names in READ.items() for n in names]


def check_run(bench: Bench, config: str) -> CheckRun:
    kind, trigger, through = CONFIGS[config]
    edges = ((("CLK", True, "C"), ("CLK", False, "R")) if kind == "pulse" else (("D", True, "C"), ("CLK", True, "R")))
    after, before = 0, (0 if through or trigger is None else 1)
    return CheckRun(bench, Scenario(WALK, edges, trigger, "QN", before, after, kind, through), 10.0, 10.0, PACE, 1.0,
                    "planted", ())


def passing(run: CheckRun) -> dict:
    """A run that passes with room to spare, with every measurement the verdict may read."""
    s, vdd = run.scen, run.bench.vdd
    return {"fin": s.after * vdd, "d": 20 * PS, "peak": (1 - s.before) * vdd if s.through else s.after * vdd,
            "swing": s.edges[0][1] * vdd}


@pytest.mark.parametrize("config", CONFIGS)
def test_a_run_with_every_measurement_its_verdict_reads_is_judged(bench, config):
    run = check_run(bench, config)
    assert run.judge(passing(run), 20 * PS)[0] is True


@pytest.mark.parametrize("config, name", JUDGED)
def test_a_measurement_the_verdict_reads_removed_is_refused(bench, config, name):
    run = check_run(bench, config)
    with pytest.raises(MeasurementError) as raised:
        run.judge(without(passing(run), name), 20 * PS)
    assert str(raised.value) == f"{missing(name)} [planted]"


@pytest.mark.parametrize("config, name", JUDGED)
@GARBLED
def test_a_measurement_the_verdict_reads_garbled_is_refused(bench, config, name, bad):
    run = check_run(bench, config)
    with pytest.raises(MeasurementError) as raised:
        run.judge(passing(run) | {name: bad}, 20 * PS)
    assert str(raised.value) == f"{garbled(name, bad)} [planted]"


@pytest.mark.parametrize("config", ("setup-switching", "setup-holding", "pulse-holding"))
def test_a_run_whose_output_never_reached_its_rail_fails_and_is_not_refused(bench, config):
    """None is what a measurement that found nothing gives (the delay of an output that never switched, the
    final level of a run stopped once there): the verdict's own answer, not a garbled value."""
    run = check_run(bench, config)
    values = passing(run) | ({"d": None} if run.scen.trigger is not None else {"fin": None})
    assert run.judge(values, 20 * PS) == ((False, None, None) if run.scen.trigger is not None else (True, None, 0.0))


@pytest.mark.parametrize("config", ("setup-holding", "pulse-holding"))
def test_a_peak_that_found_nothing_is_refused(bench, config):
    """Only the delay and the final level may find nothing; a stray peak or a swing always has a value."""
    run = check_run(bench, config)
    with pytest.raises(MeasurementError, match="measurement peak found nothing"):
        run.judge(passing(run) | {"peak": None}, None)


@GARBLED
def test_a_garbled_relaxed_delay_is_refused(bench, bad):
    run = check_run(bench, "setup-switching")
    with pytest.raises(MeasurementError) as raised:
        run.judge(passing(run), bad)
    assert str(raised.value) == f"the relaxed delay is {bad!r}, not a finite number [planted]"


@pytest.mark.parametrize("name", ("start", "fin", "d"))
def test_a_trials_measurement_garbled_is_refused_with_its_deck(bench, tmp_path, name):
    """A trial from its settled start (CheckRun.trial): its level in the start, its final level, its delay."""
    run = check_run(bench, "setup-switching")
    sim = replay(tmp_path, passing(run) | {"start": bench.vdd} | {name: NAN})
    with pytest.raises(MeasurementError) as raised:
        run.trial(sim, 100 * PS, None)
    assert message(raised) == garbled(name, NAN) and raised.value.deck.is_file()
    assert run.trials == []


def test_a_trial_with_its_level_in_the_start_removed_is_refused(bench, tmp_path):
    run = check_run(bench, "setup-switching")
    sim = replay(tmp_path, passing(run))
    with pytest.raises(MeasurementError) as raised:
        run.trial(sim, 100 * PS, None)
    assert message(raised).startswith("measurement start") and message(raised).endswith(" is missing from the run's values")
    assert run.trials == []


# --- levels a run must reach ------------------------------------------------------------------------------------
def _measured_walk() -> Walk:
    """Two steps (their output followed: v0_qn, v1_qn) and a measured edge (d2, t2, settled before: pre2)."""
    return Walk(WALK.initial, WALK.steps + (Step("D", True, Event("D", True, "QN", False, ()), (("QN", 0),)),),
                (("QN", 1),))


def _delay_values(bench: Bench) -> dict:
    return {"v0_qn": bench.vdd, "v1_qn": bench.vdd, "v2_qn": 0.0, "d2": 20 * PS, "t2": 15 * PS, "pre2": bench.vdd}


def test_a_delay_run_with_every_level_and_measurement_reads(bench, tmp_path):
    task = delay.delay_task(bench, _measured_walk(), 10.0, 1.0, PACE, "planted")
    assert sorted(task.measures) == sorted(_delay_values(bench))
    assert task(replay(tmp_path, _delay_values(bench))) == _delay_values(bench)


@pytest.mark.parametrize("name", ("v0_qn", "v1_qn", "pre2", "d2", "t2"))
@GARBLED
def test_one_garbled_level_or_measurement_of_a_delay_run_among_good_ones_is_refused(bench, tmp_path, name, bad):
    """run.followed (v*_qn after each step), run.settled (pre2, before the measured edge), the delay and
    transition: one NaN among the others as they should be."""
    task = delay.delay_task(bench, _measured_walk(), 10.0, 1.0, PACE, "planted")
    with pytest.raises(SpiceError) as raised:
        task(replay(tmp_path, _delay_values(bench) | {name: bad}))
    assert type(raised.value) is MeasurementError          # a level too: refused before it is compared
    assert str(raised.value) == f"{garbled(name, bad)} [planted]; deck saved at {raised.value.deck}"


@pytest.mark.parametrize("name", ("v1_qn", "pre2", "d2"))
def test_one_level_or_measurement_of_a_delay_run_removed_is_refused(bench, tmp_path, name):
    task = delay.delay_task(bench, _measured_walk(), 10.0, 1.0, PACE, "planted")
    with pytest.raises(MeasurementError) as raised:
        task(replay(tmp_path, without(_delay_values(bench), name)))
    assert message(raised) == f"measurement {name} is missing from the run's values"


def test_a_garbled_run_from_the_cache_is_refused_not_rerun(bench, tmp_path):
    """DeckTask.from_cache (a warm rerun, answered in the main process) reads as a run does."""
    task = delay.delay_task(bench, _measured_walk(), 10.0, 1.0, PACE, "planted")
    with pytest.raises(MeasurementError) as raised:
        task.from_cache(replay(tmp_path, _delay_values(bench) | {"v1_qn": NAN}))
    assert message(raised) == garbled("v1_qn", NAN)


@pytest.mark.parametrize("name", ("v0_qn", "at_0"))
def test_a_garbled_level_of_a_levels_run_is_refused(bench, tmp_path, name):
    task = delay.levels_task(bench, WALK, ("xdffx1.mh",), PACE, 1.0, "planted", expect=(("xdffx1.mh", 1),))
    values = {"v0_qn": bench.vdd, "v1_qn": bench.vdd, "at_0": bench.vdd}
    assert task(replay(tmp_path, values)) == values
    with pytest.raises(MeasurementError) as raised:
        task(replay(tmp_path, values | {name: NAN}))
    assert message(raised) == garbled(name, NAN)


def _settling(bench: Bench, tmp_path, answer: dict):
    run, checks = settled.settling(bench, WALK, PACE, 1e-15, "QN", "planted")
    return settled.start(replay(tmp_path, answer), bench, run, checks)


SETTLED = {"v0_qn": 0.7, "v1_qn": 0.7, NODE + "xdffx1.mh": 0.3, NODE + "xdffx1.sh": 0.4, NODE + "clk": 0.0}


def test_a_settled_start_reads_every_node_but_the_driven_ones(bench, tmp_path):
    assert _settling(bench, tmp_path, SETTLED) == (("xdffx1.mh", 0.3), ("xdffx1.sh", 0.4))


@GARBLED
def test_a_settled_start_with_one_garbled_node_among_good_ones_is_refused(bench, tmp_path, bad):
    with pytest.raises(MeasurementError) as raised:
        _settling(bench, tmp_path, SETTLED | {NODE + "xdffx1.sh": bad})
    assert message(raised) == f"node xdffx1.sh is {bad!r}, not a finite number" and raised.value.deck.is_file()


def test_a_settled_start_without_a_node_voltage_is_refused(bench, tmp_path):
    with pytest.raises(MeasurementError) as raised:
        _settling(bench, tmp_path, {"v0_qn": 0.7, "v1_qn": 0.7, NODE + "clk": 0.0})
    assert message(raised) == "the run left no node voltage to start from"


def test_a_settled_start_with_a_garbled_level_is_refused(bench, tmp_path):
    with pytest.raises(MeasurementError) as raised:
        _settling(bench, tmp_path, SETTLED | {"v1_qn": NAN})
    assert message(raised) == garbled("v1_qn", NAN)


def test_a_settled_start_with_a_level_removed_is_refused(bench, tmp_path):
    with pytest.raises(MeasurementError) as raised:
        _settling(bench, tmp_path, without(SETTLED, "v1_qn"))
    assert message(raised) == "measurement v1_qn is missing from the run's values"


def _two_histories(bench: Bench) -> TableTask:
    other = Walk((("CLK", 0), ("D", 1)), WALK.steps, WALK.start_expect)
    scen = Scenario(WALK, (("D", True, "C"), ("CLK", True, "R")), 1, "QN", 1, 0, "setup", histories=(other,))
    return TableTask(bench, scen, (10.0,), (10.0,), PACE, 1.0, "planted", PS)


def test_two_settled_starts_that_leave_different_nodes_are_refused(bench, tmp_path):
    """run.same_state compares the starts node by node: a node one of them lacks cannot be compared."""
    sim = replay(tmp_path, SETTLED, without(SETTLED, NODE + "xdffx1.sh"))
    with pytest.raises(MeasurementError) as raised:
        _two_histories(bench).starts(sim)
    assert str(raised.value) == ("the settled starts of the table's histories leave different nodes: xdffx1.sh in "
                                 "one only [planted]")


def test_a_garbled_node_of_a_second_settled_start_is_refused(bench, tmp_path):
    sim = replay(tmp_path, SETTLED, SETTLED | {NODE + "xdffx1.mh": NAN})
    with pytest.raises(MeasurementError) as raised:
        _two_histories(bench).starts(sim)
    assert message(raised) == "node xdffx1.mh is nan, not a finite number"


# --- delay, transition, capacitance and the confirmation's evidence ------------------------------------------
TWO_EVENTS = Walk((("CLK", 0), ("D", 0)), (
    Step("CLK", True, Event("CLK", True, "QN", False, ()), (("QN", 0),)),
    Step("D", True, None, (("QN", 0),)),
    Step("CLK", False, Event("CLK", False, "QN", True, ()), (("QN", 1),))), (("QN", 1),))
EVENTS = {"d0": 12 * PS, "t0": 8 * PS, "d2": 14 * PS, "t2": 9 * PS}


def test_the_events_of_a_walk_are_read_in_library_units():
    found = delay.read_events(TWO_EVENTS, EVENTS, PS, 0.5)
    assert found == {TWO_EVENTS.steps[0].event: pytest.approx((12.0, 16.0)),
                     TWO_EVENTS.steps[2].event: pytest.approx((14.0, 18.0))}


@pytest.mark.parametrize("name", sorted(EVENTS))
def test_one_delay_or_transition_removed_among_good_ones_is_refused(name):
    """An edge that never crossed its threshold: its delay or transition is not among the values."""
    with pytest.raises(MeasurementError) as raised:
        delay.read_events(TWO_EVENTS, without(EVENTS, name), PS, 1.0, "planted")
    assert str(raised.value) == f"{missing(name)} [planted]"


@pytest.mark.parametrize("name", sorted(EVENTS))
@GARBLED
def test_one_delay_or_transition_garbled_among_good_ones_is_refused(name, bad):
    with pytest.raises(MeasurementError) as raised:
        delay.read_events(TWO_EVENTS, EVENTS | {name: bad}, PS, 1.0, "planted")
    assert str(raised.value) == f"{garbled(name, bad)} [planted]"


@pytest.mark.parametrize("name", sorted(EVENTS))
def test_the_confirmations_evidence_with_a_measurement_removed_or_garbled_is_refused(conventions, name):
    assert [round(e.delay_ps, 6) for e in evidence(TWO_EVENTS, EVENTS, conventions)] == [12.0, 14.0]
    with pytest.raises(MeasurementError) as raised:
        evidence(TWO_EVENTS, without(EVENTS, name), conventions, "planted")
    assert str(raised.value) == f"{missing(name)} [planted]"
    with pytest.raises(MeasurementError) as raised:
        evidence(TWO_EVENTS, EVENTS | {name: NAN}, conventions, "planted")
    assert str(raised.value) == f"{garbled(name, NAN)} [planted]"


TOGGLES = Walk((("CLK", 0), ("D", 0)), (
    Step("D", True, None, (("QN", 1),)), Step("D", False, None, (("QN", 1),)), Step("CLK", True, None, (("QN", 1),)),
    Step("D", True, None, (("QN", 1),)), Step("D", False, None, (("QN", 1),))), ())
CHARGES = {"q0_r": 0.35e-15, "q1_f": -0.30e-15, "q3_r": 0.42e-15, "q4_f": -0.28e-15}


def test_the_capacitance_task_measures_the_charges_the_reading_reads(bench):
    task = capacitance_task(bench, TOGGLES, "D", 10.0, 1.0, PACE, "planted")
    assert sorted(n for n in task.measures if n.startswith("q")) == sorted(CHARGES)
    cap = read_capacitance("D", TOGGLES, CHARGES | {"q9_r": NAN}, 0.7, 1e-15)   # another pin's: not read
    assert cap.rise == pytest.approx((0.5, 0.6)) and cap.fall == pytest.approx((0.3 / 0.7, 0.4))


@pytest.mark.parametrize("name", sorted(CHARGES))
def test_one_charge_removed_among_good_ones_is_refused(name):
    with pytest.raises(MeasurementError) as raised:
        read_capacitance("D", TOGGLES, without(CHARGES, name), 0.7, 1e-15, "planted")
    assert str(raised.value) == f"{missing(name)} [planted]"


@pytest.mark.parametrize("name", sorted(CHARGES))
@GARBLED
def test_one_charge_garbled_among_good_ones_is_refused(name, bad):
    with pytest.raises(MeasurementError) as raised:
        read_capacitance("D", TOGGLES, CHARGES | {name: bad}, 0.7, 1e-15, "planted")
    assert str(raised.value) == f"{garbled(name, bad)} [planted]"


def test_a_pin_the_walk_never_lowers_is_refused():
    rises = Walk(TOGGLES.initial, TOGGLES.steps[:1], ())
    with pytest.raises(MeasurementError) as raised:
        read_capacitance("D", rises, CHARGES, 0.7, 1e-15, "planted")
    assert str(raised.value) == "no falling edge of D is measured [planted]"


# --- the constraint search -----------------------------------------------------------------------------------
class Refused(Exception):
    def __init__(self, message: str, tau: float):
        super().__init__(message)
        self.tau = tau


@dataclass
class Fake:
    """A check that passes from τ = 0 on, its delay pushed out past the bound below; its `garbled`-th run
    (from 1) gives `bad` for its delay."""
    garbled: int = 0
    bad: float = NAN
    bound: float = BOUND
    trials: list[Trial] = field(default_factory=list)

    def trial(self, sim, tau: float, relaxed: float | None) -> Trial:
        d = relaxed * (1 + self.bound * math.exp(-tau / (5 * PS)))
        t = Trial(tau, tau >= 0, self.bad if len(self.trials) + 1 == self.garbled else d)
        self.trials.append(t)
        return t

    def fail_loudly(self, sim, message: str, tau: float):
        raise Refused(message, tau)


def test_the_fake_search_closes_at_its_boundary():
    run = Fake()
    assert 0 <= search(None, run, 20 * PS, -30 * PS, FIRST_STEP) < 0.1 * PS and len(run.trials) > 3


@pytest.mark.parametrize("at", (1, 2, 3))
@GARBLED
def test_one_garbled_trial_among_good_ones_fails_the_search(at, bad):
    run = Fake(at, bad)
    with pytest.raises(Refused) as raised:
        search(None, run, 20 * PS, -30 * PS, FIRST_STEP)
    assert str(raised.value) == f"a trial's delay is {bad!r}, not a finite number"
    assert raised.value.tau == run.trials[at - 1].tau and len(run.trials) == at


@pytest.mark.parametrize("what, args", [
    ("starting tau", (20 * PS, NAN, FIRST_STEP, None)), ("first step", (20 * PS, 0.0, NAN, None)),
    ("relaxed delay", (NAN, 0.0, FIRST_STEP, None)), ("borrowed slope", (20 * PS, 0.0, FIRST_STEP, INF))])
def test_a_search_given_a_garbled_start_fails_before_any_run(what, args):
    run = Fake()
    relaxed, guess, step, borrowed = args
    with pytest.raises(Refused) as raised:
        search(None, run, relaxed, guess, step, borrowed)
    bad = next(x for x in args if x is not None and not math.isfinite(x))
    assert str(raised.value) == f"the search's {what} is {bad!r}, not a finite number" and run.trials == []


# --- a table value -------------------------------------------------------------------------------------------
def test_a_table_with_one_value_that_is_not_a_finite_number_is_refused():
    good = np.array([[1.0, 2.0], [3.0, 4.0]])
    assert finite_table(good, "planted") is good
    bad = good.copy()
    bad[1, 0] = NAN
    with pytest.raises(MeasurementError) as raised:
        finite_table(bad, "DFFx1 rise_constraint")
    assert str(raised.value) == "DFFx1 rise_constraint: value nan at point (1, 0) is not a finite number (1 such)"


# --- the kit's conventions: the shipped library's header ------------------------------------------------------
NUMBER_FIELDS = {**{k: "percent" for k in THRESHOLD_ATTRIBUTES}, "nom_voltage": "positive",
                 "slew_derate_from_library": "positive", "nom_temperature": "finite", "nom_process": "finite"}
HEADER_FIELDS = tuple(NUMBER_FIELDS) + ("time_unit", "capacitive_load_unit")
WAVEFORMS = ("PreDriver20.5:rise", "PreDriver20.5:fall", "(library default)")


@pytest.fixture(scope="module")
def header_text(kit) -> str:
    """The shipped SEQ library's header, as a library with no cell."""
    raw = liberty_text(kit.shipped_liberty("SEQ"))
    return raw[raw.index("library ("):CELL.search(raw).start()] + "}\n"


def _header(tmp_path, text: str) -> Path:
    path = tmp_path / "header.lib"
    path.write_text(text)
    return path


def _waveform_span(text: str, name: str) -> tuple[int, int]:
    """Where one normalized_driver_waveform group lies in the header (by its name; the default has none)."""
    starts = [m.start() for m in re.finditer(r"normalized_driver_waveform \(", text)]
    if name == "(library default)":
        start = next(s for s in starts if "driver_waveform_name" not in text[s:text.index("}", s)])
    else:
        start = next(s for s in starts if f'"{name}"' in text[s:text.index("}", s)])
    return start, text.index("}", start) + 1


def test_the_header_alone_reads_as_the_shipped_library(kit, header_text, tmp_path):
    conv = read_conventions(_header(tmp_path, header_text))
    assert replace(conv, source=None) == replace(read_conventions(kit.shipped_liberty("SEQ")), source=None)
    assert [w.name or "(library default)" for w in conv.driver_waveforms] == list(WAVEFORMS)


@pytest.mark.parametrize("field", HEADER_FIELDS)
def test_a_header_field_removed_is_refused_naming_the_file_and_field(header_text, tmp_path, field):
    text, n = re.subn(rf"(?m)^\s*{field}\b[^;]*;\n", "", header_text)
    assert n == 1
    path = _header(tmp_path, text)
    with pytest.raises(LibertyReadError) as raised:
        read_conventions(path)
    assert str(raised.value) == f"{path}: header lacks {field}"


@pytest.mark.parametrize("field", NUMBER_FIELDS)
@pytest.mark.parametrize("bad", ("nan", "inf", "-1", '"x"'))
def test_a_header_number_garbled_is_refused_naming_the_file_and_field(header_text, tmp_path, field, bad):
    kind = NUMBER_FIELDS[field]
    if bad == "-1" and kind == "finite":
        bad = "1e999"      # -1 is a temperature or process number like any other; past a double's range is not
    text, n = re.subn(rf"(?m)^(\s*{field} : )[^;]*;", rf"\g<1>{bad};", header_text)
    assert n == 1
    path = _header(tmp_path, text)
    with pytest.raises(LibertyReadError) as raised:
        read_conventions(path)
    shown = {"1e999": "inf"}.get(bad, bad.strip('"'))
    assert str(raised.value) == f"{path}: {field} is {shown!r}, not {NUMBERS[kind][0]}"


@pytest.mark.parametrize("text, error", [
    ('time_unit : "1parsec";', "time_unit: unit '1parsec' is not a multiple of s"),
    ("capacitive_load_unit (nan,ff);", "capacitive_load_unit is 'nan', not a positive number"),
    ("capacitive_load_unit (1,fV);", "capacitive_load_unit: unit 'fV' is not a multiple of f"),
    ("capacitive_load_unit (1);", "capacitive_load_unit is [1], not (number, unit)"),
    ("voltage_map (VDD, nan);", "voltage_map (VDD) is 'nan', not a finite number"),
], ids=("time-unit", "load-unit-nan", "load-unit-unit", "load-unit-short", "voltage-map"))
def test_a_unit_or_supply_garbled_is_refused(header_text, tmp_path, text, error):
    field = text.split()[0]
    changed, n = re.subn(rf"(?m)^(\s*){field}\b[^;]*;", r"\g<1>" + text.replace("\\", "\\\\"), header_text, count=1)
    assert n == 1
    path = _header(tmp_path, changed)
    with pytest.raises(LibertyReadError) as raised:
        read_conventions(path)
    assert str(raised.value) == f"{path}: {error}"


@pytest.mark.parametrize("field", ("process", "temperature", "voltage"))
def test_the_operating_conditions_removed_or_garbled_are_refused(header_text, tmp_path, field):
    oc = header_text[header_text.index("operating_conditions ("):]
    oc = oc[:oc.index("}") + 1]
    for changed, error in ((header_text.replace(oc, ""), "header has no operating_conditions"),
                           (header_text.replace(oc, re.sub(rf"\n\s*{field} : [^;]*;", "", oc)),
                            f"operating_conditions lacks {field}"),
                           (header_text.replace(oc, re.sub(rf"({field} : )[^;]*;", r"\1nan;", oc)),
                            f"operating_conditions {field} is 'nan', not a finite number")):
        assert changed != header_text
        path = tmp_path / f"header-{len(changed)}-{error.split()[-1]}.lib"
        path.write_text(changed)
        with pytest.raises(LibertyReadError) as raised:
            read_conventions(path)
        assert str(raised.value) == f"{path}: {error}"


def test_a_header_without_a_driver_waveform_is_refused(header_text, tmp_path):
    text = header_text
    for name in WAVEFORMS:
        start, end = _waveform_span(text, name)
        text = text[:start] + text[end:]
    path = _header(tmp_path, text)
    with pytest.raises(LibertyReadError) as raised:
        read_conventions(path)
    assert str(raised.value) == f"{path}: header has no normalized_driver_waveform"


@pytest.mark.parametrize("name", WAVEFORMS)
@pytest.mark.parametrize("change", ("nan", "row-cut", "row-removed", "index-removed"))
def test_one_driver_waveform_garbled_among_good_ones_is_refused(header_text, tmp_path, name, change):
    start, end = _waveform_span(header_text, name)
    group = header_text[start:end]
    first = re.search(r'"0, 0\.375, [^"]*"', group)
    changed = {"nan": lambda g: g.replace("0, 0.375,", "0, nan,", 1),
               "row-cut": lambda g: g.replace(", 6.65625\"", "\"", 1),
               "row-removed": lambda g: g.replace(first.group(0) + ", \\\n", "", 1),
               "index-removed": lambda g: re.sub(r"\n\s*index_2 \([^)]*\);", "", g, count=1)}[change](group)
    assert changed != group
    path = _header(tmp_path, header_text[:start] + changed + header_text[end:])
    what = f"normalized_driver_waveform {name}"
    error = {"nan": f"{what} values is 'nan', not a finite number",
             "row-cut": f"{what} values are 7 rows of [16, 17] numbers, not 7 of 17 (index_1 by index_2)",
             "row-removed": f"{what} values are 6 rows of [17] numbers, not 7 of 17 (index_1 by index_2)",
             "index-removed": f"{what} lacks index_2"}[change]
    with pytest.raises(LibertyReadError) as raised:
        read_conventions(path)
    assert str(raised.value) == f"{path}: {error}"


@pytest.mark.parametrize("change, error", [
    (lambda t: t.replace('index_2 ("0.72, 1.44,', 'index_2 ("0.72, nan,', 1),
     "lu_table_template (delay_template_7x7) index_2 is 'nan', not a finite number"),
    (lambda t: re.sub(r'(delay_template_7x7\) \{[^}]*?)\n\s*index_2 \([^)]*\);', r"\1", t, count=1),
     "lu_table_template (delay_template_7x7) has 2 variables and 1 indices"),
    (lambda t: t.replace('index_1 ("5, 10, 20, 40, 80, 160, 320");\n  }\n  power_lut_template (passive',
                         'index_1 ("");\n  }\n  power_lut_template (passive', 1),
     "lu_table_template (mpw_constraint_template_7x7) index_1 holds no number"),
], ids=("index-nan", "index-removed", "index-empty"))
def test_a_template_garbled_is_refused(header_text, tmp_path, change, error):
    changed = change(header_text)
    assert changed != header_text
    path = _header(tmp_path, changed)
    with pytest.raises(LibertyReadError) as raised:
        read_conventions(path)
    assert str(raised.value) == f"{path}: {error}"


def test_a_template_renamed_is_refused_where_the_grid_is_read(header_text, tmp_path):
    path = _header(tmp_path, header_text.replace("variable_2 : total_output_net_capacitance;\n    index_1 (\"5",
                                                 "variable_2 : related_pin_transition;\n    index_1 (\"5", 1))
    conv = read_conventions(path)
    with pytest.raises(LibertyReadError) as raised:
        conv.template_for(("input_net_transition", "total_output_net_capacitance"))
    assert str(raised.value) == (f"cannot read the table grid: {path} has no lu_table_template over "
                                 "input_net_transition × total_output_net_capacitance")


# --- merging per-cell libraries --------------------------------------------------------------------------------
SAMPLE = REPO / "samples" / "asap7_R_TT"


def _samples(tmp_path, *cells: str) -> list[Path]:
    out = []
    for cell in cells:
        (tmp_path / f"{cell}.lib").write_text((SAMPLE / f"{cell}.lib").read_text())
        out.append(tmp_path / f"{cell}.lib")
    return out


def test_per_cell_libraries_merge_into_one(tmp_path):
    text = merge(_samples(tmp_path, "INVx1", "AND2x2", "DFFHQNx1"), "igra_all")
    assert re.search(r"(?m)^library \(igra_all\) \{$", text) and text.endswith("\n}\n")
    assert [m.group(1) for m in CELL.finditer(text)] == [f"{c}_ASAP7_75t_R" for c in ("AND2x2", "DFFHQNx1", "INVx1")]


@pytest.mark.parametrize("at", (0, 1, 2))
def test_one_library_whose_header_differs_among_others_is_refused(tmp_path, at):
    paths = _samples(tmp_path, "INVx1", "AND2x2", "DFFHQNx1")
    paths[at].write_text(paths[at].read_text().replace("nom_voltage : 0.7;", "nom_voltage : 0.75;", 1))
    with pytest.raises(MergeError) as raised:
        merge(paths, "igra_all")
    other = paths[1] if at == 0 else paths[at]
    assert str(raised.value) == f"{other}: header differs from that of {paths[0]} (beyond the library name)"


@pytest.mark.parametrize("at", (0, 1))
def test_a_library_without_a_cell_among_others_is_refused(tmp_path, at):
    paths = _samples(tmp_path, "INVx1", "AND2x2")
    text = paths[at].read_text()
    paths[at].write_text(text[:CELL.search(text).start()] + "}\n")
    with pytest.raises(MergeError) as raised:
        merge(paths, "igra_all")
    assert str(raised.value) == f"{paths[at]}: expected cell groups followed by the library's closing brace"


def test_a_truncated_library_among_others_is_refused_naming_its_cell(tmp_path):
    paths = _samples(tmp_path, "INVx1", "AND2x2")
    text = paths[1].read_text()
    paths[1].write_text(text[:len(text) // 2])
    with pytest.raises(MergeError) as raised:
        merge(paths, "igra_all")
    assert str(raised.value) == f"{paths[1]}: cell AND2x2_ASAP7_75t_R: unbalanced braces"


def test_a_missing_library_or_none_is_refused(tmp_path):
    paths = _samples(tmp_path, "INVx1")
    with pytest.raises(MergeError, match="^no Liberty file to merge$"):
        merge([], "igra_all")
    with pytest.raises(LibertyReadError, match=f"^cannot read Liberty {tmp_path / 'nokit.lib'}: "):
        merge(paths + [tmp_path / "nokit.lib"], "igra_all")


# --- the sign-off spec (spec/signoff.toml) --------------------------------------------------------------------
def _toml(value) -> str:
    """A value as TOML (tables inline), enough for the sign-off spec's types."""
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{json.dumps(k)} = {_toml(v)}" for k, v in value.items()) + " }"
    if isinstance(value, list):
        return "[" + ", ".join(_toml(v) for v in value) + "]"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else ("inf" if value > 0 else "-inf")
    return json.dumps(value)


def _spec_file(tmp_path, raw: dict) -> Path:
    path = tmp_path / "signoff.toml"
    path.write_text("".join(f"{json.dumps(k)} = {_toml(v)}\n" for k, v in raw.items()))
    return path


def _spec_raw() -> dict:
    return tomllib.loads(signoff_spec.SPEC.read_text())


def _at(raw: dict, key: str) -> tuple[dict | list, str | int]:
    """The table (or list) that holds `key` (dotted, `[k]` for a list's item), and its last part."""
    parts = [int(p[1:-1]) if p.startswith("[") else p for p in re.findall(r"[^.\[]+|\[\d+\]", key)]
    for p in parts[:-1]:
        raw = raw[p]
    return raw, parts[-1]


SPEC_KEYS = (["rc_corners", "rc_corners.RCworst", "flow", "flow.platform", "flow.die_area", "flow.core_area",
              "flow.dont_use", "limits", "limits.max_transition", "limits.max_capacitance", "limits.min_slack",
              "derate", "derate.early", "derate.late", "scenes", "scenes.SS.library", "scenes.SS.rc_corner",
              "scenes.FF.signs_off", "wire_experiment", "wire_experiment.design", "wire_experiment.cases",
              "wire_experiment.cases[2].name", "wire_experiment.cases[2].c", "wire_experiment.cases[4].r", "designs",
              "designs.counter.must_meet.SS"]
             + [f"designs.pipeline.{k}" for k in signoff_spec.DESIGN_KEYS])
NUMBER_KEYS = {"limits.max_transition": True, "limits.max_capacitance": True, "limits.min_slack": False,
               "derate.early": True, "derate.late": True, "wire_experiment.cases[2].c": True,
               "wire_experiment.cases[4].r": True, "designs.pipeline.period": True,
               **{f"designs.counter.{k}": False for k in signoff_spec.DESIGN_KEYS[4:10]}}
TEXT_KEYS = ("rc_corners.RCworst", "flow.platform", "scenes.SS.library", "scenes.SS.rc_corner",
             "wire_experiment.design", "wire_experiment.cases[2].name", "designs.counter.verilog",
             "designs.counter.top", "designs.pipeline.clock_port")


def test_the_spec_written_back_reads_as_the_committed_one(tmp_path):
    spec = signoff_spec.load(_spec_file(tmp_path, _spec_raw()))
    assert replace(spec, path=None) == replace(signoff_spec.load(), path=None)


@pytest.mark.parametrize("key", SPEC_KEYS)
def test_a_spec_key_or_section_removed_is_refused_naming_the_file_and_key(tmp_path, key):
    raw = _spec_raw()
    table, last = _at(raw, key)
    del table[last]
    path = _spec_file(tmp_path, raw)
    with pytest.raises(SpecError) as raised:
        signoff_spec.load(path)
    if key == "rc_corners.RCworst":    # the scene that names it is the one that fails
        assert str(raised.value) == f"{path}: scene SS names RC corner RCworst, which rc_corners lacks"
    elif key == "designs.counter.must_meet.SS":    # a design must meet what each scene signs off
        assert str(raised.value) == f"{path}: designs.counter.must_meet.SS lacks setup, which scene SS signs off"
    else:
        assert str(raised.value) == f"{path}: {key} is missing"


@pytest.mark.parametrize("key", [k for k in SPEC_KEYS if "." in k and "[" not in k and k != "designs.counter.must_meet.SS"
                                 and k != "rc_corners.RCworst"])
def test_a_spec_key_renamed_is_refused_naming_the_file_and_the_new_key(tmp_path, key):
    raw = _spec_raw()
    table, last = _at(raw, key)
    table[last + "s"] = table.pop(last)
    path = _spec_file(tmp_path, raw)
    with pytest.raises(SpecError) as raised:
        signoff_spec.load(path)
    assert str(raised.value) == f"{path}: {key}s is not a key of the sign-off spec"


@pytest.mark.parametrize("section", signoff_spec.SECTIONS)
def test_a_spec_section_renamed_is_refused(tmp_path, section):
    raw = _spec_raw()
    raw[section + "s"] = raw.pop(section)
    path = _spec_file(tmp_path, raw)
    with pytest.raises(SpecError) as raised:
        signoff_spec.load(path)
    assert str(raised.value) == f"{path}: {section}s is not a key of the sign-off spec"


@pytest.mark.parametrize("key", NUMBER_KEYS)
@pytest.mark.parametrize("bad", (NAN, INF, "340.0", True, [1.0]), ids=("nan", "inf", "text", "boolean", "list"))
def test_a_spec_number_garbled_is_refused_naming_the_file_and_key(tmp_path, key, bad):
    raw = _spec_raw()
    table, last = _at(raw, key)
    table[last] = bad
    path = _spec_file(tmp_path, raw)
    with pytest.raises(SpecError) as raised:
        signoff_spec.load(path)
    kind = "positive" if NUMBER_KEYS[key] else "finite"
    assert str(raised.value) == f"{path}: {key} is {bad!r}, not a {kind} number"


@pytest.mark.parametrize("key", [k for k, positive in NUMBER_KEYS.items() if positive])
@pytest.mark.parametrize("bad", (0.0, -1.0))
def test_a_period_limit_derate_or_wire_factor_that_is_not_positive_is_refused(tmp_path, key, bad):
    raw = _spec_raw()
    table, last = _at(raw, key)
    table[last] = bad
    path = _spec_file(tmp_path, raw)
    with pytest.raises(SpecError) as raised:
        signoff_spec.load(path)
    assert str(raised.value) == f"{path}: {key} is {bad!r}, not a positive number"


@pytest.mark.parametrize("key", TEXT_KEYS)
@pytest.mark.parametrize("bad", (5, "", NAN), ids=("number", "empty", "nan"))
def test_a_spec_text_garbled_is_refused_naming_the_file_and_key(tmp_path, key, bad):
    raw = _spec_raw()
    table, last = _at(raw, key)
    table[last] = bad
    path = _spec_file(tmp_path, raw)
    with pytest.raises(SpecError) as raised:
        signoff_spec.load(path)
    assert str(raised.value) == f"{path}: {key} is {bad!r}, not a text"


@pytest.mark.parametrize("key, bad, error", [
    ("flow.die_area", [0.0, 0.0, 15.0], "is [0.0, 0.0, 15.0], not a list of 4 finite numbers"),
    ("flow.core_area", [1.08, 1.08, NAN, 13.92], "is [1.08, 1.08, nan, 13.92], not a list of 4 finite numbers"),
    ("flow.dont_use", "SDF*", "is 'SDF*', not a list of texts"),
    ("scenes.SS.signs_off", ["setup", 1], "is ['setup', 1], not a list of texts"),
    ("designs.counter.must_meet", [], "is [], not a table"),
    ("wire_experiment.cases", {"name": "typical"}, "is {'name': 'typical'}, not a list of tables"),
    ("wire_experiment.cases[1]", ["C low"], "is ['C low'], not a table"),
    ("scenes", {}, "is {}, not a table"),
])
def test_a_spec_list_or_table_garbled_is_refused(tmp_path, key, bad, error):
    raw = _spec_raw()
    table, last = _at(raw, key)
    table[last] = bad
    path = _spec_file(tmp_path, raw)
    with pytest.raises(SpecError) as raised:
        signoff_spec.load(path)
    assert str(raised.value) == f"{path}: {key} {error}"


def test_a_spec_missing_or_truncated_is_refused(tmp_path):
    with pytest.raises(SpecError) as raised:
        signoff_spec.load(tmp_path / "nokit.toml")
    assert str(raised.value).startswith(f"{tmp_path / 'nokit.toml'}: cannot read the sign-off spec: FileNotFoundError")
    text = signoff_spec.SPEC.read_text()
    cut = tmp_path / "cut.toml"
    cut.write_text(text[:text.index("[wire_experiment]")])        # every section after the scenes gone
    with pytest.raises(SpecError) as raised:
        signoff_spec.load(cut)
    assert str(raised.value) == f"{cut}: wire_experiment is missing"
    cut.write_text(text[:text.index("rc_corner", text.index("[scenes.SS]")) + 5])    # cut inside a line
    with pytest.raises(SpecError, match=f"^{re.escape(str(cut))}: cannot read the sign-off spec: TOMLDecodeError"):
        signoff_spec.load(cut)
