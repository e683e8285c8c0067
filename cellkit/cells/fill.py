"""Fill: the frame alone (rails, guard rings, wells, implants, VDDL line), no devices.

Fill cells close gaps in a row so that rails, rings, wells and the VDDL line run on
unbroken; abutted neighbours share the ring segments on the cell edges.

Parameters:
    sites    cell width in sites of 0.48 um: 1..8 (variants fill_1, fill_2, fill_4); a VDDL
             fill is also bounded by the latch-up reach of its ntap ring (``Frame.max_width``)
    ring_w   guard-ring Activ width in um, template.RING_WIDTH_MIN..RING_WIDTH_MAX
             (0.30..0.50 lv, 0.30..0.36 hv); neighbours must use the same ring width
    domain   "VDD" or "VDDL" (VDDL: the ntap ring goes to the Metal2 VDDL line, as in the
             VDDL logic cells)
    flavour  "lv" or "hv" (hv adds ThickGateOx, so hv neighbours keep it continuous)

There is no drive, width or length: a fill has no devices.

One-site fill: a ring centred on both edges of a 0.48 um cell would leave a hole of
0.48 - ring_w (at most 0.18 um) between its side segments, narrower than the Activ space Act.b
(0.21 um), so the closed ring cannot be drawn that narrow. The nearest clean solution, used
here, fills the hole: the ptap ring becomes one solid ptap Activ block and the ntap ring one
solid ntap block, each with the same outline as the ring would have. The outline abuts and
overlaps the neighbours' rings exactly as a ring does, the substrate and well stay tied
(ring-to-rail contacts on the site grid, contacts where the inner segments would be), and
nothing is left unenclosed because there is nothing inside. From two sites up the normal
Frame is drawn.
"""
from __future__ import annotations

import random
from dataclasses import dataclass

import klayout.db as kdb

from .. import tech, template
from ..frame import Frame, new_cell
from ..primitives import Canvas, ParameterError, check_range
from . import _sweep

R = tech.rule
SITES_MAX = 8


@dataclass(frozen=True)
class FillParams:
    sites: int = 1
    ring_w: float = template.RING_WIDTH_DEFAULT
    domain: str = "VDD"
    flavour: str = "lv"


CELL_TYPE = "fill"
PARAMS = FillParams
VARIANTS = {
    "fill_1": FillParams(1),
    "fill_2": FillParams(2),
    "fill_4": FillParams(4),
    "fill_1_vddl": FillParams(1, domain="VDDL"),
    "fill_2_vddl": FillParams(2, domain="VDDL"),
    "fill_4_vddl": FillParams(4, domain="VDDL"),
}
KIT_CELL = {"fill_1": "sg13g2_fill_1", "fill_2": "sg13g2_fill_2", "fill_4": "sg13g2_fill_4",
            "fill_1_vddl": "sg13g2_fill_1", "fill_2_vddl": "sg13g2_fill_2",
            "fill_4_vddl": "sg13g2_fill_4"}
PINS: dict[str, str] = {}
FUNCTION: dict[str, str] = {}


def check(p: FillParams) -> Frame:
    frame = Frame(p.ring_w, p.domain, p.flavour)
    if not isinstance(p.sites, int) or isinstance(p.sites, bool):
        raise ParameterError(f"sites={p.sites!r} must be an integer in [1, {SITES_MAX}]")
    check_range("sites", p.sites, 1, SITES_MAX)
    if p.sites * template.SITE_WIDTH > frame.max_width + 1e-9:
        raise ParameterError(f"sites={p.sites}: a {p.domain} fill is at most "
                             f"{frame.max_width:.2f} um wide (LU.d)")
    return frame


def ranges(p: FillParams) -> dict[str, tuple[float, float]]:
    """Declared range of every numeric parameter for the flavour of ``p``."""
    return {"sites": (1, SITES_MAX),
            "ring_w": (template.RING_WIDTH_MIN, template.RING_WIDTH_MAX[p.flavour])}


CHOICES = {"flavour": template.FLAVOURS, "domain": template.DOMAINS}


def pick(pk: _sweep.Picker) -> FillParams:
    """One parameter set over the declared space (random, or at ends the picker pins)."""
    flavour = pk.choice("flavour", template.FLAVOURS)
    domain = pk.choice("domain", template.DOMAINS)
    r = ranges(FillParams(flavour=flavour))
    return FillParams(pk.int("sites", *r["sites"]), pk.num("ring_w", *r["ring_w"], 2), domain,
                      flavour)


def sweep(rng: random.Random) -> FillParams:
    return _sweep.random_set(pick, check, rng)


def extremes() -> list[FillParams]:
    return _sweep.corners(pick, check, CHOICES)


