"""The decks Igra writes for three cells, byte for byte as tests/cases/decks/ holds them (written by
tests/decks.py): a change of the code around a deck that is not meant to change the deck does not."""
from __future__ import annotations

import pytest

from tests.decks import CELLS, GOLDEN, decks

WRITTEN = decks()


def test_every_golden_deck_is_written_and_no_other():
    assert sorted(WRITTEN) == sorted(str(p.relative_to(GOLDEN)) for p in GOLDEN.rglob("*.sp"))
    assert {name.split("/")[0] for name in WRITTEN} == set(CELLS)


@pytest.mark.parametrize("name", sorted(WRITTEN))
def test_a_deck_is_byte_identical_to_its_golden(name):
    assert WRITTEN[name] == (GOLDEN / name).read_text()
