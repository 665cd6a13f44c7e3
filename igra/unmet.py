"""What Igra does not meet or has not built: reports/unmet.md, derived from committed files.

The target (spec/target.toml) against the written libraries under samples/: cells per family, flavour
and corner, and the table kinds of each built cell (those the kit's shipped model of the cell holds);
the models each characterisation report left out of its written library; the planted faults without
their CI test; the entries `igra verify` found inconsistent (reports/verification.md); the sign-off figures
(reports/signoff.md) and the parallel efficiency (reports/parallel.md)
short of their bounds (spec/bounds.toml). Usage: igra unmet [--out reports/unmet.md]

Every committed report is read as its writer writes it: a missing report or section, a renamed heading,
a row that cannot be read and counts that disagree with the rows listed raise UnmetError naming the file
(and the line); a judged path the judge did not measure is listed, never dropped.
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
SIGNOFF_REPORT = "reports/signoff.md"
SIGNOFF = f"`make signoff` → {SIGNOFF_REPORT}"
PARALLEL = "reports/parallel.md"
VERIFICATION = "reports/verification.md"
NUMBER = r"\d+(?:\.\d+)?"
EFFICIENCY = re.compile(rf"^parallel efficiency at (\d+) workers: ({NUMBER}); the machine's own at \1 processes: "
                        rf"({NUMBER})$", re.M)
JUDGE = "## The transistor-level judge"
JUDGE_COLUMNS = ("design", "scene", "check", "path", "worst pin", "slack Igra", "slack kit", "slack ngspice",
                 "verdict Igra / kit / ngspice")
VERIFIED = re.compile(r"^## (\w+) \(([^)]*)\): (\d+) of (\d+) consistent$")
VERIFIED_COLUMNS = ("entry", "points", "consistent", "worst distance")
INCONSISTENT = re.compile(r"^- (\S+) (.+?): library (\S+), independent (\S+): (.+)$")
COLUMNS = ("figure", "measured", "bound", "specification key", "printed by", "reason")


class UnmetError(RuntimeError):
    """An input of the list is missing or not as its writer writes it; the message names it."""


def _one_section(lines: list[str], head: str, report: str, remedy: str) -> int:
    """The index of the one line `head` of a report."""
    at = [k for k, line in enumerate(lines) if line == head]
    if len(at) != 1:
        raise UnmetError(f"{report} has {len(at) or 'no'} section '{head}' (one expected): {remedy}")
    return at[0]


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().removeprefix("|").removesuffix("|").split("|")]


def _table(lines: list[str], first: int, columns: tuple[str, ...], report: str, section: str) -> list[tuple[int, list[str]]]:
    """(line number, cells) of each row of the table a section opens with after its prose (from line
    index `first`, the section's heading), whose head is `columns`; UnmetError on another head, no row, or
    a row of another width, naming the file and line."""
    end = next((k for k in range(first + 1, len(lines)) if lines[k].startswith("## ")), len(lines))
    start = next((k for k in range(first + 1, end) if lines[k].startswith("|")), None)
    if start is None or lines[start:start + 2] != table_head(columns):
        at = f"{report}:{start + 1}" if start is not None else report
        raise UnmetError(f"{at}: section '{section}' has no table {table_line(columns)}")
    rows = []
    for k in range(start + 2, end):
        if not lines[k].startswith("|"):
            break
        cells = _cells(lines[k])
        if len(cells) != len(columns):
            raise UnmetError(f"{report}:{k + 1}: '{lines[k]}' is not a row of the table of '{section}' "
                             f"({len(cells)} cells, {len(columns)} columns)")
        rows.append((k + 1, cells))
    if not rows:
        raise UnmetError(f"{report}:{start + 1}: the table of '{section}' has no row")
    return rows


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


TARGET_KEYS = {"flavours", "corners", "families", "extra_models", "table_kinds", "faults"}


def _only(where: str, table, allowed: set[str], required: set[str] = frozenset()) -> dict:
    """`table` as a TOML table holding no key but `allowed` and every key of `required`: a renamed or
    misspelt key is an error, never read as an empty default."""
    if not isinstance(table, dict):
        raise UnmetError(f"{where} is not a table")
    unknown, missing = set(table) - allowed, required - set(table)
    if unknown or missing:
        raise UnmetError(f"{where}: " + "; ".join(
            ([f"unknown key(s) {', '.join(sorted(unknown))}"] if unknown else [])
            + ([f"no {', '.join(sorted(missing))}"] if missing else [])))
    return table


def _words(where: str, value) -> tuple[str, ...]:
    if not isinstance(value, list) or not value or not all(isinstance(v, str) and v for v in value):
        raise UnmetError(f"{where} is {value!r}, not a list of names")
    return tuple(value)


def load_target(path: Path = TARGET, repo: Path = REPO) -> Target:
    """spec/target.toml; model paths relative to `repo`. Every key is required or refused by name: a family
    may have `extra` cells, a table kind needs `groups` or `pin_attributes` (or both), a fault its `fault`
    and `test`."""
    try:
        raw = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise UnmetError(f"cannot read the target {path}: {exc}") from None
    name = Path(path).name
    _only(name, raw, TARGET_KEYS, TARGET_KEYS)
    families = {}
    for f, v in _only(f"{name}: families", raw["families"], set(raw["families"])).items():
        _only(f"{name}: families.{f}", v, {"extra"})
        families[f] = _words(f"{name}: families.{f}.extra", v["extra"]) if "extra" in v else ()
    kinds = {}
    for k, v in _only(f"{name}: table_kinds", raw["table_kinds"], set(raw["table_kinds"])).items():
        where = f"{name}: table_kinds.{k}"
        _only(where, v, {"groups", "pin_attributes"})
        if not v:
            raise UnmetError(f"{where} names no groups and no pin_attributes")
        kinds[k] = Kind(*(frozenset(_words(f"{where}.{a}", v[a]) if a in v else ())
                          for a in ("groups", "pin_attributes")))
    if not isinstance(raw["faults"], list) or not raw["faults"]:
        raise UnmetError(f"{name}: faults is not a list of tables")
    faults = tuple((_only(f"{name}: faults[{i}]", f, {"fault", "test"}, {"fault", "test"})["fault"], f["test"])
                   for i, f in enumerate(raw["faults"]))
    if not all(isinstance(w, str) and w for fault in faults for w in fault):
        raise UnmetError(f"{name}: a fault or its test is not a text")
    models = _only(f"{name}: extra_models", raw["extra_models"], set(raw["extra_models"]))
    if not all(isinstance(m, str) and m for m in models.values()):
        raise UnmetError(f"{name}: an extra model's path is not a text")
    return Target(_words(f"{name}: flavours", raw["flavours"]), _words(f"{name}: corners", raw["corners"]),
                  families, {c: repo / m for c, m in models.items()}, kinds, faults)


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
    try:
        tree = ast.parse(path.read_text())
    except SyntaxError as exc:
        raise UnmetError(f"{path}:{exc.lineno}: {exc.msg}: its planted-fault tests cannot be read") from None
    return {n.name for n in tree.body if isinstance(n, ast.FunctionDef)}


def faults_untested(faults, repo: Path = REPO) -> list[Row]:
    """A row per planted fault of the target whose CI test does not exist."""
    rows = []
    for fault, test in faults:
        if test.count("::") != 1:
            raise UnmetError(f"the target's fault {fault!r} names its test {test!r}, not as file::function")
        file, function = test.split("::")
        if function not in _test_functions(repo / file):
            rows.append(Row(f"planted fault: {fault}", f"no {test}", "caught by its CI test", "target.faults", UNMET,
                            "not built yet: no CI test plants it"))
    return rows


def left_out(text: str, report: str, flavour: str, corner: str) -> list[Row]:
    """The rows of the models a characterisation report (`report`: its path) left out of its written
    library, read by gate.read_left_out and gate.read_per_cell (a report without either section, or with
    one written otherwise, is an error naming it and the line)."""
    try:
        misses = gate.read_left_out(text, report)
        verdicts = gate.read_per_cell(text, report, required=True)
    except ValueError as exc:
        raise UnmetError(f"{exc}: regenerate it with `{MADE_BY[flavour]}`") from None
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


def signoff(text: str, report: str = SIGNOFF_REPORT) -> list[Row]:
    """The sign-off stages beyond the kit's that the transistor-level judge does not decide, the judged
    paths with a pin past the judge's bound, and the judged paths without a measured pin (worst pin "–")."""
    stage, judge = bound("stage_vs_kit"), bound("timed_path")
    lines = text.splitlines()
    remedy = "regenerate it with `make signoff`"
    head = f"## Stages beyond {stage.shown} of the kit's"
    if head not in lines:
        raise UnmetError(f"{report} has no section '{head}' with its count ({stage.name}): {remedy}")
    at = _one_section(lines, head, report, remedy)
    count = lines[at + 2] if at + 2 < len(lines) else ""
    counted = re.match(r"^(\d+) of (\d+) stages; the transistor-level judge decides (\d+) of them", count)
    if not counted or lines[at + 1] != "" or not int(counted[3]) <= int(counted[1]) <= int(counted[2]):
        raise UnmetError(f"{report}:{at + 3}: '{count}' is not 'N of M stages; the transistor-level judge decides K "
                         f"of them' (K ≤ N ≤ M) under '{head}': {remedy}")
    rows = []
    left = int(counted[1]) - int(counted[3])
    if left:
        rows.append(Row(f"sign-off stages beyond {stage.shown} of the kit's that the transistor-level judge does "
                        "not decide", f"{left} of {counted[2]} stages", stage.limit, stage.key, SIGNOFF,
                        "not decided: off the paths the judge simulates"))
    past, undecided = [], []
    for n, (design, scene, check, _, worst, *_) in _table(lines, _one_section(lines, JUDGE, report, remedy),
                                                           JUDGE_COLUMNS, report, JUDGE):
        figure = re.fullmatch(rf"({NUMBER}) %", worst)
        if not (re.fullmatch(r"\w+", design) and re.fullmatch(r"\w+", scene) and check in ("setup", "hold")
                and (figure or worst == "–")):
            raise UnmetError(f"{report}:{n}: '{lines[n - 1]}' is not a judged path (design, scene, setup or hold, "
                             "path, worst pin 'N %' or '–', ...)")
        if figure is None:
            undecided.append(f"{design} {scene} {check}")
        elif not judge.holds(float(figure[1]) / 100):
            past.append(f"{design} {scene} {check} {worst}")
    if past:
        rows.append(Row("judged sign-off paths with a pin past the transistor-level judge's bound", ", ".join(past),
                        judge.limit, judge.key, SIGNOFF, "Igra's libraries off ngspice on a routed path"))
    if undecided:
        rows.append(Row("judged sign-off paths of which the transistor-level judge measured no pin",
                        f"{', '.join(undecided)}: worst pin –", judge.limit, judge.key, SIGNOFF,
                        "not decided: no pin of the path measured"))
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


KINDS_VERIFIED = (   # (an entry's kind as `igra verify` lists it, its specification key)
    (r" \(worst of the conditional groups(?:, at the \d+ of \d+ grid points their grids share)?\)", "independent.worst_of_conditions"),
    (r" capacitance read by OpenSTA", "independent.sta_capacitance"),
    (r" capacitance (?:(?:rise|fall)_capacitance(?:_range (?:low|high))?|capacitance(?: \((?:rise|fall)\))?)",
     "independent.capacitance"),
    (r" (?:rise|fall)_constraint", "independent.delta_floor"),
    (r" (?:cell_(?:rise|fall)|(?:rise|fall)_transition)", "offgrid"))


def _verified_bound(entry: str, report: str, n: int) -> tuple[str, str]:
    """(bound column, specification key) of an entry `igra verify` found inconsistent, by its kind."""
    key = next((k for kind, k in KINDS_VERIFIED if re.search(kind + r" at \(", entry)), None)
    if key is None:
        raise UnmetError(f"{report}:{n}: '{entry}' is no kind of entry `igra verify` checks")
    if key == "independent.delta_floor":
        delta = f"δ = max({bound('independent.delta_floor').shown}, {bound('independent.delta_share').shown} of the value)"
        return f"value + δ passes, value − δ fails; {delta}", key
    return bound(key).limit, key


def verification(text: str, report: str = VERIFICATION) -> list[Row]:
    """Every entry `igra verify` found inconsistent with its independent experiment (reports/verification.md).
    Each section's heading 'N of M consistent' must agree with its table (M points, N consistent) and its
    list (M − N entries)."""
    remedy = "write it again with `make verification`"
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.startswith("## ")]
    if not heads:
        raise UnmetError(f"{report} has no section '## <flavour>_<corner> (<library>): N of M consistent': {remedy}")
    rows = []
    for k in heads:
        m = VERIFIED.match(lines[k])
        if m is None:
            raise UnmetError(f"{report}:{k + 1}: heading '{lines[k]}' is not '## <flavour>_<corner> (<library>): N of M "
                             f"consistent': {remedy}")
        corner, consistent, total = m[1], int(m[3]), int(m[4])
        table = _table(lines, k, VERIFIED_COLUMNS, report, lines[k])
        points = checked = 0
        for n, c in table:
            if not (re.fullmatch(r"\d+", c[1]) and re.fullmatch(r"\d+", c[2]) and int(c[2]) <= int(c[1])):
                raise UnmetError(f"{report}:{n}: '{lines[n - 1]}' gives no count of points and of consistent ones")
            points, checked = points + int(c[1]), checked + int(c[2])
        if (points, checked) != (total, consistent):
            raise UnmetError(f"{report}:{k + 1}: '{lines[k]}' disagrees with its table: {checked} of {points} consistent")
        end = next((j for j in heads if j > k), len(lines))
        listed = 0
        for n in range(table[-1][0], end):
            line = lines[n]
            if line in ("", "Inconsistent:"):
                continue
            found = INCONSISTENT.match(line)
            if found is None:
                raise UnmetError(f"{report}:{n + 1}: '{line}' is not an inconsistent entry "
                                 "('- <cell> <entry>: library X, independent Y: <cause>')")
            listed += 1
            key_limit, key = _verified_bound(f"{found[1]} {found[2]}", report, n + 1)
            rows.append(Row(f"{short_name(found[1])} {found[2]}, {corner.replace('_', ' ')}: inconsistent with its "
                            "independent experiment", f"library {found[3]}, independent {found[4]}", key_limit, key,
                            f"`make verification` → {report}", found[5]))
        if listed != total - consistent:
            raise UnmetError(f"{report}:{k + 1}: '{lines[k]}' counts {total - consistent} inconsistent entries, its list "
                             f"holds {listed}")
    return rows


def _committed(repo: Path, report: str, made_by: str) -> str:
    """The text of a committed report; UnmetError naming it where it is missing."""
    path = repo / report
    if not path.is_file():
        raise UnmetError(f"{report} is missing: write it with {made_by}")
    return path.read_text()


def derive(repo: Path, target: Target) -> tuple[dict, list[Row]]:
    """(coverage: (family, flavour, corner) → (cells built, the kit's cells), every row in the list's order).
    The reports of `igra verify`, the sign-off and the bench are read first."""
    checked = (verification(_committed(repo, VERIFICATION, "`make verification`"))
               + signoff(_committed(repo, SIGNOFF_REPORT, "`make signoff`")) + parallel(repo / PARALLEL))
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
    rows = [r for r in cells if r] + kinds + dropped + faults_untested(target.faults, repo) + checked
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
