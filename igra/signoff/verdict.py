"""The sign-off of the spec's designs: each through the flow on Igra's typical library, timed at every
scene with Igra's libraries and with the kit's on the same netlist and SPEF, its signed-off paths (and any
whose verdict differs) judged at transistor level, the wire experiment on the spec's design; the gates
that fail it, and reports/signoff.md (the verdicts side by side, the judge, the stages of each worst
path, the wire experiment, the gates)."""
from __future__ import annotations

import math
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from ..liberty.conventions import read_conventions
from ..report import CHECK_FLOOR   # a library check time relative to at least this, as in the reports
from ..opensta import TimedPath
from ..simulate import Setup
from . import judge, orfs, spef, sta, wires
from ..signoff_spec import CHECKS, Design, Spec, sdc_differences, read_sdc
from ..bounds import bound

STAGE_BOUND = bound("stage_vs_kit").value   # a stage's delay against the kit's on the same stage
DELAY_FLOOR = bound("delay_floor").value     # ps: relative to at least this


@dataclass(frozen=True)
class Gate:
    design: str
    what: str
    failures: tuple[str, ...]

    @property
    def passed(self) -> bool:
        return not self.failures


@dataclass(frozen=True)
class StageRow:
    section: str
    what: str
    edge: str
    cell: str
    igra: float
    kit: float | None
    floor: float

    @property
    def error(self) -> float | None:
        """|Igra − kit| / max(|kit|, floor)."""
        if self.kit is None:
            return None
        return abs(self.igra - self.kit) / max(abs(self.kit), self.floor)

    @property
    def within(self) -> bool:
        return self.error is not None and self.error <= STAGE_BOUND


def stage_rows(ours: TimedPath, theirs: TimedPath | None) -> list[StageRow]:
    """Each stage of `ours` beside the same stage (section, pin or line, edge) of `theirs`."""
    twin = {(sec, s.what, s.edge): s for sec, s in theirs.stages} if theirs else {}
    rows = []
    for sec, s in ours.stages:
        other = twin.get((sec, s.what, s.edge))
        rows.append(StageRow(sec, s.what, s.edge, s.cell, s.delay, other.delay if other else None,
                             DELAY_FLOOR if s.is_pin else CHECK_FLOOR))
    return rows


@dataclass
class DesignSignoff:
    design: Design
    flow: orfs.FlowRun
    igra: sta.Timing
    kit: sta.Timing
    gates: list[Gate] = field(default_factory=list)
    seconds: dict[str, float] = field(default_factory=dict)
    judged: list[judge.Judged] = field(default_factory=list)
    wires: list[wires.WireRow] = field(default_factory=list)
    confirmed: list[wires.Confirmed] = field(default_factory=list)   # the wire experiment in ngspice


def kit_libraries(corner: str) -> tuple[Path, ...]:
    """The kit's shipped NLDM libraries of one corner (R flavour), every family."""
    return Kit.from_env("R", corner).libraries()


def scene_libraries(spec: Spec, libraries: dict[str, tuple[Path, ...]]) -> list[sta.SceneLibraries]:
    return [sta.SceneLibraries(s.name, s.rc_corner, libraries[s.library]) for s in spec.scenes]


def corner_differences(spec: Spec, script: str, who: str) -> list[str]:
    """How the scenes a sign-off script defines differ from the spec's: a scene missing or added, an RC
    corner other than the spec's, a library not of the scene's corner (nominal voltage and temperature
    of the kit's library of that corner), or a library whose operating conditions differ from its
    nominal ones (OpenSTA would derate it, which the spec rules out)."""
    read = sta.scenes_read(script)
    out = [f"{who}: scenes {sorted(read)}, the spec's {sorted(s.name for s in spec.scenes)}"] \
        if set(read) != {s.name for s in spec.scenes} else []
    for scene in (s for s in spec.scenes if s.name in read):
        libraries, rc_corner = read[scene.name]
        if rc_corner != scene.rc_corner:
            out.append(f"{who}: scene {scene.name} reads RC corner {rc_corner}, the spec says {scene.rc_corner}")
        want = read_conventions(Kit.from_env("R", scene.library).shipped_liberty("SEQ"))
        for lib in libraries:
            c = read_conventions(lib)
            if (c.nom_voltage, c.nom_temperature) != (want.nom_voltage, want.nom_temperature):
                out.append(f"{who}: scene {scene.name} reads {lib.name} at {c.nom_voltage:g} V, "
                           f"{c.nom_temperature:g} C; its corner {scene.library} is {want.nom_voltage:g} V, "
                           f"{want.nom_temperature:g} C")
            if c.operating_conditions[1:] != (c.nom_process, c.nom_temperature, c.nom_voltage):
                out.append(f"{who}: {lib.name}: operating conditions {c.operating_conditions} differ from the "
                           "nominal ones, so OpenSTA would derate it")
    return out


