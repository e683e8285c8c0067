"""Build every cell (library variants, the seeded random sweep and the range extremes) and
check them with the kit's decks: one DRC run for all cells spaced apart, one DRC run for the
abutment arrays, and one LVS run per cell (in parallel processes).

    python -m verify.library [--seed N] [--random N] [--out build/verify]
"""
from __future__ import annotations

import argparse
import json
import os
import random
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Any

import klayout.db as kdb

from cellkit import build, cpu_count, tech, template
from cellkit.cells import REGISTRY, variants
from .drc import place_library, run_drc, violation_items
from .lvs import run_lvs
from .schematic import render

DEFAULT_SEED = 20261216
DEFAULT_RANDOM = 20


@dataclass
class Case:
    name: str
    cell_type: str
    params: Any
    origin: str  # "variant" | "random" | "extreme"


def cases(seed: int, n_random: int, types: list[str] | None = None) -> list[Case]:
    keep = set(types or REGISTRY)
    out = [Case(name, t, p, "variant") for name, t, p in variants() if t in keep]
    rng = random.Random(seed)
    for cell_type, mod in REGISTRY.items():
        if cell_type not in keep:
            continue
        for i, p in enumerate(mod.extremes()):
            out.append(Case(f"x_{cell_type}_{i}", cell_type, p, "extreme"))
        for i in range(n_random):
            out.append(Case(f"r_{cell_type}_{i}", cell_type, mod.sweep(rng), "random"))
    return out


def abutment_rows(layout: kdb.Layout, cells: list[kdb.Cell], top: kdb.Cell, y0: float,
                  seq: list[tuple[kdb.Cell, bool]] | None = None) -> float:
    """Three rows: every ordered pair of ``cells`` abutted, plain and mirrored (or the given
    sequence of (cell, mirrored)), with the rows above and below flipped so rails and ring
    segments are shared. Returns the next free y."""
    h = template.CELL_HEIGHT
    if seq is None:
        seq = []
        for a in cells:
            for b in cells:
                seq += [(a, False), (b, False), (a, True), (b, True)]
    # row 0 upright; row -1 flipped below (shares VSS); row +1 flipped above (shares VDD)
    for row, (mirror_y, y_shift, order) in enumerate(((False, 0.0, 1), (True, 0.0, -1), (True, 2 * h, 1))):
        x = 0.0
        items = seq if order == 1 else list(reversed(seq))
        for cell, mirror_x in items:
            wdt = _boundary_width(cell)
            # mirror_x: flip left-right about the cell's own centre
            rot_mirror = kdb.DTrans(kdb.DTrans.M90 if mirror_x else kdb.DTrans.R0)
            if mirror_y:
                rot_mirror = kdb.DTrans(kdb.DTrans.M0) * rot_mirror
            disp = kdb.DVector(x + (wdt if mirror_x else 0.0), y0 + y_shift)
            top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(disp) * rot_mirror))
            x += wdt
    return y0 + 4 * h


def _boundary_width(cell: kdb.Cell) -> float:
    layout = cell.layout()
    idx = layout.find_layer(*tech.layer("prBoundary"))
    return cell.dbbox_per_layer(idx).width()


def build_all(out: Path, seed: int, n_random: int,
              types: list[str] | None = None) -> tuple[Path, list[Case], list[str]]:
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    all_cases = cases(seed, n_random, types)
    cells = [build.draw(layout, c.cell_type, c.params, c.name) for c in all_cases]
    place_library(layout, cells, "LHC_ALL")
    # abutment: library variants grouped by (domain, flavour), which may share wells
    # a domain-boundary cell (EDGE_DOMAINS = (left, right), the converter) sits between a cell
    # of its left domain and one of its right domain, never mirrored
    groups: dict[tuple[str, str], list[kdb.Cell]] = {}
    boundary: list[tuple[kdb.Cell, tuple[str, str], str]] = []
    for c, cell in zip(all_cases, cells):
        if c.origin != "variant":
            continue
        edges = getattr(REGISTRY[c.cell_type], "EDGE_DOMAINS", None)
        flavour = getattr(c.params, "flavour", "lv")
        if edges:
            boundary.append((cell, edges, flavour))
            continue
        groups.setdefault((getattr(c.params, "domain", "VDD"), flavour), []).append(cell)
    abut = layout.create_cell("LHC_ABUT")
    y = 0.0
    for key in sorted(groups):
        y = abutment_rows(layout, groups[key], abut, y) + 10.0
    for cell, (left, right), flavour in boundary:
        seq = [(n, False) for n in groups.get((left, flavour), [])] + [(cell, False)] + \
              [(n, False) for n in groups.get((right, flavour), [])]
        y = abutment_rows(layout, [], abut, y, seq) + 10.0
    out.mkdir(parents=True, exist_ok=True)
    gds = out / "library_check.gds"
    layout.write(str(gds))
    return gds, all_cases, sorted(groups)


