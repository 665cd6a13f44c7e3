"""The `igra` command: thin argument handling over the pipeline."""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import boolean, corners, gate, netlist, report, unmet
from .bounds import BoundsError, bound
from .cache import Cache, CacheError
from .characterize import Characterizer, Options
from .confirm import both_asserted_levels, confirm
from .discover import RecognitionError, discovery_json, recognise
from .explain import explain, histogram_png
from .kit import CORNERS, FLAVOURS, Kit, KitError, short_name
from .liberty import compare, merge, shipped
from .liberty.cell import build_cell
from .liberty.shipped import LibertyReadError
from .simulate import HEAVY
from .liberty.writer import write_library
from .signoff import orfs, verdict
from .signoff.judge import JudgeError
from .signoff.spef import SpefError
from . import signoff_spec
from .opensta import ToolError
from .verify import acceptance, independent, pathcheck
from .verify.faults import TOLERANCE, check_library
from .netlist import NetlistError
from .pool import EXECUTORS
from .spice import SpiceError
from .stimulus import PlanError
from .waveform import SHAPES

# what a command could not read or run: one line on stderr and exit 2 (1 is a check that ran and failed)
EXPECTED = (KitError, NetlistError, LibertyReadError, RecognitionError, SpiceError, CacheError, ToolError,
            boolean.ExpressionError, BoundsError, signoff_spec.SpecError, signoff_spec.SdcError, SpefError,
            orfs.FlowError, JudgeError, pathcheck.PathCheckError, unmet.UnmetError, PlanError)


def _characterize(args) -> int:
    """One characterisation per flavour and corner asked for, all sharing one cache."""
    work = Path(args.work)
    cache = work / "cache.sqlite"
    if args.rebuild_cache:
        Cache.rebuild(cache).close()
    else:
        Cache(cache).close()   # a corrupt cache is reported before any simulation
    combos = [(f, c) for f in args.flavour.split(",") for c in args.corner.split(",")]
    for f, c in combos:
        if f not in FLAVOURS or c not in CORNERS:
            raise KitError(f"unknown flavour/corner {f}/{c}: flavours {', '.join(FLAVOURS)}, corners {', '.join(CORNERS)}")
    out = Path(args.out)
    folders = []
    for flavour, corner in combos:
        where = out if len(combos) == 1 else out / f"asap7_{flavour}_{corner}"
        md = Path(args.report) if args.report and len(combos) == 1 else where / "report.md"
        _characterize_one(args, flavour, corner, where, md, work)
        folders.append(where)
    if len(combos) > 1:
        print(corners.write(out / "corners.md", folders))
    return 0


