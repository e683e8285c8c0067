"""Guard-ring closure check in KLayout Python (the user's own check, not a kit deck).

    python -m verify.rings [--gds X.gds --cell TOP ...]      # default: every library variant

Rule: every NMOS gate (GatPoly over Activ outside NWell) lies inside a hole of one ptap
polygon (Activ with pSD, outside NWell), and every PMOS gate (GatPoly over Activ inside NWell)
inside a hole of one ntap polygon (Activ inside NWell, without pSD). A ring with a segment
missing has no hole, so every device it should guard fails.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import klayout.db as kdb

from cellkit import tech


def _region(cell: kdb.Cell, name: str) -> kdb.Region:
    layout = cell.layout()
    idx = layout.find_layer(*tech.layer(name))
    if idx is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(idx)).merged()


def _holes(region: kdb.Region) -> kdb.Region:
    """Every hole of every polygon of ``region``, as filled polygons."""
    out = kdb.Region()
    for poly in region.each_merged():
        for h in range(poly.holes()):
            out.insert(kdb.Polygon(list(poly.each_point_hole(h))))
    return out


def layers(cell: kdb.Cell) -> dict[str, kdb.Region]:
    activ, poly = _region(cell, "Activ"), _region(cell, "GatPoly")
    nwell, psd = _region(cell, "NWell"), _region(cell, "pSD")
    gates = activ & poly
    return {
        "nmos_gates": gates - nwell,
        "pmos_gates": gates & nwell,
        "ptap": (activ & psd) - nwell,
        "ntap": (activ & nwell) - psd,
    }


def ring_failures(cell: kdb.Cell) -> list[str]:
    """Empty when every gate is enclosed by its closed tap ring; else one line per gate."""
    r = layers(cell)
    fails = []
    dbu = cell.layout().dbu
    for gates, tap, kind in ((r["nmos_gates"], r["ptap"], "NMOS gate not inside a closed ptap ring"),
                             (r["pmos_gates"], r["ntap"], "PMOS gate not inside a closed ntap ring")):
        holes = _holes(tap)
        # a gate must sit wholly inside one hole (outside() would also pass touching gates)
        for g in gates.each():
            if kdb.Region(g).not_inside(holes).is_empty():
                continue
            b = g.bbox()
            fails.append(f"{cell.name}: {kind} at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f})")
    return fails


def gate_count(cell: kdb.Cell) -> tuple[int, int]:
    r = layers(cell)
    return r["nmos_gates"].count(), r["pmos_gates"].count()


def remove_ring_segment(cell: kdb.Cell, kind: str = "ptap", length: float | None = None) -> kdb.Box:
    """Damage ``cell`` in place: delete the left side of its ``kind`` ring (between the
    corners, the whole ring width), flattening Activ first; with ``length`` (um) only a gap
    of that length in the middle of the side. Returns the removed box."""
    layout = cell.layout()
    tap = layers(cell)[kind]
    for poly in tap.each_merged():
        if poly.holes():
            hole = kdb.Polygon(list(poly.each_point_hole(0))).bbox()
            outer = poly.bbox()
            cut = kdb.Box(outer.left, hole.bottom, hole.left, hole.top)
            if length is not None:
                half, mid = int(round(length / layout.dbu / 2)), hole.center().y
                cut = kdb.Box(outer.left, mid - half, hole.left, mid + half)
            break
    else:
        raise ValueError(f"{cell.name} has no closed {kind} ring to damage")
    cell.flatten(True)
    idx = layout.find_layer(*tech.layer("Activ"))
    activ = kdb.Region(cell.shapes(idx)) - kdb.Region(cut)
    cell.shapes(idx).clear()
    cell.shapes(idx).insert(activ)
    return cut


def check_gds(gds: Path, cells: list[str] | None = None) -> dict[str, list[str]]:
    layout = kdb.Layout()
    layout.read(str(gds))
    names = cells or [c.name for c in layout.top_cells()]
    return {n: ring_failures(layout.cell(n)) for n in names}


def check_library(types: list[str] | None = None) -> dict[str, tuple[list[str], tuple[int, int]]]:
    """Every library variant, rebuilt from its module."""
    from cellkit import build
    from cellkit.cells import variants
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    out = {}
    for name, t, p in variants():
        if types and t not in types:
            continue
        cell = build.draw(layout, t, p, name)
        out[name] = (ring_failures(cell), gate_count(cell))
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--cell", action="append")
    ap.add_argument("--types")
    args = ap.parse_args(argv)
    t0 = time.time()
    bad = 0
    if args.gds:
        for name, fails in check_gds(args.gds, args.cell).items():
            print(f"{name:28s} {'ok' if not fails else 'FAIL'}")
            for f in fails:
                print("   ", f)
            bad += bool(fails)
    else:
        for name, (fails, (nn, np_)) in check_library(args.types.split(",") if args.types else None).items():
            print(f"{name:28s} {nn:3d} NMOS {np_:3d} PMOS gates  {'ok' if not fails else 'FAIL'}")
            for f in fails:
                print("   ", f)
            bad += bool(fails)
    print(f"rings: {bad} failing cell(s), {time.time() - t0:.1f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
