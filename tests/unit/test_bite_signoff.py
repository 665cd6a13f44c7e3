"""The sign-off gates on planted cases: each just past its limit, on each side and for each kind, fails
and just inside passes; where a gate runs over several scenes, checks, ports, derates, paths, pins, wire
cases or designs, one item planted just past (never only the first) is the one named while the rest pass.
The limits OpenSTA reports are planted on a one-flop design it times with the sign-off script itself."""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from igra.cli import signoff_status
from igra import opensta, signoff_spec
from igra.signoff import judge, sta, wires
from igra.signoff.judge import BOUND, FINAL, FLOOR, MAX_RUNS, JudgeError, Pin
from igra.signoff_spec import RESOLUTION, HeldSdc, read_derate, sdc_differences
from igra.opensta import TimedPath, parse_path
from igra.signoff.verdict import (DesignSignoff, Gate, differing, judge_gates, judged_checks, limit_failures,
                                  slack_failures)
from igra.verify import independent

CASES = Path(__file__).parents[1] / "cases"
SAMPLE = Path(__file__).parents[2] / "samples"
SPEC = signoff_spec.load()
DESIGN = SPEC.designs["counter"]
PAST, INSIDE = 1.01, 0.99        # times a bound: just past it, just inside it
SLACK_STEP = 1e-3                # ps: the last digit OpenSTA prints a slack with (-digits 3)


# --- the SDC a tool holds against the spec: every value, every port, every derate --------------------------
PORTS = {"clk": "input", "en": "input", "rst": "input", "count[0]": "output", "count[1]": "output",
         "count[2]": "output"}
INPUTS = sorted(p for p, d in PORTS.items() if d == "input")
OUTPUTS = sorted(p for p, d in PORTS.items() if d == "output")
CLOCK = DESIGN.clock_port


def _held(derates=()) -> HeldSdc:
    """The counter's SDC held exactly as the spec says, on PORTS."""
    return HeldSdc({CLOCK: DESIGN.period}, {"setup": DESIGN.uncertainty_setup, "hold": DESIGN.uncertainty_hold},
                   dict.fromkeys([p for p in INPUTS if p != CLOCK], DESIGN.input_delay),
                   dict.fromkeys(OUTPUTS, DESIGN.output_delay), dict.fromkeys(INPUTS, DESIGN.input_transition),
                   dict.fromkeys(OUTPUTS, DESIGN.output_load), SPEC.max_transition, SPEC.max_capacitance,
                   derates=tuple(derates), design=DESIGN.top)


# every value the comparison reads: (field of HeldSdc, key within it or None, how a difference names it)
VALUES = ([("periods", CLOCK, f"clock {CLOCK} period")]
          + [("input_transition", p, f"input transition of {p}") for p in INPUTS]
          + [("input_delay", p, f"input delay of {p}") for p in INPUTS if p != CLOCK]
          + [("output_delay", p, f"output delay of {p}") for p in OUTPUTS]
          + [("load", p, f"load of {p}") for p in OUTPUTS]
          + [("uncertainty", "setup", "setup uncertainty"), ("uncertainty", "hold", "hold uncertainty"),
             ("max_transition", None, "max_transition"), ("max_capacitance", None, "max_capacitance")])


def _value(held: HeldSdc, field: str, key: str | None) -> float | None:
    value = getattr(held, field)
    return value.get(key) if key is not None else value


def _with(held: HeldSdc, field: str, key: str | None, value: float | None) -> HeldSdc:
    """`held` with one value changed (None: left out)."""
    if key is None:
        return replace(held, **{field: value})
    table = {k: v for k, v in getattr(held, field).items() if k != key}
    return replace(held, **{field: table if value is None else {**table, key: value}})


def _differences(held: HeldSdc, spec=SPEC) -> list[str]:
    return sdc_differences(spec, DESIGN, held, PORTS, "tool")


@pytest.mark.parametrize("field, key, what", VALUES, ids=[w for _, _, w in VALUES])
@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
def test_every_value_of_every_port_just_past_the_resolution_is_the_one_named(field, key, what, sign):
    held = _held()
    want = _value(held, field, key)
    assert _differences(held) == []
    assert _differences(_with(held, field, key, want + sign * INSIDE * RESOLUTION)) == []
    found = _differences(_with(held, field, key, want + sign * PAST * RESOLUTION))
    assert len(found) == 1 and found[0].startswith(f"tool: {what} is ") \
        and found[0].endswith(f", the spec says {want:.10g}"), found