def _characterize_one(args, flavour: str, corner: str, out: Path, md: Path, work: Path) -> None:
    opts = Options(cells=args.cells.split(","), flavour=flavour, corner=corner,
                   netlist_kind=args.netlist, out=out, jobs=args.jobs, shape=args.input_shape, work=work,
                   checks=not args.no_checks, executor=args.executor, scheduler=args.scheduler)
    ch = Characterizer(opts)
    start = time.monotonic()
    results = ch.run()
    gated = gate.write_gated(ch, results, args.offgrid, args.outlier_points,
                             gate.missed_elsewhere([Path(r) for r in args.missed_elsewhere]))
    stats = ch.stats
    context = {"kit": f"ASAP7 {ch.kit.flavour} flavour, {ch.kit.corner} corner, {ch.kit.netlist_kind} netlist "
                      f"({ch.kit.netlist.name})",
               "conditions": f"{ch.conventions.nom_temperature:g} C, {ch.conventions.nom_voltage:g} V "
                             f"(nominal and operating conditions of {ch.conventions.source.name})",
               "inputs": ch.shape.describe(),
               "delay grid": " × ".join(str(len(ix)) for ix in ch.template.indices) + f" ({ch.template.name})",
               "transients simulated": stats.simulated, "answered from cache": stats.cached,
               "ngspice solve time (s)": round(stats.solve_seconds, 1),
               "Newton iterations per time point": round(stats.iterations / max(stats.timepoints, 1), 2),
               f"heavy runs (over {HEAVY} iterations per time point)": stats.heavy,
               "wall time (s)": round(time.monotonic() - start, 1), "jobs": args.jobs,
               "stage wall times (s)": ", ".join(f"{k} {v:.1f}" for k, v in ch.stages.items()),
               "constraint criterion": ch.header_comment()[-1]}
    report.write(md, md.with_suffix(".json"), f"Igra characterisation, {ch.kit.tag}", context, gated.rows,
                 {r.name: [e.sentence() for e in r.evidence] for r in results}, report.offgrid_rows(gated.points),
                 gated)
    for p in gated.paths:
        print(p)
    print(md)
    for m in gated.misses:
        print(f"{ch.kit.tag}: left out {m.model} ({m.netlist}; {m.measured}; {m.bound.name})", file=sys.stderr)
    total = stats.simulated + stats.cached
    print(f"{ch.kit.tag}: {stats.simulated} transients simulated, {stats.cached} of {total} from cache "
          f"({100 * stats.cached / max(total, 1):.0f} % hits)", file=sys.stderr)


def _recognised(args, ch: Characterizer):
    """(recognised cell, netlist path) for --cell/--netlist-file or a kit cell name."""
    if getattr(args, "netlist_file", None):
        path = Path(args.netlist_file)
        return recognise(netlist.read_cell(path, args.cell), args.cell, ch.kit.model_card), path
    return ch.recognise(args.cell)


def _discover(args) -> int:
    ch = Characterizer(Options(cells=[], flavour=args.flavour, corner="TT", work=Path(args.work)))
    rec, path = _recognised(args, ch)
    evidence = [] if args.no_confirm else confirm(rec, ch.bench(rec, path), ch.setup, ch.pace,
                                                  ch.pace.fast_slew, min(ch.template.indices[1]), ch.stats)
    cell = build_cell(rec, ch.conventions, area=None)
    data = discovery_json(rec, cell)
    data["confirmed"] = [e.sentence() for e in evidence] if evidence else "not confirmed (--no-confirm)"
    if args.json:
        Path(args.json).write_text(json.dumps(data, indent=1) + "\n")
    if args.liberty:
        write_library(Path(args.liberty), f"igra_discovered_{rec.cell}", ch.conventions, [cell],
                      ["Skeleton written by `igra discover`: pins, state group, functions and arcs; no tables."])
    print(json.dumps({k: data[k] for k in ("cell", "power", "ground", "pins", "functions")}))
    print(f"{len(rec.arcs)} arcs; behaviour: {rec.behaviour.kind}; "
          f"{'confirmed by ' + str(len(evidence)) + ' measured events' if evidence else 'not confirmed'}",
          file=sys.stderr)
    return 0


def _both_asserted_evidence(ch, rec, path, name: str) -> list[str]:
    inputs, levels, deck = both_asserted_levels(rec, ch.bench(rec, path), ch.setup, ch.pace,
                                                min(ch.template.indices[1]), Path(ch.opts.work) / "evidence")
    shown = ", ".join(f"{p}={v}" for p, v in inputs.items())
    volts = ", ".join(f"{n} {round(v, 2) + 0.0:.2f} V" for n, v in levels.items())   # + 0.0: no "-0.00"
    loop = [n for n in levels if n not in rec.pins.outputs]
    return [f"  - evidence (ngspice, {deck.name}): with {shown}: {volts}. Igra writes var1 as the output and var2 "
            f"as the inverse of the storage-loop net that follows the output in normal operation; "
            f"`igra explain --cell {name} --nets {','.join(loop)}` draws the run."]


