"""Reports of a characterisation run: per table, runs, grid and error against the shipped table;
per table kind a summary and a text histogram; the off-grid check.

Error = |Igra − shipped| / |shipped| per grid point. Summaries are kept apart per netlist kind: the
bounds the project holds itself to apply to extracted netlists, and a cell characterised from a plain
netlist (no parasitics; ASYNC_DFFHx1, whose extracted netlist does not exist) is shown on its own.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np

from .bounds import bound
from .liberty import compare
from .liberty.cell import arc_label

DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CHECK_FLOOR = bound("constraint_floor").value   # ps: constraint errors are relative to max(|shipped|, this)
BINS = (0.0, 0.02, 0.05, 0.10, 0.20, 0.50, np.inf)
LEFT_OUT = "## Left out of the written library"
AGAINST = "## Against the shipped tables, "
SUMMARY_COLUMNS = ("table kind", "tables", "median error", "max error")
CHECK_COLUMNS = ("timing_type", "tables", "median error", "runs per point, mean", "max")
NOTHING_LEFT_OUT = "Nothing left out: every table kind written is within its bound."
OFFGRID_BOUND = bound("offgrid").value   # every off-grid delay and transition against the direct ngspice run


def _pin_attributes(group, pin: str) -> dict:
    for p in group.get_groups("pin"):
        if str(p.args[0]).strip('"').upper() == pin.upper():
            return {a.name: a.value for a in p.attributes}
    return {}


def table_errors(ours, theirs, floor: float = 0.0) -> dict:
    """A row's error fields: |Igra − shipped| / max(|shipped|, floor) per point, their median and worst."""
    err = np.abs(compare.relative_errors(ours, theirs, floor))
    return {"median_error": float(np.median(err)), "max_error": float(np.max(err)),
            "errors": [round(float(e), 5) for e in err.ravel()]}


def table_rows(results) -> list[dict]:
    """One row per measured table (and per input capacitance): arc, size, runs, errors."""
    rows = []
    for res in results:
        rec = res.recognised
        for arc in rec.arcs:
            for table in res.tables.get(arc.key(), []):
                ours = np.atleast_2d(table.values)
                check = arc.timing_type.role.value == "check"
                if check and ours.shape[0] == 1:
                    ours = ours.T
                theirs = compare.shipped_table(res.shipped, rec.cell, arc.key(), table.name) if res.shipped else None
                if theirs is not None and check and theirs.shape != ours.shape:
                    theirs = theirs.reshape(ours.shape) if theirs.size == ours.size else theirs
                row = {"cell": res.name, "netlist": res.netlist_kind, "arc": arc_label(arc),
                       "timing_type": arc.timing_type.value, "table": table.name, "grid": list(ours.shape),
                       "transients": res.transients[arc.key()][table.name],
                       "shipped": res.shipped.name if theirs is not None else None}
                if check:
                    runs = res.search_runs[arc.key()][table.name]
                    row.update(runs_per_point={"mean": float(np.mean(runs)), "max": int(max(runs))})
                if theirs is not None and theirs.shape == ours.shape:
                    row.update(table_errors(ours, theirs, CHECK_FLOOR if check else 0.0))
                rows.append(row)
        group = compare.shipped.find_cell(res.shipped, rec.cell) if res.shipped else None
        for pin, cap in res.capacitance.items():
            theirs = _pin_attributes(group, pin) if group is not None else {}
            for kind, value in (("rise_capacitance", max(cap.rise)), ("fall_capacitance", max(cap.fall))):
                row = {"cell": res.name, "netlist": res.netlist_kind, "arc": f"pin {pin}", "timing_type": "",
                       "table": kind, "grid": [1], "transients": 1, "value": value,
                       "shipped": res.shipped.name if kind in theirs else None}
                if kind in theirs:
                    row.update(table_errors([value], [float(theirs[kind])]))
                rows.append(row)
    return rows


def summary(rows: list[dict], netlist: str = "extracted") -> dict[str, dict]:
    """Per table kind over one netlist kind: median of the tables' median errors, worst point."""
    out = {}
    for kind in sorted({r["table"] for r in rows if "runs_per_point" not in r}):
        errs = [r for r in rows if r["table"] == kind and r["netlist"] == netlist and "median_error" in r
                and "runs_per_point" not in r]
        if errs:
            out[kind] = {"tables": len(errs), "median_error": float(np.median([r["median_error"] for r in errs])),
                         "max_error": float(np.max([r["max_error"] for r in errs]))}   # a NaN stays NaN
    return out


