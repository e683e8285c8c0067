"""Guard-ring closure check in KLayout Python (the user's own check, not a kit deck).

    python -m verify.rings [--types inv,fill]       # every library variant, rebuilt
    python -m verify.rings --gds build/test/library/library_check.gds [--cell NAME ...]
        # a sweep GDS: each swept cell by its name (its parameters from the sweep's seed,
        # --seed/--random) and every instance of the abutment arrays (LHC_ABUT)

A cell fails when any of its rings has a gap, down to one grid step, in any segment. Three
rules, each saying what a ring must enclose or where it must lie, so that none takes the tap
Activ under test as the word on where a ring belongs:

1. Template rings, in every cell with or without devices (fills, taps, spacers). Each row
   frame of a cell, a prBoundary box one row (``template.CELL_HEIGHT``) high that holds no
   smaller one (a cell built of framed parts, the converter, has one per part), gets the two
   rings ``Frame`` draws: ptap from y = -w/2 to the ptap inner edge + w, ntap from the ntap
   inner edge - w to the row height + w/2, both from x = -w/2 to the box width + w/2, ``w`` the
   cell's ``ring_w`` parameter. The ring's band (outline less its hole) must be covered by tap
   Activ of its kind: ptap = Activ & pSD - NWell, ntap = Activ & NWell - pSD. A cell too
   narrow for a ring with a hole draws the outline solid; the band is part of the block, so
   the same rule holds. The numbers come from ``Frame(ring_w, domain, flavour)`` and the
   prBoundary, never from the Activ.
2. Device rings: every NMOS gate (GatPoly over Activ outside NWell) inside a hole of a ptap
   polygon, every PMOS gate inside a hole of an ntap polygon (a cut ring has no hole).
3. Well rings: every NWell island (a well wholly inside the cell's prBoundary, which no
   neighbour shares: the header's stage wells) inside a hole of a ptap polygon.

In an abutment array (``array_failures``) the rules hold for every instance against the merged
tap Activ of the whole array: abutted and flipped cells share their outer segments, so a
segment is whole when the union of the neighbours' Activ covers the instance's band.
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Callable, Iterable

import klayout.db as kdb

from cellkit import tech, template
from cellkit.frame import Frame

KINDS = ("ptap", "ntap")
SIDES = ("left", "right", "bottom", "top")
ARRAY_TOP = "LHC_ABUT"


def _region(cell: kdb.Cell, name: str) -> kdb.Region:
    layout = cell.layout()
    idx = layout.find_layer(*tech.layer(name))
    if idx is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(idx)).merged()  # merged first: the booleans run faster


def holes(region: kdb.Region) -> kdb.Region:
    """Every hole of every polygon of ``region``, as filled polygons."""
    out = kdb.Region()
    for poly in region.each_merged():
        for h in range(poly.holes()):
            out.insert(kdb.Polygon(list(poly.each_point_hole(h))))
    return out


def layers(cell: kdb.Cell) -> dict[str, kdb.Region]:
    """Gates and tap Activ of ``cell`` with everything under it, merged (dbu)."""
    activ, poly = _region(cell, "Activ"), _region(cell, "GatPoly")
    out = taps(cell, activ)
    gates = activ & poly
    out.update(nmos_gates=gates - out["nwell"], pmos_gates=gates & out["nwell"])
    return out


def taps(cell: kdb.Cell, activ: kdb.Region | None = None) -> dict[str, kdb.Region]:
    """ptap = Activ & pSD - NWell, ntap = Activ & NWell - pSD (and the NWell), merged."""
    activ = _region(cell, "Activ") if activ is None else activ
    nwell, psd = _region(cell, "NWell"), _region(cell, "pSD")
    return {"ptap": (activ & psd) - nwell, "ntap": (activ & nwell) - psd, "nwell": nwell}


def gate_count(cell: kdb.Cell) -> tuple[int, int]:
    r = layers(cell)
    return r["nmos_gates"].count(), r["pmos_gates"].count()


# ---------------------------------------------------------------- where the rings must be

@dataclass
class Expected:
    """What the rings of one cell must guard, in the cell's own coordinates (dbu)."""

    bands: dict[str, kdb.Region]  # rule 1: the template's ring bands, per tap kind
    gates: dict[str, kdb.Region]  # rule 2: the gates each tap kind must ring (NMOS: ptap)
    islands: kdb.Region  # rule 3: NWell islands (ringed by ptap)
    problems: list[str]  # why the rings could not be placed (no prBoundary, bad parameters)


