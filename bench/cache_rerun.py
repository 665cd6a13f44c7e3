"""Benchmark: a cold characterisation of DFFHQNx1 against an identical rerun from the warm cache.

Prints both wall times (whole `igra characterize` commands, measured in this one run) and their ratio.
Usage: python bench/cache_rerun.py [--cells DFFHQNx1] [--jobs N]
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path


def run(cells: str, jobs: int, work: Path) -> tuple[float, str]:
    start = time.perf_counter()
    done = subprocess.run([sys.executable, "-m", "igra.cli", "characterize", "--cells", cells, "--out",
                           str(work / "out"), "--work", str(work), "--jobs", str(jobs)],
                          capture_output=True, text=True, check=True)
    return time.perf_counter() - start, done.stderr.strip().splitlines()[-1]


def main() -> None:
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--cells", default="DFFHQNx1")
    p.add_argument("--jobs", type=int, default=1, help="workers for both runs (default 1: the ratio of simulation to overhead)")
    args = p.parse_args()
    with tempfile.TemporaryDirectory() as tmp:
        work = Path(tmp)
        cold, cold_line = run(args.cells, args.jobs, work)
        warm, warm_line = run(args.cells, args.jobs, work)
    print(f"cells {args.cells}, jobs {args.jobs}")
    print(f"cold: {cold:7.2f} s  ({cold_line})")
    print(f"warm: {warm:7.2f} s  ({warm_line})")
    hits = re.search(r"\((\d+) % hits\)", warm_line)
    print(f"warm cache hits: {hits.group(1) if hits else '?'} %; cold/warm wall time ratio: {cold / warm:.1f}x")


if __name__ == "__main__":
    main()
