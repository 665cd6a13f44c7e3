"""The README's list of Igra's gates: every row names a gate, where it lives, and the test that removes its
input and the one that garbles it. The list is read strictly (a missing section or table, a row that does
not read, a test that does not exist is an error), so that it cannot pass on nothing."""
from __future__ import annotations

import ast
import re
from functools import lru_cache
from pathlib import Path

import pytest

REPO = Path(__file__).parents[2]
HEADING = "## Gates"
HEAD = "| gate | where | removed input | garbled input |"
NODE = re.compile(r"(tests/(?:unit|sim)/test_\w+\.py)::(test_\w+)")


class GateListError(ValueError):
    pass


def read_gates(readme: str) -> list[tuple[str, str, str, str]]:
    """(gate, where, removed-input test, garbled-input test) of every row of the README's gate table."""
    if f"\n{HEADING}\n" not in readme:
        raise GateListError(f"the README has no section '{HEADING}'")
    section = readme.split(f"\n{HEADING}\n", 1)[1].split("\n## ", 1)[0]
    lines = section.splitlines()
    if HEAD not in lines:
        raise GateListError(f"'{HEADING}' has no table headed {HEAD!r}")
    rows, start = [], lines.index(HEAD)
    if lines[start + 1] != "|---|---|---|---|":
        raise GateListError(f"'{HEADING}': the table's head is not followed by its rule")
    for n, line in enumerate(lines[start + 2:], start + 3):
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != 4 or not all(cells) or not all(NODE.fullmatch(c) for c in cells[2:]):
            raise GateListError(f"'{HEADING}' line {n}: not a row of gate, where, and two tests: {line!r}")
        rows.append(tuple(cells))
    if not rows:
        raise GateListError(f"'{HEADING}': the table has no row")
    return rows


@lru_cache(maxsize=None)
def _functions(path: Path) -> frozenset[str]:
    return frozenset(n.name for n in ast.walk(ast.parse(path.read_text())) if isinstance(n, ast.FunctionDef))


def missing_tests(rows, root: Path = REPO) -> list[str]:
    """The tests a row names that do not exist (no such file, or no such function in it)."""
    out = []
    for row in rows:
        for node in row[2:]:
            file, function = NODE.fullmatch(node).groups()
            if not (root / file).is_file() or function not in _functions(root / file):
                out.append(f"{row[0]}: {node}")
    return out


README = (REPO / "README.md").read_text()


def test_every_gate_of_the_list_names_tests_that_exist():
    rows = read_gates(README)
    assert missing_tests(rows) == []
    assert len({r[0] for r in rows}) == len(rows) >= 40


def test_the_list_holds_the_gates_every_command_decides_by():
    gates = {r[0] for r in read_gates(README)}
    assert {"accuracy gate, kit median", "accuracy gate, off-grid points", "independent experiment (`igra verify`)",
            "library against a reference (`igra check-lib`)", "library sanity", "pre-layout path check",
            "sign-off: limits (slew, capacitance, pulse width)", "sign-off: transistor-level judge",
            "the list of what is not met (`igra unmet`)"} <= gates


@pytest.mark.parametrize("cut", [lambda t: t.replace(f"\n{HEADING}\n", "\n## Checks\n"),
                                 lambda t: t.replace(HEAD, "| gate | where |"),
                                 lambda t: t.split(f"\n{HEADING}\n")[0]],
                         ids=["section-renamed", "table-head-changed", "section-removed"])
def test_a_list_without_its_table_or_a_row_is_refused(cut):
    with pytest.raises(GateListError):
        read_gates(cut(README))
    emptied = re.sub(r"(\| gate \| where \| removed input \| garbled input \|\n\|---\|---\|---\|---\|\n)(\|.*\n)+",
                     r"\1", README)
    with pytest.raises(GateListError, match="the table has no row"):
        read_gates(emptied)


@pytest.mark.parametrize("old, new, error", [
    ("| library sanity | verify/sanity.py |", "| library sanity |", "line .*: not a row"),
    ("tests/unit/test_sanity.py::test_a_truncated", "tests/unit/test_sanity.py:test_a_truncated", "line .*: not a row"),
    ("| the cache | cache.py |", "| | cache.py |", "line .*: not a row"),
], ids=["a-cell-missing", "not-a-node-id", "empty-gate"])
def test_a_garbled_row_or_a_test_that_does_not_exist_is_refused(old, new, error):
    assert old in README
    with pytest.raises(GateListError, match=error):
        read_gates(README.replace(old, new, 1))
    renamed = read_gates(README.replace("::test_a_garbled_row_asks_for_a_rebuild", "::test_a_garbled_row_asks", 1))
    assert missing_tests(renamed) == ["the cache: tests/unit/test_cache.py::test_a_garbled_row_asks"]
    moved = read_gates(README.replace("tests/unit/test_cache.py::test_a_file", "tests/unit/test_cach.py::test_a_file", 1))
    assert missing_tests(moved) == ["the cache: tests/unit/test_cach.py::test_a_file_that_is_not_a_cache_asks_for_a_rebuild"]
