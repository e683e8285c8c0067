"""Pin, obstruction and boundary geometry read back from a generated cell (never typed).

A cell is drawn with ``cellkit.build.draw`` into a fresh layout; pins are the Metal1/Metal2
pin-purpose shapes, named by the text labels on the matching text layer.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache
from typing import Any

import klayout.db as kdb

from .. import build, tech, template

METALS = ("Metal1", "Metal2")
SUPPLIES = ("VDD", "VDDL", "VSS")


@dataclass
class CellGeometry:
    name: str
    cell_type: str
    params: Any
    width: float  # um, from the prBoundary
    height: float
    pins: dict[str, dict[str, list[tuple[float, float, float, float]]]] = field(default_factory=dict)
    obs: dict[str, list[list[tuple[float, float]]]] = field(default_factory=dict)

    @property
    def area(self) -> float:
        return round(self.width * self.height, 6)

    @property
    def sites(self) -> int:
        return int(round(self.width / template.SITE_WIDTH))


def _um(v: int) -> float:
    return round(v * tech.DBU, 6)


def _boxes(region: kdb.Region) -> list[tuple[float, float, float, float]]:
    """Rectangles of a merged region (decomposed into trapezoids, which here are boxes)."""
    out = []
    for poly in region.decompose_trapezoids_to_region().each():
        b = poly.bbox()
        out.append((_um(b.left), _um(b.bottom), _um(b.right), _um(b.top)))
    return sorted(out)


def _polys(region: kdb.Region) -> list[list[tuple[float, float]]]:
    out = []
    for poly in region.merged().each():
        if poly.is_box():
            b = poly.bbox()
            out.append([(_um(b.left), _um(b.bottom)), (_um(b.right), _um(b.top))])
        else:
            out.append([(_um(p.x), _um(p.y)) for p in poly.each_point_hull()])
    return sorted(out)


def read_cell(layout: kdb.Layout, cell: kdb.Cell, cell_type: str, params: Any) -> CellGeometry:
    def region(name: str) -> kdb.Region:
        li = layout.find_layer(*tech.layer(name))
        return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))

    bnd = region("prBoundary").bbox()
    if bnd.empty():
        raise ValueError(f"{cell.name}: no prBoundary")
    geo = CellGeometry(cell.name, cell_type, params, _um(bnd.width()), _um(bnd.height()))
    for metal in METALS:
        pin_all = region(f"{metal}.pin").merged()
        li = layout.find_layer(*tech.layer(f"{metal}.text"))
        labels = []
        if li is not None:
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans())
                    labels.append((t.string, kdb.Point(t.x, t.y)))
                it.next()
        for poly in pin_all.each():
            names = {s for s, pt in labels if poly.inside(pt)}  # labels sit inside their pin
            if len(names) != 1:
                raise ValueError(f"{cell.name}: {metal} pin shape {poly} has labels {sorted(names)}")
            net = names.pop()
            geo.pins.setdefault(net, {}).setdefault(metal, []).extend(_boxes(kdb.Region(poly)))
        # OBS is clipped to the boundary: what a cell draws beyond its edge (ring halves, the
        # VDDL end caps) lies on its abutting neighbour's identical shapes, and an OBS there
        # would overlap the neighbour's pins in the router
        rest = (region(metal).merged() - pin_all) & kdb.Region(bnd)
        if not rest.is_empty():
            geo.obs[metal] = _polys(rest)
    for net in geo.pins:
        for metal in geo.pins[net]:
            geo.pins[net][metal].sort()
    return geo


@lru_cache(maxsize=None)
def geometry(name: str) -> CellGeometry:
    """Geometry of one library variant, drawn fresh from its parameters."""
    for vname, cell_type, p in _variants():
        if vname == name:
            layout = kdb.Layout()
            layout.dbu = tech.DBU
            cell = build.draw(layout, cell_type, p, vname)
            return read_cell(layout, cell, cell_type, p)
    raise KeyError(name)


def _variants() -> list[tuple[str, str, Any]]:
    from ..cells import variants
    return variants()


def library() -> list[CellGeometry]:
    return [geometry(n) for n, _, _ in _variants()]
