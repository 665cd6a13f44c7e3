"""The `igra` command: thin argument handling over the pipeline."""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from . import report
from .cache import Cache, CacheError
from .characterize import Characterizer, Options
from .discover import RecognitionError
from .kit import CORNERS, FLAVOURS, KitError
from .liberty.shipped import LibertyReadError
from .netlist import NetlistError
from .spice import SpiceError
from .waveform import SHAPES

EXPECTED = (KitError, NetlistError, LibertyReadError, RecognitionError, SpiceError, CacheError)


def _characterize(args) -> int:
    work = Path(args.work)
    cache = work / "cache.sqlite"
    if args.rebuild_cache:
        Cache.rebuild(cache).close()
    else:
        Cache(cache).close()   # a corrupt cache is reported before any simulation
    out = Path(args.out)
    opts = Options(cells=args.cells.split(","), flavour=args.flavour, corner=args.corner,
                   netlist_kind=args.netlist, out=out, jobs=args.jobs, shape=args.input_shape, work=work)
    ch = Characterizer(opts)
    start = time.monotonic()
    results = ch.run()
    paths = ch.write(results)
    rows = report.table_rows(results)
    stats = ch.stats
    context = {"kit": f"ASAP7 {ch.kit.flavour} flavour, {ch.kit.corner} corner, {ch.kit.netlist_kind} netlist "
                      f"({ch.kit.netlist.name})",
               "inputs": ch.shape.describe(),
               "delay grid": " × ".join(str(len(ix)) for ix in ch.template.indices) + f" ({ch.template.name})",
               "transients simulated": stats.simulated, "answered from cache": stats.cached,
               "ngspice solve time (s)": round(stats.solve_seconds, 1),
               "wall time (s)": round(time.monotonic() - start, 1), "jobs": args.jobs}
    md = Path(args.report) if args.report else out / "report.md"
    report.write(md, md.with_suffix(".json"), f"Igra characterisation, {ch.kit.tag}", context, rows)
    for p in paths:
        print(p)
    print(md)
    total = stats.simulated + stats.cached
    print(f"{stats.simulated} transients simulated, {stats.cached} of {total} from cache "
          f"({100 * stats.cached / max(total, 1):.0f} % hits)", file=sys.stderr)
    return 0


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="igra", description=__doc__)
    sub = p.add_subparsers(dest="command", required=True)
    c = sub.add_parser("characterize", help="measure a cell's tables with ngspice and write Liberty")
    c.add_argument("--cells", required=True, help="comma-separated cell names, e.g. DFFHQNx1,DHLx2")
    c.add_argument("--flavour", default="R", choices=FLAVOURS)
    c.add_argument("--corner", default="TT", choices=CORNERS)
    c.add_argument("--netlist", default="extracted", choices=("extracted", "plain"),
                   help="extracted .sp with parasitics (default) or plain .cdl")
    c.add_argument("--input-shape", default="driver", choices=SHAPES,
                   help="the library's normalized_driver_waveform (default) or a linear ramp")
    c.add_argument("--out", required=True, help="folder for <CELL>.lib and report.md/json")
    c.add_argument("--report", help="report path (.md; the .json goes beside it); default OUT/report.md")
    c.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    c.add_argument("--work", default="work", help="folder for the cache and failed decks (git-ignored)")
    c.add_argument("--rebuild-cache", action="store_true", help="delete the cache and start it afresh")
    c.set_defaults(func=_characterize)
    return p


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.func(args)
    except EXPECTED as exc:
        print(f"igra: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