def mean_runs_per_point(checks) -> float:
    """Search runs per constraint grid point over several check_summary entries, weighted by their points."""
    return sum(v["runs_per_point_mean"] * v["points"] for v in checks) / sum(v["points"] for v in checks)


def check_summary(rows: list[dict], netlist: str = "extracted") -> dict[str, dict]:
    """Per timing_type of the checks: median of the tables' median errors, and search runs per point."""
    out = {}
    for tt in sorted({r["timing_type"] for r in rows if "runs_per_point" in r}):
        mine = [r for r in rows if r["timing_type"] == tt and r["netlist"] == netlist and "runs_per_point" in r]
        if not mine:
            continue
        errs = [r["median_error"] for r in mine if "median_error" in r]
        points = sum(r["grid"][0] * r["grid"][1] for r in mine)
        out[tt] = {"tables": len(mine), "points": points, "median_error": float(np.median(errs)) if errs else None,
                   "runs_per_point_mean": sum(r["runs_per_point"]["mean"] * r["grid"][0] * r["grid"][1]
                                              for r in mine) / points,
                   "runs_per_point_max": max(r["runs_per_point"]["max"] for r in mine)}
    return out


def _errors(rows: list[dict], kind: str, netlist: str) -> list[float]:
    return [e for r in rows if r["table"] == kind and r["netlist"] == netlist and "runs_per_point" not in r
            for e in r.get("errors", [])]


def histogram(rows: list[dict], kind: str, netlist: str = "extracted") -> list[int]:
    """Grid points of all tables of one kind per error bin (BINS); a point whose error is not a number is
    in no bin (`unnumbered` counts them)."""
    counts, _ = np.histogram(_errors(rows, kind, netlist), bins=BINS)
    return [int(c) for c in counts]


def unnumbered(rows: list[dict], kind: str, netlist: str = "extracted") -> int:
    """Grid points of all tables of one kind whose error is not a number."""
    return sum(1 for e in _errors(rows, kind, netlist) if np.isnan(e))


def bin_label(k: int) -> str:
    lo, hi = BINS[k], BINS[k + 1]
    return f"≥ {100 * lo:.0f} %" if np.isinf(hi) else f"{100 * lo:.0f}–{100 * hi:.0f} %"


def text_histograms(rows: list[dict], netlist: str = "extracted", width: int = 40) -> list[str]:
    lines = []
    kinds = [k for k in summary(rows, netlist)]
    for kind in kinds:
        counts, nan = histogram(rows, kind, netlist), unnumbered(rows, kind, netlist)
        total = sum(counts) + nan or 1
        lines.append(f"{kind} ({total} points)")
        for k, c in enumerate(counts):
            lines.append(f"  {bin_label(k):>9} | {'#' * round(width * c / total):<{width}} {c}")
        if nan:
            lines.append(f"  {'no number':>9} | {'#' * round(width * nan / total):<{width}} {nan}")
    return lines


def _summary_table(s: dict) -> list[str]:
    return (["| table kind | tables | median error | max error |", "|---|---|---|---|"] +
            [f"| {k} | {v['tables']} | {100 * v['median_error']:.1f} % | {100 * v['max_error']:.1f} % |"
             for k, v in s.items()])


def offgrid_rows(points) -> list[dict]:
    return [{"cell": p.cell, "arc": p.arc, "slew": p.slew, "load": p.load,
             "direct": p.direct, "opensta": p.sta, "errors": p.errors()} for p in points]


def offgrid_beyond(points, bound: float = OFFGRID_BOUND) -> list[str]:
    """Every off-grid figure (a point's rise or fall delay or transition) further than `bound` from the
    direct ngspice run, or whose error is not a number, one line each (empty: the check passes)."""
    return [f"{p.cell} {p.arc} slew={p.slew:g} load={p.load:g} {k}: {100 * e:.2f} %"
            for p in points for k, e in p.errors().items() if not e <= bound]


def table_line(cells) -> str:
    """One line of a Markdown table."""
    return "| " + " | ".join(cells) + " |"


def table_head(columns) -> list[str]:
    """A Markdown table's first two lines."""
    return [table_line(columns), "|" + "---|" * len(columns)]