def flow_gates(run: orfs.FlowRun, spec: Spec, design: Design, ports: dict[str, str]) -> list[Gate]:
    """The gates on what the flow leaves; its logs: every stage's there and whole, none warning about the
    library. A file a reader cannot read raises FlowError."""
    logs = run.logs
    used = orfs.instantiated_masters(run.instances)
    return [Gate(design.name, "no generic cell after synthesis",
                 tuple(f"generic cell {c}" for c in orfs.generic_cells(run.synth_stat, str(run.synth_stat_file)))),
            Gate(design.name, "no Liberty warning in the flow's logs",
                 tuple(orfs.log_failures(logs) + orfs.liberty_warnings(logs, used))),
            Gate(design.name, "no DRC violation after detailed routing",
                 (f"{run.drc_errors} violations",) if run.drc_errors else ()),
            Gate(design.name, "the flow holds the spec's constraints",
                 tuple(sdc_differences(spec, design, read_sdc(run.sdc_text, str(run.sdc)), ports, "ORFS")))]


def slack_failures(spec: Spec, design: Design, timing: sta.Timing) -> list[str]:
    """Every check the spec requires of the design whose worst slack is below the spec's bound, or not a
    number, or that has no path."""
    out = []
    for scene, checks in design.must_meet.items():
        for check in checks:
            p = timing.worst.get((scene, check))
            if p is None:
                out.append(f"{scene} {check}: no path timed")
            elif not math.isfinite(p.slack):
                out.append(f"{scene} {check}: slack {p.slack} is not a number ({p.startpoint} -> {p.endpoint})")
            elif p.slack < spec.min_slack:
                out.append(f"{scene} {check}: slack {p.slack:.3f} ps below {spec.min_slack:g} ps "
                           f"({p.startpoint} -> {p.endpoint})")
    return out


def limit_failures(spec: Spec, timing: sta.Timing) -> list[str]:
    """Every limit OpenSTA reports violated (max slew, max capacitance, min pulse width), at every scene;
    a scene of the spec whose limits were not read, or lack a check's worst pin, fails too."""
    out = []
    for s in spec.scenes:
        limits = timing.limits.get(s.name)
        if limits is None:
            out.append(f"{s.name}: no limits read")
            continue
        out += [f"{s.name}: no {c} read" for c in sta.LIMIT_CHECKS if c not in limits.worst]
        out += [f"{s.name}: {v}" for v in limits.violated]
    return out


def timing_gates(spec: Spec, design: Design, igra: sta.Timing, instances: dict) -> list[Gate]:
    return [Gate(design.name, "OpenSTA prints no warning", tuple(igra.warnings)),
            Gate(design.name, "every driver of a net annotated by the SPEF",
                 tuple(f"unannotated: {d}" for d in orfs.driving(instances, igra.unannotated))),
            Gate(design.name, "OpenSTA holds the spec's constraints and scenes",
                 tuple(sdc_differences(spec, design, igra.held, igra.ports, "OpenSTA")
                       + corner_differences(spec, igra.script.read_text(), "OpenSTA"))),
            Gate(design.name, "limits met (max slew, max capacitance, min pulse width)", tuple(limit_failures(spec, igra))),
            Gate(design.name, "checks the spec requires are met", tuple(slack_failures(spec, design, igra)))]


def verdict(slack: float | None, bound: float) -> str:
    return "–" if slack is None else ("met" if slack >= bound else "VIOLATED")


def differing(spec: Spec, res: DesignSignoff) -> list[tuple[str, str]]:
    """(scene, check) whose verdict differs between Igra's libraries and the kit's."""
    return [(s.name, c) for s in spec.scenes for c in CHECKS
            if verdict(_slack_of(res.igra, (s.name, c)), spec.min_slack)
            != verdict(_slack_of(res.kit, (s.name, c)), spec.min_slack)]


