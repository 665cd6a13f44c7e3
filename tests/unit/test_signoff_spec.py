"""The sign-off spec against the rules of the reference documents, and the comparison of an SDC as a tool
holds it with the spec: each value and each derate just past the resolution fails, just inside passes; a
command the spec does not describe fails; the SDCs Igra times its designs with are the spec's."""
from __future__ import annotations

import itertools
import re
from dataclasses import replace
from pathlib import Path

import pytest

from igra.kit import Kit
from igra.liberty.conventions import read_conventions
from igra import signoff_spec
from igra.signoff_spec import RESOLUTION, Derate, HeldSdc, read_sdc, sdc_differences
from igra.signoff.verdict import corner_differences
from igra.opensta import complaints, run_tcl
from igra.repository import FLOWS
from igra.verify import acceptance
from igra.verify.pathcheck import read_verilog

SPEC = signoff_spec.load()

# The rules of the reference documents (shared/reference): 000 and 001 sign setup off at the slow
# corner and hold at the fast one; 004, "Pairing Library and RC Corners": setup at the slow library with
# RCworst or Cworst, hold at the fast library with RCbest or Cbest.
REFERENCE_PAIRS = {"setup": ("SS", {"RCworst", "Cworst"}), "hold": ("FF", {"RCbest", "Cbest"})}


# RC corners, "Effect on One Path": the wires scaled by Igra in five cases, (case, C factor, R factor) in
# its table's order.
REFERENCE_WIRE_CASES = [("C low", 0.8, 1.0), ("C and R low", 0.8, 0.8), ("typical", 1.0, 1.0), ("C high", 1.2, 1.0),
                        ("C and R high", 1.2, 1.2)]


def test_the_wire_experiment_scales_the_cases_of_rc_corners_on_the_pipeline():
    assert [(c.name, c.c, c.r) for c in SPEC.wire_cases] == REFERENCE_WIRE_CASES
    assert SPEC.wire_design == "pipeline"


def test_every_check_is_signed_off_at_the_corner_pair_the_references_prescribe():
    for check, (library, rc_corners) in REFERENCE_PAIRS.items():
        scenes = [s for s in SPEC.scenes if check in s.signs_off]
        assert len(scenes) == 1, (check, scenes)
        assert scenes[0].library == library and scenes[0].rc_corner in rc_corners, scenes[0]


def test_the_slow_and_fast_libraries_are_the_slowest_and_fastest_conditions_of_the_kit():
    # the reference's slow corner: lowest voltage, highest temperature; fast: the opposite
    cond = {c: read_conventions(Kit.from_env("R", c).shipped_liberty("SEQ")) for c in ("TT", "FF", "SS")}
    assert cond["SS"].nom_voltage < cond["TT"].nom_voltage < cond["FF"].nom_voltage
    assert cond["SS"].nom_temperature > cond["TT"].nom_temperature > cond["FF"].nom_temperature


def test_every_scene_reads_the_platforms_one_extraction_model():
    platform = Kit.from_env().platform
    rules = re.search(r"^export RCX_RULES\s*=\s*\$\(PLATFORM_DIR\)/(\S+)", (platform / "config.mk").read_text(), re.M)
    assert set(SPEC.rc_corners.values()) == {rules.group(1)} and (platform / rules.group(1)).is_file()
    assert {s.rc_corner for s in SPEC.scenes} <= set(SPEC.rc_corners)


def test_nothing_is_derated():
    assert SPEC.derate_early == SPEC.derate_late == 1.0
    assert "set_timing_derate" not in signoff_spec.sdc_text(SPEC, SPEC.designs["counter"])


def test_every_design_meets_setup_at_the_slow_scene_and_hold_at_the_fast_one():
    for d in SPEC.designs.values():
        for s in SPEC.scenes:
            assert set(s.signs_off) <= set(d.must_meet.get(s.name, ())), (d.name, s.name)