def gate_lines(gated) -> list[str]:
    """What the accuracy gate left out of the written library, and the median of every cell and table
    kind against its bound, with the independent experiment's verdict on each one past it."""
    lines = ["", LEFT_OUT, ""]
    left = gated.left_out()
    if left:
        lines += table_head(left[0]) + [table_line(r.values()) for r in left]
    else:
        lines.append(NOTHING_LEFT_OUT)
    lines += ["", "A table kind whose median error misses the specification's bound (spec/bounds.toml, key beside "
              "it) at this flavour and corner is not written: a delay, transition or capacitance kind leaves out "
              "the cells that carry it, a constraint timing_type its arcs, an off-grid point beyond its bound its "
              "timing group. reports/unmet.md lists each by name until it passes.", "",
              "## Median error per cell and table kind", "",
              "Each cell's own median of its tables' median errors, beside the bound of its kind; where it is past "
              "that bound, the independent experiment of `igra verify` (its own deck, stimulus and measurement, "
              "±δ at grid points for a constraint, direct runs for a delay) judges Igra's tables and the kit's "
              "tables of the same cell and kind at the same number of grid points.", "",
              "| cell | netlist | kind | tables | median error | bound | independent experiment |",
              "|---|---|---|---|---|---|---|"]
    for r in gated.per_cell():
        med = "no kit table" if r["median_error"] is None else f"{100 * r['median_error']:.1f} %"
        verdict = ("" if r["within"] else "not shown within: no kit table" if r["median_error"] is None
                   else "**past** " + (r["independent"] or "not checked"))
        lines.append(f"| {r['cell']} | {r['netlist']} | {r['kind']} | {r['tables']} | {med} | {r['bound']} | {verdict} |")
    return lines


def write(path_md: Path, path_json: Path, title: str, context: dict, rows: list[dict],
          evidence: dict[str, list[str]] | None = None, offgrid: list[dict] | None = None, gated=None) -> None:
    """`evidence`: per cell, the confirmation run's measured events (in the JSON; counted in the text);
    `gated`: the accuracy gate's verdict (igra.gate.Gated)."""
    evidence = evidence or {}
    kinds = sorted({r["netlist"] for r in rows})
    data = {**context, "confirmation": evidence, "tables": rows,
            "summary": {k: summary(rows, k) for k in kinds}, "offgrid": offgrid or [],
            "left_out": gated.left_out() if gated else [], "per_cell": gated.per_cell() if gated else []}
    lines = [f"# {title}", ""] + [f"- {k}: {v}" for k, v in context.items()]
    if evidence:
        lines.append("- recognised behaviour confirmed at transistor level: " + ", ".join(
            f"{cell} ({len(ev)} events)" for cell, ev in evidence.items()) + " (measured events in the .json)")
    for kind in kinds:
        cells = sorted({r["cell"] for r in rows if r["netlist"] == kind})
        lines += ["", f"## Against the shipped tables, {kind} netlists ({', '.join(cells)})", "",
                  "Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the "
                  "tables' median errors, and the worst point of any table.", ""]
        lines += _summary_table(data["summary"][kind])
        checks = check_summary(rows, kind)
        if checks:
            lines += ["", "Constraints, per timing_type (error relative to max(|shipped|, 5 ps); search runs per "
                      "grid point, including the relaxed runs):", "",
                      "| timing_type | tables | median error | runs per point, mean | max |", "|---|---|---|---|---|"]
            lines += [f"| {tt} | {v['tables']} | "
                      + (f"{100 * v['median_error']:.1f} %" if v["median_error"] is not None else "no shipped table")
                      + f" | {v['runs_per_point_mean']:.2f} | {v['runs_per_point_max']} |" for tt, v in checks.items()]
            data["summary"][kind + " checks"] = checks
        lines += ["", "Error per grid point, all tables of each kind:", "", "```"] + text_histograms(rows, kind) + ["```"]
    if offgrid:
        worst = {k: np.max([p["errors"][k] for p in offgrid if k in p["errors"]])     # a NaN stays NaN
                 for k in sorted({k for p in offgrid for k in p["errors"]})}
        lines += ["", f"## Off-grid check: {len(offgrid)} points no table saw", "",
                  "Direct ngspice runs of the independent check (igra verify's own plan, deck and measurement; the "
                  "worst of every condition the group covers) against OpenSTA's interpolation of the written "
                  "Liberty (report_dcalc, the group alone between its pins). "
                  "Worst error: " + ", ".join(f"{k} {100 * v:.2f} %" for k, v in worst.items()), "",
                  "| cell | arc | slew | load | worst error |", "|---|---|---|---|---|"]
        lines += [f"| {p['cell']} | {p['arc']} | {p['slew']:g} | {p['load']:g} | {100 * np.max(list(p['errors'].values())):.2f} % |"
                  for p in offgrid]
    if gated is not None:
        lines += gate_lines(gated)
    lines += ["", "## Tables", "", "| cell | arc | table | grid | transients | median error | max error |",
              "|---|---|---|---|---|---|---|"]
    for r in rows:
        med = f"{100 * r['median_error']:.1f} %" if "median_error" in r else "no shipped table"
        mx = f"{100 * r['max_error']:.1f} %" if "max_error" in r else ""
        lines.append(f"| {r['cell']} | {r['arc']} | {r['table']} | {'×'.join(map(str, r['grid']))} | "
                     f"{r['transients']} | {med} | {mx} |")
    path_md.parent.mkdir(parents=True, exist_ok=True)
    path_md.write_text("\n".join(lines) + "\n")
    path_json.parent.mkdir(parents=True, exist_ok=True)
    path_json.write_text(json.dumps(data, indent=1) + "\n")


