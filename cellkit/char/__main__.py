"""Full characterisation: python -m cellkit.char [--corners C ...] [--cells T ...] [-j N]

Writes lib/char_<corner>.json (merged with the committed one when only some cells are
re-run), then the Liberty files with python -m cellkit.views.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .. import cpu_count
from . import corners, results, simulate


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corners", nargs="*", default=None)
    ap.add_argument("--cells", nargs="*", default=None, help="cell types or library cell names")
    ap.add_argument("-j", "--jobs", type=int, default=cpu_count())
    ap.add_argument("--out", type=Path, default=results.LIB)
    ap.add_argument("--probe-points", type=int, default=simulate.PROBE_POINTS,
                    help="probe time step = slot / this (recorded in the results)")
    ap.add_argument("--no-constraints", action="store_true",
                    help="leave the flop's setup/hold/recovery/removal/pulse widths out")
    args = ap.parse_args(argv)
    t0 = time.time()
    infos = simulate.infos(args.cells)
    for c in corners.corners():
        if args.corners and c.name not in args.corners:
            continue
        simulate.PROBE_POINTS = args.probe_points
        data = simulate.characterise(infos, c, args.jobs, constrain=not args.no_constraints)
        old = results.load(c.name, args.out) if args.cells and results.path(c.name, args.out).exists() else None
        print(f"wrote {results.save(results.merge(old, data), c.name, args.out)}")
    print(f"characterisation: {time.time() - t0:.0f} s with {args.jobs} parallel ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
