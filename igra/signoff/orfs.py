"""One design through OpenROAD-flow-scripts (synthesis, floorplan, placement, CTS, routing, fill, RCX to
SPEF, final report) on one library, and the gates on what the flow leaves: no generic cell after
synthesis, every stage's log whole and no Liberty warning in any, no DRC left after detailed routing.
Each reader of what the flow leaves raises FlowError naming the file and the line or key it cannot read."""
from __future__ import annotations

import fnmatch
import json
import math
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
    """The flow failed, or left a file missing or in a form its reader does not know; the message says which."""


def _read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text(errors="replace")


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

    @property
    def sdc_text(self) -> str:
        return _read(self.sdc)

    @cached_property
    def instances(self) -> dict[str, tuple[str, dict[str, str]]]:
        """The routed netlist's instances: name → (cell type, {connected pin: net})."""
        return instances(_read(self.netlist), str(self.netlist))

    @property
    def synth_stat_file(self) -> Path:
        return self._file("reports", "synth_stat.txt")

    @property
    def synth_stat(self) -> str:
        return _read(self.synth_stat_file)

    @property
    def drc_errors(self) -> int:
        path = self._file("logs", "5_2_route.json")
        try:
            metrics = json.loads(_read(path))
        except json.JSONDecodeError as exc:
            raise FlowError(f"{path}: not JSON ({exc})") from None
        return drc_errors(metrics, str(path))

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
_STAT_MODULE = re.compile(r"^=== (.+) ===$", re.M)
_STAT_CELLS = re.compile(r"\s*(\d+)\s+(?:(?:[\d.]+|-)\s+)?cells")          # count, its area (or -), cells
_STAT_ROW = re.compile(r"\s+(\d+)\s+(?:(?:[\d.]+|-)\s+)?(\S+)")            # count, area (or -), cell type


def stat_cells(synth_stat: str, source: str = "synth_stat.txt") -> dict[str, int]:
    """Cell type → count from the cell tables of Yosys's stat report (`=== module ===`, its `N cells`
    line, then one indented row per cell type, as many as that line counts), over every module. A report
    without a module, a module without its cell table, a table whose rows do not add up to its count,
    raise FlowError naming the line."""
    parts = _STAT_MODULE.split(synth_stat)
    modules = [(name, body) for name, body in zip(parts[1::2], parts[2::2]) if name != "design hierarchy"]
    if not modules:
        raise FlowError(f"{source}: no module's statistics (=== name ===) in Yosys's stat report")
    found: dict[str, int] = {}
    for name, body in modules:
        line0 = synth_stat[:synth_stat.index(f"=== {name} ===")].count("\n") + 1
        lines = body.splitlines()
        at = next((k for k, l in enumerate(lines) if _STAT_CELLS.fullmatch(l)), None)
        if at is None:
            raise FlowError(f"{source}: module {name} has no cell table (no `N cells` line)")
        total, listed = int(_STAT_CELLS.fullmatch(lines[at]).group(1)), 0
        for k, line in enumerate(lines[at + 1:], at + 1):
            row = _STAT_ROW.fullmatch(line)
            if row is None:
                break
            found[row.group(2)] = found.get(row.group(2), 0) + int(row.group(1))
            listed += int(row.group(1))
        else:
            k, line = len(lines), "(the end)"
        if listed != total:
            raise FlowError(f"{source} line {line0 + k}: module {name}'s cell table counts {total} cells, its "
                            f"rows {listed}; the table ends at {line!r}")
    return found


def generic_cells(synth_stat: str, source: str = "synth_stat.txt") -> list[str]:
    """Cells Yosys left generic ($_DFF_P_, $_AND_, ...) in the statistics the flow writes after synthesis."""
    return sorted(c for c in stat_cells(synth_stat, source) if c.startswith("$"))


_DECLARATION = re.compile(r"(?:input|output|inout|wire|reg|tri|supply0|supply1)\s.*", re.S)
_INSTANCE = re.compile(r"([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", re.S)
_CONNECTION = r"\.(\w+)\s*\(\s*([^()]*?)\s*\)"
_CONNECTIONS = re.compile(rf"\s*(?:{_CONNECTION}\s*(?:,\s*{_CONNECTION}\s*)*)?", re.S)
_KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


