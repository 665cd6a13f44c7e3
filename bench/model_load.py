"""Benchmark: what loading the model card costs per circuit, against one transient.

ngspice parses a circuit's `.model` cards each time the circuit is loaded (`ngSpice_Circ`); OSDI's
compiled model code is loaded once per process. This prints, for DFFHQNx1's extracted netlist, the
load time of a deck with the whole model card, with only the two models the cell uses, and with no
transistor at all, beside the time of one transient of the same deck.
"""
from __future__ import annotations

import ctypes as C
import re
import statistics
import tempfile
import time
from pathlib import Path

from igra.characterize import Characterizer, Options
from igra.measure.delay import delay_task
from igra.spice import NgSpice
from igra.stimulus import walk

REPEAT = 20


def load_seconds(ng: NgSpice, deck: str) -> float:
    lines = deck.splitlines()
    times = []
    for _ in range(REPEAT):
        arr = (C.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        t = time.perf_counter()
        ng._lib.ngSpice_Circ(arr)
        times.append(time.perf_counter() - t)
        ng._command("remcirc")
    return statistics.median(times)


def main() -> None:
    with tempfile.TemporaryDirectory() as tmp:
        ch = Characterizer(Options(cells=["DFFHQNx1"], work=Path(tmp)))
        rec, path = ch.recognise("DFFHQNx1")
        events = [e for a in rec.arcs if a.timing_type.value == "rising_edge" for _, evs in a.probes for e in evs]
        task = delay_task(ch.bench(rec, path), walk(rec.machine, [events[0], events[-1]]), 40, 5.76, ch.pace, "x")
        card = ch.kit.model_card.read_text()
        used = {m.lower() for m in re.findall(r"^N\S+ (?:\S+ ){4}(\S+)", task.deck, re.M)}
        blocks = re.split(r"(?=^\.model )", card, flags=re.M)
        trimmed = Path(tmp) / "trimmed.pm"
        trimmed.write_text("".join(b for b in blocks if not b.startswith(".model ")
                                   or b.split()[1].lower() in used))
        ng = NgSpice.get([ch.kit.osdi])
        full = load_seconds(ng, task.deck)
        few = load_seconds(ng, task.deck.replace(str(ch.kit.model_card), str(trimmed)))
        t = time.perf_counter()
        ng.run(task.deck, list(task.measures))
        transient = time.perf_counter() - t
    print(f"deck load with the whole model card ({len(blocks) - 1} models): {1e3 * full:6.1f} ms")
    print(f"deck load with the {len(used)} models the cell uses:          {1e3 * few:6.1f} ms")
    print(f"one transient (load, run, read):                        {1e3 * transient:6.1f} ms")
    print(f"model card share of one transient: {100 * full / transient:.1f} % "
          f"(trimming would save {100 * (full - few) / transient:.1f} %)")


if __name__ == "__main__":
    main()
