"""The report of `igra verify`: per corner and kind of entry the points checked, those consistent and the
worst distance, then every inconsistency with its cause."""
from __future__ import annotations

import math
import re
from pathlib import Path

from .criterion import CAP_TOLERANCE, DELAY_TOLERANCE, DELTA_FLOOR, DELTA_SHARE, FINAL, Finding


def corner_of(path: Path, flavour: str | None = None, corner: str | None = None) -> tuple[str, str]:
    """The flavour and corner a library was made for: as given, else from its name (igra_asap7_R_TT...)."""
    m = re.search(r"^\s*library\s*\(\s*\w*?_(R|L|SL)_(TT|FF|SS)(?![A-Za-z0-9])", Path(path).read_text()[:20000], re.M)
    found = (flavour or (m and m.group(1)), corner or (m and m.group(2)))
    if None in found:
        raise ValueError(f"{path}: the library's name does not say its flavour and corner: give --flavour and --corner")
    return found


def _unit(kind: str) -> tuple[str, bool]:
    """How a kind's distance is shown: (unit, relative): delays, transitions and capacitances relative."""
    last = kind.split(" (")[0].split()[-1]
    return ("%", True) if "capacitance" in kind or last.startswith("cell_") or last.endswith("_transition") \
        else ("ps", False)


def rows(findings: list[Finding]) -> list[tuple[str, int, int, str]]:
    """Per kind of entry: points checked, consistent, worst distance between table and experiment."""
    by: dict[str, list[Finding]] = {}
    for f in findings:
        by.setdefault(f.kind, []).append(f)
    out = []
    for kind, fs in sorted(by.items()):
        unit, relative = _unit(kind)
        gaps = [abs(f.distance) / (abs(f.independent) if relative else 1.0) * (100 if relative else 1)
                for f in fs if f.distance is not None and math.isfinite(f.distance) and f.independent]
        worst = f"{max(gaps):.2f} {unit}" if gaps else "—"
        out.append((kind, len(fs), sum(f.consistent for f in fs), worst))
    return out


def markdown(results: dict[str, list[Finding]], command: str) -> str:
    """Markdown: the criterion, per corner and kind of entry the counts and the worst distance, then every
    inconsistency with its cause."""
    lines = ["# Independent verification of Igra's libraries (`igra verify`)", "",
             f"Made by `{command}`. Each entry is checked by an experiment of its own (igra/verify/independent/: "
             "its own deck, stimulus planned on the library's own description of the cell, its own "
             "measurements), sharing with the characteriser only the netlist reader, the kit and the engine "
             "(ngspice, the pool). Delays and "
             f"transitions: direct runs off the grid against OpenSTA, within {100 * DELAY_TOLERANCE:g} % of the "
             "worst condition the group covers; capacitances within "
             f"{100 * CAP_TOLERANCE:g} % over every input assignment and stored value; constraints and pulse widths "
             "at grid points: value + δ passes under every condition (and every history before the release of "
             "an asynchronous pin), value − δ fails under one, δ = max("
             f"{DELTA_FLOOR:g} ps, {100 * DELTA_SHARE:g} %); a pulse must reach within {100 * FINAL:g} % of its rail "
             "at the pin. Distance: |library − independent| (the independent threshold by bisection, to "
             "2δ/32). Rows marked \"(worst of the conditional groups)\" count tables, each compared at every grid "
             "point with the largest of its conditional siblings (no simulation; where their grids differ, at the "
             "points they share, their number said; sharing none, the table is inconsistent).", ""]
    for corner, findings in results.items():
        bad = [f for f in findings if not f.consistent]
        lines += [f"## {corner}: {len(findings) - len(bad)} of {len(findings)} consistent", "",
                  "| entry | points | consistent | worst distance |", "|---|---|---|---|"]
        lines += [f"| {k} | {n} | {c} | {w} |" for k, n, c, w in rows(findings)]
        if bad:
            lines += ["", "Inconsistent:", ""] + [f"- {f}" for f in bad]
        lines.append("")
    return "\n".join(lines)
