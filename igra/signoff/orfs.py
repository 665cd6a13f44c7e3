"""One design through OpenROAD-flow-scripts (synthesis, floorplan, placement, CTS, routing, fill, RCX to
SPEF, final report) on one library, and the gates on what the flow leaves: no generic cell after
synthesis, no Liberty warning in any log, no DRC left after detailed routing."""
from __future__ import annotations

import fnmatch
import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from ..kit import Kit
from ..liberty import merge, shipped
from .. import signoff_spec
from ..signoff_spec import TEMPLATES, Design, Spec


class FlowError(RuntimeError):
    pass


@dataclass(frozen=True)
class FlowRun:
    design: str
    platform: str
    folder: Path
    liberty: Path
    seconds: float

    def _folder(self, kind: str) -> Path:
        """ORFS's folder of one kind (logs, reports, results) for this design."""
        return self.folder / kind / self.platform / self.design / "base"

    def _file(self, kind: str, name: str) -> Path:
        return self._folder(kind) / name

    @property
    def netlist(self) -> Path:
        return self._file("results", "6_final.v")

    @property
    def spef(self) -> Path:
        return self._file("results", "6_final.spef")

    @property
    def sdc(self) -> Path:
        """The SDC as the flow holds it at the end (its own write_sdc)."""
        return self._file("results", "6_final.sdc")

    @cached_property
    def instances(self) -> dict[str, tuple[str, dict[str, str]]]:
        """The routed netlist's instances: name → (cell type, {connected pin: net})."""
        return instances(self.netlist.read_text())

    @property
    def synth_stat(self) -> str:
        return self._file("reports", "synth_stat.txt").read_text()

    @property
    def drc_errors(self) -> int:
        return drc_errors(json.loads(self._file("logs", "5_2_route.json").read_text()))

    @property
    def logs(self) -> dict[str, str]:
        return {p.name: p.read_text(errors="replace") for p in sorted(self._folder("logs").glob("*.log"))}


def layout_cells(kit: Kit) -> set[str]:
    """The cells the platform's LEF lays out: only those may reach the flow (a Liberty cell without a
    LEF macro, such as ASYNC_DFFHx1, stops the flow with ORD-2056)."""
    return set(re.findall(r"^MACRO\s+(\S+)", kit.lef.read_text(), re.M))


def flow_library(liberty: Path, kit: Kit, out: Path) -> tuple[Path, list[str]]:
    """The library the flow reads: `liberty` without the cells the LEF does not lay out."""
    return merge.subset(liberty, layout_cells(kit), out)


def dont_use(patterns: tuple[str, ...], liberty: Path) -> list[str]:
    """The spec's dont_use patterns that match a cell of the library: a pattern that matches none makes
    OpenSTA warn in every step of the flow (STA-0122, cell not found)."""
    cells = shipped.cell_names(liberty)
    return [p for p in patterns if fnmatch.filter(cells, p)]


