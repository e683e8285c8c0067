"""Build every cell of the sweep and check it with the kit's decks: one DRC run for all cells
spaced apart, one DRC run for the abutment arrays, and one LVS run per cell (in parallel
processes).

    python -m verify.library [--seed N] [--random N] [--out build/verify] [--jobs N]

The sweep, per cell type (cellkit/cells/_sweep.py draws it from each module's ``pick``):

* its library variants;
* the corners: per flavour and domain the cell has, every parameter at its low end, and
  every one at its high end (where that is refused, e.g. too wide for a VDDL cell, the sets
  that back off one parameter at a time until the generator takes them);
* the end sets: per flavour and domain, each parameter at each end of its range with the
  others random;
* ``DEFAULT_RANDOM`` random sets, every parameter uniform over its whole declared range,
  jointly (a set the generator refuses is drawn again);
* the parameter sets committed in tests/cases/long_channel.py (issue 23).

How many random sets: a defect that covers a share p = 2 % of a cell type's declared space
(as the random draw weighs it) escapes one random set with probability 1 - p, and all N with
(1 - p)^N. Found with at least 95 %: 1 - 0.98^N >= 0.95, N >= ln 0.05 / ln 0.98 = 148.3, so
N = 149 per cell type (1 - 0.98^149 = 0.9507; 148 would give 0.9497). The seed is fixed
(DEFAULT_SEED, or LHC_SEED) and printed, so a failure found once is found again.

``make check`` (this module) runs LVS over every cell of the sweep; the test suite's fixture
runs the same DRC over every cell and LVS over ``ci_lvs_share``.
"""
from __future__ import annotations

import argparse
import importlib.util
import json
import math
import os
import random
import time
from collections import Counter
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

REPO = Path(__file__).resolve().parent.parent
DEFAULT_SEED = 20261216
DEFECT_SHARE = 0.02  # a defect covering this share of a cell type's space ...
FIND_PROBABILITY = 0.95  # ... is found with at least this probability in one run
DEFAULT_RANDOM = math.ceil(math.log(1 - FIND_PROBABILITY) / math.log(1 - DEFECT_SHARE))  # 149
COMMITTED = REPO / "tests" / "cases" / "long_channel.py"
ORIGINS = ("variant", "corner", "end", "random", "case")


@dataclass
class Case:
    name: str
    cell_type: str
    params: Any
    origin: str  # one of ORIGINS


def committed_sets() -> list[tuple[str, str, Any]]:
    """(name, cell type, params) of the sets committed in tests/cases/long_channel.py."""
    spec = importlib.util.spec_from_file_location("lhc_long_channel_cases", COMMITTED)
    assert spec and spec.loader
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.cases()


def cases(seed: int, n_random: int, types: list[str] | None = None) -> list[Case]:
    """The whole sweep, in a fixed order for a given seed; a set drawn twice is kept once."""
    keep = set(types or REGISTRY)
    out = [Case(name, t, p, "variant") for name, t, p in variants() if t in keep]
    rng = random.Random(seed)
    for cell_type, mod in REGISTRY.items():
        if cell_type not in keep:
            continue
        seen = {c.params for c in out if c.cell_type == cell_type}
        drawn = [("corner", p) for p in mod.extremes()] + [("end", p) for p in mod.ends(rng)] + \
                [("random", mod.sweep(rng)) for _ in range(n_random)]
        counts: dict[str, int] = {}
        for origin, p in drawn:
            if origin != "random" and p in seen:
                continue
            seen.add(p)
            k = counts[origin] = counts.get(origin, 0) + 1
            out.append(Case(f"{origin[0]}_{cell_type}_{k - 1}", cell_type, p, origin))
    out += [Case(name, t, p, "case") for name, t, p in committed_sets() if t in keep]
    return out


def ci_lvs_share(all_cases: list[Case]) -> list[Case]:
    """The cells the test suite runs LVS on (``make check`` runs it on all of them): the
    variants, the corners, the committed sets, and the first random set of every cell type x
    flavour x domain; not the end sets nor the other random sets."""
    out, taken = [], set()
    for c in all_cases:
        if c.origin == "end":
            continue
        if c.origin == "random":
            key = (c.cell_type, getattr(c.params, "flavour", None), getattr(c.params, "domain", None))
            if key in taken:
                continue
            taken.add(key)
        out.append(c)
    return out


