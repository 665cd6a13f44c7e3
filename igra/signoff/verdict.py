"""The sign-off of the spec's designs: each through the flow on Igra's typical library, timed at every
scene with Igra's libraries and with the kit's on the same netlist and SPEF; the gates that fail it, and
reports/signoff.md (the verdicts side by side, the stages of each worst path, the gates)."""
from __future__ import annotations

import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import LIBERTY_FAMILIES, Kit
from ..liberty.conventions import read_conventions
from ..report import CHECK_FLOOR   # a library check time relative to at least this, as in the reports
from . import orfs, sta
from .spec import CHECKS, Design, Spec, sdc_differences, read_sdc

STAGE_BOUND = 0.10   # a stage's delay within 10 % of the kit's on the same stage, or listed
DELAY_FLOOR = 1.0    # ps: relative to at least this (a wire-only stage is a fraction of a ps)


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


def stage_rows(ours: sta.TimedPath, theirs: sta.TimedPath | None) -> list[StageRow]:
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


def kit_libraries(corner: str) -> tuple[Path, ...]:
    """The kit's shipped NLDM libraries of one corner (R flavour), every family."""
    kit = Kit.from_env("R", corner)
    return tuple(kit.shipped_liberty(f) for f in LIBERTY_FAMILIES)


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
    logs = run.logs
    used = orfs.instantiated_masters(run.instances)
    return [Gate(design.name, "no generic cell after synthesis",
                 tuple(f"generic cell {c}" for c in orfs.generic_cells(run.synth_stat))),
            Gate(design.name, "no Liberty warning in the flow's logs", tuple(orfs.liberty_warnings(logs, used))),
            Gate(design.name, "no DRC violation after detailed routing",
                 (f"{run.drc_errors} violations",) if run.drc_errors else ()),
            Gate(design.name, "the flow holds the spec's constraints",
                 tuple(sdc_differences(spec, design, read_sdc(run.sdc.read_text()), ports, "ORFS")))]


def slack_failures(spec: Spec, design: Design, timing: sta.Timing) -> list[str]:
    """Every check the spec requires of the design whose worst slack is below the spec's bound."""
    out = []
    for scene, checks in design.must_meet.items():
        for check in checks:
            p = timing.worst.get((scene, check))
            if p is None:
                out.append(f"{scene} {check}: no path timed")
            elif p.slack < spec.min_slack:
                out.append(f"{scene} {check}: slack {p.slack:.3f} ps below {spec.min_slack:g} ps "
                           f"({p.startpoint} -> {p.endpoint})")
    return out


def timing_gates(spec: Spec, design: Design, igra: sta.Timing, instances: dict) -> list[Gate]:
    return [Gate(design.name, "OpenSTA prints no warning", tuple(igra.warnings)),
            Gate(design.name, "every driver of a net annotated by the SPEF",
                 tuple(f"unannotated: {d}" for d in orfs.driving(instances, igra.unannotated))),
            Gate(design.name, "OpenSTA holds the spec's constraints and scenes",
                 tuple(sdc_differences(spec, design, igra.held, igra.ports, "OpenSTA")
                       + corner_differences(spec, igra.script.read_text(), "OpenSTA"))),
            Gate(design.name, "limits met (max slew, max capacitance, min pulse width)",
                 tuple(f"{scene}: {v}" for scene, vs in igra.limits.items() for v in vs)),
            Gate(design.name, "checks the spec requires are met", tuple(slack_failures(spec, design, igra)))]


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
        res.gates = flow_gates(run, spec, design, igra.ports) + timing_gates(spec, design, igra, run.instances)
        results.append(res)
    return results, left_out


# --- the report ------------------------------------------------------------------------------------------
def _slack(p: sta.TimedPath | None) -> str:
    return f"{p.slack:.1f}" if p is not None else "no path"


def _verdict(p: sta.TimedPath | None, bound: float) -> str:
    return "–" if p is None else ("met" if p.slack >= bound else "VIOLATED")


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
            f"{r.igra - r.kit:+.1f} ps ({100 * r.error:.0f} %)" + ("" if r.within else " **beyond 10 %**"))
        kit = f"{r.kit:.1f}" if r.kit is not None else "–"
        lines.append(f"| {'launch' if r.section == 'arrival' else 'capture'} | {r.edge} {r.what} | {r.cell} | "
                     f"{r.igra:.1f} | {kit} | {diff} |")
    return lines, rows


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
            verdicts = [", ".join(f"{c} {_verdict(t.worst.get((s.name, c)), spec.min_slack)}" for c in CHECKS)
                        for t in (res.igra, res.kit)]
            lines.append(f"| {res.design.name} | {s.name} | {s.library}, {s.rc_corner} | " + " | ".join(cells)
                         + f" | {verdicts[0]} | {verdicts[1]} |")
    differ = [f"{res.design.name} {s.name} {c}" for res in results for s in spec.scenes for c in CHECKS
              if _verdict(res.igra.worst.get((s.name, c)), spec.min_slack)
              != _verdict(res.kit.worst.get((s.name, c)), spec.min_slack)]
    lines += ["", "Verdicts that differ between Igra's libraries and the kit's: "
              + (", ".join(differ) if differ else "none") + ".", "", "## Gates", "",
              "| design | gate | result |", "|---|---|---|"]
    for res in results:
        for g in res.gates:
            lines.append(f"| {g.design} | {g.what} | " + ("passed" if g.passed else
                         "FAILED: " + "; ".join(g.failures[:5]) + (" …" if len(g.failures) > 5 else "")) + " |")
    beyond, compared = [], 0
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
                beyond += [f"{res.design.name} {s.name} {check}: {r.edge} {r.what}".replace("  ", " ")
                           + (f" ({r.cell})" if r.cell else "") + f": Igra {r.igra:.1f} ps, "
                           + (f"kit {r.kit:.1f} ps ({r.igra - r.kit:+.1f} ps, {100 * r.error:.0f} % of "
                              f"max(|kit|, {r.floor:g} ps))" if r.kit is not None else "not in the kit's path")
                           for r in rows if not r.within]
    lines += ["## Stages beyond 10 % of the kit's", "",
              f"{len(beyond)} of {compared} stages, listed for the transistor-level judge (issue 17), which "
              "decides which library is right.", ""]
    lines += [f"- {b}" for b in beyond] or ["None."]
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
