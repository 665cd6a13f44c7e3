"""Path check: the worst setup path of a design, simulated at transistor level and set beside OpenSTA.

The whole design is instantiated from the cells' extracted netlists as its structural Verilog says,
the clock and inputs are driven as the sign-off spec says (period, transitions, input delays; OpenSTA
reads the SDC written from it), the outputs loaded as it says, and the inputs stepped through a
pseudo-random sequence. The inputs change half a period after the spec's input delay (after the falling
clock edge), so that they stand still while a register-to-register path switches and only set which
paths are sensitised. The first clock cycle in which every pin of OpenSTA's path switches in the path's
direction, in the path's order, gives the transistor-level arrival of each pin after the launching clock
edge, compared with OpenSTA's arrival. A check that cannot run (no path, a path pin the Verilog does not
connect, a wave ngspice did not save, no cycle that switches the whole path) raises PathCheckError; a pin
without a finite error counts as infinitely far, so the check never passes on what it did not measure.
"""
from __future__ import annotations

import math
import random
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..decks import Bench, Transient, render
from ..discover import recognise_file
from ..kit import CELL_NAME, Kit, short_name
from ..opensta import parse_path, run_sta
from ..spice import NgSpice
from .. import signoff_spec
from ..signoff_spec import Design
from ..waveform import Edge, InputShape
from ..bounds import bound


SEED = 7      # the inputs' pseudo-random sequence is fixed, so the check is repeatable
CAUSAL = 3    # a path pin must switch within this many times OpenSTA's delay of its stage ...
SLACK = 20.0  # ... plus this (library time units) after the pin before it


class PathCheckError(RuntimeError):
    """The path check cannot run or measured nothing; the message says what is missing."""


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass(frozen=True)
class PathPoint:
    pin: str       # instance/PIN as OpenSTA names it
    rising: bool
    arrival: float  # library time units after the launching clock edge


def read_verilog(path: Path) -> tuple[str, list[str], list[str], list[Instance]]:
    """A flat structural Verilog module: name, inputs, outputs, cell instances with named connections."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    found = re.search(r"\bmodule\s+(\w+)", text)
    if found is None:
        raise PathCheckError(f"{path} holds no module")
    module = found.group(1)
    inputs = [n for decl in re.findall(r"\binput\s+([^;]+);", text) for n in re.split(r"[\s,]+", decl) if n]
    outputs = [n for decl in re.findall(r"\boutput\s+([^;]+);", text) for n in re.split(r"[\s,]+", decl) if n]
    instances = [Instance(cell, name, dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body)))
                 for cell, name, body in re.findall(rf"^\s*({CELL_NAME})\s+(\w+)\s*\((.*?)\);", text, re.S | re.M)]
    if not instances:
        raise PathCheckError(f"{path}: module {module} instantiates no cell of the kit")
    return module, inputs, outputs, instances


def sta_path(libs: list[Path], verilog: Path, top: str, sdc: Path) -> list[PathPoint]:
    out = run_sta("path.tcl", {"IGRA_LIBERTY": "\n".join(map(str, libs)), "IGRA_VERILOG": str(verilog),
                               "IGRA_TOP": top, "IGRA_SDC": str(sdc)})
    path = parse_path(out, "", "max")
    if path is None:
        raise PathCheckError(f"OpenSTA reported no path into a flip-flop:\n{out[-1500:]}")
    points = [PathPoint(s.what, s.edge == "^", s.time) for s in path.arrival if s.is_pin]
    if len(points) < 2:
        raise PathCheckError(f"OpenSTA's worst path has {len(points)} pins: no stage to compare:\n{out[-1500:]}")
    return points


def circuit(kit: Kit, shape: InputShape, verilog: Path) -> tuple[Bench, list[str], list[str], str]:
    """The design as one bench: every cell's extracted netlist once, an instance per Verilog cell, each
    cell's pins as recognised from its transistors."""
    top, inputs, outputs, instances = read_verilog(verilog)
    cells, placed, power, ground = {}, [], "VDD", "VSS"
    for inst in instances:
        if inst.cell not in cells:
            cells[inst.cell] = recognise_file(*kit.locate(short_name(inst.cell)), kit.model_card)
        rec = cells[inst.cell][0]
        rails = {rec.pins.power: power, rec.pins.ground: ground}
        placed.append((inst.name, inst.cell, tuple(rails.get(p) or inst.pins[p] for p in rec.ports)))
    bench = Bench(top, tuple(inputs + outputs), power, ground, "\n".join(text for _, text in cells.values()),
                  kit.model_card, kit.corner, shape.conventions.nom_temperature, shape, tuple(outputs), tuple(placed))
    return bench, inputs, outputs, top


