"""Write the altered netlists of tests/cases/ from the kit.

    python tests/cases/make_faults.py

1. DFFLQx4 with the FinFETs of its output stage (those on the Q net) twice as long;
2. DHLx2 with its first clock inverter removed and that inverter's output net joined to CLK, so the
   latch is transparent while CLK is low instead of high;
The faults are found by recognition (which FETs drive the output, which stage the clock drives first),
never by net names, so the script holds for any copy of the kit.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from igra import netlist
from igra.discover import recognise
from igra.kit import Kit
from igra.netlist import Device, spice_number

HERE = Path(__file__).parent
HEADER = "* Written by tests/cases/make_faults.py from {source} (ASAP7, BSD 3-Clause licence): {what}\n"


def write(nl: netlist.Netlist, cell: str, path: Path, source: Path, what: str) -> None:
    text = "\n".join(netlist.write_subckt(nl[n], osdi=False) for n in nl.dependencies(cell))
    path.write_text(HEADER.format(source=source.name, what=what) + text + "\n")


def longer_output_stage(kit: Kit, cell: str, path: Path, polarity: str | None = None, count: int | None = None) -> Path:
    """The FinFETs on the output net (of one polarity, the first `count` of them, if given) twice as long."""
    nl = netlist.read_cell(kit.netlist, cell)
    rec = recognise(nl, cell, kit.model_card)
    out = rec.pins.outputs[0]
    fets = [f for f in rec.network.fets if out in f.channel() and (polarity is None or f.polarity == polarity)]
    names = {f.name for f in fets[:count]}
    sub = nl[cell]
    sub.devices = [d.with_param("L", f"{2 * spice_number(d.param('L')):.4g}") if d.name in names else d
                   for d in sub.devices]
    write(nl, cell, path, kit.netlist, f"{', '.join(sorted(names))} on {out} twice as long")
    return path


def clock_inverter_removed(kit: Kit, path: Path) -> Path:
    cell = "DHLx2_ASAP7_75t_R"
    nl = netlist.read_cell(kit.netlist, cell)
    rec = recognise(nl, cell, kit.model_card)
    clock = rec.behaviour.clock
    first = next(c for c in rec.graph.components if c.gates == {clock})
    (inverted,) = first.outputs
    names = {f.name for f in first.fets}
    sub = nl[cell]
    removed = [d for d in sub.devices if d.name in names]
    # a node of the inverter's output net: a channel terminal of a removed FET off the supplies
    node = next(n for d in removed for n in (d.nodes[0], d.nodes[2]) if n not in (rec.pins.power, rec.pins.ground))
    sub.devices = [d for d in sub.devices if d.name not in names] + [Device("R", "Rjoin", (node, clock), value=1.0)]
    write(nl, cell, path, kit.netlist, f"the inverter {clock}->{inverted} removed and its output joined to {clock}")
    return path


CASES = {
    "DFFLQx4_long_output.sp": lambda kit, p: longer_output_stage(kit, "DFFLQx4_ASAP7_75t_R", p),
    "DHLx2_clock_inverter_removed.sp": clock_inverter_removed,
}


if __name__ == "__main__":
    kit = Kit.from_env()
    for name, make in CASES.items():
        print(make(kit, HERE / name))
