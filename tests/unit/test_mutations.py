"""Planted code bugs. Each patch in tests/cases/mutations/ plants one bug in igra/ (min and max swapped,
rise and fall swapped, index_1 and index_2 swapped, a bound's comparison inverted...). The patch is
applied to a copy of the repository, never to the product; the tests it names are run against the copy
and must fail there, and the same tests must pass on the unpatched copy. The session's table of patches,
tests and outcomes is printed at the end of the run. (tests/planted.py reads, copies and applies.)
"""
from __future__ import annotations

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from planted import FAILED, MUTATIONS, Mutation, Outcome, copy_repository, plant, pytest_in, python_in, read_mutation

JOBS = int(os.environ.get("IGRA_JOBS", os.cpu_count() or 1))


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
        # a node id is one word: a parameter id with a space would be split into two
        assert all(t.startswith("tests/") and "::" in t and t.count("[") == t.count("]") for t in m.tests), \
            (m.name, m.tests)


def test_the_named_tests_pass_on_the_unpatched_copy(unpatched):
    root, run = unpatched
    assert run.returncode == 0, run.stdout[-5000:] + run.stderr[-2000:]


def test_the_copy_imports_its_own_igra(unpatched):
    root, _ = unpatched
    found = python_in(root, "-c", "import igra; print(igra.__file__)")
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
    ("Deliberate test bug: x\nTests: tests/unit/a.py::b\n", None),
    ("Tests: tests/unit/a.py::b\nDeliberate test bug: x\n", "opens with"),
    ("Mutation: x\nTests: tests/unit/a.py::b\n", "opens with"),
    ("\nDeliberate test bug: x\nTests: tests/unit/a.py::b\n", "opens with"),
    ("Deliberate test bug:\nTests: tests/unit/a.py::b\n", "what it plants"),
    ("Deliberate test bug: x\n", "'Tests:'"),
    ("Deliberate test bug: x\n--- a/igra/x.py\nTests: tests/unit/a.py::b\n", "'Tests:'"),
], ids=["whole", "tests-first", "old-word", "blank-first", "nothing-planted", "no-tests", "tests-after-diff"])
def test_a_patch_header_is_read_or_refused(tmp_path, header, error):
    p = tmp_path / "m.patch"
    p.write_text(header + "diff -ru a/igra/x.py b/igra/x.py\n")
    if error is None:
        assert read_mutation(p) == Mutation("m", "x", ("tests/unit/a.py::b",), p)
    else:
        with pytest.raises(ValueError, match=error):
            read_mutation(p)


def test_every_patch_opens_by_saying_it_is_a_deliberate_test_bug():
    """Held on the files themselves, not only through read_mutation: the first line of every patch."""
    firsts = {p.name: p.read_text().split("\n", 1)[0] for p in ALL}
    assert [n for n, f in firsts.items() if not f.startswith("Deliberate test bug: ")] == []


HARMLESS = """Deliberate test bug: a docstring shortened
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
