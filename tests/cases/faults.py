"""Damaged copies of good cells, for the fault-injection tests.

Each builder draws a fresh copy of a library cell with klayout.db (the same code that makes
the good cell), flattens it and edits it in place; it returns a short description of the
damage, or raises ``NoSite`` when the cell offers no place for that damage (so the caller
tries the next cell). Nothing here knows a cell type: the places are found from geometry and
connectivity, so new cells are covered.
"""
from __future__ import annotations

from pathlib import Path
from typing import Any

import klayout.db as kdb

from cellkit import build, tech

R = tech.rule
FAULTS = Path(__file__).resolve().parent.parent.parent / "build" / "faults"


class NoSite(LookupError):
    """The cell has no place for this damage."""


def fresh(layout: kdb.Layout, cell_type: str, p: Any, name: str) -> kdb.Cell:
    """A good copy of the cell, flattened, under ``name``."""
    layout.dbu = tech.DBU
    cell = build.draw(layout, cell_type, p, name)
    cell.flatten(True)
    return cell


def _idx(layout: kdb.Layout, name: str) -> int:
    return layout.layer(*tech.layer(name))


def _um(v: float) -> int:
    return int(round(v / tech.DBU))


def _replace(cell: kdb.Cell, layer: str, region: kdb.Region) -> None:
    shapes = cell.shapes(_idx(cell.layout(), layer))
    shapes.clear()
    shapes.insert(region)


# ------------------------------------------------------------------ DRC: M1.b

def m1_spacing_cut(cell: kdb.Cell) -> str:
    """Move one Metal1 polygon towards its neighbour until their gap is below M1.b.

    Candidates are the edge pairs between different Metal1 polygons closer than M1.b + 0.3 um;
    the smallest polygons are moved first, never one touching the cell's side edges (rails),
    and the move must not merge it with anything.
    """
    layout = cell.layout()
    m1 = kdb.Region(cell.shapes(_idx(layout, "Metal1"))).merged()
    polys = sorted(m1.each(), key=lambda q: q.area())
    target = _um(R("M1.b")) - 30  # 30 nm below the rule, on the 5 nm grid
    pairs = list(m1.isolated_check(_um(R("M1.b")) + 300, False, kdb.Metrics.Projection).each())
    bbox = cell.bbox()
    for poly in polys:
        pe = kdb.Edges(poly)
        b = poly.bbox()
        if b.left <= 0 or b.right >= bbox.right - 1000:
            continue  # rails and edge straps span the cell
        for ep in pairs:
            for mine, other in ((ep.first, ep.second), (ep.second, ep.first)):
                if (kdb.Edges(mine) & pe).is_empty():
                    continue
                if mine.dx() == 0:  # vertical edges: move in x
                    gap = other.p1.x - mine.p1.x
                    v = kdb.Vector((abs(gap) - target) * (1 if gap > 0 else -1), 0)
                else:
                    gap = other.p1.y - mine.p1.y
                    v = kdb.Vector(0, (abs(gap) - target) * (1 if gap > 0 else -1))
                moved = kdb.Region(poly).moved(v)
                rest = m1 - kdb.Region(poly)
                if not (moved & rest).is_empty():
                    continue
                # the damage must be exactly a spacing error, and nothing may touch
                if (moved + rest).merged().count() != m1.count():
                    continue
                _replace(cell, "Metal1", moved + rest)
                return f"Metal1 polygon at {b} moved by {v} to a {target * tech.DBU:.3f} um gap"
    raise NoSite(f"{cell.name}: no Metal1 pair to pull below M1.b")


# ------------------------------------------------------------------ connectivity

def connectivity(cell: kdb.Cell) -> kdb.LayoutToNetlist:
    """Nets of the cell from diffusion (Activ minus GatPoly), GatPoly, Cont, Metal1, Via1,
    Metal2 and the Metal1/Metal2 labels: no devices, so the source and drain of a
    transistor are separate nets, as they are electrically."""
    layout = cell.layout()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def lay(name: str) -> kdb.Region:
        return l2n.make_layer(_idx(layout, name), name.replace(".", "_"))

    activ, poly, cont = lay("Activ"), lay("GatPoly"), lay("Cont")
    m1, v1, m2 = lay("Metal1"), lay("Via1"), lay("Metal2")
    t1 = l2n.make_text_layer(_idx(layout, "Metal1.text"), "m1t")
    t2 = l2n.make_text_layer(_idx(layout, "Metal2.text"), "m2t")
    diff = activ - poly
    l2n.register(diff, "diff")
    for a, b in ((diff, cont), (poly, cont), (cont, m1), (m1, v1), (v1, m2), (m1, t1), (m2, t2)):
        l2n.connect(a, b)
    for a in (diff, poly, cont, m1, v1, m2):
        l2n.connect(a)
    l2n.extract_netlist()
    return l2n


