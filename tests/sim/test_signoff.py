"""The sign-off spine on a clean clone: counter and pipeline through the ORFS asap7 flow on the CI
sample's TT library, timed with the routed netlist and SPEF at the spec's scenes, with Igra's libraries
and the kit's side by side; every gate passes, and the planted cases just past a gate fail."""
from __future__ import annotations

import math
import re
from dataclasses import replace

from igra.liberty.text import CELL, group_end
from igra.signoff import spec as signoff_spec
from igra.signoff import orfs, sta, verdict
from igra.signoff.spec import CHECKS, sdc_differences


def test_both_designs_route_without_drc_and_pass_every_gate(signoff):
    spec, _, results, _ = signoff
    assert [r.design.name for r in results] == ["counter", "pipeline"]
    for res in results:
        assert res.flow.drc_errors == 0
        failed = [f"{g.what}: {g.failures}" for g in res.gates if not g.passed]
        assert failed == [], (res.design.name, failed)
        assert len(res.gates) == 9
        # the flow used Igra's cells only, and the routed netlist holds the sequential cells timed
        used = orfs.instantiated_masters(res.flow.instances)
        assert {"DFFHQNx1_ASAP7_75t_R"} <= used and all(c.endswith("_ASAP7_75t_R") for c in used)


def test_every_scene_has_both_checks_timed_by_igra_and_by_the_kit_on_the_same_paths(signoff):
    spec, _, results, _ = signoff
    for res in results:
        for s in spec.scenes:
            for check in CHECKS:
                ours, kit = res.igra.worst[(s.name, check)], res.kit.worst[(s.name, check)]
                again = res.kit.again[(s.name, check)]
                assert math.isfinite(ours.slack) and math.isfinite(kit.slack) and math.isfinite(again.slack)
                assert again.endpoint == ours.endpoint and again.startpoint == ours.startpoint
                assert [(x.what, x.edge) for _, x in again.stages] == [(x.what, x.edge) for _, x in ours.stages]
                rows = verdict.stage_rows(ours, again)
                assert rows and all(r.kit is not None for r in rows)


def _without_group(text: str, cell: str, timing_type: str) -> str:
    """Liberty text without the first timing group of `timing_type` in `cell`."""
    m = next(m for m in CELL.finditer(text) if m.group(1) == cell)
    at = text.index(f"timing_type : {timing_type};", m.start())
    start = text.rindex("timing ()", m.start(), at)
    return text[:start] + text[group_end(text, start):]


def test_a_fast_library_missing_one_hold_table_fails_naming_the_cell_and_arc(signoff, tmp_path):
    spec, libraries, results, _ = signoff
    res = results[0]
    planted = tmp_path / "igra_FF_no_hold.lib"
    planted.write_text(_without_group(libraries["FF"].read_text(), "DFFHQNx1_ASAP7_75t_R", "hold_rising"))
    libs = {**{c: (p,) for c, p in libraries.items()}, "FF": (planted,)}
    timing = sta.run(res.design.top, res.flow.netlist, res.flow.spef, verdict.scene_libraries(spec, libs),
                     res.flow.folder / "constraint.sdc", tmp_path / "sta")
    gate = next(g for g in verdict.timing_gates(spec, res.design, timing, res.flow.instances)
                if g.what == "OpenSTA prints no warning")
    assert not gate.passed
    assert any(re.search(r"Warning 1111: .*DFFHQNx1_ASAP7_75t_R CLK -> D timing group hold not found", w)
               for w in gate.failures), gate.failures


def test_an_sdc_value_changed_on_the_way_is_caught(signoff, tmp_path):
    spec, libraries, results, _ = signoff
    res = results[0]
    d = res.design
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(signoff_spec.sdc_text(spec, replace(d, period=d.period + 0.001)))
    timing = sta.run(d.top, res.flow.netlist, res.flow.spef,
                     verdict.scene_libraries(spec, {c: (p,) for c, p in libraries.items()}), sdc, tmp_path / "sta")
    assert sdc_differences(spec, d, timing.held, timing.ports, "OpenSTA") == [
        f"OpenSTA: clock {d.clock_port} period is {d.period + 0.001:g}, the spec says {d.period:g}"]


def test_the_periods_leave_the_kits_slow_libraries_five_percent_of_the_period(signoff):
    # the spec's own premise for its periods (flows/signoff.toml)
    spec, _, results, _ = signoff
    for res in results:
        slack = res.kit.worst[("SS", "setup")].slack
        assert slack >= 0.05 * res.design.period, (res.design.name, slack)