def ends(rng: random.Random) -> list[FillParams]:
    return _sweep.ends(pick, check, CHOICES, rng)


def draw(layout: kdb.Layout, name: str, p: FillParams) -> kdb.Cell:
    frame = check(p)
    cv = new_cell(layout, name)
    width = round(p.sites * template.SITE_WIDTH, 6)
    if ring_fits(frame, width):
        frame.draw(cv, width, [])
    else:
        draw_solid_frame(cv, frame, width)
    return cv.cell


def ring_fits(frame: Frame, width: float) -> bool:
    """Whether a closed ring with a hole (Act.b wide at least) fits the cell width."""
    return width - frame.w >= R("Act.b") - 1e-9


def draw_solid_frame(cv: Canvas, frame: Frame, width: float, inner_contacts: bool = True) -> None:
    """The Frame of a cell too narrow for a ring with a hole: solid tap blocks with the ring's
    outline, everything else as ``Frame.draw`` draws it. ``inner_contacts=False`` leaves out
    the contacts where the inner segments would be (the tap cell draws its own columns)."""
    frame.draw(cv, width, [] if inner_contacts else None, solid=True)


# ---------------------------------------------------------------- supply check
# The kit LVS extracts no circuit from a cell without devices (its own sg13g2_fill_2 fails
# the same way against its CDL), so it cannot tell whether a fill or tap keeps its supplies
# apart. This check does, with the kit's conducting layers: the rails (and VDDL) are
# distinct nets, the ptap Activ is on VSS, the ntap Activ on the domain's PMOS supply.

def supply_problems(layout: kdb.Layout, cell: kdb.Cell, domain: str) -> list[str]:
    """Empty when the supplies of a device-less cell are separate and tie their taps."""
    names = ("Activ", "NWell", "Cont", "Metal1", "Via1", "Metal2")
    # create missing layers before the extractor holds the layout (it must not change after)
    index = {n: layout.layer(*tech.layer(n)) for n in names + ("prBoundary",)}
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def grab(name: str) -> kdb.Region:
        return l2n.make_polygon_layer(index[name], name)

    activ, nwell = grab("Activ"), grab("NWell")
    ntap = activ & nwell
    ptap = activ - nwell
    l2n.register(ntap, "ntap")
    l2n.register(ptap, "ptap")
    cont, m1, v1, m2 = grab("Cont"), grab("Metal1"), grab("Via1"), grab("Metal2")
    for a, b in ((ntap, cont), (ptap, cont), (cont, m1), (m1, v1), (v1, m2), (ntap, nwell)):
        l2n.connect(a, b)
    for layer in (ptap, ntap, nwell, cont, m1, v1, m2):
        l2n.connect(layer)
    l2n.extract_netlist()
    width = cell.dbbox_per_layer(index["prBoundary"]).width()
    h = template.CELL_HEIGHT

    def net(region: kdb.Region, x: float, y: float) -> kdb.Net | None:
        return l2n.probe_net(region, kdb.DPoint(x, y))

    mid = width / 2
    nets = {"VSS": net(m1, mid, 0.0), "VDD": net(m1, mid, h)}
    if domain == "VDDL":
        nets["VDDL"] = net(m2, mid, template.VDDL_TRACK_Y)
    out = [f"{n} rail not found" for n, v in nets.items() if v is None]
    found = [v for v in nets.values() if v is not None]
    if len({v.cluster_id for v in found}) < len(found):
        out.append(f"supplies shorted: {sorted(nets)}")
    flat = {n: kdb.Region(cell.begin_shapes_rec(index[n])) for n in ("Activ", "NWell")}
    tie_ids = {"ptap": {n.cluster_id for n in _nets_on(l2n, ptap, flat["Activ"] - flat["NWell"])},
               "ntap": {n.cluster_id for n in _nets_on(l2n, ntap, flat["Activ"] & flat["NWell"])}}
    want = {"ptap": nets["VSS"], "ntap": nets[domain]}
    for kind, ids in tie_ids.items():
        if want[kind] is None or ids != {want[kind].cluster_id}:
            out.append(f"{kind} Activ is not all on {('VSS' if kind == 'ptap' else domain)}")
    return out


def _nets_on(l2n: kdb.LayoutToNetlist, region: kdb.Region, shapes: kdb.Region) -> list[kdb.Net]:
    """The net of every polygon of ``shapes`` (a flat copy of the extractor's ``region``),
    probed inside one convex piece of each."""
    out = []
    merged = shapes.merged()
    for poly in merged.each():
        pieces = poly.decompose_convex()
        pts = list(pieces[0].each_point())
        inside = kdb.Point(sum(q.x for q in pts) // len(pts), sum(q.y for q in pts) // len(pts))
        n = l2n.probe_net(region, inside)
        if n is not None:
            out.append(n)
    return out
