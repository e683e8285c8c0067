"""The frame every row cell shares: boundary, rails, guard rings, wells, implants, VDDL line.

The frame also owns the geometry of the two device regions, so that cell code places
transistors and routes without knowing rule values:

* ``n_activ_y0`` / ``p_activ_y1``: the outer Activ edges of NMOS and PMOS rows;
* ``n_width_max`` / ``p_width_max``: the widest finger that fits the row;
* ``n_bar`` / ``p_bar``: the y span of the poly bar that joins a row's gates, with room for
  a gate contact whose Metal1 clears the source/drain straps (M1.b);
* ``activ_x0``: the first Activ edge after the ring.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from . import tech, template
from .primitives import (Canvas, ParameterError, check_grid, check_range, contact_strip,
                         poly_pad_size, tap_ring, via1)

R = tech.rule


@dataclass(frozen=True)
class FrameSpec:
    sites: int
    ring_width: float
    domain: str
    flavour: str


class Frame:
    def __init__(self, ring_width: float, domain: str, flavour: str) -> None:
        if domain not in template.DOMAINS:
            raise ParameterError(f"domain={domain!r} is not one of {template.DOMAINS}")
        if flavour not in template.FLAVOURS:
            raise ParameterError(f"flavour={flavour!r} is not one of {template.FLAVOURS}")
        self.fl = template.flavour(flavour)
        check_range("ring_width", ring_width, template.RING_WIDTH_MIN, template.RING_WIDTH_MAX[flavour])
        # the ring is centred on the cell edge, so half of it must be on grid too
        check_grid("ring_width", ring_width, 2)
        self.w = ring_width
        self.domain = domain
        self.height = template.CELL_HEIGHT
        self.nwell_y = template.NWELL_Y[flavour]
        self.well_gap = max(R("NW.e1"), R("NW.f1")) if self.fl.thick_oxide else max(R("NW.e"), R("NW.f"))
        w = ring_width
        # ring inner edges
        self.ptap_inner = (w / 2, self.nwell_y - self.well_gap - w)
        self.ntap_inner = (self.nwell_y + self.well_gap + w, self.height - w / 2)
        # Activ edges of the device rows, pSD rules towards the rings
        psd_margin = R("pSD.c1") + self.fl.psd_gate
        self.n_activ_y0 = round(self.ptap_inner[0] + psd_margin, 6)
        self.p_activ_y1 = round(self.ntap_inner[1] - R("pSD.d1") - self.fl.psd_gate, 6)
        # Gate bar: its contact's Metal1 clears the S/D strap ends by M1.b
        strap_overhang = R("M1.c1") - R("Cnt.c")  # strap end beyond Activ (negative: inside)
        self.bar_offset = round(strap_overhang + R("M1.b") + R("M1.c1") - R("Cnt.d"), 6)
        bar = poly_pad_size()
        self.bar_height = bar
        # ptap top segment must clear the bar (Gat.d) and the NFET gate (pSD.j)
        n_clear = max(self.bar_offset + bar + R("Gat.d"), self.fl.psd_gate + R("pSD.c1"))
        self.n_width_max = round(self.ptap_inner[1] - n_clear - self.n_activ_y0, 6)
        p_clear = max(self.bar_offset + bar + R("Gat.d"), self.fl.psd_gate + R("pSD.d1"))
        self.p_width_max = round(self.p_activ_y1 - p_clear - self.ntap_inner[0], 6)
        self.width_min = round(R("Cnt.a") + 2 * R("Cnt.c"), 6)
        # VDDL cells: the Via1 pad on the leftmost PMOS source must clear the gate contact's
        # Metal1 below the PMOS row (M1.b), which bounds the PMOS row from below
        self.p_width_min = self.width_min
        if domain == "VDDL":
            pad_bottom = template.VDDL_TRACK_Y - R("V1.a") / 2 - R("V1.c1")
            gate_m1_top_below_activ = self.bar_offset + poly_pad_size() / 2 - R("Cnt.a") / 2 - R("M1.c1")
            p_y0_max = pad_bottom - R("M1.b") + gate_m1_top_below_activ
            self.p_width_min = round(max(self.width_min, self.p_activ_y1 - p_y0_max), 6)
        # left edge of device Activ: pSD of the ring (or the PMOS pSD) and pSD.d / pSD.d1
        self.activ_x0 = round(w / 2 + max(R("pSD.c1") + R("pSD.d"), R("pSD.c") + R("pSD.d1")), 6)
        self.activ_margin = self.activ_x0 - w / 2

    # --------------------------------------------------------------- device rows
    def n_bar(self, activ_y1: float) -> tuple[float, float]:
        y0 = activ_y1 + self.bar_offset
        return (round(y0, 6), round(y0 + self.bar_height, 6))

    def p_bar(self, activ_y0: float) -> tuple[float, float]:
        y1 = activ_y0 - self.bar_offset
        return (round(y1 - self.bar_height, 6), round(y1, 6))

    def check_widths(self, wn: float, wp: float) -> None:
        check_range("wn", wn, self.width_min, self.n_width_max)
        check_range("wp", wp, self.p_width_min, self.p_width_max)
        check_grid("wn", wn)
        check_grid("wp", wp)

    @property
    def max_width(self) -> float:
        """Widest cell: in VDDL cells the ntap segment under the VDD rail can only be tied at
        the two side segments, so no point of it may be more than LU.d from their contacts."""
        if self.domain == "VDD":
            return math.inf
        # the kit measures the extension from the contact along the ring, through the corner
        # where side and top segments meet: keep a ring width of margin on each side
        reach = 2 * (R("LU.d") - self.w)
        return math.floor(reach / template.SITE_WIDTH + 1e-6) * template.SITE_WIDTH

    def width_for(self, activ_x1: float) -> float:
        """Cell width in whole sites for devices ending at ``activ_x1``."""
        width = template.sites(activ_x1 + self.activ_margin + self.w / 2) * template.SITE_WIDTH
        if width > self.max_width + 1e-9:
            raise ParameterError(f"the cell would be {width:.2f} um wide; a {self.domain} cell is at "
                                 f"most {self.max_width:.2f} um (LU.d): use fewer fingers (nf) or a "
                                 f"shorter l")
        return round(width, 6)

    # --------------------------------------------------------------- drawing
    def draw(self, cv: Canvas, width: float, crossings: list[tuple[float, float]] | None,
             solid: bool = False) -> None:
        """Draw the frame of a cell ``width`` wide. ``crossings`` are the x spans of the cell's
        Metal1 lines that cross the two inner ring segments (inputs, outputs): the inner
        segments get their contacts (for LU.d) in the free places between them; ``None``
        leaves those contacts out (the caller draws its own). ``solid`` draws the taps as
        solid blocks with the rings' outline, for cells too narrow for a ring with a hole."""
        w, h = self.w, self.height
        if solid:
            cv.box("Activ", -w / 2, -w / 2, width + w / 2, self.ptap_inner[1] + w)
            e = R("pSD.c1")
            cv.box("pSD", -w / 2 - e, -w / 2 - e, width + w / 2 + e, self.ptap_inner[1] + w + e)
            cv.box("Activ", -w / 2, self.ntap_inner[0] - w, width + w / 2, h + w / 2)
        else:
            tap_ring(cv, "ptap", -w / 2, -w / 2, width + w / 2, self.ptap_inner[1] + w, w)
            tap_ring(cv, "ntap", -w / 2, self.ntap_inner[0] - w, width + w / 2, h + w / 2, w)
        e = R("NW.e1") if self.fl.thick_oxide else R("NW.e")
        cv.box("NWell", -w / 2 - e, self.nwell_y, width + w / 2 + e, h + w / 2 + e)
        if self.fl.thick_oxide:
            t = R("TGO.a")
            cv.box("ThickGateOx", -w / 2 - t, -w / 2 - t, width + w / 2 + t, h + w / 2 + t)
        rail = template.RAIL_WIDTH
        cv.pin("Metal1", "VSS", 0, -rail / 2, width, rail / 2)
        cv.pin("Metal1", "VDD", 0, h - rail / 2, width, h + rail / 2)
        site = template.SITE_WIDTH
        cut = R("Cnt.a")
        n_sites = int(round(width / site))
        # ring-to-rail contacts, one per site, on the same grid in every cell so that
        # abutted and mirrored neighbours draw identical cuts on the shared segment
        for k in range(n_sites):
            x = (k + 0.5) * site
            cv.box("Cont", x - cut / 2, -cut / 2, x + cut / 2, cut / 2)
            if self.domain == "VDD":
                cv.box("Cont", x - cut / 2, h - cut / 2, x + cut / 2, h + cut / 2)
        if crossings is not None:
            self._inner_contacts(cv, width, crossings)
        if self.domain == "VDDL":
            y = template.VDDL_TRACK_Y
            half = template.VDDL_TRACK_WIDTH / 2
            cv.pin("Metal2", "VDDL", 0, y - half, width, y + half)
            # the line runs on past both edges by the Via1 end cap, so the edge vias are
            # enclosed alone and abutted neighbours overlap it exactly
            over = R("V1.a") / 2 + R("M2.c1")
            cv.box("Metal2", -over, y - half, width + over, y + half)
            # the ntap ring ties to VDDL through both side segments (mirror-symmetric)
            for x in (0.0, width):
                contact_strip(cv, x, self.ntap_inner[0] - w + R("Cnt.c"),
                              y - R("V1.a") / 2 - R("V1.c1") - R("M1.c1"))
                via1(cv, x, y, m2=False)
                self.strap(cv, x, self.ntap_inner[0] - w + R("Cnt.c"), y)
        cv.box("prBoundary", 0, 0, width, h)

    def inner_pad_ys(self) -> tuple[tuple[float, float], tuple[float, float]]:
        """The y spans of the Metal1 pads on the inner ring segments' contacts (ptap, ntap):
        a cell's own Metal1 near those segments keeps M1.b from them."""
        half = R("Cnt.a") / 2
        ys = (self.ptap_inner[1] + self.w / 2, self.ntap_inner[0] - self.w / 2)
        return tuple((round(y - half, 6), round(y + half, 6)) for y in ys)  # type: ignore[return-value]

    def _inner_contacts(self, cv: Canvas, width: float, crossings: list[tuple[float, float]]) -> None:
        cut = R("Cnt.a")
        # a lone contact's Metal1 pad: contact-high (so horizontal lines between the inner
        # segments keep M1.b), and long enough along the segment for M1.d
        pad = math.ceil(R("M1.d") / cut / (2 * R("grid")) - 1e-6) * 2 * R("grid")
        edge = (R("V1.a") + 2 * R("V1.c")) / 2  # VDDL stubs / neighbours' lines at the edges
        blocked = sorted(list(crossings) + [(-edge, edge), (width - edge, width + edge)])
        ys = [(y0 + y1) / 2 for y0, y1 in self.inner_pad_ys()]
        space = R("M1.b")
        free_from = blocked[0][1]
        gaps = []
        for a, b in blocked[1:]:
            if a - free_from > 0:
                gaps.append((free_from, a))
            free_from = max(free_from, b)
        # in whole grid steps: the pads of a gap are one on-grid start plus a pitch of whole
        # steps, so neighbours keep M1.b exactly (pads rounded one by one could lose a step)
        grid = R("grid")
        pitch = round((pad + space) / grid)
        for a, b in gaps:
            lo = math.ceil((a + space + pad / 2) / grid - 1e-6)  # allowed pad centres
            hi = math.floor((b - space - pad / 2) / grid + 1e-6)
            if hi < lo:
                continue
            n = (hi - lo) // pitch + 1
            first = lo + ((hi - lo) - (n - 1) * pitch) // 2
            for i in range(n):
                x = round((first + i * pitch) * grid, 6)
                for y in ys:
                    cv.box("Cont", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
                    cv.box("Metal1", x - pad / 2, y - cut / 2, x + pad / 2, y + cut / 2)

    @staticmethod
    def strap(cv: Canvas, x: float, y0: float, y1: float, width: float | None = None) -> None:
        """A vertical Metal1 strap of a given width (default: wide enough for a Via1)."""
        half = (width if width is not None else R("V1.a") + 2 * R("V1.c")) / 2
        cv.box("Metal1", x - half, min(y0, y1), x + half, max(y0, y1))

    def source_tie(self, cv: Canvas, x: float, y_from: float, kind: str,
                   y_to: float | None = None) -> None:
        """Connect a source strap at x to its supply: n -> VSS rail, p -> VDD rail or VDDL.

        ``y_from`` is the strap end facing the supply; ``y_to`` (VDDL only) the far end of the
        source contacts, so the strap can cover the whole source net."""
        strap_w = R("Cnt.a")
        if kind == "n":
            self.strap(cv, x, y_from, 0.0, strap_w)
        elif self.domain == "VDD":
            self.strap(cv, x, y_from, self.height, strap_w)
        else:
            # the strap is the whole source net's Metal1 (from the contacts to the via): it
            # widens sideways, where neighbours are a pitch away, until it holds M1.d
            y = template.VDDL_TRACK_Y
            y_lo = min(y_from, y - R("V1.a") / 2 - R("V1.c1"))
            y_hi = max(y_to if y_to is not None else y_from, y + R("V1.a") / 2 + R("V1.c1"))
            wide = max(R("V1.a") + 2 * R("V1.c"), R("M1.d") / (y_hi - y_lo))
            wide = math.ceil(wide / (2 * R("grid")) - 1e-6) * 2 * R("grid")
            self.strap(cv, x, y_lo, y_hi, wide)
            via1(cv, x, y, m2=False)


def new_cell(layout: kdb.Layout, name: str) -> Canvas:
    layout.dbu = tech.DBU
    return Canvas(layout, layout.create_cell(name))