def judged_checks(spec: Spec, res: DesignSignoff) -> list[tuple[str, str]]:
    """The paths the transistor-level judge simulates: the worst of each check at the scene that signs it
    off, and the worst of every check whose verdict differs between the libraries."""
    signed = {(s.name, c) for s in spec.scenes for c in s.signs_off}
    wanted = signed | set(differing(spec, res))
    return [(s.name, c) for s in spec.scenes for c in CHECKS if (s.name, c) in wanted and res.igra.worst.get((s.name, c))]


def judged_scene(spec: Spec, design: Design, name: str, flavour: str, folder: Path) -> tuple[judge.Scene, Setup]:
    """The judge's view of a scene (its library corner's kit, conventions) and the setup of its runs."""
    s = next(x for x in spec.scenes if x.name == name)
    kit = Kit.from_env(flavour, s.library)
    return (judge.Scene(s.name, kit, read_conventions(kit.shipped_liberty("SEQ")), design),
            Setup(kit.model_card, kit.osdi, folder / "cache.sqlite", folder / "failed-decks"))


def judge_paths(spec: Spec, res: DesignSignoff, igra_libraries: dict[str, Path], flavour: str, folder: Path,
                jobs: int) -> list[judge.Judged]:
    """Each path of `judged_checks` in ngspice with the routed wires, at its scene's corner (the deck of
    each kept in `folder`)."""
    folder.mkdir(parents=True, exist_ok=True)
    wiring = spef.read(res.flow.spef.read_text(), str(res.flow.spef))
    out = []
    for scene_name, check in judged_checks(spec, res):
        scene, setup = judged_scene(spec, res.design, scene_name, flavour, folder)
        path = res.igra.worst[(scene_name, check)]
        sim = judge.simulate(path, res.flow.instances, wiring, scene, setup, jobs, res.flow.spef.name)
        (folder / f"{res.design.name}-{scene_name}-{check}.sp").write_text(sim.deck)   # to rerun alone in ngspice
        out.append(judge.judge(check, path, res.kit.again.get((scene_name, check)), sim, res.flow.instances,
                               igra_libraries[scene.kit.corner], scene, setup))
    return out


def judge_gates(spec: Spec, res: DesignSignoff) -> list[Gate]:
    """The judge's gate: every path it must judge (each signed-off check, each differing verdict) judged,
    within its bound; on the spec's wire design, the wire experiment's gate: every case timed, its
    slacks and the judge's arrivals going the way RC corners states."""
    judged = {(j.scene, j.check) for j in res.judged}
    wanted = {(s.name, c) for s in spec.scenes for c in s.signs_off} | set(differing(spec, res))
    unjudged = [f"{s.name} {c}: not judged" + ("" if res.igra.worst.get((s.name, c)) else " (no path timed)")
                for s in spec.scenes for c in CHECKS if (s.name, c) in wanted - judged]
    gates = [Gate(res.design.name, f"the transistor-level judge within {bound('timed_path').name}, of OpenSTA at "
                                   "every pin",
                  tuple(unjudged + [f"{j.scene} {j.check}: {f}" for j in res.judged for f in j.failures]))]
    if res.design.name == spec.wire_design:
        gates.append(Gate(res.design.name, "the wire experiment goes the way RC corners (\"Effect on One Path\") states, in ngspice too",
                          tuple(wires.direction(res.wires, "data", spec.wire_cases)
                                + wires.confirmed_direction(res.confirmed))))
    return gates


