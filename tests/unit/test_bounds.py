"""The specification of bounds (spec/bounds.toml): complete, read right, the only place a numeric bound is
written in igra/, and every bound a module asks for is in it. Project files cite documents by title and
section and speak in Igra's own terms."""
from __future__ import annotations

import ast
import re
import subprocess
from pathlib import Path

import pytest

from igra import bounds
from igra.bounds import BOUNDS, Bound, BoundsError, bound

REPO = Path(__file__).parents[2]
# a module- or class-level name of one of these words holds a limit, which only the specification may give
BOUND_NAME = re.compile(r"(BOUND|TOLERANCE|FLOOR|RESOLUTION|AGREEMENT|DELTA|LIMIT|FINAL|SETTLED|FOLLOWED|"
                        r"SAME_STATE|EFFICIENCY)")
# a parameter of one of these words with a numeric default other than 0 (none) would be a second copy of a bound
BOUND_PARAMETER = re.compile(r"(bound|tolerance|floor|resolution)")


def _numeric(node: ast.AST) -> bool:
    """A literal number, or arithmetic on literal numbers only."""
    if isinstance(node, ast.Constant):
        return isinstance(node.value, (int, float)) and not isinstance(node.value, bool)
    if isinstance(node, ast.UnaryOp):
        return _numeric(node.operand)
    if isinstance(node, ast.BinOp):
        return _numeric(node.left) and _numeric(node.right)
    return False


def written_bounds(source: str, name: str) -> list[str]:
    """Every limit written as a number in `source`: NAME = <number> at module or class level, and a
    parameter named like a bound with a numeric default."""
    found = []
    tree = ast.parse(source)
    bodies = [tree.body] + [n.body for n in ast.walk(tree) if isinstance(n, ast.ClassDef)]
    for body in bodies:
        for node in body:
            targets = node.targets if isinstance(node, ast.Assign) else [node.target] if isinstance(node, ast.AnnAssign) else []
            value = getattr(node, "value", None)
            for t in targets:
                if isinstance(t, ast.Name) and BOUND_NAME.search(t.id) and value is not None and _numeric(value):
                    found.append(f"{name}:{node.lineno}: {t.id}")
    for fn in (n for n in ast.walk(tree) if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))):
        args = fn.args.args[len(fn.args.args) - len(fn.args.defaults):] + fn.args.kwonlyargs
        defaults = fn.args.defaults + [d for d in fn.args.kw_defaults]
        for a, d in zip(args, defaults):
            if d is not None and BOUND_PARAMETER.search(a.arg) and _numeric(d) and ast.literal_eval(d) != 0:
                found.append(f"{name}:{fn.lineno}: {fn.name}({a.arg}=...)")
    return found


def test_no_numeric_bound_is_written_anywhere_in_igra_but_the_specification():
    found = [f for path in sorted((REPO / "igra").rglob("*.py"))
             for f in written_bounds(path.read_text(), str(path.relative_to(REPO)))]
    assert found == []


@pytest.mark.parametrize("source, caught", [
    ("BOUND = 0.10\n", True), ("MEDIAN_BOUND = 10 / 100\n", True), ("class A:\n    FLOOR: float = -1.0\n", True),
    ("def f(x, bound=0.05):\n    pass\n", True), ("def f(x, *, tolerance=1e-4):\n    pass\n", True),
    ("BOUND = bound('offgrid').value\n", False), ("RESOLUTION = bound('r').value * 1e-12\n", False),
    ("def f(x, bound=BOUND):\n    pass\n", False), ("def f(x, floor=0.0):\n    pass\n", False), ("SEED = 7\n", False), ("def g():\n    BOUND = 0.1\n", False)])
def test_the_scan_finds_a_bound_written_as_a_number(source, caught):
    assert bool(written_bounds(source, "planted.py")) is caught


def test_every_bound_a_module_asks_for_is_in_the_specification():
    asked = {m.group(1) for path in (REPO / "igra").rglob("*.py")
             for m in re.finditer(r"""\bbound\(["']([\w.]+)["']\)""", path.read_text())}
    assert asked and asked <= set(BOUNDS), asked - set(BOUNDS)
    with pytest.raises(BoundsError, match="no bound 'nowhere'"):
        bound("nowhere")


