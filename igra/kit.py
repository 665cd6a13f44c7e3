"""The ASAP7 kit on this machine: where its netlists, model cards and shipped Liberty files are, which
netlist and which shipped library holds a cell, and how the kit names its cells.

Everything about the kit lives here, so the rest of Igra speaks of flavours (R, L, SL), corners
(TT, FF, SS) and cell names only.
"""
from __future__ import annotations

import difflib
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import netlist
from .liberty import shipped
from .repository import KIT_EXTRA

FLAVOURS = ("R", "L", "SL")
CORNERS = ("TT", "FF", "SS")
VT_NAME = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
NETLIST_KINDS = ("extracted", "plain")

# Shipped Liberty families; a cell is compared with the one that holds it.
LIBERTY_FAMILIES = ("SEQ", "INVBUF", "SIMPLE", "AO", "OA")

class KitError(RuntimeError):
    """The kit, or something asked of it, is not there; the message says what and where."""


def _env_dir(var: str, sub: str) -> Path:
    value = os.environ.get(var)
    if not value:
        raise KitError(f"${var} is not set: Igra needs it to find {sub}")
    path = Path(value) / sub
    if not path.is_dir():
        raise KitError(f"${var}={value} has no {sub}/ (looked for {path})")
    return path


def _kit_extra() -> Path:
    """$IGRA_KIT_EXTRA if set, else the repository's own copy (tests/fixtures/kit-extra); never a folder
    elsewhere. A set variable that names no folder is an error."""
    value = os.environ.get("IGRA_KIT_EXTRA")
    if not value:
        return KIT_EXTRA
    if not Path(value).is_dir():
        raise KitError(f"$IGRA_KIT_EXTRA={value} is not a folder: it should hold the kit-extra netlists "
                       f"(ASYNC_DFFHx1); unset it to use the repository's tests/fixtures/kit-extra")
    return Path(value)


def cell_suffix(flavour: str) -> str:
    return f"_ASAP7_75t_{flavour}"


CELL_NAME = r"\w+_ASAP7_75t_\w+"     # a kit cell's full name, as a regular expression


def short_name(cell: str) -> str:
    """A cell's name without the kit's suffix ("DFFHQNx1_ASAP7_75t_R" → "DFFHQNx1")."""
    return cell.split("_ASAP7_75t_")[0]


def in_flavour(cell: str, flavour: str) -> str:
    """The same cell's full name in another flavour."""
    return short_name(cell) + cell_suffix(flavour)


