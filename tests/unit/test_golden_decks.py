"""The decks Igra writes for three cells, byte for byte as tests/cases/decks/ holds them (written by
tests/decks.py): a change of the code around a deck that is not meant to change the deck does not.
A golden deck missing, one no longer written, or one that differs (a truncated or garbled file) each
fail, and are named (`differences`, checked on altered copies of the golden folder)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from tests.decks import CELLS, GOLDEN, decks

WRITTEN = decks()


def differences(written: dict[str, str], golden: Path) -> list[str]:
    """Every way the written decks differ from the golden folder, one line each (empty: none). A folder
    that is not there, or holds no deck, is itself a difference."""
    if not golden.is_dir():
        return [f"no golden folder {golden}"]
    held = {str(p.relative_to(golden)): p for p in golden.rglob("*.sp")}
    out = [] if held else [f"no golden deck in {golden}"]
    out += [f"{name}: written, no golden deck" for name in sorted(written.keys() - held.keys())]
    out += [f"{name}: a golden deck no longer written" for name in sorted(held.keys() - written.keys())]
    for name in sorted(written.keys() & held.keys()):
        want, found = written[name].splitlines(keepends=True), held[name].read_text().splitlines(keepends=True)
        if want != found:
            line = next((k for k, (a, b) in enumerate(zip(want, found)) if a != b), min(len(want), len(found)))
            out.append(f"{name}: differs from line {line + 1} ({len(found)} lines held, {len(want)} written)")
    return out


def test_every_golden_deck_is_written_and_no_other():
    assert sorted(WRITTEN) == sorted(str(p.relative_to(GOLDEN)) for p in GOLDEN.rglob("*.sp"))
    assert {name.split("/")[0] for name in WRITTEN} == set(CELLS)


@pytest.mark.parametrize("name", sorted(WRITTEN))
def test_a_deck_is_byte_identical_to_its_golden(name):
    assert WRITTEN[name] == (GOLDEN / name).read_text()


def test_the_golden_folder_has_no_difference():
    assert len(WRITTEN) >= 3 * len(CELLS) and differences(WRITTEN, GOLDEN) == []


@pytest.fixture
def copy(tmp_path) -> Path:
    """A copy of the golden folder to alter."""
    shutil.copytree(GOLDEN, tmp_path / "decks")
    return tmp_path / "decks"


NAMES = pytest.mark.parametrize("name", ["DFFHQNx1/characteriser-confirmation.sp", "DHLx2/independent-check.sp",
                                         "AOI21xp5/characteriser-delay.sp"])


@NAMES
def test_a_golden_deck_removed_is_named(copy, name):
    (copy / name).unlink()
    assert differences(WRITTEN, copy) == [f"{name}: written, no golden deck"]


@NAMES
def test_a_golden_deck_truncated_is_named(copy, name):
    text = (copy / name).read_text()
    lines = text.count("\n")
    (copy / name).write_text(text[:text.index("\n", len(text) // 2) + 1])
    kept = (copy / name).read_text().count("\n")
    assert differences(WRITTEN, copy) == [f"{name}: differs from line {kept + 1} ({kept} lines held, {lines} written)"]


@NAMES
def test_a_golden_deck_with_one_number_changed_is_named(copy, name):
    text = (copy / name).read_text()
    lines = text.splitlines(keepends=True)
    k = next(i for i, line in enumerate(lines) if line.startswith("V") and re.search(r"\d", line))
    lines[k] = re.sub(r"\d", lambda m: str((int(m.group(0)) + 1) % 10), lines[k][::-1], count=1)[::-1]
    assert lines[k] != text.splitlines(keepends=True)[k]
    (copy / name).write_text("".join(lines))
    assert differences(WRITTEN, copy) == [f"{name}: differs from line {k + 1} ({len(lines)} lines held, {len(lines)} "
                                          "written)"]


def test_a_deck_no_longer_written_is_named(copy):
    (copy / "DHLx2" / "characteriser-old.sp").write_text("* a deck Igra no longer writes\n")
    assert differences(WRITTEN, copy) == ["DHLx2/characteriser-old.sp: a golden deck no longer written"]


def test_an_empty_or_missing_golden_folder_is_named(copy, tmp_path):
    shutil.rmtree(copy)
    assert differences(WRITTEN, copy) == [f"no golden folder {copy}"]
    copy.mkdir()
    assert differences(WRITTEN, copy) == [f"no golden deck in {copy}"] + [
        f"{name}: written, no golden deck" for name in sorted(WRITTEN)]
