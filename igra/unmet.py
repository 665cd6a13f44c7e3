"""What Igra does not meet or has not built: reports/unmet.md, derived from committed files.

The target (spec/target.toml) against the written libraries under samples/: cells per family, flavour
and corner, and the table kinds of each built cell (those the kit's shipped model of the cell holds);
the models each characterisation report left out of its written library; the planted faults without
their CI test; the entries `igra verify` found inconsistent (reports/verification.md); the sign-off figures
(reports/signoff.md) and the parallel efficiency (reports/parallel.md)
short of their bounds (spec/bounds.toml). Usage: igra unmet [--out reports/unmet.md]
"""
from __future__ import annotations

import argparse
import ast
import re
import sys
import tomllib
from dataclasses import astuple, dataclass
from pathlib import Path

from liberty.types import Group

from . import gate
from .bounds import BoundsError, bound
from .kit import Kit, KitError, cell_suffix, short_name
from .repository import REPO, SPEC
from .liberty import shipped
from .liberty.text import LibertyReadError
from .report import table_head, table_line

TARGET = SPEC / "target.toml"
MADE_BY = {"R": "make samples", "L": "make corners", "SL": "make corners"}   # writes each flavour's reports
UNMET = "`igra unmet`"
SIGNOFF = "`make signoff` → reports/signoff.md"
PARALLEL = "reports/parallel.md"
VERIFICATION = "reports/verification.md"
EFFICIENCY = re.compile(r"^parallel efficiency at (\d+) workers: ([\d.]+); the machine's own at \1 processes: ([\d.]+)$",
                        re.M)
COLUMNS = ("figure", "measured", "bound", "specification key", "printed by", "reason")


class UnmetError(RuntimeError):
    """An input of the list is missing or not as its writer writes it; the message names it."""


@dataclass(frozen=True)
class Row:
    figure: str
    measured: str
    bound: str
    key: str
    printed_by: str
    reason: str

    @property
    def line(self) -> str:
        return table_line(astuple(self))


@dataclass(frozen=True)
class Kind:
    """How a table kind shows in a cell: any of these groups, or any of these attributes on a pin."""
    groups: frozenset[str]
    pin_attributes: frozenset[str]


@dataclass(frozen=True)
class Target:
    flavours: tuple[str, ...]
    corners: tuple[str, ...]
    families: dict[str, tuple[str, ...]]   # family → its extra cells
    extra_models: dict[str, Path]          # extra cell → the kit's one model of it
    kinds: dict[str, Kind]
    faults: tuple[tuple[str, str], ...]    # (fault, CI test as file::function)


def load_target(path: Path = TARGET, repo: Path = REPO) -> Target:
    """spec/target.toml; model paths relative to `repo`."""
    try:
        raw = tomllib.loads(Path(path).read_text())
        return Target(tuple(raw["flavours"]), tuple(raw["corners"]),
                      {f: tuple(v.get("extra", ())) for f, v in raw["families"].items()},
                      {c: repo / p for c, p in raw["extra_models"].items()},
                      {k: Kind(frozenset(v.get("groups", ())), frozenset(v.get("pin_attributes", ())))
                       for k, v in raw["table_kinds"].items()},
                      tuple((f["fault"], f["test"]) for f in raw["faults"]))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as exc:
        raise UnmetError(f"cannot read the target {path}: {exc!r}") from None


def held_kinds(cell: Group, kinds: dict[str, Kind]) -> frozenset[str]:
    """The table kinds a cell group holds."""
    groups, attributes, todo = set(), set(), [cell]
    while todo:
        group = todo.pop()
        todo += group.groups
        groups |= {g.group_name for g in group.groups}
        if group.group_name == "pin":
            attributes |= {a.name for a in group.attributes}
    return frozenset(k for k, v in kinds.items() if groups & v.groups or attributes & v.pin_attributes)


def built(folder: Path, flavour: str, kinds: dict[str, Kind]) -> dict[str, frozenset[str]]:
    """Cell → the table kinds the written libraries of a sample folder hold of it, over every file that holds
    it (a merged library and per-cell files); only cells of the folder's flavour count."""
    suffix, out = cell_suffix(flavour), {}
    for lib in sorted(Path(folder).glob("*.lib")):
        for name in shipped.cell_names(lib):
            if name.endswith(suffix):
                cell = name.removesuffix(suffix)
                out[cell] = out.get(cell, frozenset()) | held_kinds(shipped.find_cell(lib, name), kinds)
    return out