def _nets(cell: kdb.Cell) -> list[tuple[str, int]]:
    """(label or "", number of contacts and vias) of every net; the LayoutToNetlist object
    owns its nets, so plain data is returned while it is alive."""
    l2n = connectivity(cell)
    circuit = l2n.netlist().circuit_by_name(cell.name)
    out = []
    if circuit:
        cuts = [l2n.layer_by_name("Cont"), l2n.layer_by_name("Via1")]
        for net in circuit.each_net():
            n = sum(l2n.shapes_of_net(net, c, True).count() for c in cuts)
            out.append((net.name or "", n))
    return out


# ------------------------------------------------------------------ LVS: only contact removed

def remove_only_contact(cell: kdb.Cell) -> str:
    """Delete the single contact of a poly island (a gate node with one contact)."""
    layout = cell.layout()
    poly = kdb.Region(cell.shapes(_idx(layout, "GatPoly"))).merged()
    cont = kdb.Region(cell.shapes(_idx(layout, "Cont")))
    for island in poly.each():
        cuts = cont.interacting(kdb.Region(island))
        if cuts.count() == 1:
            cut = next(iter(cuts.each()))
            _replace(cell, "Cont", cont - cuts)
            return f"removed the only contact {cut.bbox()} of a poly node"
    raise NoSite(f"{cell.name}: no poly node with a single contact")


# ------------------------------------------------------------------ LVS: inner node cut

def cut_inner_node(cell: kdb.Cell, gap: float = 0.2) -> str:
    """Cut the Metal1 of an unlabelled (inner) net across one of its shapes so that the net
    falls in two: checked with ``connectivity`` before and after."""
    layout = cell.layout()
    before = _nets(cell)
    m1_idx = _idx(layout, "Metal1")
    m1 = kdb.Region(cell.shapes(m1_idx))
    # boxes of Metal1 shapes, each tried as a cut place (middle, across its long side)
    for shape in list(cell.shapes(m1_idx).each()):
        b = shape.bbox()
        g = _um(gap) // 2
        if b.height() >= b.width():
            cutbox = kdb.Box(b.left - 10, b.center().y - g, b.right + 10, b.center().y + g)
        else:
            cutbox = kdb.Box(b.center().x - g, b.bottom - 10, b.center().x + g, b.top + 10)
        trial = kdb.Layout()
        tcell = trial.create_cell(cell.name)
        trial.dbu = layout.dbu
        tcell.copy_shapes(cell)
        _replace(tcell, "Metal1", m1 - kdb.Region(cutbox))
        after = _nets(tcell)
        # one more net with contacts, and it comes from an unlabelled one: every labelled
        # net keeps all its contacts and vias (a cut-off stub without contacts is no split)
        named = lambda nets: sorted(n for n in nets if n[0])
        inner = lambda nets: sum(1 for n in nets if not n[0] and n[1] > 0)
        if inner(after) == inner(before) + 1 and named(before) == named(after):
            _replace(cell, "Metal1", m1 - kdb.Region(cutbox))
            return f"cut Metal1 {cutbox} of an inner node"
    raise NoSite(f"{cell.name}: no inner Metal1 node to cut")


# ------------------------------------------------------------------ input swap

def swap_labels(cell: kdb.Cell, a: str, b: str) -> str:
    """Swap the pin names ``a`` and ``b`` at device level: their labels (every text layer)
    trade places, so each name now sits on the other's gate net."""
    layout = cell.layout()
    found = {a: 0, b: 0}
    for li in layout.layer_indexes():
        for s in cell.shapes(li).each():
            if s.is_text() and s.text_string in (a, b):
                found[s.text_string] += 1
                s.text_string = b if s.text_string == a else a
    if not all(found.values()):
        raise NoSite(f"{cell.name}: labels {a} and {b} not both present")
    return f"swapped the {a} and {b} labels"


def write(layout: kdb.Layout, name: str) -> Path:
    FAULTS.mkdir(parents=True, exist_ok=True)
    path = FAULTS / f"{name}.gds"
    layout.write(str(path))
    return path


# ------------------------------------------------------------------ domain: VDDL -> VDD

def tie_vddl_to_vdd(cell: kdb.Cell) -> str:
    """Move everything the cell ties to the VDDL line onto the 1.2 V rail: every Via1 on the
    VDDL track is deleted and its Metal1 pad is joined to the VDD rail by a Metal1 bar (the
    input domain of a converter then runs from VDD)."""
    from cellkit import template
    layout = cell.layout()
    v1 = _idx(layout, "Via1")
    m1 = _idx(layout, "Metal1")
    y = _um(template.VDDL_TRACK_Y)
    rail = _um(template.CELL_HEIGHT)
    half = _um(R("V1.a")) // 2
    pad = _um(R("V1.a") / 2 + R("V1.c"))
    hits = [s for s in cell.shapes(v1).each() if abs(s.bbox().center().y - y) <= half]
    if not hits:
        raise NoSite(f"{cell.name}: no Via1 on the VDDL track")
    for s in hits:
        x = s.bbox().center().x
        cell.shapes(m1).insert(kdb.Box(x - pad, y, x + pad, rail))
        s.delete()
    return f"{len(hits)} VDDL Via1 replaced by Metal1 bars to the VDD rail"
