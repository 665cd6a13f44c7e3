"""Planted code bugs: a patch of tests/cases/mutations/ applied to a copy of the repository, never to
the product. A patch file is a header followed by a unified diff against the repository's root:

    Deliberate test bug: <what is planted>
    Tests: tests/unit/test_x.py::test_a tests/unit/test_y.py::test_b

The first line says, before anything else, that the patch is a deliberate test bug.
    diff -ru a/igra/... b/igra/...
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
MUTATIONS = REPO / "tests" / "cases" / "mutations"
COPIED = ("igra", "spec", "tests", "pyproject.toml", "README.md")   # copied (README: its layers); the rest linked
LINKED = ("samples", "reports", "flows")
IGNORED = shutil.ignore_patterns("__pycache__", ".pytest_cache")
HEADER = "Deliberate test bug:"   # the first line of every patch
FAILED = 1          # pytest's status when tests ran and some failed (2-5: interrupted, usage, none ran)


@dataclass(frozen=True)
class Mutation:
    name: str
    what: str
    tests: tuple[str, ...]
    path: Path


def read_mutation(path: Path) -> Mutation:
    """The header of a patch file: its first line says that it is a deliberate test bug and what it plants,
    a later line before the diff names the tests that must catch it."""
    lines = path.read_text().splitlines()
    first = lines[0] if lines else ""
    if not first.startswith(HEADER):
        raise ValueError(f"{path.name}: a patch opens with '{HEADER} <what it plants>', not {first[:60]!r}")
    head = {"Mutation": first[len(HEADER):].strip()}
    for line in lines[1:]:
        if line.startswith(("diff ", "--- ")):
            break
        key, sep, value = line.partition(":")
        if sep and key == "Tests":
            head[key] = value.strip()
    if not head["Mutation"] or not head.get("Tests"):
        raise ValueError(f"{path.name}: a patch needs what it plants after '{HEADER}' and a 'Tests:' line "
                         "before its diff")
    return Mutation(path.stem, head["Mutation"], tuple(head["Tests"].split()), path)


def copy_repository(dest: Path) -> Path:
    """A copy of what the tests import and read: igra/, spec/, tests/ and the README copied, the committed
    outputs linked."""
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


def python_in(root: Path, *args: str) -> subprocess.CompletedProcess:
    """`python args` with the copy's igra (the working folder comes first on the path of `-m` and `-c`)."""
    env = {k: v for k, v in os.environ.items() if k not in ("PYTEST_ADDOPTS", "PYTHONPATH")}
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    return subprocess.run([sys.executable, *args], cwd=root, env=env, capture_output=True, text=True)


def pytest_in(root: Path, tests: tuple[str, ...]) -> subprocess.CompletedProcess:
    return python_in(root, "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests)


def apply(root: Path, patch: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "apply", "--whitespace=nowarn", str(patch)], cwd=root,
                          capture_output=True, text=True)


def patched_copy(patch: Path, dest: Path) -> Path:
    """A copy of the repository with `patch` applied (it must apply)."""
    root = copy_repository(dest)
    done = apply(root, patch)
    if done.returncode:
        raise RuntimeError(f"{patch.name} does not apply: {done.stderr}")
    return root


@dataclass(frozen=True)
class Outcome:
    applied: bool
    status: int | None
    output: str


def plant(mutation: Mutation, root: Path) -> Outcome:
    """Apply the patch to a fresh copy at `root` and run its tests there."""
    copy_repository(root)
    done = apply(root, mutation.path)
    if done.returncode:
        return Outcome(False, None, done.stderr)
    run = pytest_in(root, mutation.tests)
    return Outcome(True, run.returncode, run.stdout[-3000:] + run.stderr[-2000:])