def _boundaries(cell: kdb.Cell) -> list[kdb.Box]:
    layout = cell.layout()
    idx = layout.find_layer(*tech.layer("prBoundary"))
    if idx is None:
        return []
    boxes = set()
    it = cell.begin_shapes_rec(idx)
    while not it.at_end():
        boxes.add(it.shape().bbox().transformed(it.trans()))
        it.next()
    return sorted(boxes)


def row_frames(cell: kdb.Cell) -> list[kdb.Box]:
    """The prBoundary boxes one row high that hold no smaller box: one per framed part."""
    boxes = _boundaries(cell)
    h = round(template.CELL_HEIGHT / cell.layout().dbu)
    return [b for b in boxes
            if b.height() == h and not any(o != b and o.inside(b) for o in boxes)]


def frame_of(params: object) -> Frame:
    """The frame the template draws for a cell of these parameters. A cell type without a
    flavour field draws lv frames (as verify.library groups it); the domain moves no ring."""
    return _frame(params.ring_w, getattr(params, "domain", template.DOMAINS[0]),
                  getattr(params, "flavour", "lv"))


@lru_cache(maxsize=None)
def _frame(ring_w: float, domain: str, flavour: str) -> Frame:
    return Frame(ring_w, domain, flavour)  # a sweep has few ring widths: read the rules once


def ring_bands(frame: Frame, box: kdb.DBox) -> dict[str, tuple[kdb.DBox, kdb.DBox | None]]:
    """(outline, hole) per tap kind of the frame drawn in ``box`` (um); hole None where the
    cell is too narrow for one (the solid one-site cells)."""
    w = frame.w
    x0, x1 = box.left - w / 2, box.right + w / 2
    hx0, hx1 = box.left + w / 2, box.right - w / 2
    y = box.bottom
    spans = {"ptap": ((-w / 2, frame.ptap_inner[1] + w), frame.ptap_inner),
             "ntap": ((frame.ntap_inner[0] - w, frame.height + w / 2), frame.ntap_inner)}
    out = {}
    for kind, ((o0, o1), (i0, i1)) in spans.items():
        outline = kdb.DBox(x0, y + o0, x1, y + o1)
        hole = kdb.DBox(hx0, y + i0, hx1, y + i1) if hx1 > hx0 and i1 > i0 else None
        out[kind] = (outline, hole)
    return out


def expected(cell: kdb.Cell, params: object | None,
             lay: dict[str, kdb.Region] | None = None) -> Expected:
    """Where ``cell`` (drawn with ``params``) must have whole rings: the bands from the
    template's frame numbers, the ring width of ``params`` and the cell's prBoundary; the
    gates and well islands its rings must enclose. ``lay``: the cell's ``layers`` if known."""
    dbu = cell.layout().dbu
    lay = layers(cell) if lay is None else lay
    bands = {k: kdb.Region() for k in KINDS}
    problems: list[str] = []
    boundaries = _boundaries(cell)
    if not boundaries:
        problems.append("no prBoundary: the template's rings cannot be placed")
    frames = row_frames(cell)
    frames_um: list[kdb.DBox] = []
    if frames:
        try:
            if params is None:
                raise ValueError("no parameter set for this cell (ring width unknown)")
            frame = frame_of(params)
        except (ValueError, AttributeError) as e:  # ParameterError is a ValueError
            problems.append(f"rings not placed: {e}")
        else:
            frames_um = [b.to_dtype(dbu) for b in frames]
    for box in frames_um:
        for kind, (outline, hole) in ring_bands(frame, box).items():
            band = kdb.Region(outline.to_itype(dbu))
            if hole is not None:
                band -= kdb.Region(hole.to_itype(dbu))
            bands[kind] += band
    islands = kdb.Region()
    if boundaries:
        bound = kdb.Box()
        for b in boundaries:
            bound += b
        for poly in lay["nwell"].each_merged():
            pb = poly.bbox()
            if pb.left > bound.left and pb.right < bound.right and pb.bottom > bound.bottom \
                    and pb.top < bound.top:
                islands.insert(poly)
    return Expected({k: v.merged() for k, v in bands.items()},
                    {"ptap": lay["nmos_gates"], "ntap": lay["pmos_gates"]},
                    islands, problems)


# ---------------------------------------------------------------- the check

Placed = tuple[str, Expected, kdb.ICplxTrans]
GATE = {"ptap": "NMOS", "ntap": "PMOS"}