def _compare_arcs(args) -> int:
    ch = Characterizer(Options(cells=[], flavour=args.flavour, corner="TT", work=Path(args.work)))
    cells = args.cells.split(",") if args.cells else [
        short_name(c) for c in shipped.cell_names(ch.kit.shipped_liberty("SEQ"))]
    lines, mismatched = [], 0
    for name in cells:
        try:
            rec, path = ch.recognise(name)
        except RecognitionError as exc:
            lines.append(f"## {name}\n\nnot recognised: {exc}\n")
            mismatched += 1
            continue
        lib = ch.kit.library_holding(rec.cell)
        group = shipped.find_cell(lib, rec.cell) if lib else None
        if group is None:
            lines.append(f"## {name}\n\nno shipped Liberty holds {rec.cell}\n")
            continue
        diffs = compare.differences(compare.igra_view(rec, build_cell(rec, ch.conventions)),
                                    compare.shipped_view(group))
        mismatched += bool(diffs)
        status = "arc set, groups and functions equal the shipped ones" if not diffs else f"{len(diffs)} differences"
        lines.append(f"## {name}\n\n{len(rec.arcs)} arcs discovered, compared with {lib.name}: {status}\n")
        lines += [f"- {d}" for d in diffs]
        if any("clear_preset_var" in d for d in diffs):
            lines += _both_asserted_evidence(ch, rec, path, name)
        lines.append("")
    head = ["# Discovered arcs beside the shipped Liberty", "",
            f"`igra compare-arcs` on {len(cells)} cells, {ch.kit.flavour} flavour, from the transistor netlists "
            f"alone. Pins match case-insensitively; `when`, `function` and ff/latch expressions match as "
            "Boolean functions. Conventions for `when`: see igra/arcs.py.", "",
            f"Cells whose arc set, groups and functions equal the shipped ones: {len(cells) - mismatched} of "
            f"{len(cells)}.", ""]
    text = "\n".join(head + lines)
    if args.markdown:
        Path(args.markdown).write_text(text + "\n")
    print(text)
    return 1 if mismatched and args.strict else 0


def _explain(args) -> int:
    ch = Characterizer(Options(cells=[], flavour=args.flavour, corner="TT", work=Path(args.work)))
    rec, path = _recognised(args, ch)
    nets = [n for n in (args.nets or "").split(",") if n]
    picture, deck = explain(ch, rec, path, nets, Path(args.out))
    print(picture)
    print(deck)
    return 0


def _report(args) -> int:
    data = json.loads(Path(args.report).read_text())
    rows = data["tables"]
    for kind in sorted({r["netlist"] for r in rows}):
        print(f"# {kind} netlists")
        print("\n".join(report.text_histograms(rows, kind)))
        if args.plots:
            for table in report.summary(rows, kind):
                labels = [report.bin_label(k) for k in range(len(report.BINS) - 1)]
                png = histogram_png(report.histogram(rows, table, kind), labels,
                                    f"{table}: |Igra - shipped| / shipped per grid point ({kind} netlists)",
                                    Path(args.plots) / f"{kind}-{table}.png")
                print(png)
    return 0


def _merge(args) -> int:
    print(merge.write(args.libs, Path(args.out), args.name))
    return 0