@dataclass(frozen=True)
class Kit:
    """One flavour and corner of ASAP7: the files a characterisation run reads."""

    pdk: Path        # $PDK_ROOT/asap7
    platform: Path   # $FLOW_HOME/platforms/asap7
    flavour: str = "R"
    corner: str = "TT"
    netlist_kind: str = "extracted"
    extra: Path | None = None  # folder with netlists missing from release 28 (kit-extra)

    @classmethod
    def from_env(cls, flavour: str = "R", corner: str = "TT", netlist_kind: str = "extracted") -> "Kit":
        if flavour not in FLAVOURS:
            raise KitError(f"unknown flavour {flavour!r}: choose one of {', '.join(FLAVOURS)}")
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner!r}: choose one of {', '.join(CORNERS)}")
        if netlist_kind not in NETLIST_KINDS:
            raise KitError(f"unknown netlist kind {netlist_kind!r}: choose one of {', '.join(NETLIST_KINDS)}")
        return cls(pdk=_env_dir("PDK_ROOT", "asap7"), platform=_env_dir("FLOW_HOME", "platforms/asap7"),
                   flavour=flavour, corner=corner, netlist_kind=netlist_kind, extra=_kit_extra())

    @property
    def tag(self) -> str:
        return f"asap7_{self.flavour}_{self.corner}"

    @property
    def netlist(self) -> Path:
        ext = "sp" if self.netlist_kind == "extracted" else "cdl"
        return self._exists(self.pdk / "netlist" / f"asap7sc7p5t_28_{self.flavour}.{ext}")

    @property
    def extra_netlist(self) -> Path | None:
        """Release-27 plain netlist of cells absent from release 28, if the kit-extra folder is here."""
        if self.extra is None:
            return None
        path = self.extra / f"ASYNC_DFFHx1_ASAP7_75t_{self.flavour}.cdl"
        return path if path.is_file() else None

    @property
    def model_card(self) -> Path:
        return self._exists(self.pdk / "models" / "ngspice" / f"7nm_{self.corner}.pm")

    @property
    def osdi(self) -> Path:
        return self._exists(self.pdk / "models" / "osdi" / "bsimcmg.osdi")

    def shipped_liberty(self, family: str) -> Path:
        """The shipped NLDM Liberty of one family; the newest where several are shipped."""
        folder = self.platform / "lib" / "NLDM"
        found = sorted(folder.glob(f"asap7sc7p5t_{family}_{VT_NAME[self.flavour]}_{self.corner}_nldm_*.lib*"),
                       key=lambda p: p.name.split("_nldm_")[1])
        if not found:
            raise KitError(f"no shipped {family} Liberty for {self.flavour}/{self.corner} in {folder}")
        return found[-1]

    def libraries(self) -> tuple[Path, ...]:
        """The shipped NLDM libraries of this flavour and corner, one per family."""
        return tuple(self.shipped_liberty(f) for f in LIBERTY_FAMILIES)

    def library_holding(self, subckt: str) -> Path | None:
        """The shipped Liberty that holds this cell (kit-extra's reference, of the same flavour and corner,
        for cells not in release 28); None where none does. A family's library missing from the kit is an
        error (`shipped_liberty`), never a library passed over."""
        for path in self.libraries():
            if subckt in shipped.cell_names(path):
                return path
        for path in self.extra_liberty():
            if subckt in shipped.cell_names(path):
                return path
        return None

    def extra_liberty(self) -> list[Path]:
        """The kit-extra's reference Liberty files of this flavour and corner (VT name and corner in the
        file name), so that a cell is compared only with a reference of its own flavour and corner."""
        if self.extra is None:
            return []
        return sorted(self.extra.glob(f"asap7sc7p5t_*_{VT_NAME[self.flavour]}_{self.corner}_nldm_*.lib"))

    @property
    def lef(self) -> Path:
        return self._exists(self.platform / "lef" / f"asap7sc7p5t_28_{self.flavour}_1x_220121a.lef")

    def area(self, subckt: str) -> float | None:
        """Cell area (um2) from the kit's LEF SIZE: a physical fact of the layout, not a Liberty value.
        None where the LEF has no MACRO of the cell (a kit-extra cell); a MACRO without a SIZE line, or
        whose SIZE is not two positive numbers, is an error naming the LEF and the cell."""
        lef = self.lef
        name = re.escape(subckt)
        block = re.search(rf"^MACRO {name}\s*$(.*?)^END {name}\s*$", _read(lef), re.M | re.S)
        if block is None:
            return None
        m = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.M)
        if m is None:
            raise KitError(f"{lef}: MACRO {subckt} has no SIZE line")
        try:
            w, h = float(m.group(1)), float(m.group(2))
        except ValueError:
            w = h = math.nan
        if not (math.isfinite(w) and math.isfinite(h) and w > 0 and h > 0):
            raise KitError(f"{lef}: MACRO {subckt} has SIZE {m.group(1)} BY {m.group(2)}, not two positive numbers")
        return round(w * h, 6)

    def netlist_for(self, subckt: str) -> Path:
        """The kit netlist, or the kit-extra one for a cell missing from release 28 (plain only)."""
        if self.extra_netlist and subckt.startswith("ASYNC_DFFHx1"):
            return self.extra_netlist
        return self.netlist

    def subckt_name(self, cell: str) -> str:
        return cell if cell.endswith(cell_suffix(self.flavour)) else cell + cell_suffix(self.flavour)

    def locate(self, cell: str) -> tuple[Path, str]:
        """(netlist file, subcircuit name) of a cell given by its short or full name."""
        subckt = self.subckt_name(cell)
        path = self.netlist_for(subckt)
        _, blocks = netlist.index(path)
        if subckt not in blocks:
            suffix = cell_suffix(self.flavour)
            known = [c.replace(suffix, "") for c in blocks if c.endswith(suffix)]
            raise KitError(unknown_cell_message(cell, known))
        return path, subckt

    @staticmethod
    def _exists(path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path


@lru_cache(maxsize=4)
def _read(path: Path) -> str:
    return path.read_text()


def unknown_cell_message(cell: str, known: list[str]) -> str:
    near = difflib.get_close_matches(cell, known, n=4, cutoff=0.6)
    hint = f"; did you mean {', '.join(near)}?" if near else ""
    return f"no cell {cell!r} in the netlist{hint}"
