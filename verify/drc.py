"""Run the kit's DRC deck (run_drc.py --no_density) and count violations from the .lyrdb.

Many cells are checked in one run: ``place_library`` spaces them apart in one top cell, as
one kit run costs about as much as its start-up.
"""
from __future__ import annotations

import math
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb

from cellkit import cpu_count, kit
from .lyrdb import items, violations

PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")


def run_drc(gds: Path, top: str, run_dir: Path, cores: int | None = None) -> Counter[str]:
    """Violations per rule (both decks, --no_density) for ``top`` in ``gds``; the deck starts
    at most ``cores`` KLayout processes (default: every CPU we may use)."""
    cores = cores or cpu_count()
    script = kit.path(kit.RUN_DRC)
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "run_drc.log"
    with log.open("w") as fh:
        proc = subprocess.run([PYTHON, str(script), f"--path={gds}", f"--topcell={top}",
                               f"--run_dir={run_dir}", "--no_density", "--run_mode=flat",
                               # the deck's thread count defaults to the host's CPUs, not ours
                               f"--density_thr={cores}", f"--mp={cores}"],
                              stdout=fh, stderr=subprocess.STDOUT, env=kit.env())
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"kit DRC wrote no report (exit {proc.returncode}); see {log}")
    total: Counter[str] = Counter()
    for db in dbs:
        total.update(violations(db))
    if proc.returncode not in (0, 1) or (proc.returncode == 1) != (sum(total.values()) > 0):
        raise RuntimeError(f"kit DRC exit {proc.returncode} disagrees with {dict(total)}; see {log}")
    return total


def violation_items(run_dir: Path) -> list[tuple[str, str, str]]:
    out = []
    for db in sorted(run_dir.glob("*.lyrdb")):
        out.extend(items(db))
    return out


def place_library(layout: kdb.Layout, cells: list[kdb.Cell], top_name: str,
                  gap: float = 6.0, per_row: int = 12) -> kdb.Cell:
    """One top cell with every cell instantiated apart from the others (gap in um)."""
    top = layout.create_cell(top_name)
    x = y = 0.0
    row_h = 0.0
    for i, c in enumerate(cells):
        bb = c.dbbox()
        if i and i % per_row == 0:
            x, y = 0.0, y + row_h + gap
            row_h = 0.0
        # origins on whole micrometres keep every shape on the manufacturing grid
        ox, oy = math.ceil(x - bb.left), math.ceil(y - bb.bottom)
        top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(float(ox), float(oy))))
        x = ox + bb.right + gap
        row_h = max(row_h, bb.height())
    return top


if __name__ == "__main__":
    counts = run_drc(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]))
    print(dict(counts) or "clean")
    for it in violation_items(Path(sys.argv[3]))[:40]:
        print(it)