def _flow(args) -> int:
    lib, out = Path(args.lib), Path(args.out)
    try:
        passed, lines = acceptance.verdict(acceptance.sta_pipeline(lib, out), acceptance.yosys_map(lib, out))
    except ToolError as exc:
        print(f"igra: error: {exc}", file=sys.stderr)
        return 2
    if args.path_check:
        try:   # a path check that cannot run ends the flow (exit 2), after what acceptance found
            flavour, corner = independent.corner_of(lib, args.flavour, args.corner)
            ch = Characterizer(Options(cells=[], flavour=flavour, corner=corner, work=Path(args.work)))
            rows = pathcheck.check(ch.kit, ch.shape, [lib])
            worst = pathcheck.worst_error(rows)
        except (pathcheck.PathCheckError, ToolError, SpiceError, ValueError) as exc:
            print("\n".join(lines))
            print(f"igra: error: path check: {exc}", file=sys.stderr)
            return 2
        passed = passed and worst <= pathcheck.BOUND
        lines.append(("ok    " if worst <= pathcheck.BOUND else "FAIL  ") +
                     f"path check, transistor level against OpenSTA, worst stage {100 * worst:.1f} % "
                     f"({bound('timed_path').name}):" + "".join(
                         f"\n        {r['pin']:>8} {r['edge']}: OpenSTA {r['opensta']:7.2f} ps, ngspice "
                         f"{r['ngspice']:7.2f} ps" for r in rows))
    print("\n".join(lines))
    print(f"{lib}: {'PASS' if passed else 'FAIL'} (logs, SDF and Yosys script in {out})")
    return 0 if passed else 1


def _corners(args) -> int:
    try:
        print(corners.write(Path(args.out), [Path(f) for f in args.runs]))
    except ValueError as exc:         # a run folder or table that does not read or compare
        print(f"igra: error: {exc}", file=sys.stderr)
        return 2
    return 0


def _signoff(args) -> int:
    try:
        spec = signoff_spec.load(Path(args.spec))
    except signoff_spec.SpecError as exc:
        print(f"igra: error: {exc}", file=sys.stderr)
        return 2
    designs = args.designs.split(",") if args.designs else list(spec.designs)
    unknown = [d for d in designs if d not in spec.designs]
    if unknown:
        print(f"igra: error: no design {', '.join(unknown)} in {spec.path}: it has {', '.join(spec.designs)}",
              file=sys.stderr)
        return 2
    libraries = {c: Path(args.libraries.replace("{corner}", c)) for c in sorted({s.library for s in spec.scenes})}
    try:
        # a tool's output or a file of the flow that cannot be read ends the sign-off (exit 2)
        results, left_out = verdict.signoff(spec, designs, libraries, Kit.from_env(), Path(args.out), args.jobs)
        context = [f"spec: {spec.path.name}; Igra's libraries: " + ", ".join(f"{c} {p}" for c, p in libraries.items())
                   + "; the kit's: its shipped NLDM libraries (R, every family) of each corner",
                   f"flow: OpenROAD-flow-scripts, platform {spec.platform}, LIB_FILES = Igra's TT library without the "
                   f"cells the LEF does not lay out ({', '.join(left_out) or 'none'}); " + "; ".join(
                       f"{r.design.name} {r.seconds['flow']:.0f} s, {r.flow.drc_errors} DRC violations" for r in results)]
        text = verdict.report(spec, results, context)
    except (ToolError, orfs.FlowError, verdict.judge.JudgeError) as exc:
        print(f"igra: error: {exc}", file=sys.stderr)
        return 2
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    print(text)
    return signoff_status(results)


def signoff_status(results: list[verdict.DesignSignoff]) -> int:
    """igra signoff's exit status: 1 if any gate of any design fails (each printed), if a design has no
    gate decided, or if no design was signed off; else 0."""
    if not results:
        print("FAIL  no design signed off", file=sys.stderr)
        return 1
    failed = [g for r in results for g in r.gates if not g.passed]
    for g in failed:
        print(f"FAIL  {g.design}: {g.what}: " + "; ".join(g.failures), file=sys.stderr)
    undecided = [r.design.name for r in results if not r.gates]
    for name in undecided:
        print(f"FAIL  {name}: no gate decided", file=sys.stderr)
    return 1 if failed or undecided else 0


def _check_lib(args) -> int:
    try:
        found = check_library(Path(args.library), Path(args.against), args.tolerance)
    except ValueError as exc:         # a tolerance that is not a positive number
        print(f"igra: error: {exc}", file=sys.stderr)
        return 2
    for f in found:
        print(f)
    print(f"{len(found)} findings: {args.library} against {args.against} "
          f"(tolerance {100 * args.tolerance:g} % per grid point)", file=sys.stderr)
    return 1 if found else 0


