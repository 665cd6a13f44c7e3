"""The sign-off spine on a clean clone: counter and pipeline through the ORFS asap7 flow on the CI
sample's TT library, timed with the routed netlist and SPEF at the spec's scenes, with Igra's libraries
and the kit's side by side; every gate passes, and the planted cases just past a gate fail."""
from __future__ import annotations

import math
import re
from dataclasses import replace

from igra.bounds import bound
from igra.liberty.text import CELL, group_end
from igra import signoff_spec
from igra.signoff import judge, orfs, spef, sta, verdict, wires
from igra.signoff_spec import CHECKS, sdc_differences
from igra.verify import independent
from igra.verify.independent import criterion as iv_criterion


def test_both_designs_route_without_drc_and_pass_every_gate(signoff):
    spec, _, results, _ = signoff
    assert [r.design.name for r in results] == ["counter", "pipeline"]
    for res in results:
        assert res.flow.drc_errors == 0
        failed = [f"{g.what}: {g.failures}" for g in res.gates if not g.passed]
        assert failed == [], (res.design.name, failed)
        assert len(res.gates) == (11 if res.design.name == spec.wire_design else 10)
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
    # the spec's own premise for its periods (spec/signoff.toml)
    spec, _, results, _ = signoff
    for res in results:
        slack = res.kit.worst[("SS", "setup")].slack
        assert bound("signoff.period_slack").holds(slack / res.design.period), (res.design.name, slack)


def test_the_judge_simulates_the_signed_off_paths_of_both_designs_within_its_bound(signoff):
    spec, _, results, _ = signoff
    for res in results:
        assert [(j.scene, j.check) for j in res.judged] == verdict.judged_checks(spec, res)
        assert {("SS", "setup"), ("FF", "hold")} <= {(j.scene, j.check) for j in res.judged}
        assert set(verdict.differing(spec, res)) <= {(j.scene, j.check) for j in res.judged}
        for j in res.judged:
            label = (res.design.name, j.scene, j.check)
            assert j.failures == [], (label, j.failures)
            assert j.simulated.valid >= 1 and all(r.ngspice is not None and r.kit is not None for r in j.rows), label
            assert j.worst <= judge.BOUND, label
            # the endpoint's arrival, and the judge's slack against OpenSTA's with either library
            end = [r for r in j.rows if r.section == "arrival"][-1]
            assert abs(end.ngspice - end.igra) <= judge.BOUND * end.igra, label
            # the slacks differ by no more than the data arrival, the capture clock and the check may each differ
            ends = [r for r in j.rows if r.section == "required"]
            within = judge.BOUND * sum(max(abs(r.igra), judge.FLOOR) for r in [end] + ends[-1:])
            if j.check_line:
                # Igra's check time against the independent experiment's: the specification's ±δ verdict
                assert abs(j.check_independent - j.check_igra) <= iv_criterion.delta(j.check_igra), label
                within += iv_criterion.delta(j.check_igra)
            assert j.slack_ngspice is not None and abs(j.slack_ngspice - j.slack_igra) <= within, label


def _scene(spec, libraries, name):
    return [s for s in verdict.scene_libraries(spec, {c: (p,) for c, p in libraries.items()}) if s.name == name]


def test_a_path_net_loaded_more_for_opensta_than_for_ngspice_puts_the_judge_just_past_its_bound(signoff, tmp_path,
                                                                                              fault_report):
    # the counter's judged setup path; its path net of the largest capacitance, scaled in the SPEF OpenSTA
    # reads (ngspice keeps the routed one) by a factor found by bisection on OpenSTA alone: the factor just
    # past the bound must fail the judge, the one just inside must pass
    spec, libraries, results, _ = signoff
    res = results[0]
    j = next(x for x in res.judged if (x.scene, x.check) == ("SS", "setup"))
    text = res.flow.spef.read_text()
    wiring = spef.read(text)
    net = max(sorted(j.simulated.plan.nets), key=lambda n: wiring[n].total)
    runs = []

    def rows(factor: float) -> list[judge.Row]:
        scaled = tmp_path / f"x{factor:.6f}.spef"
        scaled.write_text(spef.scaled(text, factor, 1.0, {net}))
        t = sta.run(res.design.top, res.flow.netlist, scaled, _scene(spec, libraries, "SS"),
                    res.flow.folder / "constraint.sdc", tmp_path / f"sta{len(runs)}", again=[j.path])
        runs.append(factor)
        return judge.compare(t.again[("SS", "setup")], None, j.simulated.arrivals, j.simulated.plan.pins)

    past = lambda found: not all(r.within for r in found)
    lo, hi = 1.0, 2.0
    while not past(rows(hi)):
        assert hi < 256, "no factor up to 256 puts OpenSTA past the bound"
        lo, hi = hi, 2 * hi
    for _ in range(6):
        mid = 0.5 * (lo + hi)
        lo, hi = (lo, mid) if past(rows(mid)) else (mid, hi)
    beyond, inside = rows(hi), rows(lo)
    assert past(beyond) and not past(inside), (net, lo, hi)
    # the first pin past the bound lies on the scaled net or after it, in a section that holds the net
    first = next(r for r in beyond if not r.within)
    net_of = {(p.section, p.name): p.net for p in j.simulated.plan.pins}
    section = [r.pin for r in beyond if r.section == first.section]
    on_net = [k for k, pin in enumerate(section) if net_of[(first.section, pin)] == net]
    assert on_net and section.index(first.pin) >= on_net[0], (net, first)
    assert bound("signoff.planted_factor_resolution").holds((hi - lo) / hi), (lo, hi)
    fault_report.append(f"judge, counter SS setup: net {net}'s capacitance x{hi:.3f} for OpenSTA alone: {first.pin} "
                        f"{100 * first.error:.1f} % past the {100 * judge.BOUND:g} % bound; x{lo:.3f}: every pin "
                        f"within ({100 * max(r.error for r in inside):.1f} %)")


def test_the_wire_experiment_goes_the_way_rc_corners_effect_on_one_path_states(signoff):
    spec, _, results, _ = signoff
    res = next(r for r in results if r.design.name == spec.wire_design)
    data = [r for r in res.wires if r.scope == "data"]
    slow, fast = wires.slowest(spec.wire_cases), wires.fastest(spec.wire_cases)
    setup = {r.case: r.setup.slack for r in data}
    hold = {r.case: r.hold.slack for r in data}
    assert min(setup, key=setup.get) == slow and max(setup, key=setup.get) == fast
    assert min(hold, key=hold.get) == fast and max(hold, key=hold.get) == slow
    assert wires.direction(res.wires, "data") == []
    # the judge in ngspice: later data with the slower wires on both paths, by about OpenSTA's amount
    assert wires.confirmed_direction(res.confirmed) == []
    for check in ("setup", "hold"):
        (s_, f_) = (next(c for c in res.confirmed if c.check == check and c.case == k) for k in (slow, fast))
        ratio = (s_.arrival - f_.arrival) / (s_.opensta - f_.opensta)
        assert bound("signoff.wire_direction_ratio").holds(abs(ratio - 1)), (check, ratio, s_, f_)
    # scaled on every net (an RC corner), setup still goes that way; the typical case is the routed SPEF
    every = {r.case: r.setup.slack for r in res.wires if r.scope == "every"}
    assert min(every, key=every.get) == slow
    typical = next(r for r in res.wires if r.case.name == "typical" and r.scope == "every")
    assert typical.worst_setup == res.igra.worst[(wires.signing_scene(spec, "setup"), "setup")].slack