def _union(placed: list[Placed], part: Callable[[Expected], kdb.Region]) -> kdb.Region:
    out = kdb.Region()
    for _, exp, t in placed:
        out.insert(part(exp).transformed(t))
    return out


def _blame(placed: list[Placed], part: Callable[[Expected], kdb.Region], bad: kdb.Region,
           text: str, dbu: float) -> list[str]:
    """One line per placed cell whose ``part`` meets ``bad``: its name, ``text``, where."""
    if bad.is_empty():
        return []
    out = []
    where = bad.bbox()
    for name, exp, t in placed:
        mine = part(exp)
        if mine.is_empty() or not mine.bbox().transformed(t).overlaps(where):
            continue
        here = mine.transformed(t) & bad
        if not here.is_empty():
            b = here.bbox()
            out.append(f"{name}: {text} at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f})"
                       f"..({b.right * dbu:.3f}, {b.top * dbu:.3f})")
    return out or [f"?: {text} at {where}"]


def _outside(shapes: kdb.Region, holes: kdb.Region) -> kdb.Region:
    """The polygons of ``shapes`` not wholly inside ``holes``. A boolean first (fast: nearly
    always empty); a connected polygon within the holes lies in one of them, since the holes
    of one tap kind never touch."""
    rest = shapes - holes
    return kdb.Region() if rest.is_empty() else shapes.interacting(rest)


def placement_failures(tap: dict[str, kdb.Region], placed: list[Placed], dbu: float) -> list[str]:
    """Failures of the three rules for the cells ``placed`` (name, expectation, placement)
    over the merged tap Activ ``tap`` of their layout; empty when every ring holds."""
    fails = [f"{name}: {p}" for name, exp, _ in placed for p in exp.problems]
    hole = {k: holes(tap[k]) for k in KINDS}
    for kind in KINDS:
        # rule 1: every template band covered by tap Activ of its kind
        missing = _union(placed, lambda e: e.bands[kind]) - tap[kind]
        fails += _blame(placed, lambda e: e.bands[kind], missing, f"{kind} ring open", dbu)
        # rule 2: gates inside a hole of their ring
        bad = _outside(_union(placed, lambda e: e.gates[kind]), hole[kind])
        fails += _blame(placed, lambda e: e.gates[kind], bad,
                        f"{GATE[kind]} gate(s) not inside a closed {kind} ring", dbu)
    # rule 3: well islands inside a hole of a ptap ring
    bad = _outside(_union(placed, lambda e: e.islands), hole["ptap"])
    fails += _blame(placed, lambda e: e.islands, bad, "NWell island not inside a closed ptap ring", dbu)
    return fails


def ring_failures(cell: kdb.Cell, params: object | None,
                  lay: dict[str, kdb.Region] | None = None) -> list[str]:
    """Empty when every ring of ``cell`` (drawn with ``params``) is whole; else one line each.
    ``lay``: the cell's ``layers`` if known."""
    lay = layers(cell) if lay is None else lay
    return placement_failures(lay, [(cell.name, expected(cell, params, lay), kdb.ICplxTrans())],
                              cell.layout().dbu)


def instance_name(cell_name: str, t: kdb.ICplxTrans, dbu: float) -> str:
    """How failures name an instance: cell and placement (rotation/mirror, origin in um)."""
    return f"{cell_name}@[{t.to_itrans(dbu)}]"


def array_failures(top: kdb.Cell, params: dict[str, object]) -> tuple[list[str], int]:
    """The rules for every instance of ``top`` (an abutment array: one level of cells named in
    ``params``) against the array's merged tap Activ. Each cell's bands, gates and islands
    are found once and placed by its instances. Returns (failures, instances)."""
    cache: dict[int, Expected] = {}
    placed: list[Placed] = []
    dbu = top.layout().dbu
    for inst in top.each_inst():
        cell = inst.cell
        if cell.cell_index() not in cache:
            cache[cell.cell_index()] = expected(cell, params.get(cell.name))
        for t in inst.cell_inst.each_cplx_trans():
            placed.append((instance_name(cell.name, t, dbu), cache[cell.cell_index()], t))
    return placement_failures(taps(top), placed, dbu), len(placed)


# ---------------------------------------------------------------- damage (for the tests)

