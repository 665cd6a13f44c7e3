"""Tool acceptance: OpenSTA and Yosys use a written library as meant. OpenSTA reads it without a
warning, times flows/pipeline.v on it with the sign-off spec's constraints (setup, hold, SDF written and
read back) and checks two flops with its setup and hold tables; Yosys maps flows/counter.v onto it
alone."""
from __future__ import annotations

import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, replace
from importlib import resources
from pathlib import Path

import jinja2

from ..bounds import bound
from ..opensta import ToolError, complaints, parse_path, run_sta
from ..repository import FLOWS
from .. import signoff_spec

YOSYS_DIR = resources.files("igra") / "yosys"
_ENV = jinja2.Environment(loader=jinja2.PackageLoader("igra", "yosys"), undefined=jinja2.StrictUndefined)
_NUMBER = r"(-?[\d.]+(?:e[+-]?\d+)?|-?INF)"


@dataclass(frozen=True)
class Timing:
    """One round of report_checks: worst slacks and the data arrival times of the reported paths (ps)."""
    setup: float
    hold: float
    arrivals: list[float]


@dataclass(frozen=True)
class StaRun:
    liberty: Timing
    sdf: Timing              # the same checks after read_sdf
    sdf_path: Path
    annotated: tuple[int, int]   # (annotated, total) delay arcs after read_sdf
    unannotated: list[str]       # those arcs not annotated, as OpenSTA lists them
    complaints: list[str]
    output: str

    @property
    def unwritable(self) -> list[str]:
        """Unannotated non-sequential checks: OpenSTA's write_sdf leaves them out of the SDF."""
        return [a for a in self.unannotated if a.startswith("non-sequential")]

    @property
    def sdf_complete(self) -> bool:
        """Every arc annotated from the SDF but those write_sdf cannot write."""
        done, total = self.annotated
        return total > 0 and done + len(self.unwritable) == total == done + len(self.unannotated)


@dataclass(frozen=True)
class YosysRun:
    cells: dict[str, int]    # cell type → count after mapping
    area: float
    returncode: int
    complaints: list[str]
    log: str

    @property
    def generic(self) -> list[str]:
        return [c for c in self.cells if c.startswith("$")]


def _timing(text: str, where: str) -> Timing:
    value = {}
    for k in ("setup", "hold"):
        found = re.findall(rf"^igra-worst-{k}: (.*)$", text, re.M)
        if len(found) != 1 or not re.fullmatch(_NUMBER, found[0].strip()):
            raise ToolError(f"{where}: not one igra-worst-{k} line with a number: {found}")
        value[k] = float(found[0])
    arrivals = [float(a) for a in re.findall(r"^\s*([\d.]+)\s+data arrival time", text, re.M)]
    return Timing(value["setup"], value["hold"], arrivals)


