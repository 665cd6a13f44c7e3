"""`igra explain`: rerun a cell's confirmation transient and draw its waveforms as a PNG.

The waveforms are made on demand and never committed: the deck is the evidence, the picture is
regenerated from it.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import jinja2
import numpy as np

from .confirm import events_to_confirm
from .measure.delay import delay_task
from .spice import NgSpice
from .stimulus import schedule, walk

_ENV = jinja2.Environment(loader=jinja2.PackageLoader("igra", "plots"), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True)
COLOURS = ("#1f4e9c", "#b23a48", "#2e7d32", "#8e5b00", "#6a1b9a", "#00796b", "#c2185b", "#455a64")


def internal(cell: str, net: str) -> str:
    """ngspice's name of a net inside the cell instance."""
    return f"X{cell}.{net}"


def explain(ch, rec, path, nets: list[str], out: Path) -> tuple[Path, Path]:
    """Rerun the confirmation transient of `rec` keeping its pins and the named internal nets; write
    the deck and the picture (`out` .png, with the .mvg drawing and .sp deck beside it)."""
    w = walk(rec.machine, events_to_confirm(rec))
    names = list(rec.pins.inputs) + list(rec.pins.outputs) + [internal(rec.cell, n) for n in nets]
    bench = ch.bench(rec, path)
    load = min(ch.template.indices[1])
    task = delay_task(bench, w, ch.pace.fast_slew, load, ch.pace, f"{rec.cell} explained",
                      saved=tuple(f"v({n})" for n in names))
    waves = NgSpice.get([ch.kit.osdi]).run(task.deck, list(task.measures), waves=tuple(names)).waves
    timed = schedule(w, bench.shape, ch.pace, load * ch.conventions.cap_scale, ch.pace.fast_slew)
    marks = [(t, f"{s.pin}{'↑' if s.rising else '↓'}") for t, s in zip(timed.crossings, w.steps)]
    out.parent.mkdir(parents=True, exist_ok=True)
    deck = out.with_suffix(".sp")
    deck.write_text(task.deck)
    drawing = out.with_suffix(".mvg")
    text = mvg(waves, f"{rec.cell}: confirmation transient", ch.conventions.vdd, marks)
    drawing.write_text(text)
    return to_png(drawing, out.with_suffix(".png")), deck


def mvg(waves: dict[str, np.ndarray], title: str, vdd: float, marks: list[tuple[float, str]]) -> str:
    width, left, right, top, bottom, lane_h = 1400, 170, 20, 30, 40, 60
    lanes_names = [n for n in waves if n != "time"]
    height = top + bottom + 20 + lane_h * len(lanes_names)
    t = waves["time"]
    span = t[-1] - t[0] or 1.0
    x = lambda v: left + (width - left - right) * (v - t[0]) / span
    lanes = []
    for k, name in enumerate(lanes_names):
        base = top + lane_h * (k + 1) - 8
        y = base - (lane_h - 16) * np.clip(waves[name] / vdd, -0.1, 1.1)
        step = max(1, len(t) // 4000)
        points = " ".join(f"{x(a):.1f},{b:.1f}" for a, b in zip(t[::step], y[::step]))
        lanes.append({"name": name.split(".")[-1] if "." in name else name, "base": base, "mid": base - lane_h / 3,
                      "points": points, "colour": COLOURS[k % len(COLOURS)]})
    ticks = [{"x": x(v), "label": f"{v * 1e9:.2f} ns"} for v in np.linspace(t[0], t[-1], 8)]
    title = title.replace("'", "")
    return _ENV.get_template("waves.mvg.j2").render(
        width=width, height=height, left=left, right=right, top=top, bottom=bottom, title=title, lanes=lanes,
        ticks=ticks, marks=[{"x": x(tm), "label": lab} for tm, lab in marks])


def histogram_png(counts: list[int], labels: list[str], title: str, out: Path) -> Path:
    """Bars of an error histogram, drawn like the waveforms (MVG through ImageMagick)."""
    width, height, base, left = 640, 320, 270, 40
    step = (width - 2 * left) / len(counts)
    top = max(counts) or 1
    bars = [{"x0": left + k * step + 4, "x1": left + (k + 1) * step - 4, "y": base - 200 * c / top, "count": c,
             "label": lab} for k, (c, lab) in enumerate(zip(counts, labels))]
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing = out.with_suffix(".mvg")
    drawing.write_text(_ENV.get_template("histogram.mvg.j2").render(width=width, height=height, base=base,
                                                                     bars=bars, title=title.replace("'", "")))
    return to_png(drawing, out)


def to_png(drawing: Path, png: Path) -> Path:
    tool = shutil.which("magick") or shutil.which("convert")
    if tool is None:
        raise RuntimeError(f"wrote the drawing {drawing}; a PNG needs ImageMagick (magick or convert) on PATH")
    done = subprocess.run([tool, f"mvg:{drawing}", str(png)], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"ImageMagick could not draw {drawing}: {done.stderr.strip()}")
    return png