def signoff(spec: Spec, designs: list[str], igra_libraries: dict[str, Path], kit: Kit, out: Path,
            jobs: int) -> tuple[list[DesignSignoff], list[str]]:
    """Every design through the flow on Igra's TT library and timed at every scene, Igra's libraries
    and the kit's side by side; and the cells of the TT library the flow could not read (no LEF macro)."""
    out = out.resolve()
    flow_lib, left_out = orfs.flow_library(igra_libraries["TT"], kit, out / "igra_flow_TT.lib")
    ours = {c: (p.resolve(),) for c, p in igra_libraries.items()}
    theirs = {s.library: kit_libraries(s.library) for s in spec.scenes}
    results = []
    for name in designs:
        design = spec.designs[name]
        folder = out / name
        start = time.monotonic()
        run = orfs.run(spec, design, flow_lib, folder, jobs)
        seconds = {"flow": time.monotonic() - start}
        start = time.monotonic()
        igra = sta.run(design.top, run.netlist, run.spef, scene_libraries(spec, ours), folder / "constraint.sdc",
                       folder / "sta-igra")
        kit_timing = sta.run_each_scene(design.top, run.netlist, run.spef, scene_libraries(spec, theirs),
                                        folder / "constraint.sdc", folder / "sta-kit",
                                        again=[p for p in igra.worst.values() if p is not None])
        seconds["sign-off STA"] = time.monotonic() - start
        res = DesignSignoff(design, run, igra, kit_timing, seconds=seconds)
        start = time.monotonic()
        res.judged = judge_paths(spec, res, igra_libraries, kit.flavour, out / "judge", jobs)
        seconds["transistor-level judge"] = time.monotonic() - start
        if name == spec.wire_design:
            start = time.monotonic()
            res.wires = wires.experiment(spec, design, run.netlist, run.spef, folder / "constraint.sdc",
                                         scene_libraries(spec, ours), igra.worst, run.instances, folder / "wires")
            scenes = {n: judged_scene(spec, design, n, kit.flavour, out / "judge") for n in
                      (wires.signing_scene(spec, c) for c in ("setup", "hold"))}
            res.confirmed = wires.confirm(spec, res.wires, run.instances, scenes, folder / "wires", jobs)
            seconds["wire experiment"] = time.monotonic() - start
        res.gates = (flow_gates(run, spec, design, igra.ports) + timing_gates(spec, design, igra, run.instances)
                     + judge_gates(spec, res))
        results.append(res)
    return results, left_out


def _judged(res: DesignSignoff, scene: str, check: str) -> judge.Judged | None:
    return next((j for j in res.judged if (j.scene, j.check) == (scene, check)), None)


def decide(res: DesignSignoff, scene: str, check: str, row: StageRow) -> str | None:
    """Which library the judge's simulation of the path sides with on one stage (None: not judged)."""
    j = _judged(res, scene, check)
    if j is None or row.kit is None:
        return None
    if row.what.startswith("library "):
        truth, what = j.check_independent, "the independent experiment"
    else:
        truth, what = judge.stage_delays(j.rows).get((row.section, row.what, row.edge == "^")), "ngspice"
    if truth is None:
        return None
    nearer = "Igra" if abs(row.igra - truth) <= abs(row.kit - truth) else "the kit"
    return (f"{what} {truth:.1f} ps: {nearer} is nearer ({abs(row.igra - truth):.1f} against "
            f"{abs(row.kit - truth):.1f} ps)")


# --- the report ------------------------------------------------------------------------------------------
def _slack_of(t: sta.Timing, key: tuple[str, str]) -> float | None:
    p = t.worst.get(key)
    return None if p is None else p.slack


def _slack(p: TimedPath | None) -> str:
    return f"{p.slack:.1f}" if p is not None else "no path"


def stage_table(res: DesignSignoff, scene: str, check: str) -> tuple[list[str], list[StageRow]]:
    ours = res.igra.worst.get((scene, check))
    if ours is None:
        return [f"No {check} path at {scene}."], []
    rows = stage_rows(ours, res.kit.again.get((scene, check)))
    lines = [f"**{scene} {check}**: {ours.startpoint} → {ours.endpoint} ({ours.check}), slack Igra "
             f"{ours.slack:.1f} ps, the kit on this path {_slack(res.kit.again.get((scene, check)))} ps", "",
             "| | pin or line | cell | Igra (ps) | kit (ps) | difference |", "|---|---|---|---|---|---|"]
    for r in rows:
        diff = "not in the kit's path" if r.kit is None else (
            f"{r.igra - r.kit:+.1f} ps ({100 * r.error:.0f} %)" + ("" if r.within else f" **beyond {bound('stage_vs_kit').shown}**"))
        kit = f"{r.kit:.1f}" if r.kit is not None else "–"
        lines.append(f"| {'launch' if r.section == 'arrival' else 'capture'} | {r.edge} {r.what} | {r.cell} | "
                     f"{r.igra:.1f} | {kit} | {diff} |")
    return lines, rows


def _ps(x: float | None) -> str:
    return "–" if x is None else f"{x:.1f}"