def test_every_bound_states_its_value_comparison_unit_and_what_it_bounds():
    for b in BOUNDS.values():
        assert b.unit and b.bounds and b.comparison in bounds.COMPARISONS, b.key


def test_a_bound_wider_than_the_delay_bound_states_its_measured_reason():
    delay = bound("kit_median.extracted").value
    wider = [b for b in BOUNDS.values() if b.key.startswith("kit_median.") and b.value > delay]
    assert {b.key for b in wider} == {"kit_median.plain", "kit_median.constraint"}
    assert all(re.search(r"\d", b.reason) for b in wider)          # a measured figure, not a wish


@pytest.mark.parametrize("comparison, value, just_inside, just_past", [
    ("<=", 0.10, 0.10, 0.10 + 1e-9), ("<", 1e-3, 1e-3 - 1e-9, 1e-3), (">=", 0.85, 0.85, 0.85 - 1e-9),
    (">", 0.10, 0.10 + 1e-9, 0.10)])
def test_a_bound_holds_just_inside_and_not_just_past(comparison, value, just_inside, just_past):
    b = Bound("planted", value, comparison, "relative", "a planted bound")
    assert b.holds(just_inside) and not b.holds(just_past)


def test_bounds_are_named_and_shown_as_the_reports_print_them():
    assert bound("offgrid").name == "the specification's offgrid bound, 5 %"
    assert bound("kit_median.constraint").limit == "≤ 25 %"
    assert bound("independent.delta_floor").limit == "≥ 2 ps"
    assert bound("parallel_efficiency").limit == "≥ 0.85"


def test_a_malformed_specification_is_a_clear_error(tmp_path):
    spec = tmp_path / "bounds.toml"
    spec.write_text('[offgrid]\nvalue = 0.05\ncomparison = "about"\nunit = "relative"\nbounds = "x"\n')
    with pytest.raises(BoundsError, match="bound offgrid needs value, comparison"):
        bounds.load(spec)
    with pytest.raises(BoundsError, match="cannot read"):
        bounds.load(tmp_path / "nokit.toml")


@pytest.mark.parametrize("value", ["nan", "inf", '"0.05"', "true"])
def test_a_bound_that_is_not_a_finite_number_is_refused(tmp_path, value):
    spec = tmp_path / "bounds.toml"
    spec.write_text(f'[offgrid]\nvalue = {value}\ncomparison = "<="\nunit = "relative"\nbounds = "x"\n')
    with pytest.raises(BoundsError, match="bound offgrid has value .*, not a finite number"):
        bounds.load(spec)


def test_a_truncated_specification_is_a_clear_error(tmp_path):
    text = bounds.SPEC.read_text()
    spec = tmp_path / "bounds.toml"
    spec.write_text(text[:text.index("comparison", len(text) // 2)])      # cut inside a bound
    with pytest.raises(BoundsError):
        bounds.load(spec)


@pytest.mark.parametrize("key", ["offgrid", "parallel_efficiency"], ids=["upper", "lower"])
def test_a_nan_figure_meets_no_bound(key):
    assert not bound(key).holds(float("nan"))


# --- citations and wording of project files ---------------------------------------------------------------
CITATION = re.compile("reference (document )?0[0-9]{2}|reference" + "s 0|" + "iss" + r"ues? [0-9]|\b" + "miss" + r"ion\b",
                      re.I)


def test_project_files_cite_documents_by_title_and_speak_in_igras_terms():
    files = subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True, text=True, check=True).stdout.split()
    found = [f"{f}:{n}" for f in files if not f.endswith(".lib") and (REPO / f).is_file()
             for n, line in enumerate((REPO / f).read_text(errors="replace").splitlines(), 1) if CITATION.search(line)]
    assert found == []


@pytest.mark.parametrize("line", ["as reference 0" + "04 states", "see reference" + "s 000, 001",
                                  "the constraint bound (iss" + "ue 5)", "the miss" + "ion's figure", "Iss" + "ues 15, 17"])
def test_the_wording_check_finds_a_citation_by_number(line):
    assert CITATION.search(line)


@pytest.mark.parametrize("line", ["a transmission gate", "in submission order", "the model issue warning",
                                  "RC corners, \"Effect on One Path\""])
def test_the_wording_check_leaves_ordinary_words_alone(line):
    assert not CITATION.search(line)
