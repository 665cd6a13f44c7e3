"""The sign-off spec against the rules of the reference documents, and the comparison of an SDC as a tool
holds it with the spec: each value just past the resolution fails, just inside passes."""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import pytest

from igra.kit import Kit
from igra.liberty.conventions import read_conventions
from igra.signoff import spec as signoff_spec
from igra.signoff.spec import RESOLUTION, HeldSdc, read_sdc, sdc_differences
from igra.signoff.verdict import corner_differences

SPEC = signoff_spec.load()

# The rules of the reference documents (shared/reference): 000 and 001 sign setup off at the slow
# corner and hold at the fast one; 004, "Pairing Library and RC Corners": setup at the slow library with
# RCworst or Cworst, hold at the fast library with RCbest or Cbest.
REFERENCE_PAIRS = {"setup": ("SS", {"RCworst", "Cworst"}), "hold": ("FF", {"RCbest", "Cbest"})}


# RC corners, "Effect on One Path": the wires scaled by hand in five cases, (case, C factor, R factor) in
# its table's order.
REFERENCE_WIRE_CASES = [("C low", 0.8, 1.0), ("C and R low", 0.8, 0.8), ("typical", 1.0, 1.0), ("C high", 1.2, 1.0),
                        ("C and R high", 1.2, 1.2)]


def test_the_wire_experiment_scales_the_cases_of_reference_004_on_the_pipeline():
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
                   {p: design.output_load for p in outs}, SPEC.max_transition, SPEC.max_capacitance, {})


PORTS = {"clk": "input", "rst": "input", "en": "input", "count[0]": "output", "count[1]": "output"}


def _changed(held: HeldSdc, field: str, delta: float) -> HeldSdc:
    value = getattr(held, field)
    if isinstance(value, dict):
        key = next(iter(value)) if value else "early"
        return replace(held, **{field: {**value, key: value.get(key, 1.0) + delta}})
    return replace(held, **{field: value + delta})


@pytest.mark.parametrize("field", ["periods", "uncertainty", "input_delay", "output_delay", "input_transition",
                                   "load", "max_transition", "max_capacitance", "derates"])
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
    assert found == [f"OpenSTA: load of count[1] is missing, the spec says {d.output_load:g}"]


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


def test_an_sdc_written_by_opensta_is_read_back():
    held = read_sdc(WRITTEN)
    assert held.periods == {"clk": 320.0} and held.uncertainty == {"setup": 10.0, "hold": 5.0}
    assert held.input_delay == {"en": 64.0} and held.output_delay == {"count[0]": 64.0}
    assert held.load == {"count[0]": 2.0} and held.input_transition == {"clk": 20.0}
    assert (held.max_transition, held.max_capacitance, held.derates) == (320.0, 46.08, {"early": 0.95})


def _script(scenes: dict[str, tuple[str, str]]) -> str:
    return "".join(f"define_scene {n} -mode default -liberty {{ {lib} }} -spef {rc}\n" for n, (lib, rc) in scenes.items())


SAMPLE = Path(__file__).parents[2] / "samples"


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


def test_the_sdc_and_the_flow_config_written_from_the_spec():
    d = SPEC.designs["counter"]
    assert signoff_spec.sdc_text(SPEC, d).splitlines()[2:] == [
        "current_design counter",
        f"create_clock -name clk -period {d.period} [get_ports clk]",
        f"set_clock_uncertainty -setup {d.uncertainty_setup} [get_clocks clk]",
        f"set_clock_uncertainty -hold {d.uncertainty_hold} [get_clocks clk]",
        f"set_input_delay {d.input_delay} -clock clk [all_inputs -no_clocks]",
        f"set_output_delay {d.output_delay} -clock clk [all_outputs]",
        f"set_input_transition {d.input_transition} [all_inputs]",
        f"set_load {d.output_load} [all_outputs]",
        f"set_max_transition {SPEC.max_transition} [current_design]",
        f"set_max_capacitance {SPEC.max_capacitance} [current_design]"]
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
