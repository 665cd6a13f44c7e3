"""Proof that a written library is used as meant: OpenSTA and Yosys read it without complaint."""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from dataclasses import replace
from importlib import resources
from pathlib import Path

STA_DIR = resources.files("igra") / "sta"


class ToolError(RuntimeError):
    pass


def run_sta(script: str, env: dict[str, str], timeout: int = 600) -> str:
    """Run one of Igra's Tcl scripts in OpenSTA; return everything it printed."""
    return run_tcl(Path(str(STA_DIR / script)), env, timeout)


def run_tcl(path: Path, env: dict[str, str] | None = None, timeout: int = 600) -> str:
    """Run a Tcl file in OpenSTA; return everything it printed."""
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], capture_output=True,
                              text=True, timeout=timeout, env={**os.environ, **(env or {})})
    except FileNotFoundError:
        raise ToolError("OpenSTA (sta) is not on PATH") from None
    return done.stdout + done.stderr


def complaints(output: str) -> list[str]:
    return [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]


def sta_read_liberty(*paths: Path) -> list[str]:
    """OpenSTA's warnings and errors on reading these Liberty files (empty: read cleanly)."""
    out = run_sta("read_liberty.tcl", {"IGRA_LIBERTY": "\n".join(str(p) for p in paths)})
    cells = [l for l in out.splitlines() if l.startswith("igra-cell:")]
    if not cells:
        return complaints(out) or [f"OpenSTA read no cell: {out.strip()[-300:]}"]
    return complaints(out)


FLOWS = Path(__file__).resolve().parents[2] / "flows"


def two_flop_checks(*paths: Path) -> dict[str, float]:
    """OpenSTA's setup and hold check between two DFFHQNx1 (flows/two_flops.v): the library setup and
    hold times it used and the slacks. Raises if OpenSTA complains or reports no such check."""
    from ..signoff import spec as signoff_spec     # igra.signoff.spec imports FLOWS from here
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
    found = {}
    for key, pattern in (("setup_time", r"library setup time"), ("hold_time", r"library hold time")):
        m = re.search(rf"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+{pattern}", out, re.M)
        if m:
            found[key] = float(m.group(1))
    slacks = [float(x) for x in re.findall(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", out, re.M)]
    if len(slacks) != 2 or len(found) != 2:
        raise ToolError(f"OpenSTA reported no setup and hold check between the flops:\n{out[-1500:]}")
    found["setup_slack"], found["hold_slack"] = slacks
    return found
