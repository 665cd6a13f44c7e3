"""Input waveforms: the library's normalized_driver_waveform (default) or a linear ramp.

An edge is placed by the instant it crosses the library's input delay threshold, so that a delay
measured from that instant is the delay the table means.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .liberty.conventions import Conventions

SHAPES = ("driver", "ramp")
CORNER_GAP = 0.5e-12   # s: see _join


@dataclass(frozen=True)
class Edge:
    pin: str
    time: float       # s: when the input crosses its delay threshold
    rising: bool
    slew: float       # input_net_transition in library time units


@dataclass(frozen=True)
class InputShape:
    conventions: Conventions
    kind: str = "driver"

    def describe(self) -> str:
        if self.kind == "ramp":
            return "linear ramp"
        c = self.conventions
        names = {c.driver_waveform(r).name or "library default" for r in (True, False)}
        return "normalized_driver_waveform " + " / ".join(sorted(names))

    def edge(self, edge: Edge) -> list[tuple[float, float]]:
        """(time s, volts) of one edge, crossing the input threshold at `edge.time`. A time that is not a
        finite number, or a transition that is not a positive one, is refused: no deck is written from it."""
        if not (math.isfinite(edge.time) and math.isfinite(edge.slew) and edge.slew > 0):
            raise ValueError(f"{edge.pin}: {'rising' if edge.rising else 'falling'} edge at {edge.time!r} s with "
                             f"transition {edge.slew!r}: not a finite time and a positive transition")
        c = self.conventions
        trip, vdd, scale = c.trip, c.vdd, c.time_scale
        threshold = trip.delay_in_rise if edge.rising else trip.delay_in_fall
        if self.kind == "ramp":
            full = edge.slew * trip.slew_derate / trip.slew_span(edge.rising) * scale
            fraction = np.array([0.0, 1.0])
            times = fraction * full
        elif self.kind == "driver":
            wf = c.driver_waveform(edge.rising)
            fraction = np.array(wf.voltages)
            times = wf.times_for(edge.slew) * scale
        else:
            raise ValueError(f"unknown input shape {self.kind!r}: choose one of {', '.join(SHAPES)}")
        # fraction of the swing done; a falling edge crosses its threshold when 1 - threshold is done
        done = threshold if edge.rising else 1.0 - threshold
        t_cross = float(np.interp(done, fraction, times))
        volts = fraction * vdd if edge.rising else (1.0 - fraction) * vdd
        return [(edge.time + t - t_cross, float(v)) for t, v in zip(times, volts)]

    def duration(self, slew: float, rising: bool = True) -> float:
        """Seconds from the start of an edge to its end."""
        points = self.edge(Edge("", 0.0, rising, slew))
        return points[-1][0] - points[0][0]

    def pwl(self, initial: int, edges: list[Edge]) -> list[tuple[float, float]]:
        """The whole waveform of one pin: its initial level, then each edge in turn.

        An edge that starts before the previous one has ended (a pulse narrower than its edges) joins
        it as the lower of the two for a high pulse, the higher for a low pulse: the pin turns back
        before it reaches the rail, as a real driver's output would."""
        vdd = self.conventions.vdd
        points = [(0.0, initial * vdd)]
        level = initial
        for e in sorted(edges, key=lambda e: e.time):
            if e.rising == bool(level):
                raise ValueError(f"{e.pin}: {'rising' if e.rising else 'falling'} edge at {e.time:g}s "
                                 f"but the pin is already {'high' if level else 'low'}")
            seg = self.edge(e)
            if seg[0][0] <= points[-1][0]:
                if len(points) < 2 or seg[0][0] <= points[0][0]:
                    raise ValueError(f"{e.pin}: edge at {e.time:g}s starts before the waveform does")
                points = _join(points, seg, higher=e.rising)
            else:
                points.extend(seg)
            level = int(e.rising)
        # the deck prints times to 1e-17 s or better; keep them strictly increasing at 1 fs
        out = [points[0]]
        for t, v in points[1:]:
            if t - out[-1][0] >= 1e-15:
                out.append((t, v))
        return out


def _join(points: list[tuple[float, float]], seg: list[tuple[float, float]], higher: bool) -> list[tuple[float, float]]:
    """Points so far and an overlapping new edge, merged pointwise (max for a rising edge, else min):
    the exact envelope of the two piecewise-linear waveforms, with the points where they cross."""
    start = seg[0][0]
    keep = [p for p in points if p[0] < start]
    t_old, v_old = np.array([p[0] for p in points]), np.array([p[1] for p in points])
    t_new, v_new = np.array([p[0] for p in seg]), np.array([p[1] for p in seg])
    times = np.unique(np.concatenate([t_old[t_old >= start], t_new]))
    a = np.interp(times, t_old, v_old)
    b = np.interp(times, t_new, v_new)
    # where the two cross between breakpoints, the crossing is a corner of the envelope too; not within
    # CORNER_GAP of a breakpoint, where it changes the pin by well under a millivolt but two breakpoints a
    # fraction of a picosecond apart can stall ngspice ("timestep too small" a few ps later)
    d = a - b
    cross = np.nonzero(d[:-1] * d[1:] < 0)[0]
    at = times[cross] + (times[cross + 1] - times[cross]) * d[cross] / (d[cross] - d[cross + 1])
    at = at[np.min(np.abs(at[:, None] - times[None, :]), axis=1, initial=np.inf) > CORNER_GAP] if len(at) else at
    times = np.concatenate([times, at])
    order = np.argsort(times, kind="stable")
    a = np.concatenate([a, np.interp(at, t_old, v_old)])[order]
    b = np.concatenate([b, np.interp(at, t_new, v_new)])[order]
    times = times[order]
    merged = np.maximum(a, b) if higher else np.minimum(a, b)
    return keep + [(float(t), float(v)) for t, v in zip(times, merged)]