@pytest.mark.parametrize("field, key, what", VALUES, ids=[w for _, _, w in VALUES])
def test_every_value_of_every_port_left_out_is_the_one_named(field, key, what):
    held = _held()
    want = _value(held, field, key)
    assert _differences(_with(held, field, key, None)) == [f"tool: {what} is missing, the spec says {want:.10g}"]


# a constraint on a port the spec gives none of that kind: (field, port, its command, how it is named)
UNDESCRIBED = [("periods", "en", "create_clock", "clock en period"),
               ("input_transition", "count[1]", "set_input_transition", "input transition of count[1]"),
               ("input_delay", CLOCK, "set_input_delay", f"input delay of {CLOCK}"),
               ("output_delay", "rst", "set_output_delay", "output delay of rst"),
               ("load", "en", "set_load", "load of en")]


@pytest.mark.parametrize("field, port, command, what", UNDESCRIBED, ids=[c for _, _, c, _ in UNDESCRIBED])
def test_a_constraint_on_a_port_the_spec_does_not_describe_is_the_one_named(field, port, command, what):
    assert _differences(_with(_held(), field, port, 7.0)) == [f"tool: a {command} the spec does not describe: {what} 7"]


# every (type, early/late, clock/data, rise/fall) set_timing_derate sets, as OpenSTA's flags name them
DERATE_KINDS = list(itertools.product(("cell_delay", "cell_check", "net_delay"), ("early", "late"),
                                      ("clock", "data"), ("rise", "fall")))
DERATING = replace(SPEC, derate_early=0.95, derate_late=1.05)


def _factor(spec, kind) -> float:
    """The factor a spec asks of one kind: its early or late factor on delays, none on checks."""
    return 1.0 if kind[0] == "cell_check" else {"early": spec.derate_early, "late": spec.derate_late}[kind[1]]


def _derate(kind, factor: float) -> str:
    return "set_timing_derate " + " ".join(f"-{flag}" for flag in kind) + f" {factor:.9f}"


def _derating(lines: list[str]) -> list[str]:
    return _differences(_held(read_derate(line) for line in lines), DERATING)


@pytest.mark.parametrize("index", range(len(DERATE_KINDS)), ids=["-".join(k) for k in DERATE_KINDS])
@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
def test_one_derate_kind_of_all_just_past_the_resolution_is_the_one_named(index, sign):
    kind = DERATE_KINDS[index]
    want = _factor(DERATING, kind)
    lines = [_derate(k, _factor(DERATING, k)) for k in DERATE_KINDS]
    assert _derating(lines) == []
    inside = _derate(kind, want + sign * INSIDE * RESOLUTION)
    assert _derating(lines[:index] + [inside] + lines[index + 1:]) == []
    past_factor = float(f"{want + sign * PAST * RESOLUTION:.9f}")
    past = _derate(kind, past_factor)
    assert _derating(lines[:index] + [past] + lines[index + 1:]) == \
        [f"tool: {past} derates by {past_factor:.10g}, the spec says {want:.10g}"]


@pytest.mark.parametrize("index", range(len(DERATE_KINDS)), ids=["-".join(k) for k in DERATE_KINDS])
def test_one_derate_kind_of_all_left_out_is_named_where_the_spec_derates_it(index):
    kind = DERATE_KINDS[index]
    lines = [_derate(k, _factor(DERATING, k)) for k in DERATE_KINDS]
    found = _derating(lines[:index] + lines[index + 1:])
    if kind[0] == "cell_check":      # the spec derates no check: a check left at 1 is as specified
        assert found == []
    else:
        assert found == [f"tool: {kind[1]} derate of {kind[0]} ({kind[2]} {kind[3]}) is missing, the spec says "
                         f"{_factor(DERATING, kind):.10g}"]