def _verify(args) -> int:
    results = {}
    for path in args.libraries:
        try:
            flavour, corner = independent.corner_of(Path(path), args.flavour, args.corner)
        except ValueError as exc:
            print(f"igra: error: {exc}", file=sys.stderr)
            return 2
        try:   # a library, --only or --points that leaves nothing to measure ends the check (exit 2)
            findings = independent.verify(Path(path), Kit.from_env(flavour, corner), args.points, args.jobs,
                                          Path(args.work), only=args.only)
        except independent.NothingChecked as exc:
            print(f"igra: error: {exc}", file=sys.stderr)
            return 2
        if not findings:
            print(f"igra: error: {path}: no entry checked", file=sys.stderr)
            return 2
        results[f"{flavour}_{corner} ({Path(path).name})"] = findings
        for f in findings:
            print(("ok    " if f.consistent else "FAIL  ") + str(f))
    if args.report:
        Path(args.report).write_text(independent.markdown(results, "igra verify " + " ".join(args.argv)))
    bad = sum(not f.consistent for fs in results.values() for f in fs)
    total = sum(len(fs) for fs in results.values())
    print(f"{total - bad} of {total} entries consistent with their independent experiment", file=sys.stderr)
    return 1 if bad else 0


def _sanity(args) -> int:
    from concurrent.futures import ProcessPoolExecutor
    from multiprocessing import get_context

    from .repository import REPO
    from .verify import sanity
    from .verify.independent import corner_of
    ours, found = [Path(p) for p in args.libraries], {}
    for path in ours if args.kit else []:
        try:
            kit = Kit.from_env(*corner_of(path))
        except ValueError as exc:
            print(f"igra: error: {exc}", file=sys.stderr)
            return 2
        found |= {f"{cell} at {kit.corner}": kit.library_holding(cell) for cell in shipped.cell_names(path)}
    theirs = [lib for lib in dict.fromkeys(found.values()) if lib is not None]
    unmatched = tuple(cell for cell, lib in found.items() if lib is None)
    with ProcessPoolExecutor(args.jobs, mp_context=get_context("spawn")) as pool:
        checked = list(pool.map(sanity.check_library, ours + theirs))
    shown = lambda p: str(p.absolute().relative_to(REPO)) if p.absolute().is_relative_to(REPO) else str(p)
    text = sanity.render(checked[:len(ours)], checked[len(ours):], shown, unmatched)
    if args.report:
        Path(args.report).write_text(text)
    print(text)
    return 1 if any(c.findings for c in checked[:len(ours)]) else 0


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="igra", description=__doc__)
    sub = p.add_subparsers(dest="command", required=True)
    c = sub.add_parser("characterize", help="measure a cell's tables with ngspice and write Liberty")
    c.add_argument("--cells", required=True, help="comma-separated cell names, e.g. DFFHQNx1,DHLx2")
    c.add_argument("--flavour", default="R", help=f"one or more of {','.join(FLAVOURS)}, comma-separated")
    c.add_argument("--corner", default="TT", help=f"one or more of {','.join(CORNERS)}, comma-separated")
    c.add_argument("--netlist", default="extracted", choices=("extracted", "plain"),
                   help="extracted .sp with parasitics (default) or plain .cdl")
    c.add_argument("--input-shape", default="driver", choices=SHAPES,
                   help="the library's normalized_driver_waveform (default) or a linear ramp")
    c.add_argument("--out", required=True, help="folder for <CELL>.lib and report.md/json")
    c.add_argument("--report", help="report path (.md; the .json goes beside it); default OUT/report.md")
    c.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    c.add_argument("--work", default="work", help="folder for the cache and failed decks (git-ignored)")
    c.add_argument("--rebuild-cache", action="store_true", help="delete the cache and start it afresh")
    c.add_argument("--executor", default="process", choices=EXECUTORS,
                   help="local process pool (default) or a Dask cluster")
    c.add_argument("--scheduler", help="with --executor dask: the scheduler's address (default: a LocalCluster)")
    c.add_argument("--no-checks", action="store_true",
                   help="delay tables and capacitances only (no setup, hold, pulse-width ... tables)")
    c.add_argument("--offgrid", type=int, default=0, metavar="N",
                   help="check N random off-grid points: direct ngspice against OpenSTA's interpolation")
    c.add_argument("--outlier-points", type=int, default=0, metavar="N",
                   help="put each cell and table kind past its bound to the independent experiment at N grid "
                        "points, Igra's tables and the kit's")
    c.add_argument("--missed-elsewhere", nargs="*", default=[], metavar="REPORT",
                   help="the reports of the flavour's other corners: what they left out is left out here too, "
                        "so every corner holds the same arcs")
    c.set_defaults(func=_characterize)

    d = sub.add_parser("discover", help="recognise a cell from its transistors and list its arcs")
    d.add_argument("netlist_file", metavar="NETLIST", nargs="?", help="SPICE/CDL file (default: the kit's)")
    d.add_argument("--cell", required=True, help="subcircuit name (or kit cell name without NETLIST)")
    d.add_argument("--json", help="write the discovery as JSON here")
    d.add_argument("--liberty", help="write a Liberty cell skeleton here")
    d.add_argument("--flavour", default="R", choices=FLAVOURS, help="kit flavour for models and conventions")
    d.add_argument("--no-confirm", action="store_true", help="skip the transistor-level confirmation run")
    d.add_argument("--work", default="work")
    d.set_defaults(func=_discover)

    a = sub.add_parser("compare-arcs", help="discovered arcs beside the kit's shipped Liberty")
    a.add_argument("--cells", help="comma-separated kit cells (default: every cell of the shipped SEQ library)")
    a.add_argument("--flavour", default="R", choices=FLAVOURS)
    a.add_argument("--markdown", help="also write the comparison here")
    a.add_argument("--strict", action="store_true", help="exit 1 when any cell differs")
    a.add_argument("--work", default="work")
    a.set_defaults(func=_compare_arcs)

    e = sub.add_parser("explain", help="draw the waveforms of a cell's confirmation transient (PNG)")
    e.add_argument("netlist_file", metavar="NETLIST", nargs="?", help="SPICE/CDL file (default: the kit's)")
    e.add_argument("--cell", required=True)
    e.add_argument("--nets", help="internal nets to draw too, comma-separated (netlist names)")
    e.add_argument("--out", default="work/explain/waves.png", help="PNG path; the .svg and .sp go beside it")
    e.add_argument("--flavour", default="R", choices=FLAVOURS)
    e.add_argument("--work", default="work")
    e.set_defaults(func=_explain)

    r = sub.add_parser("report", help="error histograms of a characterisation report (text, or PNG with --plots)")
    r.add_argument("report", help="a report.json written by igra characterize")
    r.add_argument("--plots", metavar="DIR", help="write one PNG histogram per table kind here")
    r.set_defaults(func=_report)

    k = sub.add_parser("check-lib", help="compare a Liberty file with a reference model of the same cells")
    k.add_argument("library")
    k.add_argument("--against", required=True, help="the reference (Igra's model of the unaltered netlist)")
    k.add_argument("--tolerance", type=float, default=TOLERANCE, help="relative, per grid point")
    k.set_defaults(func=_check_lib)

    u = sub.add_parser("unmet", help="the list of what Igra does not meet or has not built, from the committed "
                                     "samples and reports and the kit's cell lists (reports/unmet.md)")
    u.add_argument("--out", help="write it here (default: print it)")
    u.set_defaults(func=lambda args: unmet.main(["--out", args.out] if args.out else []))

    s = sub.add_parser("sanity", help="library sanity as a library validator checks it: tables monotonic in load "
                                      "and transition, no negative transition, no empty or constant table, grids "
                                      "as their templates'; exit 1 on a finding")
    s.add_argument("libraries", nargs="+", metavar="LIB")
    s.add_argument("--kit", action="store_true", help="also the kit's shipped libraries that hold the same cells "
                                                      "at the same flavour and corner, in figures only")
    s.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="libraries read at once")
    s.add_argument("--report", help="write the Markdown report here (e.g. reports/sanity.md)")
    s.set_defaults(func=_sanity)

    m = sub.add_parser("merge", help="join per-cell Liberty files written by Igra into one library")
    m.add_argument("libs", metavar="LIB", nargs="+", help="per-cell Liberty files")
    m.add_argument("--out", required=True, help="the merged Liberty file")
    m.add_argument("--name", help="library name (default: the --out file name without .lib)")
    m.set_defaults(func=_merge)

    f = sub.add_parser("flow", help="time a small pipeline in OpenSTA and map a counter with Yosys on a library")
    f.add_argument("--lib", required=True, help="a merged Liberty file (igra merge)")
    f.add_argument("--out", default="work/flow", help="folder for the SDF, the logs and the Yosys script")
    f.add_argument("--path-check", action="store_true",
                   help="also simulate the worst setup path at transistor level and compare with OpenSTA")
    f.add_argument("--flavour", choices=FLAVOURS,
                   help="with --path-check: the netlists' flavour (default: the one the library's name gives)")
    f.add_argument("--corner", choices=CORNERS,
                   help="with --path-check: the model card's corner (default: the one the library's name gives)")
    f.add_argument("--work", default="work")
    f.set_defaults(func=_flow)

    n = sub.add_parser("corners", help="corners and flavours beside each other and the kit, from written libraries")
    n.add_argument("runs", metavar="DIR", nargs="+", help="folders asap7_<flavour>_<corner> of per-cell libraries")
    n.add_argument("--out", required=True, help="the report (e.g. reports/corners.md)")
    n.set_defaults(func=_corners)

    g = sub.add_parser("signoff", help="the spec's designs through ORFS on Igra's TT library, timed at every scene "
                                       "with Igra's libraries and the kit's")
    g.add_argument("--spec", default=str(signoff_spec.SPEC), help="the sign-off spec (default spec/signoff.toml)")
    g.add_argument("--designs", help="comma-separated designs of the spec (default: all)")
    g.add_argument("--libraries", default="samples/asap7_R_{corner}/igra_asap7_R_{corner}.lib",
                   help="Igra's merged library of each corner, {corner} standing for TT, FF, SS")
    g.add_argument("--out", default="work/signoff", help="run folders (flow, OpenSTA scripts and logs)")
    g.add_argument("--report", help="write the verdict report here (e.g. reports/signoff.md)")
    g.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="NUM_CORES of the flow")
    g.set_defaults(func=_signoff)
    v = sub.add_parser("verify", help="check every kind of entry of a library by an independent ngspice experiment")
    v.add_argument("libraries", nargs="+", metavar="LIB")
    v.add_argument("--points", type=int, default=2, help="entries checked per kind of entry (fixed seed)")
    v.add_argument("--only", help="only entries whose kind or group names this (e.g. SDFHx2, setup_rising)")
    v.add_argument("--flavour", help="default: from the library's name")
    v.add_argument("--corner", help="default: from the library's name")
    v.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    v.add_argument("--work", default="work", help="folder for the cache and failed decks")
    v.add_argument("--report", help="write the Markdown report here (e.g. reports/verification.md)")
    v.set_defaults(func=_verify)
    return p


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    args.argv = list(sys.argv[2:] if argv is None else argv[1:])
    try:
        return args.func(args)
    except EXPECTED as exc:
        print(f"igra: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