def _off(sta_value: float | None, ngspice: float | None) -> str:
    """OpenSTA's arrival against ngspice's, and the judge's error (relative to OpenSTA's)."""
    if sta_value is None or ngspice is None:
        return "–"
    e = judge.error(sta_value, ngspice)
    return f"{sta_value - ngspice:+.1f} ps ({100 * e:.1f} %)" + ("" if e <= judge.BOUND else f" **beyond {bound('timed_path').shown}**")


def judge_report(spec: Spec, results: list[DesignSignoff]) -> list[str]:
    """The transistor-level judge: the paths it simulated, the verdicts it decides, each path pin by pin."""
    lines = ["", "## The transistor-level judge", "",
             "The worst path of each check at the scene that signs it off, and of every check whose verdict "
             "differs between the libraries, simulated in ngspice (igra/signoff/judge.py): the cells of the path "
             "and of every load on its nets from the kit's extracted netlists, the path's nets as the SPEF wires "
             "them, the scene's model card, voltage and temperature, the ports driven as the spec says; each "
             "stage's side inputs at every level that passes its edge (the latest arrival kept for setup, the "
             "earliest for hold), the cells that only load the path switching with it for setup (their largest "
             "capacitance) and held for hold. Arrivals are times since the section's first pin (the port where "
             "the clock or the data enters); the bound: ngspice within "
             f"{bound('timed_path').name}, of OpenSTA with Igra's libraries at every pin (relative to at least "
             f"{judge.FLOOR:g} ps, the delay_floor). The check at the capturing register is measured by `igra verify`'s "
             "independent experiment at the slews the simulation gives its pins, so the ngspice slack owes no "
             "number to either library.", "",
             "| design | scene | check | path | worst pin | slack Igra | slack kit | slack ngspice | verdict Igra / kit / ngspice |",
             "|---|---|---|---|---|---|---|---|---|"]
    for res in results:
        for j in res.judged:
            worst = f"{100 * j.worst:.1f} %" if j.worst is not None else "–"
            verdicts = " / ".join(verdict(x, spec.min_slack) for x in (j.slack_igra, j.slack_kit, j.slack_ngspice))
            lines.append(f"| {res.design.name} | {j.scene} | {j.check} | {j.path.startpoint} → {j.path.endpoint} "
                         f"({j.path.check}) | {worst} | {_ps(j.slack_igra)} | {_ps(j.slack_kit)} | "
                         f"{_ps(j.slack_ngspice)} | {verdicts} |")
    decisions = []
    for res in results:
        for scene, check in differing(spec, res):
            j = _judged(res, scene, check)
            if j is None or j.slack_ngspice is None:
                decisions.append(f"- {res.design.name} {scene} {check}: NOT decided (the judge has no slack)")
                continue
            v = verdict(j.slack_ngspice, spec.min_slack)
            side = "Igra's" if v == verdict(j.slack_igra, spec.min_slack) else "the kit's"
            decisions.append(f"- {res.design.name} {scene} {check}: ngspice slack {j.slack_ngspice:.1f} ps, {v}: "
                             f"{side} verdict confirmed (Igra {j.slack_igra:.1f} ps, kit {_ps(j.slack_kit)} ps)")
    lines += ["", "Verdicts that differ between Igra's libraries and the kit's, decided by the judge: "
              + ("" if decisions else "none differ.")] + ([""] + decisions if decisions else [])
    for res in results:
        for j in res.judged:
            lines += ["", f"**{res.design.name} {j.scene} {j.check}**: {j.path.startpoint} → {j.path.endpoint} "
                      f"({j.path.check}); side inputs: {j.simulated.sensitisation or '–'}; {j.simulated.runs} sensitisation"
                      f"{'s' if j.simulated.runs != 1 else ''} simulated, {j.simulated.valid} switched the whole path; "
                      f"the deck: judge/{res.design.name}-{j.scene}-{j.check}.sp in the run folder", "",
                      "| | pin or line | cell | OpenSTA Igra (ps) | OpenSTA kit (ps) | ngspice (ps) | Igra − ngspice | kit − ngspice |",
                      "|---|---|---|---|---|---|---|---|"]
            for r in j.rows:
                lines.append(f"| {'launch' if r.section == 'arrival' else 'capture'} | {'^' if r.rising else 'v'} "
                             f"{r.pin} | {r.cell} | {r.igra:.1f} | {_ps(r.kit)} | {_ps(r.ngspice)} | "
                             f"{_off(r.igra, r.ngspice)} | {_off(r.kit, r.ngspice)} |")
            if j.check_line:
                lines.append(f"| capture | {j.check_line} | | {_ps(j.check_igra)} | {_ps(j.check_kit)} | "
                             f"{_ps(j.check_independent)} (independent, {j.check_note}) | | |")
            lines.append(f"| | slack | | {_ps(j.slack_igra)} | {_ps(j.slack_kit)} | {_ps(j.slack_ngspice)} | | |")
            lines += [f"- {f}" for f in j.failures]
    return lines