# report_annotated_delay's rows (OpenSTA's ReportAnnotation.cc): a count of each delay type, the total;
# then each arc not annotated: its role (padded to 18), from -> to, and its SDF condition, if any
_DELAY_TYPES = ("cell arcs", "internal net arcs", "net arcs from primary inputs", "net arcs to primary outputs")
_COUNTS = re.compile(rf"^({'|'.join(_DELAY_TYPES)})?\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
_ARC = re.compile(r"^ ([a-z][a-z -]*?) +(\S+) -> (\S+)(?: \S.*)?$")


def read_annotation(lines: list[str], first: int, end: int, source: str) -> tuple[tuple[int, int], list[str]]:
    """((annotated, total), the arcs not annotated as listed) of report_annotated_delay -report_unannotated
    in lines[first:end]; OpenSTA's warnings there are passed over (`complaints` holds them). A line it
    does not understand, a count that does not add up or a part missing raises ToolError naming
    `source` and the line."""
    def error(k: int, what: str) -> ToolError:
        return ToolError(f"{source}:{k + 1}: {lines[k]!r}: {what}" if k < end else
                         f"{source}: nothing after line {end}: {what}")

    rows = [k for k in range(first, end) if not lines[k].startswith(("Warning", "Error"))]
    while rows and not lines[rows[0]].strip():      # blank lines before the head
        rows.pop(0)
    heads = (lambda l: l.split() == ["Not"], lambda l: l.split() == ["Delay", "type", "Total", "Annotated", "Annotated"],
             lambda l: bool(re.fullmatch(r"-+", l)))
    for n, head in enumerate(heads):
        if n >= len(rows) or not head(lines[rows[n]]):
            raise error(rows[n] if n < len(rows) else end, "not the head of report_annotated_delay")
    counts, n = {}, len(heads)
    while n < len(rows) and (m := _COUNTS.match(lines[rows[n]])) and m.group(1):
        if m.group(1) in counts or int(m.group(2)) - int(m.group(3)) != int(m.group(4)):
            raise error(rows[n], "a delay type twice, or counts that do not add up")
        counts[m.group(1)] = (int(m.group(2)), int(m.group(3)))
        n += 1
    if not counts:
        raise error(rows[n] if n < len(rows) else end, "no count of a delay type")
    if n >= len(rows) or not re.fullmatch(r"-+", lines[rows[n]]):
        raise error(rows[n] if n < len(rows) else end, "not a count of a delay type nor the rule under them")
    n += 1
    m = _COUNTS.match(lines[rows[n]]) if n < len(rows) else None
    total, annotated = (sum(c[i] for c in counts.values()) for i in (0, 1))
    if m is None or m.group(1) or (int(m.group(2)), int(m.group(3)), int(m.group(4))) != \
            (total, annotated, total - annotated):
        raise error(rows[n] if n < len(rows) else end, f"not the total of the counts above it ({total}, {annotated})")
    n += 1
    while n < len(rows) and not lines[rows[n]].strip():
        n += 1
    if n >= len(rows) or lines[rows[n]].strip() != "Unannotated Arcs":
        raise error(rows[n] if n < len(rows) else end, "no 'Unannotated Arcs' list")
    missing = []
    for k in rows[n + 1:]:
        if _ARC.match(lines[k]):
            missing.append(lines[k].strip())
        elif lines[k].strip():
            raise error(k, "not an arc of the 'Unannotated Arcs' list")
    return (annotated, total), missing


def sta_pipeline(lib: Path, out: Path) -> StaRun:
    """Run igra/sta/pipeline.tcl on the library with the pipeline's SDC written from the spec (its clock
    propagated through the clock gate and inverter) into OUT/pipeline.sdc; the SDF goes to OUT/pipeline.sdf."""
    spec = signoff_spec.load()
    design = spec.designs["pipeline"]
    sdc = signoff_spec.sdc_file(spec, design, out, propagated=True)
    sdf = out / "pipeline.sdf"
    sdf.unlink(missing_ok=True)
    text = run_sta("pipeline.tcl", {"IGRA_LIBERTY": str(lib), "IGRA_VERILOG": str(design.verilog),
                                    "IGRA_SDC": str(sdc), "IGRA_SDF": str(sdf)})
    log = out / "pipeline.log"
    log.write_text(text)
    stages = re.split(r"^igra-stage: (\w+)$", text, flags=re.M)
    if len(stages) != 5 or "igra-sdf-written" not in text:
        raise ToolError(f"OpenSTA did not finish the pipeline script: {text.strip()[-500:]}")
    lines = text.splitlines()
    written = [k for k, l in enumerate(lines) if l.startswith("igra-sdf-written: ")]
    second = [k for k, l in enumerate(lines) if l == "igra-stage: sdf"]
    if len(written) != 1 or len(second) != 1 or second[0] < written[0]:
        raise ToolError(f"{log}: not one igra-sdf-written line before the second stage")
    annotated, missing = read_annotation(lines, written[0] + 1, second[0], str(log))
    return StaRun(_timing(stages[2], f"{log}, stage liberty"), _timing(stages[4], f"{log}, stage sdf"), sdf,
                  annotated, missing, complaints(text), text)


def yosys_map(lib: Path, out: Path) -> YosysRun:
    """Map flows/counter.v onto the library alone with igra/yosys/map.ys.j2; the log goes to OUT/counter.log."""
    out.mkdir(parents=True, exist_ok=True)
    script = out / "counter.ys"
    script.write_text(_ENV.get_template("map.ys.j2").render(
        verilog=FLOWS / "counter.v", top="counter", liberty=Path(lib).resolve(),
        abc_script=Path(str(YOSYS_DIR / "comb.abc"))))
    log = out / "counter.log"
    log.unlink(missing_ok=True)
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=600,
                              env={**os.environ, "TMPDIR": "/tmp", "TERM": "xterm"})
    except FileNotFoundError:
        raise ToolError("Yosys (yosys) is not on PATH") from None
    text = log.read_text() if log.exists() else done.stdout + done.stderr
    stat = text[text.rfind("Printing statistics"):]
    listed = re.search(r"^\s+\d+\s+[\d.]*\s*cells\n((?:\s+\d+\s+.*\n)*)", stat, re.M)
    cells = {line.split()[-1]: int(line.split()[0]) for line in (listed.group(1) if listed else "").splitlines()}
    area = re.search(r"Chip area for module .*: ([\d.]+)", stat)
    found = [l for l in text.splitlines() if re.match(r"(Warning|ERROR)|ABC: (Warning|Error)", l)]
    return YosysRun(cells, float(area.group(1)) if area else 0.0, done.returncode, found, text)


