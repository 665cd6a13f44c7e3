"""Planted code bugs. Each patch in tests/cases/mutations/ plants one bug in igra/ (min and max swapped,
rise and fall swapped, index_1 and index_2 swapped, a bound's comparison inverted...). The patch is
applied to a copy of the repository, never to the product; the tests it names are run against the copy
and must fail there, and the same tests must pass on the unpatched copy. The session's table of patches,
tests and outcomes is printed at the end of the run.

A patch file is a header followed by a unified diff against the repository's root:

    Mutation: <what is planted>
    Tests: tests/unit/test_x.py::test_a tests/unit/test_y.py::test_b
    diff -ru a/igra/... b/igra/...
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
MUTATIONS = REPO / "tests" / "cases" / "mutations"
COPIED = ("igra", "spec", "tests", "pyproject.toml")     # copied; the rest of the repository is linked
LINKED = ("samples", "reports", "flows")
IGNORED = shutil.ignore_patterns("__pycache__", ".pytest_cache")
JOBS = int(os.environ.get("IGRA_JOBS", os.cpu_count() or 1))
FAILED = 1          # pytest's status when tests ran and some failed (2-5: interrupted, usage, none ran)


@dataclass(frozen=True)
class Mutation:
    name: str
    what: str
    tests: tuple[str, ...]
    path: Path


def read_mutation(path: Path) -> Mutation:
    """The header of a patch file: what it plants and the tests that must catch it."""
    head: dict[str, str] = {}
    for line in path.read_text().splitlines():
        if line.startswith(("diff ", "--- ")):
            break
        key, sep, value = line.partition(":")
        if sep and key in ("Mutation", "Tests"):
            head[key] = value.strip()
    if not head.get("Mutation") or not head.get("Tests"):
        raise ValueError(f"{path.name}: a patch needs a 'Mutation:' and a 'Tests:' line before its diff")
    return Mutation(path.stem, head["Mutation"], tuple(head["Tests"].split()), path)


def copy_repository(dest: Path) -> Path:
    """A copy of what the tests import and read: igra/, spec/, tests/ copied, the committed outputs linked."""
    dest.mkdir(parents=True)
    for name in COPIED:
        src = REPO / name
        if src.is_dir():
            shutil.copytree(src, dest / name, ignore=IGNORED)
        else:
            shutil.copy2(src, dest / name)
    for name in LINKED:
        (dest / name).symlink_to(REPO / name)
    return dest


def pytest_in(root: Path, tests: tuple[str, ...]) -> subprocess.CompletedProcess:
    """Run `tests` with the copy's igra (the working folder comes first on `python -m`'s path)."""
    env = {k: v for k, v in os.environ.items() if k not in ("PYTEST_ADDOPTS", "PYTHONPATH")}
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests],
                          cwd=root, env=env, capture_output=True, text=True)


def apply(root: Path, patch: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "apply", "--whitespace=nowarn", str(patch)], cwd=root,
                          capture_output=True, text=True)


@dataclass(frozen=True)
class Outcome:
    applied: bool
    status: int | None
    output: str


def plant(mutation: Mutation, root: Path) -> Outcome:
    copy_repository(root)
    done = apply(root, mutation.path)
    if done.returncode:
        return Outcome(False, None, done.stderr)
    run = pytest_in(root, mutation.tests)
    return Outcome(True, run.returncode, run.stdout[-3000:] + run.stderr[-2000:])


ALL = sorted(MUTATIONS.glob("*.patch"))


@pytest.fixture(scope="session")
def outcomes(tmp_path_factory) -> dict[str, Outcome]:
    """Every patch planted in its own copy, JOBS at a time."""
    base = tmp_path_factory.mktemp("mutations")
    mutations = [read_mutation(p) for p in ALL]
    with ThreadPoolExecutor(JOBS) as pool:
        done = pool.map(lambda m: plant(m, base / m.name), mutations)
        return {m.name: o for m, o in zip(mutations, done)}


@pytest.fixture(scope="session")
def unpatched(tmp_path_factory) -> tuple[Path, subprocess.CompletedProcess]:
    root = copy_repository(tmp_path_factory.mktemp("unpatched") / "repo")
    tests = sorted({t for p in ALL for t in read_mutation(p).tests})
    return root, pytest_in(root, tuple(tests))


def test_there_are_planted_bugs_and_each_names_its_tests():
    assert len(ALL) >= 1
    for path in ALL:
        m = read_mutation(path)
        assert all(t.startswith("tests/") and "::" in t for t in m.tests), (m.name, m.tests)


def test_the_named_tests_pass_on_the_unpatched_copy(unpatched):
    root, run = unpatched
    assert run.returncode == 0, run.stdout[-5000:] + run.stderr[-2000:]


def test_the_copy_imports_its_own_igra(unpatched):
    root, _ = unpatched
    found = subprocess.run([sys.executable, "-c", "import igra; print(igra.__file__)"], cwd=root,
                           capture_output=True, text=True, env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
    assert Path(found.stdout.strip()).parent == root / "igra", found


@pytest.mark.parametrize("path", ALL, ids=[p.stem for p in ALL])
def test_the_planted_bug_fails_its_tests(path, outcomes, mutation_table):
    m = read_mutation(path)
    o = outcomes[m.name]
    caught = o.applied and o.status == FAILED
    mutation_table.append((m.name, m.what, " ".join(t.split("::")[-1] for t in m.tests),
                           "yes" if caught else ("does not apply" if not o.applied else f"no (pytest {o.status})")))
    assert o.applied, f"{m.name} does not apply to igra/ as it is:\n{o.output}"
    assert o.status == FAILED, f"{m.name}: its tests gave pytest status {o.status}, not {FAILED}:\n{o.output}"


@pytest.mark.parametrize("header, error", [
    ("Mutation: x\nTests: tests/unit/a.py::b\n", None),
    ("Tests: tests/unit/a.py::b\n", "Mutation"),
    ("Mutation: x\n", "Tests"),
    ("Mutation: x\n--- a/igra/x.py\nTests: tests/unit/a.py::b\n", "Tests"),
], ids=["whole", "no-mutation", "no-tests", "tests-after-diff"])
def test_a_patch_header_is_read_or_refused(tmp_path, header, error):
    p = tmp_path / "m.patch"
    p.write_text(header + "diff -ru a/igra/x.py b/igra/x.py\n")
    if error is None:
        assert read_mutation(p) == Mutation("m", "x", ("tests/unit/a.py::b",), p)
    else:
        with pytest.raises(ValueError, match="'Mutation:' and a 'Tests:'"):
            read_mutation(p)


HARMLESS = """Mutation: a docstring shortened
Tests: tests/unit/test_bite_liberty.py::test_a_written_library_reads_back_as_built
--- a/igra/liberty/model.py
+++ b/igra/liberty/model.py
@@ -1,2 +1,2 @@
-{first}
+\"\"\"A Liberty object model.\"\"\"
 from __future__ import annotations
"""


@pytest.mark.parametrize("first, applied, status", [
    ('"""A small Liberty object model: what Igra writes, built from recognition and measurements."""', True, 0),
    ('"""A docstring that is not there."""', False, None)], ids=["not-caught", "does-not-apply"])
def test_a_patch_its_tests_do_not_catch_or_that_does_not_apply_is_told(tmp_path, first, applied, status):
    path = tmp_path / "harmless.patch"
    path.write_text(HARMLESS.format(first=first))
    o = plant(read_mutation(path), tmp_path / "root")
    assert (o.applied, o.status) == (applied, status), o.output