def simulate(kit: Kit, bench: Bench, inputs: list[str], outputs: list[str], design: Design, nets: list[str],
             reset: str = "rst_n", cycles: int = 40) -> dict[str, np.ndarray]:
    """The design's transient, driven as the spec constrains it. The clock has the spec's input transition,
    as in OpenSTA, which sets it on every input and propagates the clock from its port."""
    conventions = bench.shape.conventions
    scale = conventions.time_scale
    clock, period = design.clock_port, design.period * scale
    edges, initial = [], {p: 0 for p in inputs}
    for k in range(cycles):
        edges += [Edge(clock, (k + 0.5) * period, True, design.input_transition),
                  Edge(clock, (k + 1) * period, False, design.input_transition)]
    data = [p for p in inputs if p not in (clock, reset)]
    level = {p: 0 for p in data}
    rng = random.Random(SEED)
    for k in range(1, cycles):
        t = (k + 1) * period + design.input_delay * scale
        for p in data:
            b = rng.randint(0, 1)
            if b != level[p]:
                edges.append(Edge(p, t, bool(b), design.input_transition))
                level[p] = b
    if reset in inputs:        # held asserted for the first cycle, then released
        edges.append(Edge(reset, 1.5 * period + design.input_delay * scale, True, design.input_transition))
    load = design.output_load * conventions.cap_scale
    run = Transient("path check", tuple(initial.items()), tuple(edges), tuple((o, load) for o in outputs), (),
                    (cycles + 1) * period, saved=tuple(f"v({n})" for n in [clock] + nets))
    return NgSpice.get([kit.osdi]).run(render(bench, run), [], waves=tuple([clock] + nets)).waves


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def check(kit: Kit, shape: InputShape, libs: list[Path]) -> list[dict]:
    """Per pin of the pipeline's worst setup path: OpenSTA's arrival and the transistor-level one (library
    units), the inputs driven with `shape`. OpenSTA reads the pipeline's SDC written from the spec, its
    clock propagated as in `igra flow`."""
    spec = signoff_spec.load()
    design = spec.designs["pipeline"]
    bench, inputs, outputs, top = circuit(kit, shape, design.verilog)
    with tempfile.TemporaryDirectory() as folder:
        sdc = signoff_spec.sdc_file(spec, design, Path(folder), propagated=True)
        path = sta_path(libs, design.verilog, top, sdc)
    _, _, _, instances = read_verilog(design.verilog)
    net_of = {f"{i.name}/{p}": n for i in instances for p, n in i.pins.items()}
    unknown = [p.pin for p in path if p.pin not in net_of]
    if unknown:
        raise PathCheckError(f"OpenSTA's path pins {', '.join(unknown)} are no instance pins of {design.verilog}")
    nets = [net_of[p.pin] for p in path]
    waves = simulate(kit, bench, inputs, outputs, design, sorted(set(nets)))
    unsaved = [n for n in ["time", design.clock_port] + nets if n not in waves]
    if unsaved:
        raise PathCheckError(f"ngspice saved no wave of {', '.join(unsaved)}")
    half = shape.conventions.vdd / 2
    t = waves["time"]
    clock_edges = crossings(t, waves[design.clock_port], half, True)
    period = design.period * shape.conventions.time_scale
    scale = shape.conventions.time_scale
    for t0 in clock_edges:
        times, last, previous = [], t0 - period / 2, None
        for p, n in zip(path, nets):
            # the pin's switching caused by the previous one: no later than a few times OpenSTA's stage delay
            limit = t0 + period if previous is None else last + (CAUSAL * (p.arrival - previous) + SLACK) * scale
            found = [x for x in crossings(t, waves[n], half, p.rising) if last <= x <= limit]
            if not found:
                break
            times.append(found[0])
            last, previous = found[0], p.arrival
        else:
            return [{"pin": p.pin, "edge": "rise" if p.rising else "fall", "opensta": p.arrival,
                     "ngspice": float((x - t0) / scale)} for p, x in zip(path, times)]
    raise PathCheckError(f"no clock cycle switched the whole path {[p.pin for p in path]}")


BOUND = bound("timed_path").value   # the path check passes when every stage's arrival agrees within this


def worst_error(rows: list[dict]) -> float:
    """The largest |ngspice − OpenSTA| / OpenSTA over the path's pins after the launching clock pin; a pin
    whose figures give no finite error (NaN, OpenSTA's arrival 0) counts as infinitely far. A path of
    fewer than two pins is a PathCheckError: no stage was measured."""
    if len(rows) < 2:
        raise PathCheckError(f"the path check measured {len(rows)} pins: no stage after the launching clock pin")
    errors = [abs(r["ngspice"] - r["opensta"]) / abs(r["opensta"]) if r["opensta"] else math.inf for r in rows[1:]]
    return max(e if math.isfinite(e) else math.inf for e in errors)