def coverage_gaps(all_cases: list[Case]) -> list[str]:
    """What the sweep misses: per cell type, a numeric parameter never at its low or high end
    (the end of its declared range at that set's own flavour, domain and ring), or a value of
    an enumerated parameter (``CHOICES``) never taken. Empty when the sweep reaches them all."""
    grid = tech.rule("grid")
    out = []
    for cell_type, mod in REGISTRY.items():
        mine = [c.params for c in all_cases if c.cell_type == cell_type]
        reached: dict[str, set[str]] = {}
        for p in mine:
            for name, (lo, hi) in mod.ranges(p).items():
                v = getattr(p, name)
                # an end off the parameter's grid is reached by the first value inside it
                for end, at in (("low", lo), ("high", hi)):
                    if abs(v - at) < grid - 1e-9:
                        reached.setdefault(name, set()).add(end)
        for name in mod.ranges(mine[0]) if mine else ():
            for end in ("low", "high"):
                if end not in reached.get(name, set()):
                    out.append(f"{cell_type}: {name} never at its {end} end")
        mixed = getattr(mod, "MIXED", None)  # a choice that draws values, not one value
        for name, values in mod.CHOICES.items():
            taken = {getattr(p, name) for p in mine}
            out += [f"{cell_type}: {name}={v!r} never taken" for v in values
                    if v != mixed and v not in taken]
            if mixed in values and not taken - set(values):
                out.append(f"{cell_type}: {name} never {mixed}")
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


# a kit DRC run keeps one process on its extra-rules deck (sg13g2_maximal.drc) from start to
# end; the rule tables need at least one more, or they queue behind it
DRC_PROCESSES_MIN = 2


def run_both_drc(gds: Path, out: Path, cores: int) -> tuple[Counter[str], Counter[str]]:
    """The kit DRC over every cell (LHC_ALL) and over the abutment arrays (LHC_ABUT): side by
    side, half the cores each, where each half still gives a run ``DRC_PROCESSES_MIN``
    processes; else one after the other with every core. Over the whole sweep the extra-rules
    deck of the LHC_ALL run alone takes most of its time (the header blocks), so one process
    for that run would leave all of its rule tables waiting behind the deck."""
    if cores // 2 >= DRC_PROCESSES_MIN:
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(run_drc, gds, top, out / sub, cores // 2)
                    for top, sub in (("LHC_ALL", "drc_all"), ("LHC_ABUT", "drc_abut"))]
            return runs[0].result(), runs[1].result()
    return (run_drc(gds, "LHC_ALL", out / "drc_all", cores),
            run_drc(gds, "LHC_ABUT", out / "drc_abut", cores))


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
    print(f"sweep seed {args.seed} (LHC_SEED), {args.random} random sets per cell type", flush=True)
    t0 = time.time()
    gds, all_cases, groups = build_all(args.out, args.seed, args.random, types)
    t1 = time.time()
    drc_all_v, drc_abut_v = run_both_drc(gds, args.out, args.jobs)
    t2 = time.time()
    lvs = check_lvs(gds, all_cases, args.out, args.jobs)
    t3 = time.time()
    summary = {
        "seed": args.seed,
        "random_per_type": args.random,
        "cells": [{"name": c.name, "type": c.cell_type, "origin": c.origin,
                   "params": asdict(c.params), "lvs_match": lvs[c.name]} for c in all_cases],
        "drc_all": dict(drc_all_v),
        "drc_abutment": dict(drc_abut_v),
        "abutment_groups": [list(g) for g in groups],
        "drc_items": [list(i) for i in violation_items(args.out / "drc_all")[:50]],
        "abut_items": [list(i) for i in violation_items(args.out / "drc_abut")[:50]],
        "seconds": {"build": round(t1 - t0, 1), "drc": round(t2 - t1, 1),
                    "lvs": round(t3 - t2, 1)},
    }
    (args.out / "summary.json").write_text(json.dumps(summary, indent=1))
    bad = [c.name for c in all_cases if not lvs[c.name]]
    print(f"{len(all_cases)} cells; DRC {sum(drc_all_v.values())} violations {dict(drc_all_v)}; "
          f"abutment {sum(drc_abut_v.values())} {dict(drc_abut_v)}; LVS mismatches {bad}; "
          f"build {t1 - t0:.1f} s, DRC {t2 - t1:.1f} s, LVS {t3 - t2:.1f} s")
    return 0 if not bad and not drc_all_v and not drc_abut_v else 1


if __name__ == "__main__":
    raise SystemExit(main())
