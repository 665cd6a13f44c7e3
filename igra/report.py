"""Reports of a characterisation run: per table, runs, grid and error against the shipped table."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from .liberty import compare
from .liberty.cell import arc_label

DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def table_rows(results) -> list[dict]:
    """One row per measured table: its arc, size, runs and error against the shipped table."""
    rows = []
    for res in results:
        for arc in res.recognised.arcs:
            for table in res.tables.get(arc.key(), []):
                theirs = (compare.shipped_table(res.shipped, res.recognised.cell, arc.key(), table.name)
                          if res.shipped else None)
                row = {"cell": res.name, "arc": arc_label(arc), "timing_type": arc.timing_type.value,
                       "table": table.name, "grid": list(np.atleast_2d(table.values).shape),
                       "transients": res.transients[arc.key()][table.name],
                       "shipped": str(res.shipped.name) if theirs is not None else None}
                if theirs is not None and theirs.shape == np.atleast_2d(table.values).shape:
                    err = np.abs(compare.relative_errors(np.atleast_2d(table.values), theirs))
                    row.update(median_error=float(np.median(err)), max_error=float(np.max(err)))
                rows.append(row)
    return rows


def summary(rows: list[dict]) -> dict[str, dict]:
    """Per table kind: median and max of the per-table median errors, over tables with a shipped twin."""
    out = {}
    for kind in sorted({r["table"] for r in rows}):
        errs = [r for r in rows if r["table"] == kind and "median_error" in r]
        if errs:
            all_points = [r["median_error"] for r in errs]
            out[kind] = {"tables": len(errs), "median_error": float(np.median(all_points)),
                         "max_error": float(max(r["max_error"] for r in errs))}
    return out


def write(path_md: Path, path_json: Path, title: str, context: dict, rows: list[dict],
          evidence: dict[str, list[str]] | None = None) -> None:
    """`evidence`: per cell, the confirmation run's measured events (in the JSON; counted in the text)."""
    evidence = evidence or {}
    data = {**context, "confirmation": evidence, "tables": rows, "summary": summary(rows)}
    path_json.parent.mkdir(parents=True, exist_ok=True)
    path_json.write_text(json.dumps(data, indent=1) + "\n")
    lines = [f"# {title}", ""]
    lines += [f"- {k}: {v}" for k, v in context.items()]
    if evidence:
        lines.append("- recognised behaviour confirmed at transistor level: " + ", ".join(
            f"{cell} ({len(ev)} events)" for cell, ev in evidence.items()) + " (measured events in the .json)")
    lines += ["", "Error = |Igra − shipped| / shipped, per grid point; per table its median and maximum.", "",
              "| cell | arc | table | grid | transients | median error | max error |",
              "|---|---|---|---|---|---|---|"]
    for r in rows:
        med = f"{100 * r['median_error']:.1f} %" if "median_error" in r else "no shipped table"
        mx = f"{100 * r['max_error']:.1f} %" if "max_error" in r else ""
        lines.append(f"| {r['cell']} | {r['arc']} | {r['table']} | {'×'.join(map(str, r['grid']))} | "
                     f"{r['transients']} | {med} | {mx} |")
    s = data["summary"]
    if s:
        lines += ["", "Per table kind (median of the tables' median errors; worst point of any table):", "",
                  "| table kind | tables | median error | max error |", "|---|---|---|---|"]
        lines += [f"| {k} | {v['tables']} | {100 * v['median_error']:.1f} % | {100 * v['max_error']:.1f} % |"
                  for k, v in s.items()]
    path_md.parent.mkdir(parents=True, exist_ok=True)
    path_md.write_text("\n".join(lines) + "\n")
