"""Where the kit-extra (ASYNC_DFFHx1, absent from release 28) is read from, and which of its reference
Liberty files belong to a flavour and corner."""
from __future__ import annotations

import shutil

import pytest

import igra.kit
from igra.kit import Kit, KitError
from igra.repository import REPO

COPY = REPO / "tests" / "fixtures" / "kit-extra"
REFERENCE = "asap7sc7p5t_SEQ_RVT_TT_nldm_201020_ASYNC_DFFHx1.lib"


def test_igra_kit_extra_is_honoured(tmp_path, monkeypatch):
    extra = tmp_path / "kit-extra"
    shutil.copytree(COPY, extra)
    monkeypatch.setenv("IGRA_KIT_EXTRA", str(extra))
    kit = Kit.from_env("L", "TT")
    assert kit.extra == extra
    assert kit.netlist_for("ASYNC_DFFHx1_ASAP7_75t_L") == extra / "ASYNC_DFFHx1_ASAP7_75t_L.cdl"
    assert Kit.from_env("R", "TT").extra_liberty() == [extra / REFERENCE]


def test_the_repository_copy_otherwise(monkeypatch):
    monkeypatch.delenv("IGRA_KIT_EXTRA", raising=False)
    for flavour in ("R", "L", "SL"):
        kit = Kit.from_env(flavour, "TT")
        assert kit.extra == COPY
        assert kit.netlist_for(f"ASYNC_DFFHx1_ASAP7_75t_{flavour}") == COPY / f"ASYNC_DFFHx1_ASAP7_75t_{flavour}.cdl"
        assert kit.netlist_for(f"DFFHQNx1_ASAP7_75t_{flavour}") == kit.netlist


def test_nothing_outside_the_repository(tmp_path, monkeypatch):
    """A kit-extra beside the repository is never read: without the repository's copy there is none."""
    monkeypatch.delenv("IGRA_KIT_EXTRA", raising=False)
    shutil.copytree(COPY, tmp_path / "shared" / "kit-extra")
    monkeypatch.setattr(igra.kit, "KIT_EXTRA", tmp_path / "repo" / "tests" / "fixtures" / "kit-extra")
    kit = Kit.from_env("R", "TT")
    assert kit.extra == tmp_path / "repo" / "tests" / "fixtures" / "kit-extra"
    assert kit.extra_netlist is None and kit.extra_liberty() == []
    assert kit.netlist_for("ASYNC_DFFHx1_ASAP7_75t_R") == kit.netlist


@pytest.mark.parametrize("flavour, corner, found", [
    ("R", "TT", [REFERENCE]), ("R", "FF", []), ("R", "SS", []), ("L", "TT", []), ("SL", "TT", [])])
def test_extra_liberty_of_the_kits_flavour_and_corner(monkeypatch, flavour, corner, found):
    monkeypatch.delenv("IGRA_KIT_EXTRA", raising=False)
    assert Kit.from_env(flavour, corner).extra_liberty() == [COPY / name for name in found]


def test_nokit_extra_folder_is_a_clear_error(tmp_path, monkeypatch):
    """A set IGRA_KIT_EXTRA that names no folder is a mistake, reported before anything is read."""
    nokit = tmp_path / "nokit"
    monkeypatch.setenv("IGRA_KIT_EXTRA", str(nokit))
    with pytest.raises(KitError) as caught:
        Kit.from_env("R", "TT")
    assert str(caught.value) == (f"$IGRA_KIT_EXTRA={nokit} is not a folder: it should hold the kit-extra "
                                 f"netlists (ASYNC_DFFHx1); unset it to use the repository's tests/fixtures/kit-extra")


def test_empty_nokit_extra_folder_has_nothing(tmp_path, monkeypatch):
    """An IGRA_KIT_EXTRA folder without the files: no extra netlist, no reference Liberty."""
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    monkeypatch.setenv("IGRA_KIT_EXTRA", str(nokit))
    kit = Kit.from_env("R", "TT")
    assert kit.extra == nokit and kit.extra_netlist is None and kit.extra_liberty() == []
    assert kit.netlist_for("ASYNC_DFFHx1_ASAP7_75t_R") == kit.netlist