def wire_report(spec: Spec, results: list[DesignSignoff]) -> list[str]:
    """The experiment of RC corners ("Effect on One Path"): the slacks of each case, in both scopes, and how they go."""
    lines = []
    for res in (r for r in results if r.wires):
        setup, hold = (wires.signing_scene(spec, c) for c in ("setup", "hold"))
        first = res.wires[0]
        lines += ["", f"## The wire experiment of RC corners, \"Effect on One Path\" ({res.design.name})", "",
                  f"The routed {res.design.name}'s SPEF scaled by Igra (spef.scaled), timed with Igra's libraries: setup at "
                  f"{setup}, hold at {hold}. The paths: setup {first.setup.startpoint} → {first.setup.endpoint}, "
                  f"hold {first.hold.startpoint} → {first.hold.endpoint} (the worst of the typical case, timed "
                  "again in each case).", ""]
        for scope, words in wires.SCOPES.items():
            rows = [r for r in res.wires if r.scope == scope]
            lines += [f"Scaled: {words}.", "",
                      "| case | C | R | setup slack (ps) | hold slack (ps) | hold: data arrival | hold: capturing clock | worst setup | worst hold |",
                      "|---|---|---|---|---|---|---|---|---|"]
            for r in rows:
                data, clock = wires.parts(r.hold)
                lines.append(f"| {r.case.name} | {100 * (r.case.c - 1):+.0f} % | {100 * (r.case.r - 1):+.0f} % | "
                             f"{r.setup.slack:.3f} | {r.hold.slack:.3f} | {data:.3f} | "
                             + ("–" if clock is None else f"{clock:.3f}") + " | "
                             f"{r.worst_setup:.3f} | {r.worst_hold:.3f} |")
            found = wires.direction(res.wires, scope)
            slow, fast = (next(r for r in rows if r.case == pick([x.case for x in rows]))
                          for pick in (wires.slowest, wires.fastest))
            (d_slow, c_slow), (d_fast, c_fast) = wires.parts(slow.hold), wires.parts(fast.hold)
            moved = (f" From the slowest wires to the fastest, the hold path's data arrives {d_slow - d_fast:.3f} ps "
                     f"earlier and its capturing clock {c_slow - c_fast:.3f} ps earlier." if c_slow is not None else "")
            lines += ["", ("As RC corners (\"Effect on One Path\") states: setup slack smallest with the slowest wires, hold slack with "
                           "the fastest." if not found else "Not as RC corners (\"Effect on One Path\") states: " + "; ".join(found) + ".")
                      + moved, ""]
            if scope == "data" and res.confirmed:
                lines += ["In ngspice (the judge, each path with the slowest and the fastest wires), the data's arrival "
                          "at the endpoint since the path's origin, OpenSTA's beside it: " + "; ".join(
                              f"{c.check} path with {c.case.name} " + ("–" if c.arrival is None else f"{c.arrival:.3f}")
                              + f" ps (OpenSTA {c.opensta:.3f} ps)"
                              for c in res.confirmed) + ". " + ("; ".join(wires.confirmed_direction(res.confirmed))
                                                               or "Later with the slower wires on both paths, as in "
                                                                  "OpenSTA.") , ""]
    return lines


