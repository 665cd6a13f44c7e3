"""Benchmark: the full R_TT library of the eight sequential cells, cold cache, in one run.

Prints the wall time, the transients simulated, ngspice's own solve time, the overhead ratio
(wall × workers / solve) and the Newton iterations per time point (with the count of heavy runs), from
`igra characterize` on a fresh work folder.
With --against DIR (per-cell Liberty files of an earlier run, e.g. the committed sample), also the
largest difference of every table kind from that run: an optimisation must leave the values where they
were, within the constraint search's resolution.
Usage: python bench/full_library.py [--jobs N] [--cells A,B,...] [--against DIR] [--keep DIR]
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from igra import report
from igra.measure.constraint import RESOLUTION
from igra.verify import faults

EIGHT = "DFFHQNx1,DFFLQx4,DHLx2,DLLx1,ICGx3,SDFHx2,DFFASRHQNx1,ASYNC_DFFHx1"


def main() -> None:
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--jobs", type=int, default=os.cpu_count())
    p.add_argument("--cells", default=EIGHT)
    p.add_argument("--against", type=Path)
    p.add_argument("--keep", type=Path, help="characterise into this folder (kept) instead of a temporary one")
    args = p.parse_args()
    with tempfile.TemporaryDirectory() as tmp:
        if args.keep:
            tmp = str(args.keep)
            shutil.rmtree(tmp, ignore_errors=True)
        start = time.perf_counter()
        run = subprocess.run([sys.executable, "-m", "igra.cli", "characterize", "--cells", args.cells, "--out",
                              f"{tmp}/out", "--work", f"{tmp}/work", "--jobs", str(args.jobs)],
                             capture_output=True, text=True)
        if run.returncode != 0:
            sys.exit(f"characterisation failed: {run.stderr.strip().splitlines()[-1]}")
        wall = time.perf_counter() - start
        data = json.loads(Path(f"{tmp}/out/report.json").read_text())
        if args.against:
            compare(Path(f"{tmp}/out"), args.against, args.cells.split(","))
    solve = data["ngspice solve time (s)"]
    print(f"cells: {args.cells}")
    print(f"jobs: {args.jobs}; cold cache")
    print(f"transients simulated: {data['transients simulated']}; tables: {len(data['tables'])}")
    print(f"wall time: {wall:.1f} s ({wall / 60:.2f} min)")
    print(f"stages: {data['stage wall times (s)']}")
    print(f"ngspice solve time, summed over workers: {solve:.1f} s; "
          f"overhead ratio wall x jobs / solve: {wall * args.jobs / solve:.2f}")
    heavy = next(k for k in data if k.startswith("heavy runs"))
    print(f"Newton iterations per time point: {data['Newton iterations per time point']}; {heavy}: {data[heavy]}")
    groups = {kind: s for kind, s in data["summary"].items() if kind.endswith("checks")}
    points = [v for s in groups.values() for v in s.values()]
    if points:
        mean = report.mean_runs_per_point(points)
        print(f"constraint search: {mean:.2f} transients per grid point on average over "
              f"{sum(v['points'] for v in points)} points of {sum(v['tables'] for v in points)} tables "
              f"(max {max(v['runs_per_point_max'] for v in points)})")
    for kind, s in groups.items():
        print(f"  {kind}:")
        for tt, v in s.items():
            print(f"    {tt:24s} mean {v['runs_per_point_mean']:.2f}, max {v['runs_per_point_max']}")


def compare(out: Path, against: Path, cells: list[str]) -> None:
    """Largest |this run − earlier run| per timing_type and table over the cells, in the library unit."""
    worst: dict = {}
    for cell in cells:
        ref = against / f"{cell}.lib"
        if not ref.exists():
            print(f"against {against}: no file for {cell}")
            continue
        shifts, unpaired = faults.shifts(out / f"{cell}.lib", ref)
        for f in unpaired:
            print(f"against {against}: {f}")
        for key, found in shifts.items():
            worst[key] = max(worst.get(key, found), found)
    print(f"largest difference from {against} (search resolution {RESOLUTION * 1e12:g} ps):")
    for (tt, table), (v, where) in sorted(worst.items()):
        print(f"  {tt:24s} {table:18s} {v:.4f}  {where if v else ''}")


if __name__ == "__main__":
    main()