def _named(lib: Path, cell: str) -> str:
    """The name of a cell in a kit Liberty file, whatever its flavour suffix."""
    for name in shipped.cell_names(lib):
        if short_name(name) == cell:
            return name
    raise UnmetError(f"the kit's model {lib} holds no cell {cell}")


def kit_cells(target: Target, flavour: str, corner: str) -> dict[str, dict[str, tuple[Path, str]]]:
    """Family → cell → (the kit's model file, the cell's name in it), in the kit's order, at one flavour and
    corner."""
    kit, suffix, out = Kit.from_env(flavour, corner), cell_suffix(flavour), {}
    for family, extra in target.families.items():
        lib = kit.shipped_liberty(family)
        out[family] = {n.removesuffix(suffix): (lib, n) for n in shipped.cell_names(lib) if n.endswith(suffix)}
        out[family].update({c: (target.extra_models[c], _named(target.extra_models[c], c)) for c in extra})
    return out


def cells_not_built(family: str, flavour: str, corner: str, cells: list[str], built_cells) -> Row | None:
    """The row of a family's cells at a flavour and corner that no written library holds."""
    missing = [c for c in cells if c not in built_cells]
    if not missing:
        return None
    return Row(f"{family} {flavour} {corner}: cells not built",
               f"{len(missing)} of {len(cells)} not built: {', '.join(missing)}", f"all {len(cells)} built",
               f"target.families.{family}", UNMET, "not built yet")


def kinds_not_built(flavour: str, corner: str, should: dict[str, frozenset[str]], held: dict[str, frozenset[str]],
                    kinds) -> list[Row]:
    """One row per table kind that built cells should hold (`should`, from the kit's models) and do not."""
    rows = []
    for kind in kinds:
        expected = [c for c in should if kind in should[c]]
        missing = [c for c in expected if kind not in held[c]]
        if missing:
            named = "every one" if missing == expected else ", ".join(missing)
            rows.append(Row(f"{flavour} {corner}: {kind} not built",
                            f"{len(missing)} of {len(expected)} built cells that should hold it: {named}",
                            "held by every built cell whose kit model holds it", f"target.table_kinds.{kind}", UNMET,
                            "not built yet"))
    return rows


def _test_functions(path: Path) -> set[str]:
    if not path.is_file():
        return set()
    return {n.name for n in ast.parse(path.read_text()).body if isinstance(n, ast.FunctionDef)}


def faults_untested(faults, repo: Path = REPO) -> list[Row]:
    """A row per planted fault of the target whose CI test does not exist."""
    rows = []
    for fault, test in faults:
        file, function = test.split("::")
        if function not in _test_functions(repo / file):
            rows.append(Row(f"planted fault: {fault}", f"no {test}", "caught by its CI test", "target.faults", UNMET,
                            "not built yet: no CI test plants it"))
    return rows


def left_out(text: str, report: str, flavour: str, corner: str) -> list[Row]:
    """The rows of the models a characterisation report (`report`: its path) left out of its written
    library, read by gate.read_left_out (a report without the section is an error)."""
    try:
        misses = gate.read_left_out(text, report)
    except ValueError as exc:
        raise UnmetError(f"{exc}: regenerate it with `{MADE_BY[flavour]}`") from None
    verdicts = gate.read_per_cell(text)
    rows = []
    for m in misses:
        names = ", ".join(m.cells)
        model = names if m.model == f"cell {names}" else \
            m.model if m.model.split()[0] in m.cells else f"{m.model} of {names}"
        kinds = [m.timing_type] if m.timing_type else re.findall(r"(\w+) [\d.]+ %", m.measured)
        checked = [f"{c} {k}: {verdicts[(c, k)][1]}" for c in m.cells for k in kinds
                   if verdicts.get((c, k), ("", ""))[1].startswith("Igra")]
        elsewhere = gate.ELSEWHERE.search(m.measured)
        why = (f"missed at {elsewhere.group(1)}, and every corner of a flavour holds the same arcs" if elsewhere
               else "no kit table to compare with" if m.measured.startswith("no kit table") else "over its bound")
        reason = f"left out: {why} ({m.netlist} netlist)" + (
            "; the independent experiment, " + "; ".join(checked) if checked else "")
        rows.append(Row(f"{model} at {flavour} {corner}: left out of the written library", m.measured, m.bound.limit,
                        m.bound.key, f"`{MADE_BY[flavour]}` → {report}", reason))
    return rows


