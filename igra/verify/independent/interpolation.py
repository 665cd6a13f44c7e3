"""OpenSTA's reading of the library under test: its interpolation of one delay group at points off the
grid (from a copy of the library holding that group alone between its pins) and a pin's capacitance."""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from ...opensta import run_tcl
from .cell import unquoted
from .library import Group, Library

_TCL = jinja2.Environment(loader=jinja2.PackageLoader("igra.verify.independent", "templates"), trim_blocks=True,
                          lstrip_blocks=True, undefined=jinja2.StrictUndefined)


def sta_delays(lib: Library, g: Group, points: list[tuple[float, float]]) -> list[dict]:
    """OpenSTA's interpolated (delay, slew) per output direction ("rise"/"fall") at each (slew, load),
    from a copy of the library in which `g` is the only group between its two pins."""
    text = lib.path.read_text()
    parsed = parse_liberty(text)
    for c in list(parsed.groups):
        if c.group_name == "cell" and unquoted(c.args[0]) != g.cell:
            parsed.groups.remove(c)
    cell = parsed.get_groups("cell")[0]
    for pin in cell.get_groups("pin"):
        if unquoted(pin.args[0]) != g.pin:
            continue
        for t in list(pin.get_groups("timing")):
            a = {x.name: unquoted(x.value) for x in t.attributes}
            same = (a.get("related_pin") == g.related and a.get("timing_type", "combinational") == g.timing_type
                    and a.get("when", "") == g.when)
            if a.get("related_pin") == g.related and not same:
                pin.groups.remove(t)
    c = lib.cells[g.cell]
    with tempfile.TemporaryDirectory() as tmp:
        reduced, verilog, script = Path(tmp) / "one.lib", Path(tmp) / "top.v", Path(tmp) / "dcalc.tcl"
        reduced.write_text(str(parsed))
        verilog.write_text(_TCL.get_template("one_cell.v.j2").render(
            cell=g.cell, pins=list(c.inputs) + list(c.outputs), inputs=c.inputs, outputs=c.outputs))
        script.write_text(_TCL.get_template("dcalc.tcl.j2").render(
            liberty=reduced, verilog=verilog, related=g.related, pin=g.pin, points=points))
        out = run_tcl(script)
    found = []
    for block in out.split("igra-point ")[1:]:
        point = {}
        for part in re.split(r"^(?=\S+ [\^v] -> \S+ [\^v]$)", block, flags=re.M):
            head = re.match(r"^\S+ [\^v] -> \S+ ([\^v])$", part, re.M)
            delay = re.search(r"^Delay = (\S+)", part, re.M)
            slew = re.search(r"^Slew = (\S+)", part, re.M)
            if head and delay and slew:
                point["rise" if head.group(1) == "^" else "fall"] = (float(delay.group(1)), float(slew.group(1)))
        found.append(point)
    if len(found) != len(points):
        raise RuntimeError(f"OpenSTA reported {len(found)} of {len(points)} points for {g.label}: {out[-600:]}")
    return found


def sta_capacitance(lib: Library, cell: str, pin: str) -> float:
    """The capacitance OpenSTA reads for an input pin (templates/capacitance.tcl.j2)."""
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "cap.tcl"
        path.write_text(_TCL.get_template("capacitance.tcl.j2").render(liberty=lib.path, cell=cell, pin=pin))
        out = run_tcl(path)
    m = re.search(r"igra-cap (\S+)", out)
    if m is None:
        raise RuntimeError(f"OpenSTA gave no capacitance for {cell}/{pin}: {out[-400:]}")
    return float(m.group(1))