def run(spec: Spec, design: Design, liberty: Path, folder: Path, jobs: int) -> FlowRun:
    """The whole ORFS flow of one design, afresh in `folder` (config.mk and constraint.sdc written from
    the spec); raises FlowError with the end of the log if make fails."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("$FLOW_HOME is not set: the sign-off needs OpenROAD-flow-scripts")
    folder = folder.resolve()
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / sub, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    sdc = folder / "constraint.sdc"
    sdc.write_text(signoff_spec.sdc_text(spec, design))
    config = folder / "config.mk"
    config.write_text(TEMPLATES.get_template("config.mk.j2").render(
        spec=spec, d=design, sdc=sdc, liberty=liberty.resolve(), dont_use=dont_use(spec.dont_use, liberty)))
    log = folder / "flow.log"
    start = time.monotonic()
    with log.open("w") as out:
        done = subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={config}",
                               f"WORK_HOME={folder}", f"NUM_CORES={jobs}"], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env={**os.environ, "TMPDIR": "/tmp", "TERM": "xterm"})
    run = FlowRun(design.name, spec.platform, folder, liberty, time.monotonic() - start)
    if done.returncode != 0 or not run.spef.exists():
        tail = log.read_text(errors="replace")[-2000:]
        raise FlowError(f"ORFS flow of {design.name} failed (exit {done.returncode}; log {log}):\n{tail}")
    return run


# --- gates on what the flow leaves -----------------------------------------------------------------------
def generic_cells(synth_stat: str) -> list[str]:
    """Cells Yosys left generic ($_DFF_P_, $_AND_, ...) in the statistics the flow writes after synthesis."""
    return sorted({m.group(1) for m in re.finditer(r"^\s+\d+\s+(?:\S+\s+)?(\$\S+)\s*$", synth_stat, re.M)})


def instances(netlist: str) -> dict[str, tuple[str, dict[str, str]]]:
    """Instance name → (cell type, {pin: net} of the pins connected to a net) of a structural Verilog
    netlist; escaped names without their backslash, as OpenSTA and the SPEF name them."""
    keywords = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\((.*?)\);", netlist, re.M | re.S):
        if m.group(1) not in keywords:
            pins = {p: net.lstrip("\\") for p, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", m.group(3)) if net}
            out[m.group(2).lstrip("\\")] = (m.group(1), pins)
    return out


def instantiated_masters(found: dict[str, tuple[str, dict[str, str]]]) -> set[str]:
    """Cell types of the instances of a netlist (as `instances` reads them)."""
    return {cell for cell, _ in found.values()}


def driving(found: dict[str, tuple[str, dict[str, str]]], pins: list[str]) -> list[str]:
    """Those of `pins` (instance/PIN) that are connected to a net in the netlist's `instances`; a pin left
    open (the output of a dummy load that clock tree synthesis adds) drives nothing a SPEF could annotate."""
    return [p for p in pins if p.rpartition("/")[2] in found.get(p.rpartition("/")[0], ("", {}))[1]]


NO_LIBERTY = re.compile(r"master (\S+) has signal pins but no liberty cell")
# warnings about the libraries: OpenSTA's (STA-), a Liberty cell without a LEF macro or an instance
# without a cell (ORD-2056, ORD-2013), and anything that names Liberty
LIBERTY_WARNING = re.compile(r"\[WARNING (STA-\d+|ORD-2056|ORD-2013)\]|[Ll]iberty")


def liberty_warnings(logs: dict[str, str], instantiated: set[str]) -> list[str]:
    """Warnings in the flow's logs caused by the library, as `log: line`. A LEF master without a Liberty
    cell counts only where the design instantiates it (the library need not hold every cell of the LEF)."""
    out = []
    for name, text in logs.items():
        for line in text.splitlines():
            if not re.search(r"warn", line, re.I) or not LIBERTY_WARNING.search(line):
                continue
            m = NO_LIBERTY.search(line)
            if m and m.group(1) not in instantiated:
                continue
            out.append(f"{name}: {line.strip()}")
    return out


def warning_codes(logs: dict[str, str]) -> dict[str, int]:
    """The flow's warnings by code (or first words), for the report; LEF masters without a Liberty
    cell are counted apart (masters_without_liberty)."""
    found: dict[str, int] = {}
    for text in logs.values():
        for line in text.splitlines():
            m = re.match(r"\s*\[WARNING (\S+?)\]|\s*Warning: (\S+ \S+ \S+)", line)
            if m and not NO_LIBERTY.search(line):
                code = m.group(1) or m.group(2)
                found[code] = found.get(code, 0) + 1
    return found


def masters_without_liberty(logs: dict[str, str]) -> list[str]:
    """LEF masters the flow found no Liberty cell for (reported; a gate only where instantiated)."""
    return sorted({m.group(1) for text in logs.values() for m in NO_LIBERTY.finditer(text)})


def drc_errors(route_metrics: dict) -> int:
    """Violations left after detailed routing, from the route step's metrics (5_2_route.json)."""
    if "detailedroute__route__drc_errors" not in route_metrics:
        raise FlowError("the route step's metrics hold no detailedroute__route__drc_errors")
    return int(route_metrics["detailedroute__route__drc_errors"])