@pytest.mark.parametrize("early_late", ["early", "late"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
def test_a_spec_factor_just_past_the_resolution_from_one_must_be_held(early_late, sign):
    inside = replace(SPEC, **{f"derate_{early_late}": 1 + sign * INSIDE * RESOLUTION})
    assert _differences(_held(), inside) == []
    past = replace(SPEC, **{f"derate_{early_late}": 1 + sign * PAST * RESOLUTION})
    every = ", ".join(f"{p} {e}" for p, e in itertools.product(("clock", "data"), ("rise", "fall")))
    assert _differences(_held(), past) == [
        f"tool: {early_late} derate of {kind} ({every}) is missing, the spec says {1 + sign * PAST * RESOLUTION:.10g}"
        for kind in ("cell_delay", "net_delay")]


# --- the slack the spec requires, of setup and of hold, over the scenes and checks ---------------------------
REQUIRED = [(scene, check) for scene, checks in DESIGN.must_meet.items() for check in checks]
EVERY = [(s.name, c) for s in SPEC.scenes for c in signoff_spec.CHECKS]


def _timing(slacks: dict) -> sta.Timing:
    """OpenSTA's worst path of each (scene, check) with these slacks (None: no path timed)."""
    worst = {k: None if v is None else TimedPath(k[0], sta.DELAYS[k[1]], "a", "b", v, (), ())
             for k, v in slacks.items()}
    return sta.Timing(worst, {}, {}, [], {}, None, [], CASES / "none.tcl", "")


@pytest.mark.parametrize("check", signoff_spec.CHECKS)
def test_a_slack_just_below_min_slack_fails_setup_and_hold_and_at_it_passes(check):
    design = replace(DESIGN, must_meet={"TT": (check,)})
    assert slack_failures(SPEC, design, _timing({("TT", check): SPEC.min_slack})) == []
    assert slack_failures(SPEC, design, _timing({("TT", check): SPEC.min_slack - SLACK_STEP})) == [
        f"TT {check}: slack {SPEC.min_slack - SLACK_STEP:.3f} ps below {SPEC.min_slack:g} ps (a -> b)"]


@pytest.mark.parametrize("scene, check", REQUIRED)
@pytest.mark.parametrize("term", ["below", "untimed", "not a number"])
def test_one_required_check_of_several_failing_is_the_one_named(scene, check, term):
    slacks = dict.fromkeys(REQUIRED, SPEC.min_slack)
    assert slack_failures(SPEC, DESIGN, _timing(slacks)) == []
    slacks[(scene, check)] = {"below": SPEC.min_slack - SLACK_STEP, "untimed": None, "not a number": math.nan}[term]
    found = slack_failures(SPEC, DESIGN, _timing(slacks))
    named = {"below": "slack", "untimed": "no path timed", "not a number": "slack nan is not a number"}[term]
    assert len(found) == 1 and found[0].startswith(f"{scene} {check}: {named}"), found


@pytest.mark.parametrize("scene, check", EVERY)
def test_one_verdict_of_several_differing_just_past_min_slack_is_the_one_judged(scene, check):
    igra = _timing(dict.fromkeys(EVERY, SPEC.min_slack))
    res = DesignSignoff(DESIGN, None, igra, igra)
    assert differing(SPEC, res) == []
    res = DesignSignoff(DESIGN, None, igra, _timing({**dict.fromkeys(EVERY, SPEC.min_slack),
                                                     (scene, check): SPEC.min_slack - SLACK_STEP}))
    assert differing(SPEC, res) == [(scene, check)]
    signing = {(s.name, c) for s in SPEC.scenes for c in s.signs_off}
    assert set(judged_checks(SPEC, res)) == signing | {(scene, check)}


# --- the limits as OpenSTA reports them: one flop timed by the sign-off script --------------------------------
TINY = """module tiny (clk, d, q);
 input clk;
 input d;
 output q;
 DFFHQNx1_ASAP7_75t_R r (.CLK(clk), .D(d), .QN(q));
endmodule
"""
# its nets without wires: a pin's slew and load are the port's, as the SDC sets them
TINY_SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "tiny"
*DATE "planted"
*VENDOR "Igra"
*PROGRAM "tests"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
d I
q O
""" + "".join(f"\n*D_NET {net} 0\n*CONN\n*P {net} {d}\n*I r:{pin} {d}\n*END\n"
              for net, pin, d in (("clk", "CLK", "I"), ("d", "D", "I"), ("q", "QN", "O")))
PULSE = 100.0          # ps: the planted library's min_pulse_width
LIMIT_STEP = 2e-3      # library units: past OpenSTA's own tolerance (1e-15 s), in its last printed digits


def _library(folder: Path, name: str, high: float, low: float) -> Path:
    """Igra's TT DFFHQNx1 with every min_pulse_width `high` (rise_constraint) and `low` (fall_constraint),
    and no limit of its own: the spec's SDC sets the only max slew and max capacitance."""
    text = (SAMPLE / "asap7_R_TT" / "DFFHQNx1.lib").read_text()
    text = re.sub(r"^\s*(default_max_transition|max_transition|max_capacitance) : [\d.]+;\n", "", text, flags=re.M)

    def pulses(m: re.Match) -> str:
        group = m.group(0)
        for table, width in (("rise_constraint", high), ("fall_constraint", low)):
            group = re.sub(rf'({table} \(\w+\) \{{\s*index_1 \("[^"]*"\);\s*values \( \\\s*)"[^"]*"',
                           lambda v: v.group(1) + '"' + ", ".join([f"{width!r}"] * 7) + '"', group)
        return group

    text = re.sub(r"timing_type : min_pulse_width;.*?\n      \}", pulses, text, flags=re.S)
    path = folder / f"{name}.lib"
    path.write_text(re.sub(r"^library \(\S+\)", f"library (tiny_{name})", text, count=1, flags=re.M))
    return path


def _limits(folder: Path, design, widths: dict[str, tuple[float, float]], spec=SPEC) -> sta.Timing:
    """The tiny design timed by the sign-off script at the scenes named in `widths`, each with its own
    library of these (high, low) pulse widths, constrained by the spec's SDC of `design`."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tiny.v").write_text(TINY)
    (folder / "tiny.spef").write_text(TINY_SPEF)
    sdc = signoff_spec.sdc_file(spec, replace(design, name="tiny", top="tiny", verilog=folder / "tiny.v"), folder)
    scenes = [sta.SceneLibraries(s.name, s.rc_corner, (_library(folder, s.name, *widths[s.name]),))
              for s in SPEC.scenes if s.name in widths]
    return sta.run("tiny", folder / "tiny.v", folder / "tiny.spef", scenes, sdc, folder / "sta")


def _pins(rows: list[str]) -> list[str]:
    return [re.split(r"\s{2,}", row.split(": ", 1)[1])[0] for row in rows]


SCENE = SPEC.scenes[0].name
EASY = PULSE / 2       # a pulse width every planted clock meets
# kind → (the design with its value at `sign` steps past the limit, the pulse widths, the pins it flags)
LIMITS = {
    "max slew": (lambda s: replace(DESIGN, input_transition=SPEC.max_transition + s * LIMIT_STEP), (EASY, EASY),
                 ["clk", "d", "r/CLK", "r/D"]),
    "high pulse": (lambda s: replace(DESIGN, period=2 * (PULSE - s * LIMIT_STEP)), (PULSE, EASY), ["r/CLK (high)"]),
    "low pulse": (lambda s: replace(DESIGN, period=2 * (PULSE - s * LIMIT_STEP)), (EASY, PULSE), ["r/CLK (low)"]),
    "max capacitance": (lambda s: replace(DESIGN, output_load=SPEC.max_capacitance + s * LIMIT_STEP), (EASY, EASY),
                        ["r/QN"]),
}
# QN's transition at the spec's max capacitance is past the spec's max slew: the capacitance is planted alone
SLEW_FREE = replace(SPEC, max_transition=10 * SPEC.max_transition)


@pytest.mark.parametrize("kind", LIMITS)
def test_a_limit_just_past_as_opensta_reports_it_fails_and_just_inside_passes(kind, tmp_path):
    design, widths, pins = LIMITS[kind]
    spec = SLEW_FREE if kind == "max capacitance" else SPEC
    alone = replace(SPEC, scenes=tuple(s for s in SPEC.scenes if s.name == SCENE))
    inside = _limits(tmp_path / "inside", design(-1), {SCENE: widths}, spec)
    assert list(inside.limits) == [SCENE] and inside.limits[SCENE].violated == []
    assert sorted(inside.limits[SCENE].worst) == sorted(sta.LIMIT_CHECKS) and limit_failures(alone, inside) == []
    past = _limits(tmp_path / "past", design(+1), {SCENE: widths}, spec)
    assert _pins(limit_failures(alone, past)) == pins
    assert all(row.startswith(f"{SCENE}: ") and row.endswith("(VIOLATED)") for row in limit_failures(alone, past))


@pytest.mark.parametrize("planted", [s.name for s in SPEC.scenes[1:]])
def test_one_scene_of_several_past_a_limit_is_the_one_named(planted, tmp_path):
    meets, misses = (PULSE - LIMIT_STEP, EASY), (PULSE + LIMIT_STEP, EASY)
    timing = _limits(tmp_path, replace(DESIGN, period=2 * PULSE),
                     {s.name: misses if s.name == planted else meets for s in SPEC.scenes})
    found = limit_failures(SPEC, timing)
    assert len(found) == 1 and found[0].startswith(f"{planted}: ") and _pins(found) == ["r/CLK (high)"], found


# --- the transistor-level judge: a pin's level before its edge, the runs of a path, every pin of a path -------
COUNTER = parse_path((CASES / "report_checks_counter_SS_setup.txt").read_text(), "SS", "max")
PIPELINE = parse_path((CASES / "report_checks_pipeline_FF_hold.txt").read_text(), "FF", "min")


def _plan(pins, options=(), loop=False, path: TimedPath = COUNTER) -> judge.Plan:
    return judge.Plan(path, tuple(pins), frozenset(), (), tuple(options), (), loop)


VDD = 0.7
# pins rising and falling in both sections; `arrivals` reads each one's delay and level before its edge
LEVEL_PINS = [Pin("arrival", "clk", True, 0.0, "clk"), Pin("arrival", "u1/Y", False, 20.0, "n1"),
              Pin("arrival", "u2/Y", True, 40.0, "n2"), Pin("required", "clk", True, 0.0, "clk"),
              Pin("required", "b1/Y", False, 15.0, "n3"), Pin("required", "b2/Y", True, 30.0, "n4")]


def _levels(planted: int | None = None, level: float = 0.0) -> dict:
    values = {}
    for section in ("arrival", "required"):
        for k, q in enumerate(p for p in LEVEL_PINS if p.section == section):
            values[f"d{section[0]}{k}"] = q.sta * 1e-12
            values[f"v{section[0]}{k}"] = level if planted is not None and LEVEL_PINS[planted] == q else \
                (0.0 if q.rising else VDD)
    return values


@pytest.mark.parametrize("index", range(len(LEVEL_PINS)),
                         ids=[f"{p.section}-{p.name}-{'rise' if p.rising else 'fall'}" for p in LEVEL_PINS])
@pytest.mark.parametrize("sign", [+1, -1], ids=["above", "below"])
def test_one_pin_just_past_final_of_its_old_level_fails_the_run_and_just_inside_counts(index, sign):
    p = _plan(LEVEL_PINS)
    old = 0.0 if LEVEL_PINS[index].rising else VDD
    assert judge.arrivals(p, _levels(), 1e-12, VDD) is not None
    assert judge.arrivals(p, _levels(index, old + sign * INSIDE * FINAL * VDD), 1e-12, VDD) is not None
    assert judge.arrivals(p, _levels(index, old + sign * PAST * FINAL * VDD), 1e-12, VDD) is None


@pytest.mark.parametrize("loop", [False, True])
def test_sensitisations_up_to_max_runs_are_run_and_one_more_fails(loop):
    per_cycle = MAX_RUNS // 2 if loop else MAX_RUNS
    at = _plan(LEVEL_PINS, [("g1", ({},)), ("g2", tuple({"A": k} for k in range(per_cycle)))], loop)
    assert len(at.choices()) == MAX_RUNS
    over = _plan(LEVEL_PINS, [("g1", ({},)), ("g2", tuple({"A": k} for k in range(per_cycle + 1)))], loop)
    with pytest.raises(JudgeError, match=f"more than {MAX_RUNS}"):
        over.choices()


def _path_pins(path: TimedPath) -> list[Pin]:
    return [Pin(section, s.what, s.edge == "^", s.time, "n")
            for section, steps in (("arrival", path.arrival), ("required", path.required)) for s in steps if s.is_pin]


def _as_opensta(path: TimedPath) -> dict:
    """Simulated arrivals equal to OpenSTA's at every pin."""
    return {(p.section, p.name, p.rising): p.sta for p in _path_pins(path)}


def _planted(path: TimedPath, index: int, share: float) -> dict:
    """OpenSTA's arrivals with pin `index` `share` of the bound later (negative: earlier) than OpenSTA's,
    relative to its time since its section's first pin (at least the floor)."""
    pins = _path_pins(path)
    q = pins[index]
    since = q.sta - next(p for p in pins if p.section == q.section).sta
    return {**_as_opensta(path), (q.section, q.name, q.rising): q.sta + share * BOUND * max(abs(since), FLOOR)}


def _judged(path: TimedPath, scene: str, check: str, arrivals: dict, slews=None, errors=()) -> judge.Judged:
    sim = judge.Simulated(_plan(_path_pins(path), path=path), arrivals, slews, "", 1, int(bool(arrivals)), "",
                          list(errors))
    return judge.judge(check, path, None, sim, {}, CASES / "none.lib", judge.Scene(scene, None, None, DESIGN), None)


PATH_PINS = [(name, path, k) for name, path in (("counter-setup", COUNTER), ("pipeline-hold", PIPELINE))
             for k in range(1, len(_path_pins(path)))]


@pytest.mark.parametrize("path, index", [(p, k) for _, p, k in PATH_PINS],
                         ids=[f"{n}-{_path_pins(p)[k].section}-{_path_pins(p)[k].name}" for n, p, k in PATH_PINS])
@pytest.mark.parametrize("sign", [+1, -1], ids=["ngspice-later", "opensta-later"])
def test_one_pin_of_a_path_just_past_the_bound_either_way_is_the_one_named(path, index, sign):
    check = "setup" if path.delay == "max" else "hold"
    assert _judged(path, "SS", check, _as_opensta(path)).failures == []
    assert _judged(path, "SS", check, _planted(path, index, sign * INSIDE)).failures == []
    found = _judged(path, "SS", check, _planted(path, index, sign * PAST)).failures
    pin = _path_pins(path)[index].name
    assert len(found) == 1 and found[0].startswith(f"{pin}: ngspice "), found


@pytest.fixture
def independent_check(monkeypatch):
    """The independent experiment at the capturing register, found as the test sets `value` (no ngspice)."""
    found = {"value": 0.0}
    monkeypatch.setattr(independent.Library, "read", lambda *_: None)
    monkeypatch.setattr(judge, "check_task", lambda *_: "the check at the capturing register")
    monkeypatch.setattr(judge, "run_tasks", lambda *_: [independent.Finding(
        None, "rise_constraint", (0, 0), judge.check_value(COUNTER), found["value"], found["value"] is not None,
        "" if found["value"] is not None else "the output does not switch")])
    return found


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_the_independent_check_time_not_found_fails_the_path(value, independent_check):
    independent_check["value"] = judge.check_value(COUNTER)
    found = _judged(COUNTER, "SS", "setup", _as_opensta(COUNTER), slews=(20.0, 20.0))
    assert found.failures == [] and found.slack_ngspice == pytest.approx(COUNTER.slack, abs=1e-6)
    independent_check["value"] = value
    found = _judged(COUNTER, "SS", "setup", _as_opensta(COUNTER), slews=(20.0, 20.0))
    assert len(found.failures) == 1 and found.failures[0].startswith("the independent setup time was not found: ")
    assert found.slack_ngspice is None


def _key(q: Pin) -> tuple[str, str, bool]:
    return (q.section, q.name, q.rising)


JUDGED = [(COUNTER, "TT", "setup"), (COUNTER, "SS", "setup"), (PIPELINE, "FF", "hold")]
# a term of the judge's verdict → (the arrivals, slews and errors of a path it fails, how its failure starts)
TERMS = {
    "ngspice later": lambda p: ((_planted(p, -1, PAST), None, ()), f"{_path_pins(p)[-1].name}: ngspice "),
    "OpenSTA later": lambda p: ((_planted(p, -1, -PAST), None, ()), f"{_path_pins(p)[-1].name}: ngspice "),
    "no sensitisation": lambda p: (({}, None, ("no sensitisation switched every pin",)), "no sensitisation"),
    "independent time not found": lambda p: ((_as_opensta(p), (20.0, 20.0), ()), f"the independent {p.check} time"),
    "ngspice not a number": lambda p: (({**_as_opensta(p), _key(_path_pins(p)[-1]): math.nan}, None, ()),
                                       f"{_path_pins(p)[-1].name}: ngspice nan ps"),
}


def _judged_design(judged: list) -> DesignSignoff:
    """The counter with Igra's and the kit's timing holding JUDGED's paths, and these judged paths."""
    timing = sta.Timing({(scene, check): p for p, scene, check in JUDGED}, {}, {}, [], {}, None, [],
                        CASES / "none.tcl", "")
    return DesignSignoff(DESIGN, None, timing, timing, judged=judged)


@pytest.mark.parametrize("position", range(1, len(JUDGED)))
@pytest.mark.parametrize("term", TERMS)
def test_one_judged_path_of_several_failing_is_the_one_named(position, term, independent_check):
    judged = [_judged(p, scene, check, _as_opensta(p)) for p, scene, check in JUDGED]
    res = _judged_design(judged)
    assert [g.failures for g in judge_gates(SPEC, res)] == [()]
    independent_check["value"] = None
    path, scene, check = JUDGED[position]
    planted, start = TERMS[term](path)
    judged[position] = _judged(path, scene, check, *planted)
    (gate,) = judge_gates(SPEC, res)
    assert len(gate.failures) == 1 and gate.failures[0].startswith(f"{scene} {check}: {start}"), gate.failures


SIGNED = [(s.name, c) for s in SPEC.scenes for c in s.signs_off]


@pytest.mark.parametrize("scene, check", SIGNED)
def test_a_signed_off_path_left_unjudged_fails_the_judges_gate(scene, check):
    judged = [_judged(p, s, c, _as_opensta(p)) for p, s, c in JUDGED]
    res = _judged_design([j for j in judged if (j.scene, j.check) != (scene, check)])
    (gate,) = judge_gates(SPEC, res)
    assert gate.failures == (f"{scene} {check}: not judged",)
    # with no path of that check in Igra's timing (nor in the kit's), nothing could be judged
    del res.igra.worst[(scene, check)]
    (gate,) = judge_gates(SPEC, res)
    assert gate.failures == (f"{scene} {check}: not judged (no path timed)",)


def test_a_differing_verdict_left_unjudged_fails_the_judges_gate():
    judged = [_judged(p, s, c, _as_opensta(p)) for p, s, c in JUDGED]
    res = _judged_design(judged)
    kit = _timing({("TT", "hold"): SPEC.min_slack - SLACK_STEP})
    res = DesignSignoff(DESIGN, None, res.igra, replace(res.kit, worst={**res.kit.worst, **kit.worst}), judged=judged)
    assert differing(SPEC, res) == [("TT", "hold")]
    (gate,) = judge_gates(SPEC, res)
    assert gate.failures == ("TT hold: not judged (no path timed)",)


# --- the wire experiment's direction: each check, each end, each case ------------------------------------------
CASES_OF_SPEC = SPEC.wire_cases
SLOW, FAST = wires.slowest(CASES_OF_SPEC), wires.fastest(CASES_OF_SPEC)


def _wire_rows(setup: dict, hold: dict) -> list[wires.WireRow]:
    path = lambda slack: TimedPath("", "", "a", "b", slack, (), ())
    return [wires.WireRow(c, "data", path(setup[c]), path(hold[c]), setup[c], hold[c]) for c in CASES_OF_SPEC]


def _as_stated() -> dict[str, dict]:
    """Slacks as RC corners ("Effect on One Path") states: setup less, hold more with slower wires."""
    slowness = {c: c.c * c.r + c.c / 10 for c in CASES_OF_SPEC}
    return {"setup": {c: 100 - 10 * s for c, s in slowness.items()},
            "hold": {c: 50 + 10 * s for c, s in slowness.items()}}


# (check, end) → the case whose slack must be at that end, and the way past it; planted: every case
# between the slowest and the fastest (moving one of those to the other end moves both ends)
ENDS = {("setup", "smallest"): (SLOW, -1), ("setup", "largest"): (FAST, +1),
        ("hold", "smallest"): (FAST, -1), ("hold", "largest"): (SLOW, +1)}
PLANTED_CASES = [(check, end, case) for check, end in ENDS for case in CASES_OF_SPEC if case not in (SLOW, FAST)]


@pytest.mark.parametrize("check, end, case", PLANTED_CASES, ids=[f"{c}-{e}-{k.name}" for c, e, k in PLANTED_CASES])
def test_one_wire_case_just_past_the_case_due_at_an_end_is_the_one_named(check, end, case):
    slacks = _as_stated()
    assert wires.direction(_wire_rows(**slacks)) == []
    due, way = ENDS[(check, end)]
    slacks[check][case] = slacks[check][due] - way * SLACK_STEP
    assert wires.direction(_wire_rows(**slacks)) == []
    slacks[check][case] = slacks[check][due] + way * SLACK_STEP
    found = wires.direction(_wire_rows(**slacks))
    assert len(found) == 1 and found[0].startswith(f"{check} slack is {end} with {case.name} "), found


@pytest.mark.parametrize("case", CASES_OF_SPEC, ids=[c.name for c in CASES_OF_SPEC])
def test_one_wire_case_left_out_or_timed_twice_is_the_one_named(case):
    rows = _wire_rows(**_as_stated())
    assert wires.direction(rows, "data", CASES_OF_SPEC) == []
    assert wires.direction([r for r in rows if r.case != case], "data", CASES_OF_SPEC) == [
        f"data scope: {case.name} timed 0 times, not once"]
    assert wires.direction(rows + [r for r in rows if r.case == case], "data", CASES_OF_SPEC) == [
        f"data scope: {case.name} timed 2 times, not once"]


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("case", CASES_OF_SPEC, ids=[c.name for c in CASES_OF_SPEC])
def test_one_wire_slack_not_a_number_is_the_one_named(check, case):
    slacks = _as_stated()
    slacks[check][case] = math.nan
    assert wires.direction(_wire_rows(**slacks), "data", CASES_OF_SPEC) == [
        f"data scope: {case.name}'s {check} slack is nan, not a number"]


def test_the_wire_design_without_its_experiment_fails_and_another_design_has_no_such_gate():
    empty = sta.Timing({}, {}, {}, [], {}, None, [], CASES / "none.tcl", "")
    wire_design = DesignSignoff(SPEC.designs[SPEC.wire_design], None, empty, empty)
    judge_gate, wire_gate = judge_gates(SPEC, wire_design)
    assert wire_gate.failures == tuple(f"data scope: {c.name} timed 0 times, not once" for c in CASES_OF_SPEC) + (
        "data scope: no case timed", "ngspice simulated no path of the experiment")
    other = next(d for d in SPEC.designs.values() if d.name != SPEC.wire_design)
    assert [g.what for g in judge_gates(SPEC, DesignSignoff(other, None, empty, empty))] == [judge_gate.what]


@pytest.mark.parametrize("case", CASES_OF_SPEC, ids=[c.name for c in CASES_OF_SPEC])
def test_a_wire_case_opensta_times_no_path_of_raises_naming_it(case, tmp_path, monkeypatch):
    """The experiment on the routed wires (a SPEF file), OpenSTA standing in: each case times both paths
    again, but at `case`, with every net scaled, the hold path is not found."""
    spef_path = tmp_path / "routed.spef"
    spef_path.write_text(TINY_SPEF)
    worst = {("SS", "setup"): COUNTER, ("FF", "hold"): PIPELINE}
    monkeypatch.setattr(wires, "data_nets", lambda path, instances: set())

    def timed(top, netlist, spef, scenes, sdc, folder, again):
        found = {(p.scene, "setup" if p.delay == "max" else "hold"): p for p in again}
        if folder.name == wires.spef_file(tmp_path, "every", case).stem:
            found[("FF", "hold")] = None
        return sta.Timing(dict(worst), found, {}, [], {}, None, [], folder / "signoff.tcl", "")

    monkeypatch.setattr(wires.sta, "run", timed)
    scenes = [sta.SceneLibraries(s.name, s.rc_corner, ()) for s in SPEC.scenes]
    with pytest.raises(opensta.ToolError) as found:
        wires.experiment(SPEC, DESIGN, tmp_path / "routed.v", spef_path, tmp_path / "c.sdc", scenes, worst, {},
                         tmp_path / "wires")
    stem = wires.spef_file(tmp_path, "every", case).stem
    assert str(found.value) == (f"{stem} ({tmp_path / 'wires' / stem / 'signoff.tcl'}): OpenSTA found no path: "
                                "the path timed again at FF hold")


CONFIRMED = [wires.Confirmed("setup", SLOW, 201.3, 211.5), wires.Confirmed("setup", FAST, 198.9, 209.4),
             wires.Confirmed("hold", SLOW, 30.9, 30.9), wires.Confirmed("hold", FAST, 30.6, 30.6)]


@pytest.mark.parametrize("index", range(len(CONFIRMED)), ids=[f"{c.check}-{c.case.name}" for c in CONFIRMED])
def test_one_judged_wire_case_left_out_or_not_a_number_is_the_one_named(index):
    assert wires.confirmed_direction(CONFIRMED) == []
    check = CONFIRMED[index].check
    assert wires.confirmed_direction(CONFIRMED[:index] + CONFIRMED[index + 1:]) == [
        f"ngspice did not simulate the {check} path with both the slowest and the fastest wires"]
    planted = CONFIRMED[:index] + [replace(CONFIRMED[index], arrival=math.nan)] + CONFIRMED[index + 1:]
    found = wires.confirmed_direction(planted)
    assert len(found) == 1 and found[0].startswith(f"ngspice: the {check} path's data arrives at ") \
        and found[0].endswith(": not numbers"), found
    assert wires.confirmed_direction([]) == ["ngspice simulated no path of the experiment"]


# --- igra signoff's exit status: one failing design among passing ones ---------------------------------------
def _signed_off(name: str, failing: bool) -> DesignSignoff:
    gates = [Gate(name, "checks the spec requires are met", ()),
             Gate(name, "limits met (max slew, max capacitance, min pulse width)",
                  ("SS: r/QN (VIOLATED)",) if failing else ()),
             Gate(name, "no DRC violation after detailed routing", ())]
    return DesignSignoff(replace(DESIGN, name=name), None, None, None, gates=gates)


@pytest.mark.parametrize("position", [1, 2])
def test_one_failing_design_among_passing_ones_makes_signoff_exit_1(position, capsys):
    names = ["counter", "pipeline", "third"]
    assert signoff_status([_signed_off(n, False) for n in names]) == 0
    assert capsys.readouterr().err == ""
    assert signoff_status([_signed_off(n, k == position) for k, n in enumerate(names)]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"FAIL  {names[position]}: limits met (max slew, max capacitance, min pulse width): SS: r/QN (VIOLATED)"]


def test_signoff_exits_1_on_no_design_and_on_a_design_with_no_gate(capsys):
    assert signoff_status([]) == 1
    assert capsys.readouterr().err.splitlines() == ["FAIL  no design signed off"]
    bare = replace(_signed_off("pipeline", False), gates=[])
    assert signoff_status([_signed_off("counter", False), bare]) == 1
    assert capsys.readouterr().err.splitlines() == ["FAIL  pipeline: no gate decided"]