def has_devices(netlist: str) -> bool:
    return any(line.strip()[:1].upper() in ("M", "X", "R", "C", "D", "Q")
               for line in netlist.splitlines() if not line.startswith("."))


def check_lvs(gds: Path, all_cases: list[Case], out: Path, jobs: int) -> dict[str, bool]:
    """LVS verdict per cell. The kit deck extracts no circuit from a cell without devices
    (fill, tap), so such a cell's schematic (supply ports only) is checked by the cell's own
    ``supply_problems`` connectivity check instead: rails separate, every tap on its supply."""
    layout = kdb.Layout()
    layout.read(str(gds))

    def one(c: Case) -> tuple[str, bool]:
        netlist = render(c.cell_type, c.name, c.params)
        if not has_devices(netlist):
            problems = REGISTRY[c.cell_type].supply_problems(
                layout, layout.cell(c.name), getattr(c.params, "domain", "VDD"))
            return c.name, not problems
        run_dir = out / "lvs" / c.name
        run_dir.mkdir(parents=True, exist_ok=True)
        net = run_dir / f"{c.name}.cdl"
        net.write_text(netlist)
        return c.name, run_lvs(gds, c.name, net, run_dir)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, all_cases))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--seed", type=int, default=int(os.environ.get("LHC_SEED", DEFAULT_SEED)))
    ap.add_argument("--random", type=int, default=DEFAULT_RANDOM)
    ap.add_argument("--out", type=Path, default=Path("build/verify"))
    ap.add_argument("--jobs", type=int, default=cpu_count() or 2)
    ap.add_argument("--types", help="comma-separated cell types (default: all)")
    args = ap.parse_args(argv)
    types = args.types.split(",") if args.types else None
    print(f"sweep seed {args.seed}, {args.random} random sets per cell type", flush=True)
    t0 = time.time()
    gds, all_cases, groups = build_all(args.out, args.seed, args.random, types)
    t1 = time.time()
    # the two DRC runs side by side (half the jobs each), then LVS on every job
    with ThreadPoolExecutor(max_workers=2) as pool:
        drc_all = pool.submit(run_drc, gds, "LHC_ALL", args.out / "drc_all", max(1, args.jobs // 2))
        drc_abut = pool.submit(run_drc, gds, "LHC_ABUT", args.out / "drc_abut", max(1, args.jobs // 2))
        drc_all_v, drc_abut_v = drc_all.result(), drc_abut.result()
    lvs = check_lvs(gds, all_cases, args.out, args.jobs)
    t2 = time.time()
    summary = {
        "seed": args.seed,
        "cells": [{"name": c.name, "type": c.cell_type, "origin": c.origin,
                   "params": asdict(c.params), "lvs_match": lvs[c.name]} for c in all_cases],
        "drc_all": dict(drc_all_v),
        "drc_abutment": dict(drc_abut_v),
        "abutment_groups": [list(g) for g in groups],
        "drc_items": [list(i) for i in violation_items(args.out / "drc_all")[:50]],
        "abut_items": [list(i) for i in violation_items(args.out / "drc_abut")[:50]],
        "seconds": {"build": round(t1 - t0, 1), "drc_lvs": round(t2 - t1, 1)},
    }
    (args.out / "summary.json").write_text(json.dumps(summary, indent=1))
    bad = [c.name for c in all_cases if not lvs[c.name]]
    print(f"{len(all_cases)} cells; DRC {sum(drc_all_v.values())} violations {dict(drc_all_v)}; "
          f"abutment {sum(drc_abut_v.values())} {dict(drc_abut_v)}; LVS mismatches {bad}; "
          f"build {t1 - t0:.1f} s, checks {t2 - t1:.1f} s")
    return 0 if not bad and not drc_all_v and not drc_abut_v else 1


if __name__ == "__main__":
    raise SystemExit(main())