# OpenSTA writes each SDF timing check as a (min::max) pair from the early and late slews and takes the
# late value for a hold check when it reads the file back, so a hold slack may move by a fraction of a
# picosecond (0.7 ps on the CI library); delays and setup checks come back exactly.
SDF_AGREEMENT = bound("sdf_agreement").value   # ps


def verdict(sta: StaRun, yosys: YosysRun) -> tuple[bool, list[str]]:
    """(passed, lines): no complaint, finite non-negative slacks, SDF fully annotated (but for the
    non-sequential checks write_sdf leaves out) with unchanged slacks,
    counter mapped to library cells only with a positive area."""
    lines, ok = [], True

    def check(good, line: str) -> None:
        nonlocal ok
        ok = ok and bool(good)
        lines.append(("ok    " if good else "FAIL  ") + line)

    t, s = sta.liberty, sta.sdf
    check(not sta.complaints, f"OpenSTA: {len(sta.complaints)} warnings/errors" +
          "".join(f"\n        {c}" for c in sta.complaints))
    for kind in ("setup", "hold"):
        v = getattr(t, kind)
        check(math.isfinite(v) and v >= 0, f"worst {kind} slack {v:.3f} ps")
    done, total = sta.annotated
    same = all(abs(getattr(t, k) - getattr(s, k)) <= SDF_AGREEMENT for k in ("setup", "hold"))
    check(sta.sdf_path.exists() and sta.sdf_complete and same,
          f"SDF {sta.sdf_path} written and read back: {done} of {total} delay arcs annotated"
          + (f" ({len(sta.unwritable)} non-sequential checks, which write_sdf does not write)" if sta.unwritable else "")
          + f", worst slacks {s.setup:.3f} / {s.hold:.3f} ps after read_sdf")
    check(yosys.returncode == 0 and not yosys.complaints,
          f"Yosys: exit {yosys.returncode}, {len(yosys.complaints)} warnings/errors" +
          "".join(f"\n        {c}" for c in yosys.complaints))
    flops = ", ".join(f"{n} {c}" for c, n in sorted(yosys.cells.items()) if "DFF" in c) or "no flop"
    check(yosys.returncode == 0 and yosys.cells and not yosys.generic and yosys.area > 0,
          f"counter: {sum(yosys.cells.values())} cells ({flops}), area {yosys.area:.4f}, "
          + (f"generic cells left: {', '.join(yosys.generic)}" if yosys.generic else "no generic cell left"))
    return ok, lines


def two_flop_checks(*paths: Path) -> dict[str, float]:
    """OpenSTA's setup and hold check between two DFFHQNx1 (flows/two_flops.v): the library setup and
    hold times it used and the slacks. Raises if OpenSTA complains or reports no such check."""
    spec = signoff_spec.load()
    # The two flops take the pipeline's constraints, with an ideal clock: they check how OpenSTA reads a
    # library's setup and hold tables and are no design of the spec (a [designs] entry would go through
    # ORFS in `igra signoff`), so the spec holds one set of clock settings for both.
    design = replace(spec.designs["pipeline"], name="two_flops", top="two_flops", verilog=FLOWS / "two_flops.v")
    with tempfile.TemporaryDirectory() as folder:
        sdc = signoff_spec.sdc_file(spec, design, Path(folder))
        out = run_sta("two_flops.tcl", {"IGRA_LIBERTY": "\n".join(str(p) for p in paths),
                                        "IGRA_VERILOG": str(design.verilog), "IGRA_SDC": str(sdc)})
    bad = complaints(out)
    if bad:
        raise ToolError("OpenSTA: " + "; ".join(bad))
    reports = re.split(r"^(?=Startpoint: )", out, flags=re.M)[1:]
    if len(reports) != 2:
        raise ToolError(f"OpenSTA reported {len(reports)} paths between the flops, not a setup and a hold one:\n"
                        f"{out[-1500:]}")
    found = {}
    for text, delay, check in ((reports[0], "max", "setup"), (reports[1], "min", "hold")):
        path = parse_path(text, "two flops", delay)
        if path.check != check or path.check_step is None:
            raise ToolError(f"OpenSTA's {delay} path between the flops ends in {path.check!r}, not the library "
                            f"{check} time:\n{text[-1500:]}")
        found[f"{check}_time"], found[f"{check}_slack"] = path.check_step.delay, path.slack
    return found