def gap_cuts(cell: kdb.Cell, kind: str, side: str, ring_w: float) -> list[kdb.Box]:
    """A gap one grid step (tech.rule("grid")) long across the ``side`` segment of every
    ``kind`` ring drawn in ``cell``, at the middle of that side, found from the drawn Activ:
    around each hole, the Activ run from the hole's side outward; a solid block (a ring too
    narrow for a hole) is cut across its outer ``ring_w`` (um) band. One box per segment."""
    dbu = cell.layout().dbu
    g = round(tech.rule("grid") / dbu)
    w = round(ring_w / dbu)
    cuts: set[kdb.Box] = set()
    for poly in layers(cell)[kind].each_merged():
        pb = poly.bbox()
        if not poly.holes():
            cy, cx = pb.center().y, pb.center().x
            cuts.add({"left": kdb.Box(pb.left, cy, pb.left + w, cy + g),
                      "right": kdb.Box(pb.right - w, cy, pb.right, cy + g),
                      "bottom": kdb.Box(cx, pb.bottom, cx + g, pb.bottom + w),
                      "top": kdb.Box(cx, pb.top - w, cx + g, pb.top)}[side])
            continue
        shape = kdb.Region(poly)
        for h in range(poly.holes()):
            hb = kdb.Polygon(list(poly.each_point_hole(h))).bbox()
            cy, cx = hb.center().y, hb.center().x
            strip = {"left": kdb.Box(pb.left, cy, cx, cy + g), "right": kdb.Box(cx, cy, pb.right, cy + g),
                     "bottom": kdb.Box(cx, pb.bottom, cx + g, cy), "top": kdb.Box(cx, cy, cx + g, pb.top)}[side]
            runs = [r.bbox() for r in (shape & kdb.Region(strip)).each()]
            # the run next to the hole: nearest on the hole's side
            key = {"left": lambda b: b.right, "right": lambda b: -b.left,
                   "bottom": lambda b: b.top, "top": lambda b: -b.bottom}[side]
            cuts.add(max(runs, key=key))
    return sorted(cuts)


def cut_activ(cell: kdb.Cell, boxes: Iterable[kdb.Box]) -> None:
    """Remove the Activ inside ``boxes`` (cell coordinates) from ``cell``, flattening it."""
    layout = cell.layout()
    cell.flatten(True)
    idx = layout.find_layer(*tech.layer("Activ"))
    activ = kdb.Region(cell.shapes(idx))
    for b in boxes:
        activ -= kdb.Region(b)
    cell.shapes(idx).clear()
    cell.shapes(idx).insert(activ)


def cut_array(top: kdb.Cell, box: kdb.Box) -> dict[str, str]:
    """Cut ``box`` (``top`` coordinates) out of the Activ of every instance it touches: each
    such instance gets its own cut copy of its cell. Returns {copy name: original name}."""
    layout = top.layout()
    copies: dict[str, str] = {}
    for inst in list(top.each_inst()):
        t = inst.cplx_trans
        if not inst.bbox().touches(box):
            continue
        cell = inst.cell
        copy = layout.cell(layout.add_cell(f"{cell.name}$cut{len(copies)}"))
        copy.copy_tree(cell)
        cut_activ(copy, [box.transformed(t.inverted())])
        copies[copy.name] = cell.name
        inst.cell_index = copy.cell_index()
    return copies


# ---------------------------------------------------------------- entry points

def check_gds(gds: Path, params: dict[str, object], cells: list[str] | None = None
              ) -> dict[str, list[str]]:
    """Each cell of ``gds`` named in ``params`` (or ``cells``) on its own, and the abutment
    array ``LHC_ABUT`` if present (key ``LHC_ABUT``)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    names = cells or [n for n in params if layout.has_cell(n)]
    out = {n: ring_failures(layout.cell(n), params.get(n)) for n in names}
    if cells is None and layout.has_cell(ARRAY_TOP):
        out[ARRAY_TOP] = array_failures(layout.cell(ARRAY_TOP), params)[0]
    return out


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
        out[name] = (ring_failures(cell, p), gate_count(cell))
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--cell", action="append")
    ap.add_argument("--types")
    ap.add_argument("--seed", type=int, help="the sweep's seed (default: verify.library's)")
    ap.add_argument("--random", type=int, help="random sets per type (default: verify.library's)")
    args = ap.parse_args(argv)
    t0 = time.time()
    bad = 0
    if args.gds:
        from verify import library
        seed = library.DEFAULT_SEED if args.seed is None else args.seed
        n = library.DEFAULT_RANDOM if args.random is None else args.random
        params = {c.name: c.params for c in library.cases(seed, n)}
        for name, fails in check_gds(args.gds, params, args.cell).items():
            print(f"{name:28s} {'ok' if not fails else 'FAIL'}")
            for f in fails[:20]:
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