def report(spec: Spec, results: list[DesignSignoff], context: list[str]) -> str:
    """reports/signoff.md: the verdicts, the gates, the stages of every worst path beside the kit's."""
    lines = ["# Sign-off through layout", ""] + [f"- {c}" for c in context] + [
        "", "## Verdicts", "",
        f"Worst slack (ps) per scene, Igra's libraries / the kit's on the same routed netlist and SPEF. "
        f"Required by the spec (≥ {spec.min_slack:g} ps) are marked *.", "",
        "| design | scene | library, RC corner | setup Igra | setup kit | hold Igra | hold kit | verdict Igra | verdict kit |",
        "|---|---|---|---|---|---|---|---|---|"]
    for res in results:
        for s in spec.scenes:
            cells = []
            for check in CHECKS:
                mark = "*" if check in res.design.must_meet.get(s.name, ()) else ""
                cells += [_slack(res.igra.worst.get((s.name, check))) + mark, _slack(res.kit.worst.get((s.name, check)))]
            verdicts = [", ".join(f"{c} {verdict(_slack_of(t, (s.name, c)), spec.min_slack)}" for c in CHECKS)
                        for t in (res.igra, res.kit)]
            lines.append(f"| {res.design.name} | {s.name} | {s.library}, {s.rc_corner} | " + " | ".join(cells)
                         + f" | {verdicts[0]} | {verdicts[1]} |")
    differ = [f"{res.design.name} {s} {c}" for res in results for s, c in differing(spec, res)]
    lines += ["", "Verdicts that differ between Igra's libraries and the kit's: "
              + (", ".join(differ) if differ else "none") + ".", "", "## Gates", "",
              "| design | gate | result |", "|---|---|---|"]
    for res in results:
        for g in res.gates:
            lines.append(f"| {g.design} | {g.what} | " + ("passed" if g.passed else
                         "FAILED: " + "; ".join(g.failures[:5]) + (" …" if len(g.failures) > 5 else "")) + " |")
    lines += judge_report(spec, results)
    beyond, compared, decided = [], 0, 0
    lines += ["", "## Stages of the worst paths", "",
              "Each worst path of Igra's timing, stage by stage (a pin's delay is the net to it and the arc "
              "of its cell since the pin before), and the same path timed edge by edge with the kit's "
              f"libraries. Difference relative to the kit's stage, at least {DELAY_FLOOR:g} ps for a delay "
              f"and {CHECK_FLOOR:g} ps for a library check time.", ""]
    for res in results:
        lines += [f"### {res.design.name}", ""]
        for s in spec.scenes:
            for check in CHECKS:
                table, rows = stage_table(res, s.name, check)
                lines += table + [""]
                compared += len(rows)
                for r in (r for r in rows if not r.within):
                    decision = decide(res, s.name, check, r)
                    decided += decision is not None
                    beyond.append(f"{res.design.name} {s.name} {check}: {r.edge} {r.what}".replace("  ", " ")
                                  + (f" ({r.cell})" if r.cell else "") + f": Igra {r.igra:.1f} ps, "
                                  + (f"kit {r.kit:.1f} ps ({r.igra - r.kit:+.1f} ps, {100 * r.error:.0f} % of "
                                     f"max(|kit|, {r.floor:g} ps))" if r.kit is not None else "not in the kit's path")
                                  + f"; {decision or 'on no path the judge simulates'}")
    lines += [f"## Stages beyond {bound('stage_vs_kit').shown} of the kit's", "",
              f"{len(beyond)} of {compared} stages; the transistor-level judge decides {decided} of them, those "
              "on the paths it simulates (a stage's delay from its pins' simulated arrivals; a library check "
              "time by the independent experiment at the simulated slews).", ""]
    lines += [f"- {b}" for b in beyond] or ["None."]
    lines += wire_report(spec, results)
    lines += ["", "## The flow's logs", ""] + [
        f"- {res.design.name}: warnings by code (the gate above fails on those about the libraries): "
        + ", ".join(f"{k} × {n}" for k, n in sorted(orfs.warning_codes(res.flow.logs).items()))
        + f"; LEF masters without a Liberty cell, none instantiated: {len(orfs.masters_without_liberty(res.flow.logs))}"
        for res in results]
    kit_warnings = Counter(w.split(":")[0] for res in results for w in res.kit.warnings)
    lines += ["", "## The kit's own libraries in OpenSTA", "",
              "The kit's corners disagree on the timing groups of XOR2, XNOR2 and HAxp5 (FF against TT), so read "
              "together OpenSTA would time those arcs of one scene with another corner's tables (warning 1111); "
              "each scene of the kit is therefore timed in a run of its own. Warnings OpenSTA prints on the kit's "
              "libraries (not a gate: they are the kit's): "
              + (", ".join(f"{k} × {n}" for k, n in kit_warnings.items()) or "none") + "."]
    return "\n".join(lines) + "\n"
