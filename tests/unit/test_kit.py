"""What kit.py answers about the kit: which netlist and which shipped library holds a cell, the shipped
libraries of a corner, the kit's cell names; where the kit-extra (ASYNC_DFFHx1, absent from release 28)
is read from, and which of its reference Liberty files belong to a flavour and corner."""
from __future__ import annotations

import shutil

import pytest

import igra.kit
from igra.kit import LIBERTY_FAMILIES, Kit, KitError, in_flavour, short_name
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


@pytest.mark.parametrize("cell", ["DFFHQNx1", "DFFHQNx1_ASAP7_75t_L"])
def test_a_cell_is_located_in_the_netlist_of_its_flavour_by_its_short_or_full_name(cell):
    kit = Kit.from_env("L", "TT")
    assert kit.locate(cell) == (kit.netlist, "DFFHQNx1_ASAP7_75t_L")


def test_a_cell_of_the_kit_extra_is_located_in_its_own_netlist(monkeypatch):
    monkeypatch.delenv("IGRA_KIT_EXTRA", raising=False)
    assert Kit.from_env("R", "TT").locate("ASYNC_DFFHx1") == (COPY / "ASYNC_DFFHx1_ASAP7_75t_R.cdl",
                                                              "ASYNC_DFFHx1_ASAP7_75t_R")


def test_nokit_cell_is_refused_with_the_nearest_names():
    with pytest.raises(KitError, match=r"no cell 'DFFHQNx9' in the netlist; did you mean .*DFFHQNx1"):
        Kit.from_env("R", "TT").locate("DFFHQNx9")


@pytest.mark.parametrize("cell, family", [("DFFHQNx1_ASAP7_75t_R", "SEQ"), ("INVx1_ASAP7_75t_R", "INVBUF"),
                                          ("NAND2xp5_ASAP7_75t_R", "SIMPLE"), ("AOI21xp5_ASAP7_75t_R", "AO"),
                                          ("OAI21xp5_ASAP7_75t_R", "OA")])
def test_the_shipped_library_holding_a_cell_is_its_familys(cell, family):
    kit = Kit.from_env("R", "SS")
    assert kit.library_holding(cell) == kit.shipped_liberty(family)
    assert f"_{family}_RVT_SS_" in kit.library_holding(cell).name


def test_the_kit_extras_reference_holds_its_cell_and_nokit_cell_has_none(monkeypatch):
    monkeypatch.delenv("IGRA_KIT_EXTRA", raising=False)
    kit = Kit.from_env("R", "TT")
    assert kit.library_holding("ASYNC_DFFHx1_ASAP7_75t_R") == COPY / REFERENCE
    assert kit.library_holding("DFFHQNx9_ASAP7_75t_R") is None


def test_the_libraries_of_a_corner_are_one_per_family_of_its_flavour_and_corner():
    found = Kit.from_env("R", "FF").libraries()
    assert [p.name.split("_")[1] for p in found] == list(LIBERTY_FAMILIES)
    assert all("_RVT_FF_nldm_" in p.name for p in found)


def test_a_cells_short_name_and_its_name_in_another_flavour():
    assert short_name("DFFHQNx1_ASAP7_75t_SL") == "DFFHQNx1" and short_name("DFFHQNx1") == "DFFHQNx1"
    assert in_flavour("DFFHQNx1_ASAP7_75t_SL", "R") == "DFFHQNx1_ASAP7_75t_R"