def read_summary(text: str, where: str = "the report",
                 netlists: tuple[str, ...] = ()) -> dict[tuple[str, str], float | None]:
    """(netlist kind, table kind) → the median error a characterisation report's summary tables give: per
    section `## Against the shipped tables, <netlist kind> netlists (...)`, its table per table kind and
    its table per constraint timing_type (None where it has no shipped table). A report without such a
    section (or without one of each of `netlists`), a section without its table per table kind, ending
    before its next section, or with a table row that does not read, is an error naming the report and
    the line."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith(AGAINST)]
    found = [line[len(AGAINST):].split(" ")[0] for line in (lines[i] for i in starts)]
    if not starts or any(found.count(n) != 1 for n in netlists):
        raise ValueError(f"{where} has " + (", ".join(f"'{lines[i]}'" for i in starts) or "no section") + ": one "
                         f"section '{AGAINST}<netlist kind> netlists (<cells>)' expected per netlist kind"
                         + (f" ({', '.join(netlists)})" if netlists else ""))
    shapes = {tuple(table_head(SUMMARY_COLUMNS)):
              re.compile(r"\| (\w+) \| \d+ \| ((?:[\d.]+|nan) %) \| (?:[\d.]+|nan|inf) % \|"),
              tuple(table_head(CHECK_COLUMNS)):
              re.compile(r"\| (\w+) \| \d+ \| ((?:[\d.]+|nan) %|no shipped table) \| [\d.]+ \| \d+ \|")}
    out: dict[tuple[str, str], float | None] = {}
    for start in starts:
        head = re.fullmatch(re.escape(AGAINST) + r"(extracted|plain) netlists \([^)]*\)", lines[start])
        if head is None:
            raise ValueError(f"{where}, line {start + 1}: '{lines[start]}' names no netlist kind (extracted or plain)")
        end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("## ")), None)
        if end is None:
            raise ValueError(f"{where}, line {start + 1}: section '{lines[start]}' is the last one: the report ends "
                             "before the sections that follow it")
        seen, row, ruled = [], None, 0
        for i in range(start + 1, end):
            line = lines[i]
            if not line.startswith("|"):
                row = None
            elif row is None:                    # a table's first two lines: one of the two heads
                if (line, lines[i + 1]) not in shapes:
                    raise ValueError(f"{where}, line {i + 1}: '{line}' heads no summary table of '{lines[start]}'")
                row, ruled = shapes[(line, lines[i + 1])], i + 1
                seen.append(line)
            elif i != ruled:
                m = row.fullmatch(line)
                if m is None:
                    raise ValueError(f"{where}, line {i + 1}: '{line}' is not a row of the table of '{lines[start]}'")
                out[(head.group(1), m.group(1))] = (None if m.group(2) == "no shipped table"
                                                    else float(m.group(2).removesuffix(" %")) / 100)
        if table_line(SUMMARY_COLUMNS) not in seen:
            raise ValueError(f"{where}, line {start + 1}: section '{lines[start]}' has no table "
                             f"{table_line(SUMMARY_COLUMNS)}")
    return out
