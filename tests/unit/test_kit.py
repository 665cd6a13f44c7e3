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


def _nokit(tmp_path, kit: Kit, keep=()) -> Kit:
    """A kit whose folders are there but hold only `keep` (names of the real kit's shipped libraries and
    LEF, linked): every other file it is asked for is missing."""
    nokit = Kit(pdk=tmp_path / "nokit" / "asap7", platform=tmp_path / "nokit" / "platforms" / "asap7")
    for folder in (nokit.pdk / "netlist", nokit.pdk / "models" / "ngspice", nokit.pdk / "models" / "osdi",
                   nokit.platform / "lib" / "NLDM", nokit.platform / "lef"):
        folder.mkdir(parents=True)
    for path in kit.libraries() + (kit.lef,):
        if path.name in keep:
            (nokit.platform / path.parent.relative_to(kit.platform) / path.name).symlink_to(path)
    return nokit


@pytest.mark.parametrize("what, sub", [("netlist", "netlist/asap7sc7p5t_28_R.sp"),
                                       ("model_card", "models/ngspice/7nm_TT.pm"),
                                       ("osdi", "models/osdi/bsimcmg.osdi")])
def test_nokit_netlist_model_card_or_osdi_is_a_clear_error(tmp_path, kit, what, sub):
    nokit = _nokit(tmp_path, kit)
    with pytest.raises(KitError) as caught:
        getattr(nokit, what)
    assert str(caught.value) == f"kit file missing: {nokit.pdk / sub}"


def test_nokit_netlist_is_an_error_when_a_cell_is_located(tmp_path, kit):
    nokit = _nokit(tmp_path, kit)
    with pytest.raises(KitError, match=r"kit file missing: .*/nokit/asap7/netlist/asap7sc7p5t_28_R.sp$"):
        nokit.locate("DFFHQNx1")


def test_nokit_lef_is_a_clear_error_and_no_area_is_guessed(tmp_path, kit):
    nokit = _nokit(tmp_path, kit)
    with pytest.raises(KitError) as caught:
        nokit.area("DFFHQNx1_ASAP7_75t_R")
    assert str(caught.value) == f"kit file missing: {nokit.platform / 'lef' / kit.lef.name}"


def test_nokit_shipped_libraries_are_an_error_not_a_cell_held_by_none(tmp_path, kit):
    """Without the shipped libraries, which one holds a cell cannot be told: an error, never None."""
    nokit = _nokit(tmp_path, kit)
    folder = nokit.platform / "lib" / "NLDM"
    with pytest.raises(KitError) as caught:
        nokit.library_holding("DFFHQNx1_ASAP7_75t_R")
    assert str(caught.value) == f"no shipped SEQ Liberty for R/TT in {folder}"


@pytest.mark.parametrize("family", LIBERTY_FAMILIES)
def test_nokit_library_of_one_family_among_the_others_is_an_error(tmp_path, kit, family):
    """Every family's library there but one's: the one missing is named, whichever cell is asked for."""
    nokit = _nokit(tmp_path, kit, keep={p.name for p in kit.libraries() if f"_{family}_" not in p.name})
    with pytest.raises(KitError) as caught:
        nokit.library_holding("DFFHQNx1_ASAP7_75t_R")
    assert str(caught.value) == f"no shipped {family} Liberty for R/TT in {nokit.platform / 'lib' / 'NLDM'}"


LEF_CELLS = ("DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R")


def _lef_kit(tmp_path, kit: Kit, change=lambda text: text) -> Kit:
    """The kit with a copy of its LEF, changed by `change`."""
    nokit = _nokit(tmp_path, kit)
    (nokit.platform / "lef" / kit.lef.name).write_text(change(kit.lef.read_text()))
    return nokit


def _resized(cell: str, text: str, size: str | None) -> str:
    """The LEF text with the SIZE line of `cell`'s MACRO set to `size` (None: removed)."""
    start, end = text.index(f"MACRO {cell}\n"), text.index(f"END {cell}\n")
    lines = text[start:end].splitlines(keepends=True)
    k = next(i for i, line in enumerate(lines) if line.strip().startswith("SIZE "))
    lines[k:k + 1] = [] if size is None else [f"  SIZE {size} ;\n"]
    return text[:start] + "".join(lines) + text[end:]


def test_nokit_lef_copy_gives_each_cells_area_as_the_kits(tmp_path, kit):
    nokit = _lef_kit(tmp_path, kit)
    assert [nokit.area(c) for c in LEF_CELLS] == [kit.area(c) for c in LEF_CELLS] and kit.area(LEF_CELLS[0]) == 0.2916
    assert nokit.area("ASYNC_DFFHx1_ASAP7_75t_R") is None      # no MACRO of it: a cell the LEF does not hold


@pytest.mark.parametrize("cell", LEF_CELLS)
def test_nokit_size_of_one_macro_removed_among_others_is_an_error_not_the_next_macros(tmp_path, kit, cell):
    nokit = _lef_kit(tmp_path, kit, lambda text: _resized(cell, text, None))
    with pytest.raises(KitError) as caught:
        nokit.area(cell)
    assert str(caught.value) == f"{nokit.lef}: MACRO {cell} has no SIZE line"
    assert [nokit.area(c) for c in LEF_CELLS if c != cell] == [kit.area(c) for c in LEF_CELLS if c != cell]


@pytest.mark.parametrize("size", ["nan BY 0.27", "1.08 BY inf", "0 BY 0.27", "1.08 BY -0.27", "x BY 0.27"])
def test_nokit_size_garbled_is_an_error(tmp_path, kit, size):
    cell = LEF_CELLS[0]
    nokit = _lef_kit(tmp_path, kit, lambda text: _resized(cell, text, size))
    with pytest.raises(KitError) as caught:
        nokit.area(cell)
    assert str(caught.value) == f"{nokit.lef}: MACRO {cell} has SIZE {size}, not two positive numbers"
    assert nokit.area(LEF_CELLS[1]) == kit.area(LEF_CELLS[1])