def instances(netlist: str, source: str = "netlist") -> dict[str, tuple[str, dict[str, str]]]:
    """Instance name → (cell type, {pin: net} of the pins connected to a net) of a structural Verilog
    netlist of one module; escaped names without their backslash, as OpenSTA and the SPEF name them.
    Every statement must be the module's header, a declaration, an assign or an instance whose every
    connection is .PIN(net), and the module must end: anything else raises FlowError naming the line."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", lambda m: "\n" * m.group(0).count("\n"), netlist, flags=re.S)
    out: dict[str, tuple[str, dict[str, str]]] = {}
    statements = text.split(";")
    line, module = 1, None
    for k, raw in enumerate(statements):
        stmt = raw.strip()
        at = line + raw[:len(raw) - len(raw.lstrip())].count("\n")
        line += raw.count("\n")
        if k == len(statements) - 1:
            if stmt != "endmodule" or module is None:
                raise FlowError(f"{source} line {at}: the netlist does not end with its module's endmodule: "
                                f"{stmt[:80]!r}")
            break
        fail = lambda why: FlowError(f"{source} line {at}: {why}: {stmt[:120]!r}")
        if module is None:
            m = re.fullmatch(r"module\s+(\S+?)\s*(?:\(.*\))?", stmt, re.S)
            if m is None:
                raise fail("not a module header")
            module = m.group(1)
            continue
        if stmt.startswith("endmodule"):
            raise fail("a second module (a sign-off netlist holds one, flattened)")
        if _DECLARATION.fullmatch(stmt) or stmt.startswith("assign "):
            continue
        m = _INSTANCE.fullmatch(stmt)
        if m is None or m.group(1) in _KEYWORDS:
            raise fail("not a declaration, an assign or an instance")
        if not _CONNECTIONS.fullmatch(m.group(3)):
            raise fail(f"a connection of {m.group(2)} that is not .PIN(net)")
        name = m.group(2).lstrip("\\")
        if name in out:
            raise fail(f"a second instance {name}")
        pins = {pin: net.lstrip("\\") for pin, net in re.findall(_CONNECTION, m.group(3)) if net}
        out[name] = (m.group(1), pins)
    return out


def instantiated_masters(found: dict[str, tuple[str, dict[str, str]]]) -> set[str]:
    """Cell types of the instances of a netlist (as `instances` reads them)."""
    return {cell for cell, _ in found.values()}


def driving(found: dict[str, tuple[str, dict[str, str]]], pins: list[str]) -> list[str]:
    """Those of `pins` (instance/PIN, or a port) that drive a net: a port, or a pin connected to a net in
    the netlist's `instances`; a pin left open (the output of a dummy load that clock tree synthesis
    adds) drives nothing a SPEF could annotate. A pin of an instance the netlist lacks raises FlowError."""
    out = []
    for p in pins:
        inst, _, pin = p.rpartition("/")
        if inst and inst not in found:
            raise FlowError(f"{p}: no instance {inst} in the routed netlist")
        if not inst or pin in found[inst][1]:
            out.append(p)
    return out


# the log of every stage ORFS runs (Makefile: synthesis to the final report and the GDS merge), each
# closed by the time it took
STAGE_LOGS = ("1_1_yosys_canonicalize.log", "1_2_yosys.log", "1_synth.log", "2_1_floorplan.log",
              "2_2_floorplan_macro.log", "2_3_floorplan_tapcell.log", "2_4_floorplan_pdn.log",
              "3_1_place_gp_skip_io.log", "3_2_place_iop.log", "3_3_place_gp.log", "3_4_place_resized.log",
              "3_5_place_dp.log", "4_1_cts.log", "5_1_grt.log", "5_2_route.log", "5_3_fillcell.log",
              "6_1_fill.log", "6_1_merge.log", "6_report.log")
LOG_CLOSED = re.compile(r"^Elapsed time: ", re.M)


def log_failures(logs: dict[str, str]) -> list[str]:
    """Every stage log of STAGE_LOGS that is missing, or ends before its closing `Elapsed time:` line."""
    return [f"no log {name}" if name not in logs else
            f"{name} ends before its closing 'Elapsed time:' line" for name in STAGE_LOGS
            if name not in logs or not LOG_CLOSED.search(logs[name])]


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


DRC_KEY = "detailedroute__route__drc_errors"


def drc_errors(route_metrics: dict, source: str = "5_2_route.json") -> int:
    """Violations left after detailed routing, from the route step's metrics (5_2_route.json); the key
    missing, or a value that is not a count, raises FlowError naming the file and the key."""
    if not isinstance(route_metrics, dict) or DRC_KEY not in route_metrics:
        raise FlowError(f"{source}: the route step's metrics hold no {DRC_KEY}")
    value = route_metrics[DRC_KEY]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value != int(value) or value < 0:
        raise FlowError(f"{source}: {DRC_KEY} is {value!r}, not a count")
    return int(value)