def _held(design, ports) -> HeldSdc:
    """An SDC held exactly as the spec says."""
    ins = [p for p, d in ports.items() if d == "input"]
    outs = [p for p, d in ports.items() if d == "output"]
    return HeldSdc({design.clock_port: design.period},
                   {"setup": design.uncertainty_setup, "hold": design.uncertainty_hold},
                   {p: design.input_delay for p in ins if p != design.clock_port},
                   {p: design.output_delay for p in outs}, {p: design.input_transition for p in ins},
                   {p: design.output_load for p in outs}, SPEC.max_transition, SPEC.max_capacitance,
                   design=design.top)


PORTS = {"clk": "input", "rst": "input", "en": "input", "count[0]": "output", "count[1]": "output"}


def _changed(held: HeldSdc, field: str, delta: float) -> HeldSdc:
    value = getattr(held, field)
    if isinstance(value, dict):
        key = next(iter(value))
        return replace(held, **{field: {**value, key: value[key] + delta}})
    return replace(held, **{field: value + delta})


@pytest.mark.parametrize("field", ["periods", "uncertainty", "input_delay", "output_delay", "input_transition",
                                   "load", "max_transition", "max_capacitance"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_a_value_just_past_the_resolution_differs_just_inside_it_does_not(field, sign):
    d = SPEC.designs["counter"]
    held = _held(d, PORTS)
    assert sdc_differences(SPEC, d, held, PORTS, "tool") == []
    assert sdc_differences(SPEC, d, _changed(held, field, sign * 0.5 * RESOLUTION), PORTS, "tool") == []
    found = sdc_differences(SPEC, d, _changed(held, field, sign * 2 * RESOLUTION), PORTS, "tool")
    assert len(found) == 1 and found[0].startswith("tool: "), found


def test_a_port_without_its_constraint_differs():
    d = SPEC.designs["counter"]
    held = _held(d, PORTS)
    found = sdc_differences(SPEC, d, replace(held, load={"count[0]": d.output_load}), PORTS, "OpenSTA")
    assert found == [f"OpenSTA: load of count[1] is missing, the spec says {d.output_load:.10g}"]


def _written(d, spec=SPEC, ports=PORTS) -> str:
    """The spec's SDC of `d` as write_sdc prints it back (OpenSTA's, and ORFS's 6_final.sdc of the counter)."""
    clk = d.clock_port
    ins = [p for p, k in ports.items() if k == "input"]
    outs = [p for p, k in ports.items() if k == "output"]
    bar = "#" * 79
    return "\n".join([
        bar, "# Created by write_sdc", bar, f"current_design {d.top}", bar, "# Timing Constraints", bar,
        f"create_clock -name {clk} -period {d.period:.4f} [get_ports {{{clk}}}]",
        f"set_clock_uncertainty -setup {d.uncertainty_setup:.4f} {clk}",
        f"set_clock_uncertainty -hold {d.uncertainty_hold:.4f} {clk}",
        f"set_propagated_clock [get_clocks {{{clk}}}]",
        *[f"set_input_delay {d.input_delay:.4f} -clock [get_clocks {{{clk}}}] -add_delay [get_ports {{{p}}}]"
          for p in ins if p != clk],
        *[f"set_output_delay {d.output_delay:.4f} -clock [get_clocks {{{clk}}}] -add_delay [get_ports {{{p}}}]"
          for p in outs],
        bar, "# Environment", bar,
        *[f"set_load -pin_load {d.output_load:.4f} [get_ports {{{p}}}]" for p in outs],
        *[f"set_input_transition {d.input_transition:.4f} [get_ports {{{p}}}]" for p in ins],
        bar, "# Design Rules", bar,
        f"set_max_transition {spec.max_transition:.4f} [current_design]",
        f"set_max_capacitance {spec.max_capacitance:.4f} [current_design]", ""])


def _differences(extra: str, spec=SPEC) -> list[str]:
    d = SPEC.designs["counter"]
    return sdc_differences(spec, d, read_sdc(_written(d, spec) + extra), PORTS, "ORFS")


def test_the_spec_as_write_sdc_prints_it_is_as_specified():
    assert _differences("") == []
    held = read_sdc(_written(SPEC.designs["counter"]))
    assert held.design == "counter" and held.derates == () and held.other == ()


# Every form of set_timing_derate OpenSTA's write_sdc prints ({f}: the factor): global; per type; per type
# and clock or data; per type, clock or data and edge; each on an instance, a library cell or a net.
DERATE_FORMS = [
    "set_timing_derate -early {f}",
    "set_timing_derate -late {f}",
    "set_timing_derate -cell_delay -early {f}",
    "set_timing_derate -net_delay -late {f}",
    "set_timing_derate -cell_check -late {f}",
    "set_timing_derate -net_delay -late -data {f}",
    "set_timing_derate -cell_delay -early -clock {f}",
    "set_timing_derate -cell_delay -clock -rise -late {f}",
    "set_timing_derate -cell_check -data -fall -early {f}",
    "set_timing_derate -cell_delay -late {f} [get_cells {{g1}}]",
    "set_timing_derate -cell_check -clock -rise -early {f} [get_cells {{r1}}]",
    "set_timing_derate -cell_delay -early {f} [get_lib_cells {{igra/NAND2xp5_ASAP7_75t_R}}]",
    "set_timing_derate -net_delay -late -data {f} [get_nets {{n1}}]",
]


@pytest.mark.parametrize("form", DERATE_FORMS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_each_derate_form_just_past_the_resolution_differs_just_inside_it_does_not(form, sign):
    # the spec derates nothing: every factor must be 1
    inside = form.format(f=f"{1 + sign * 0.5 * RESOLUTION:.6f}")
    assert _differences(inside + "\n") == []
    past = form.format(f=f"{1 + sign * 2 * RESOLUTION:.6f}")
    assert _differences(past + "\n") == [f"ORFS: {past} derates by {1 + sign * 2 * RESOLUTION:.10g}, the spec says 1"]


def test_one_derate_among_several_wrong_is_the_one_named():
    # OpenSTA's set_timing_derate -rise -late 1, as write_sdc prints it, with one factor just past
    lines = [f"set_timing_derate -{kind} -{path} -rise -late 1.0000"
             for kind, path in itertools.product(("cell_delay", "net_delay"), ("clock", "data"))]
    wrong = lines[2].replace("1.0000", f"{1 + 2 * RESOLUTION:.4f}")
    assert _differences("\n".join(lines) + "\n") == []
    assert _differences("\n".join(lines[:2] + [wrong] + lines[3:]) + "\n") == \
        [f"ORFS: {wrong} derates by {1 + 2 * RESOLUTION:.10g}, the spec says 1"]


DERATING = replace(SPEC, derate_early=0.95, derate_late=1.05)


def test_a_derating_spec_is_written_and_its_factors_derate_delays_not_checks():
    assert signoff_spec.sdc_text(DERATING, SPEC.designs["counter"]).splitlines()[-2:] == \
        ["set_timing_derate -early 0.95", "set_timing_derate -late 1.05"]
    both = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert _differences(both, DERATING) == []
    # write_sdc splits the early one by type once checks are derated too: the check is the one named
    split = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_check -early 0.9500\n" \
            "set_timing_derate -net_delay -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert _differences(split, DERATING) == \
        ["ORFS: set_timing_derate -cell_check -early 0.9500 derates by 0.95, the spec says 1"]
    # an instance derated apart must have the spec's factor too
    assert _differences(both + "set_timing_derate -cell_delay -late 1.0500 [get_cells {g1}]\n", DERATING) == []
    assert _differences(both + "set_timing_derate -cell_delay -late 1.0000 [get_cells {g1}]\n", DERATING) == \
        ["ORFS: set_timing_derate -cell_delay -late 1.0000 [get_cells {g1}] derates by 1, the spec says 1.05"]
    every = ", ".join(f"{p} {e}" for p, e in itertools.product(("clock", "data"), ("rise", "fall")))
    assert _differences("set_timing_derate -late 1.0500\n", DERATING) == \
        [f"ORFS: early derate of {kind} ({every}) is missing, the spec says 0.95"
         for kind in ("cell_delay", "net_delay")]
    assert _differences("set_timing_derate -early 0.9500\nset_timing_derate -net_delay -late -data 1.0500\n"
                        "set_timing_derate -cell_delay -late 1.0500\n", DERATING) == \
        ["ORFS: late derate of net_delay (clock rise, clock fall) is missing, the spec says 1.05"]


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_derating_specs_factor_just_past_the_resolution_differs_just_inside_it_does_not(sign):
    late = "set_timing_derate -late 1.0500\n"
    assert _differences(f"set_timing_derate -early {0.95 + sign * 0.5 * RESOLUTION:.6f}\n" + late, DERATING) == []
    past = f"set_timing_derate -early {0.95 + sign * 2 * RESOLUTION:.6f}"
    assert _differences(past + "\n" + late, DERATING) == \
        [f"ORFS: {past} derates by {0.95 + sign * 2 * RESOLUTION:.10g}, the spec says 0.95"]


# Commands the spec does not describe, as write_sdc prints them (continued lines as it breaks them), and
# forms of the spec's own commands it does not use: each must be named among the spec's commands.
OTHER_COMMANDS = [
    ("set_false_path", "set_false_path\\\n    -from [get_ports {en}]"),
    ("set_max_delay", "set_max_delay\\\n    -from [get_ports {en}]\\\n    -to [get_ports {count[0]}] 100.0000"),
    ("set_multicycle_path",
     "set_multicycle_path -setup\\\n    -from [get_clocks {clk}]\\\n    -to [get_clocks {clk}] 2"),
    ("set_case_analysis", "set_case_analysis 0 [get_ports {en}]"),
    ("set_clock_groups", "set_clock_groups -name group1 -asynchronous \\\n -group [get_clocks {clk}]"),
    ("set_clock_latency", "set_clock_latency 10.0000 [get_clocks {clk}]"),
    ("set_clock_transition", "set_clock_transition 20.0000 [get_clocks {clk}]"),
    ("set_driving_cell", "set_driving_cell -lib_cell INVx1_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 "
                         "-input_transition_fall 0.0000 [get_ports {en}]"),
    ("set_disable_timing", "set_disable_timing [get_cells {g1}]"),
    ("set_max_fanout", "set_max_fanout 10.0000 [current_design]"),
    ("set", "set sta_propagate_all_clocks 1"),
    ("create_clock", "create_clock -name clk -add -period 300.0000 [get_ports {clk}]"),
    ("set_input_delay", "set_input_delay 68.0000 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {en}]"),
    ("set_load", "set_load -pin_load 2.0000 [get_ports {count[0]}]"),
    ("set_timing_derate", "set_timing_derate -early 1.0000\nset_timing_derate -cell_delay -early 1.0000"),
    ("current_design", "current_design counter"),
]


@pytest.mark.parametrize("command, text", OTHER_COMMANDS, ids=[t.split()[0] + str(i) for i, (_, t) in
                                                                enumerate(OTHER_COMMANDS)])
def test_a_command_the_spec_does_not_describe_among_its_own_is_named(command, text):
    # from create_clock on: other forms or repeats of the spec's own commands (the derate's second line
    # sets what its first set)
    named = signoff_spec.commands(text)[-1]
    assert _differences(text + "\n") == [f"ORFS: a {command} the spec does not describe: {named}"]


def test_a_second_clock_is_named_as_a_create_clock():
    d = SPEC.designs["counter"]
    held = read_sdc(_written(d) + "create_clock -name clk2 -period 200.0000 [get_ports {en}]\n")
    assert sdc_differences(SPEC, d, held, PORTS, "ORFS") == \
        ["ORFS: a create_clock the spec does not describe: clock en period 200"]


def test_an_sdc_written_by_opensta_is_read_back():
    held = read_sdc(WRITTEN)
    assert held.periods == {"clk": 320.0} and held.uncertainty == {"setup": 10.0, "hold": 5.0}
    assert held.input_delay == {"en": 64.0} and held.output_delay == {"count[0]": 64.0}
    assert held.load == {"count[0]": 2.0} and held.input_transition == {"clk": 20.0}
    assert (held.max_transition, held.max_capacitance) == (320.0, 46.08)
    delays = tuple(itertools.product(("cell_delay", "net_delay"), ("early",), ("clock", "data"), ("rise", "fall")))
    assert held.derates == (Derate(0.95, delays, "", "set_timing_derate -early 0.9500"),)
    assert (held.design, held.other) == ("counter", ())
    # setup and hold uncertainty equal: write_sdc prints one line without -setup/-hold
    assert read_sdc("set_clock_uncertainty 7.0000 clk\n").uncertainty == {"setup": 7.0, "hold": 7.0}


WRITTEN = """###############################################################################
# Created by write_sdc
###############################################################################
current_design counter
create_clock -name clk -period 320.0000 [get_ports {clk}]
set_clock_uncertainty -setup 10.0000 clk
set_clock_uncertainty -hold 5.0000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 64.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en}]
set_output_delay 64.0000 -clock [get_clocks {clk}] -add_delay [get_ports {count[0]}]
set_load -pin_load 2.0000 [get_ports {count[0]}]
set_input_transition 20.0000 [get_ports {clk}]
set_max_transition 320.0000 [current_design]
set_max_capacitance 46.0800 [current_design]
set_timing_derate -early 0.9500
"""


# --- what OpenSTA itself holds of the pipeline's SDC, and prints back with write_sdc ---------------------
SAMPLE = Path(__file__).parents[2] / "samples"
LIB = SAMPLE / "asap7_R_TT" / "igra_asap7_R_TT.lib"
PIPELINE = SPEC.designs["pipeline"]
_, _INS, _OUTS, _ = read_verilog(PIPELINE.verilog)
PIPELINE_PORTS = {**dict.fromkeys(_INS, "input"), **dict.fromkeys(_OUTS, "output")}


def _held_by_opensta(folder: Path, commands: str = "") -> HeldSdc:
    """The pipeline's SDC written from the spec, read by OpenSTA, `commands` run, and written back."""
    sdc = signoff_spec.sdc_file(SPEC, PIPELINE, folder, propagated=True)
    script, held = folder / "held.tcl", folder / "held.sdc"
    script.write_text(f"read_liberty {LIB}\nread_verilog {PIPELINE.verilog}\nlink_design {PIPELINE.top}\n"
                      f"read_sdc {sdc}\n{commands}\nwrite_sdc -no_timestamp -digits 4 {held}\n")
    out = run_tcl(script)
    assert complaints(out) == [] and held.exists(), out
    return read_sdc(held.read_text())


def test_opensta_holds_the_pipelines_sdc_as_the_spec_says(tmp_path):
    held = _held_by_opensta(tmp_path)
    assert sdc_differences(SPEC, PIPELINE, held, PIPELINE_PORTS, "OpenSTA") == []
    assert held.derates == () and held.other == () and held.periods == {"clk": PIPELINE.period}


# A derate given to OpenSTA (factor 1.05) → the lines its write_sdc prints for it.
OPENSTA_DERATES = [
    ("set_timing_derate -early 1.05", ["set_timing_derate -early 1.0500"]),
    ("set_timing_derate -cell_delay -early 1.05", ["set_timing_derate -cell_delay -early 1.0500"]),
    ("set_timing_derate -net_delay -late -data 1.05", ["set_timing_derate -net_delay -late -data 1.0500"]),
    ("set_timing_derate -cell_check -late 1.05", ["set_timing_derate -cell_check -late 1.0500"]),
    ("set_timing_derate -cell_delay -clock -late 1.05", ["set_timing_derate -cell_delay -late -clock 1.0500"]),
    ("set_timing_derate -cell_delay -rise -late 1.05", ["set_timing_derate -cell_delay -clock -rise -late 1.0500",
                                                        "set_timing_derate -cell_delay -data -rise -late 1.0500"]),
    ("set_timing_derate -early 1.05; set_timing_derate -cell_check -early 1.05",
     [f"set_timing_derate -{k} -early 1.0500" for k in ("cell_delay", "cell_check", "net_delay")]),
    ("set_timing_derate -cell_delay -late 1.05 [get_cells {g1 g2}]",
     ["set_timing_derate -cell_delay -late 1.0500 [get_cells {g1}]",
      "set_timing_derate -cell_delay -late 1.0500 [get_cells {g2}]"]),
    ("set_timing_derate -cell_delay -late 1.05 [get_lib_cells */NAND2xp5_ASAP7_75t_R]",
     ["set_timing_derate -cell_delay -late 1.0500 [get_lib_cells {igra_asap7_R_TT/NAND2xp5_ASAP7_75t_R}]"]),
    ("set_timing_derate -net_delay -early 1.05 [get_nets n1]",
     ["set_timing_derate -net_delay -early 1.0500 [get_nets {n1}]"]),
    ("set_timing_derate -cell_check -early -clock -rise 1.05 [get_cells r1]",
     ["set_timing_derate -cell_check -clock -rise -early 1.0500 [get_cells {r1}]"]),
]


@pytest.mark.parametrize("command, printed", OPENSTA_DERATES)
def test_every_derate_opensta_prints_is_read_and_named(tmp_path, command, printed):
    held = _held_by_opensta(tmp_path, command)
    assert held.other == ()
    # instances come in the order of OpenSTA's hash map
    assert sorted(sdc_differences(SPEC, PIPELINE, held, PIPELINE_PORTS, "OpenSTA")) == \
        sorted(f"OpenSTA: {line} derates by 1.05, the spec says 1" for line in printed)


@pytest.mark.parametrize("command, printed", [
    ("set_false_path -from [get_ports a]", "set_false_path -from [get_ports {a}]"),
    ("set_max_delay 100 -from [get_ports a] -to [get_ports y]",
     "set_max_delay -from [get_ports {a}] -to [get_ports {y}] 100.0000"),
    ("set_case_analysis 0 [get_ports en]", "set_case_analysis 0 [get_ports {en}]"),
    ("set_multicycle_path 2 -setup -from [get_clocks clk] -to [get_clocks clk]",
     "set_multicycle_path -setup -from [get_clocks {clk}] -to [get_clocks {clk}] 2"),
    ("set_clock_latency 10 [get_clocks clk]", "set_clock_latency 10.0000 [get_clocks {clk}]"),
])
def test_a_command_opensta_holds_beyond_the_spec_is_named(tmp_path, command, printed):
    held = _held_by_opensta(tmp_path, command)
    name = printed.split()[0]
    assert sdc_differences(SPEC, PIPELINE, held, PIPELINE_PORTS, "OpenSTA") == \
        [f"OpenSTA: a {name} the spec does not describe: {printed}"]


def _script(scenes: dict[str, tuple[str, str]]) -> str:
    return "".join(f"define_scene {n} -mode default -liberty {{ {lib} }} -spef {rc}\n" for n, (lib, rc) in scenes.items())


def test_scenes_read_as_the_spec_says_pass_and_a_swapped_library_or_rc_corner_fails():
    lib = {c: SAMPLE / f"asap7_R_{c}" / "DFFHQNx1.lib" for c in ("TT", "FF", "SS")}
    good = {s.name: (lib[s.library], s.rc_corner) for s in SPEC.scenes}
    assert corner_differences(SPEC, _script(good), "OpenSTA") == []
    swapped = {**good, "SS": (lib["FF"], "RCworst")}
    found = corner_differences(SPEC, _script(swapped), "OpenSTA")
    assert len(found) == 1 and "scene SS reads DFFHQNx1.lib at 0.77 V, 0 C" in found[0], found
    wires = {**good, "FF": (lib["FF"], "RCworst")}
    assert corner_differences(SPEC, _script(wires), "OpenSTA") == \
        ["OpenSTA: scene FF reads RC corner RCworst, the spec says RCbest"]
    missing = {k: v for k, v in good.items() if k != "TT"}
    assert "scenes ['FF', 'SS']" in corner_differences(SPEC, _script(missing), "OpenSTA")[0]


def test_a_library_whose_operating_conditions_differ_from_its_nominal_ones_fails(tmp_path):
    text = (SAMPLE / "asap7_R_SS" / "DFFHQNx1.lib").read_text()
    derated = tmp_path / "derated.lib"
    derated.write_text(re.sub(r"(operating_conditions \(\S+\) \{\s*process : \S+;\s*temperature : )(\S+);",
                              r"\g<1>25;", text, count=1))
    good = {s.name: (SAMPLE / f"asap7_R_{s.library}" / "DFFHQNx1.lib", s.rc_corner) for s in SPEC.scenes}
    found = corner_differences(SPEC, _script({**good, "SS": (derated, "RCworst")}), "OpenSTA")
    assert len(found) == 1 and "derate" in found[0], found


def _sdc_lines(d, propagated: bool = False) -> list[str]:
    """The golden SDC of design `d` (its constraints as the spec states them), without its two comment lines."""
    return [f"current_design {d.top}",
            f"create_clock -name clk -period {d.period} [get_ports clk]",
            f"set_clock_uncertainty -setup {d.uncertainty_setup} [get_clocks clk]",
            f"set_clock_uncertainty -hold {d.uncertainty_hold} [get_clocks clk]",
            *(["set_propagated_clock [get_clocks clk]"] if propagated else []),
            f"set_input_delay {d.input_delay} -clock clk [all_inputs -no_clocks]",
            f"set_output_delay {d.output_delay} -clock clk [all_outputs]",
            f"set_input_transition {d.input_transition} [all_inputs]",
            f"set_load {d.output_load} [all_outputs]",
            f"set_max_transition {SPEC.max_transition} [current_design]",
            f"set_max_capacitance {SPEC.max_capacitance} [current_design]"]


def test_every_design_is_verilog_under_flows():
    assert {n: d.verilog for n, d in SPEC.designs.items()} == {n: FLOWS / f"{n}.v" for n in ("counter", "pipeline")}
    assert all(d.verilog.is_file() for d in SPEC.designs.values())


def test_the_sdc_and_the_flow_config_written_from_the_spec():
    d = SPEC.designs["counter"]
    assert signoff_spec.sdc_text(SPEC, d).splitlines()[2:] == _sdc_lines(d)
    config = signoff_spec.TEMPLATES.get_template("config.mk.j2").render(
        spec=SPEC, d=d, sdc=Path("/run/constraint.sdc"), liberty=Path("/run/igra_flow_TT.lib"), dont_use=["ICG*"])
    lines = [l for l in config.splitlines() if not l.startswith("#")]
    assert lines == ["export PLATFORM = asap7", "export DESIGN_NAME = counter", "export DESIGN_NICKNAME = counter",
                     f"export VERILOG_FILES = {d.verilog}", "export SDC_FILE = /run/constraint.sdc",
                     "export DIE_AREA = 0.0 0.0 15.0 15.0", "export CORE_AREA = 1.08 1.08 13.92 13.92",
                     "override export LIB_FILES = /run/igra_flow_TT.lib", "override export DONT_USE_CELLS = ICG*",
                     "override export ADDER_MAP_FILE =", "override export LATCH_MAP_FILE ="]


def test_dont_use_keeps_the_patterns_that_match_a_cell_of_the_library():
    from igra.signoff.orfs import dont_use
    lib = SAMPLE / "asap7_R_TT" / "igra_asap7_R_TT.lib"
    assert dont_use(("SDF*", "ICG*"), lib) == ["SDF*", "ICG*"]
    assert dont_use(("SDF*", "ICG*"), SAMPLE / "asap7_R_TT" / "ICGx3.lib") == ["ICG*"]


def test_igra_flow_times_the_pipeline_with_the_spec_sdc_written_into_its_run_folder(tmp_path):
    run = acceptance.sta_pipeline(LIB, tmp_path)
    assert run.complaints == [] and not (FLOWS / "pipeline.sdc").exists()
    assert (tmp_path / "pipeline.sdc").read_text().splitlines() == [
        "# pipeline: written by Igra from signoff.toml (the sign-off spec); change the spec, not this file.",
        "# Times in ps, capacitances in fF (the libraries' units).", *_sdc_lines(PIPELINE, propagated=True)]
    # the clock reaches the gated flop and the latch through the clock gate and the inverter
    assert re.search(r"^\s+[\d.]+\s+[\d.]+\s+clock network delay \(propagated\)$", run.output, re.M)


def test_the_two_flops_are_timed_with_the_pipelines_constraints_and_an_ideal_clock(monkeypatch):
    written, real = {}, acceptance.run_sta

    def recording(script: str, env: dict[str, str], timeout: int = 600) -> str:
        written[script] = Path(env["IGRA_SDC"]).read_text()
        return real(script, env, timeout)

    monkeypatch.setattr(acceptance, "run_sta", recording)
    found = acceptance.two_flop_checks(SAMPLE / "asap7_R_TT" / "DFFHQNx1.lib", SAMPLE / "asap7_R_TT" / "INVx1.lib")
    two = replace(PIPELINE, top="two_flops")
    assert written["two_flops.tcl"].splitlines()[2:] == _sdc_lines(two) and not (FLOWS / "two_flops.sdc").exists()
    # the capture edge a period less the setup uncertainty after the launch, the hold check the hold
    # uncertainty after it
    assert 0 < found["setup_slack"] < PIPELINE.period - PIPELINE.uncertainty_setup
    assert 0 < found["hold_slack"] and found["setup_time"] < 0 < found["hold_time"]


# --- write_sdc read back: what read_sdc does not understand raises, naming the SDC and the line --------------
def test_an_sdc_without_a_command_is_refused():
    for text in ("", "###\n# Created by write_sdc\n###\n\n"):
        with pytest.raises(signoff_spec.SdcError) as raised:
            read_sdc(text, "held.sdc")
        assert str(raised.value) == "held.sdc: no command (an empty SDC)"


@pytest.mark.parametrize("good, bad, why", [
    ("set_load -pin_load 2.0000 [get_ports {count[0]}]", "set_load -pin_load nan [get_ports {count[0]}]",
     "nan is not a finite number"),
    ("set_input_transition 20.0000 [get_ports {clk}]", "set_input_transition 1.2.3 [get_ports {clk}]",
     "1.2.3 is not a finite number"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early inf", "inf is not a finite number"),
    ("create_clock -name clk -period 320.0000 [get_ports {clk}]", "create_clock -name clk -period 320.0000 [get_ports {cl",
     "brackets, braces or quotes left open"),
    ("set_clock_uncertainty -hold 5.0000 clk", "set_clock_uncertainty -hold 5.0000 clk]", "an unmatched ']'"),
    ("set_max_transition 320.0000 [current_design]", "320.0000 [current_design]", "no command name first"),
], ids=["nan", "not-a-number", "derate-inf", "truncated", "unmatched", "no-command"])
def test_one_garbled_line_among_good_ones_is_refused_naming_it(good, bad, why):
    assert WRITTEN.count(good) == 1
    text = WRITTEN.replace(good, bad)
    no = text.splitlines().index(bad) + 1
    with pytest.raises(signoff_spec.SdcError) as raised:
        read_sdc(text, "held.sdc")
    assert str(raised.value) == f"held.sdc:{no}: {bad!r}: {why}"


def test_an_sdc_continued_past_its_end_is_refused():
    text = WRITTEN + "set_false_path\\\n    -from [get_ports {en}]\\\n"
    no = len(WRITTEN.splitlines()) + 1
    with pytest.raises(signoff_spec.SdcError) as raised:
        read_sdc(text, "held.sdc")
    assert str(raised.value) == \
        f"held.sdc:{no}: 'set_false_path -from [get_ports {{en}}] \\\\': continued past the end of the file"