def signoff(text: str, report: str = "reports/signoff.md") -> list[Row]:
    """The sign-off stages beyond the kit's that the transistor-level judge does not decide, and the judged
    paths with a pin past the judge's bound."""
    stage, judge = bound("stage_vs_kit"), bound("timed_path")
    head = f"## Stages beyond {stage.shown} of the kit's"
    counted = re.search(rf"^{re.escape(head)}\n\n(\d+) of (\d+) stages; the transistor-level judge decides (\d+) of them",
                        text, re.M)
    if not counted:
        raise UnmetError(f"{report} has no section '{head}' with its count ({stage.name}): regenerate it with "
                         "`make signoff`")
    rows = []
    left = int(counted[1]) - int(counted[3])
    if left:
        rows.append(Row(f"sign-off stages beyond {stage.shown} of the kit's that the transistor-level judge does "
                        "not decide", f"{left} of {counted[2]} stages", stage.limit, stage.key, SIGNOFF,
                        "not decided: off the paths the judge simulates"))
    section = re.search(r"^## The transistor-level judge\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    paths = re.findall(r"^\| (\w+) \| (\w+) \| (setup|hold) \| .*? \| ([\d.]+) % \|", section[1] if section else "", re.M)
    if not paths:
        raise UnmetError(f"{report} has no judged path in its section '## The transistor-level judge'")
    past = [f"{design} {scene} {check} {worst} %" for design, scene, check, worst in paths
            if not judge.holds(float(worst) / 100)]
    if past:
        rows.append(Row("judged sign-off paths with a pin past the transistor-level judge's bound", ", ".join(past),
                        judge.limit, judge.key, SIGNOFF, "Igra's libraries off ngspice on a routed path"))
    return rows


def parallel(path: Path, report: str = PARALLEL) -> list[Row]:
    """The parallel efficiency bench/parallel.py measured, if short of its bound; a row too if not measured."""
    b = bound("parallel_efficiency")
    printed = f"`python bench/parallel.py --report {report}`"
    if not Path(path).is_file():
        return [Row("parallel efficiency: not measured", f"no {report}", b.limit, b.key, printed, "not measured")]
    m = EFFICIENCY.search(Path(path).read_text())
    if not m:
        raise UnmetError(f"{report} has no line 'parallel efficiency at N workers: E; the machine's own at N "
                         f"processes: M': write it again with {printed}")
    workers, efficiency, machine = int(m[1]), float(m[2]), float(m[3])
    if b.holds(efficiency):
        return []
    reason = (f"blocked: this host's own efficiency at {workers} processes (a pure CPU loop) is {machine:.2f}"
              if not b.holds(machine) else "short of its bound")
    return [Row(f"parallel efficiency at {workers} workers", f"{efficiency:.2f}", b.limit, b.key, printed, reason)]


def verification(text: str, report: str = VERIFICATION) -> list[Row]:
    """Every entry `igra verify` found inconsistent with its independent experiment (reports/verification.md)."""
    sections = re.findall(r"^## (\w+) \([^)]*\): \d+ of \d+ consistent$(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not sections:
        raise UnmetError(f"{report} has no section '## <flavour>_<corner> (<library>): N of M consistent': write "
                         "it again with `make verification`")
    delta = f"δ = max({bound('independent.delta_floor').shown}, {bound('independent.delta_share').shown} of the value)"
    rows = []
    for corner, body in sections:
        for m in re.finditer(r"^- (.+?): library (\S+), independent (\S+): (.+)$", body, re.M):
            cell, entry = m[1].split(" ", 1)
            rows.append(Row(f"{short_name(cell)} {entry}, {corner.replace('_', ' ')}: inconsistent with its independent "
                            "experiment", f"library {m[2]}, independent {m[3]}",
                            f"value + δ passes, value − δ fails; {delta}", "independent.delta_floor",
                            f"`make verification` → {report}", m[4]))
    return rows


def derive(repo: Path, target: Target) -> tuple[dict, list[Row]]:
    """(coverage: (family, flavour, corner) → (cells built, the kit's cells), every row in the list's order)."""
    coverage, not_built, kinds, dropped = {}, {}, [], []
    for flavour in target.flavours:
        for corner in target.corners:
            tag = f"asap7_{flavour}_{corner}"
            folder, report = repo / "samples" / tag, repo / "reports" / f"{tag}.md"
            held = built(folder, flavour, target.kinds) if folder.is_dir() else {}
            if report.is_file():
                dropped += left_out(report.read_text(), f"reports/{tag}.md", flavour, corner)
            elif held:
                raise UnmetError(f"samples/{tag} has no characterisation report reports/{tag}.md: what it left out "
                                 "cannot be known")
            should = {}
            for family, models in kit_cells(target, flavour, corner).items():
                coverage[family, flavour, corner] = (sum(c in held for c in models), len(models))
                not_built[family, flavour, corner] = cells_not_built(family, flavour, corner, list(models), held)
                should.update({c: held_kinds(shipped.find_cell(*models[c]), target.kinds) for c in models if c in held})
            kinds += kinds_not_built(flavour, corner, should, held, target.kinds)
    cells = [not_built[f, fl, c] for f in target.families for fl in target.flavours for c in target.corners]
    rows = ([r for r in cells if r] + kinds + dropped + faults_untested(target.faults, repo)
            + verification((repo / VERIFICATION).read_text()) + signoff((repo / "reports" / "signoff.md").read_text())
            + parallel(repo / PARALLEL))
    return coverage, rows


def render(coverage: dict, rows: list[Row], target: Target) -> str:
    """reports/unmet.md."""
    scenes = [(f, c) for f in target.flavours for c in target.corners]
    count = lambda pairs: f"{sum(b for b, _ in pairs)} of {sum(n for _, n in pairs)}"
    lines = ["# Not met or not built", "",
             "The one list of what Igra does not meet or has not built: every cell and table kind of the target "
             "(spec/target.toml) that no written library under samples/ holds, every model the accuracy gate left "
             "out of a written library (the characterisation reports' \"Left out of the written library\"), every "
             "planted fault of the target without its CI test, and every measured figure short of its bound "
             "(spec/bounds.toml). CI prints it; no release is tagged while it holds a row. It is made by "
             "`igra unmet` from committed files and the kit's shipped Liberty, and tests/unit/test_unmet.py fails "
             "when it differs from what `igra unmet` writes. A specification key is a bound of spec/bounds.toml, or "
             "target.* of spec/target.toml.", "",
             "## Cells built", "",
             "Cells in a written library, of the kit's cells of each family at each flavour and corner.", "",
             *table_head(["family"] + [f"{f} {c}" for f, c in scenes])]
    lines += [table_line([family] + [count([coverage[family, f, c]]) for f, c in scenes]) for family in target.families]
    lines += [table_line(["all"] + [count([coverage[family, f, c] for family in target.families]) for f, c in scenes]),
              "", f"## Not met or not built: {len(rows)} rows", "",
              *table_head(COLUMNS)] + [r.line for r in rows]
    return "\n".join(lines) + "\n"


def generate(repo: Path = REPO) -> str:
    """reports/unmet.md as the committed files of `repo` give it now."""
    target = load_target(repo / "spec" / "target.toml", repo)
    return render(*derive(repo, target), target)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="igra unmet", description="write the list of what Igra does not meet or "
                                "has not built (reports/unmet.md) from the committed files")
    p.add_argument("--out", help="write it here (default: print it)")
    args = p.parse_args(argv)
    try:
        text = generate()
    except (UnmetError, KitError, LibertyReadError, BoundsError) as exc:
        print(f"igra unmet: error: {exc}", file=sys.stderr)
        return 2
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
