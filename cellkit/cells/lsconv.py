"""Split-level converter: input A in the VDDL (header) domain, output Y = A at 1.2 V (VDD).

Topology (cdl/lhc_lsconv.cdl, hand-written): a Wilson-current-mirror level shifter.
An input inverter on VDDL makes AN. On the VDD side MN1 (gate A) pulls N1 down through MP5
into the diode MP3 (N2), whose mirror MP4 raises OB; MN2 (gate AN) pulls OB down. MP5 has its
gate on OB, so the mirror current stops once OB is high: no static current in either state.
An output inverter on VDD gives Y = !OB = A.

Sides: the LEFT part is a VDDL-domain frame (its NWell at VDDL, ntap ring tied to the VDDL
Metal2 line, which runs out of the left edge): abut the VDDL ring-row segment there. The RIGHT
part is a VDD-domain frame (NWell at VDD): abut VDD cells (the counters) there. Between the two
parts a gap of whole sites keeps the two NWells NW.b1 apart; the Metal1 rails run through it.
Both parts keep their own closed ptap ring (NMOS) and ntap ring (PMOS).

Parameters (um unless said):
    wn, wp   NMOS / PMOS width of every device (one finger each); ranges from the frames,
             wp at least enough for a Via1 over the PMOS source of MP5
    l        channel length, >= 0.13 lv / 0.45 hv, <= L_MAX
    ring_w   guard-ring width: template range, for hv only up to ``ring_max`` (0.34)
    flavour  "lv" or "hv" for all devices of the cell
"""
from __future__ import annotations

import random
from dataclasses import dataclass

import klayout.db as kdb

from .. import template
from ..blocks import drop_texts, grid_up, krule, line_width, place, via
from ..frame import Frame, new_cell
from ..primitives import (Canvas, ParameterError, check_grid, check_range, grid_uniform,
                          poly_contact, sd_end_width, transistor_row)
from . import inv

R = krule
L_MAX = 1.0


@dataclass(frozen=True)
class LsconvParams:
    wn: float = 0.74
    wp: float = 1.12
    l: float = 0.13
    ring_w: float = template.RING_WIDTH_DEFAULT
    flavour: str = "lv"


CELL_TYPE = "lsconv"
PARAMS = LsconvParams
# lsconv_1_hv: for an hv ring row (same flavour on the VDDL side, so wells and ThickGateOx
# continue across the abutment)
VARIANTS = {"lsconv_1": LsconvParams(),
            "lsconv_1_hv": LsconvParams(wn=0.6, wp=0.39, l=0.45, flavour="hv")}
KIT_CELL: dict[str, str] = {}
PINS = {"A": "input", "Y": "output"}
FUNCTION = {"Y": "A"}


def _frames(p: LsconvParams) -> tuple[Frame, Frame]:
    return Frame(p.ring_w, "VDDL", p.flavour), Frame(p.ring_w, "VDD", p.flavour)


def _wp_via_min() -> float:
    """PMOS width that holds a Via1 Metal1 pad on a strap inside the Activ."""
    strap_end = R("Cnt.c") - R("M1.c1")
    return grid_up(2 * (strap_end + R("V1.a") / 2 + R("V1.c1")))


def ring_max(flavour: str) -> float:
    """Widest ring that still leaves a PMOS row wide enough for MP5's source via (hv rows
    are short: the template's widest hv ring leaves too little)."""
    ring = template.RING_WIDTH_MAX[flavour]
    while ring > template.RING_WIDTH_MIN + 1e-9:
        fl, fr = Frame(ring, "VDDL", flavour), Frame(ring, "VDD", flavour)
        if min(fl.p_width_max, fr.p_width_max) >= _wp_via_min() - 1e-9:
            break
        ring = round(ring - 2 * R("grid"), 6)
    return ring


def ranges(p: LsconvParams) -> dict[str, tuple[float, float]]:
    fl, fr = _frames(p)
    return {"wn": (max(fl.width_min, fr.width_min), min(fl.n_width_max, fr.n_width_max)),
            "wp": (max(fl.p_width_min, fr.p_width_min, _wp_via_min()),
                   min(fl.p_width_max, fr.p_width_max)),
            "l": (fl.fl.l_min, L_MAX),
            "ring_w": (template.RING_WIDTH_MIN, ring_max(p.flavour))}


def check(p: LsconvParams) -> tuple[Frame, Frame]:
    frames = _frames(p)
    r = ranges(p)
    for name in ("ring_w", "wn", "wp", "l"):
        check_range(f"{name} ({p.flavour})", getattr(p, name), *r[name])
        check_grid(name, getattr(p, name))
    return frames


def sweep(rng: random.Random) -> LsconvParams:
    flavour = rng.choice(template.FLAVOURS)
    ring_w = grid_uniform(rng, template.RING_WIDTH_MIN, ring_max(flavour), 2)
    r = ranges(LsconvParams(ring_w=ring_w, flavour=flavour))
    return LsconvParams(grid_uniform(rng, *r["wn"]), grid_uniform(rng, *r["wp"]),
                        grid_uniform(rng, *r["l"]), ring_w, flavour)


def extremes() -> list[LsconvParams]:
    out = []
    for flavour in template.FLAVOURS:
        for ring_w in (template.RING_WIDTH_MIN, ring_max(flavour)):
            r = ranges(LsconvParams(ring_w=ring_w, flavour=flavour))
            out.append(LsconvParams(r["wn"][0], r["wp"][0], r["l"][0], ring_w, flavour))
            out.append(LsconvParams(r["wn"][1], r["wp"][1], r["l"][1], ring_w, flavour))
    return out


# ---------------------------------------------------------------- drawing

@dataclass
class Column:
    s0: float  # gate-contact / source strip
    s1: float  # drain strip


def _inv_params(p: LsconvParams) -> inv.InvParams:
    return inv.InvParams(1, p.wn, p.wp, p.l, p.ring_w, "VDDL", p.flavour)


def _gap(frame: Frame) -> float:
    """Whole sites between the VDDL and VDD parts: their NWells (ring + enclosure past each
    edge) stay NW.b1 apart."""
    e = R("NW.e1") if frame.fl.thick_oxide else R("NW.e")
    return template.sites(R("NW.b1") + frame.w + 2 * e) * template.SITE_WIDTH


def draw(layout: kdb.Layout, name: str, p: LsconvParams) -> kdb.Cell:
    fl, fr = check(p)
    cv = new_cell(layout, name)
    # left: the input inverter A -> AN on VDDL (the library inverter, its Y label removed)
    left = inv.draw(layout, f"{name}__in", _inv_params(p))
    drop_texts(left, {"Y"})
    w_left = inv.check_size(_inv_params(p))
    place(cv, left, 0.0)
    gap = _gap(fl)
    x_right = round(w_left + gap, 6)
    right_cv = new_cell(layout, f"{name}__out")
    cols, w_right = _draw_right(right_cv, fr, p)
    place(cv, right_cv.cell, x_right)
    rail = template.RAIL_WIDTH
    cv.box("Metal1", w_left, -rail / 2, x_right, rail / 2)
    cv.box("Metal1", w_left, fl.height - rail / 2, x_right, fl.height + rail / 2)
    _cross_routes(cv, fl, p, cols, x_right)
    cv.box("prBoundary", 0, 0, x_right + w_right, fl.height)
    cv.cell.flatten(-1, True)
    return cv.cell


def _bars(frame: Frame, p: LsconvParams) -> tuple[tuple[float, float], tuple[float, float]]:
    p_y0 = round(frame.p_activ_y1 - p.wp, 6)
    return frame.n_bar(frame.n_activ_y0 + p.wn), frame.p_bar(p_y0)


def _column(cv: Canvas, frame: Frame, p: LsconvParams, x0: float, nmos: bool) -> Column:
    """One PMOS (and optionally one NMOS) finger at x0, each with its gate bar and a gate
    contact over strip 0; returns the strip centres."""
    nbar, pbar = _bars(frame, p)
    n_y0, p_y1 = frame.n_activ_y0, frame.p_activ_y1
    p_y0 = round(p_y1 - p.wp, 6)
    endcap = R("Gat.c")
    prow = transistor_row(cv, x0, p_y0, p.wp, [p.l], [True, True], p_y0 - pbar[0], endcap)
    ax0, ay0, ax1, ay1 = prow.activ
    cv.box("pSD", ax0 - R("pSD.c"), ay0 - frame.fl.psd_gate, ax1 + R("pSD.c"), ay1 + frame.fl.psd_gate)
    gx1 = prow.gates[-1][1]
    cv.box("GatPoly", x0, pbar[0], gx1, pbar[1])
    poly_contact(cv, prow.strips[0], (pbar[0] + pbar[1]) / 2)
    if nmos:
        transistor_row(cv, x0, n_y0, p.wn, [p.l], [True, True], endcap, nbar[1] - n_y0 - p.wn)
        cv.box("GatPoly", x0, nbar[0], gx1, nbar[1])
        poly_contact(cv, prow.strips[0], (nbar[0] + nbar[1]) / 2)
    return Column(prow.strips[0], prow.strips[1])


def _draw_right(cv: Canvas, frame: Frame, p: LsconvParams) -> tuple[list[Column], float]:
    """The VDD part in its own coordinates: columns MN1/MP5, MP3, MN2/MP4, MNO/MPO."""
    pitch = round(2 * sd_end_width() + p.l + R("Act.b") + R("M2.c1"), 6)
    x = frame.activ_x0
    cols = []
    for has_n in (True, False, True, True):
        cols.append(_column(cv, frame, p, x, has_n))
        x = round(x + pitch, 6)
    width = frame.width_for(x - pitch + 2 * sd_end_width() + p.l)
    nbar, pbar = _bars(frame, p)
    nbar_c, pbar_c = (nbar[0] + nbar[1]) / 2, (pbar[0] + pbar[1]) / 2
    n_y0, p_y1 = frame.n_activ_y0, frame.p_activ_y1
    p_y0 = round(p_y1 - p.wp, 6)
    end = R("Cnt.c") - R("M1.c1")
    pin_w = R("V1.a") + 2 * R("V1.c")
    half_cut = R("Cnt.a") / 2 + R("M1.c1")
    c1, c2, c3, c4 = cols
    # supplies: NMOS sources to VSS, PMOS sources of MP3, MP4, MPO to VDD (MP5's is N2)
    for c in (c1, c3, c4):
        frame.source_tie(cv, c.s0, n_y0 + p.wn - end, "n")
    for c in (c2, c3, c4):
        frame.source_tie(cv, c.s0, p_y0 + end, "p")
    # N1 (c1), OB (c3) and Y (c4) drains: one strap from NMOS to PMOS
    for c in (c1, c3):
        Frame.strap(cv, c.s1, n_y0 + end, p_y1 - end)
    cv.pin("Metal1", "Y", c4.s1 - pin_w / 2, n_y0 + end, c4.s1 + pin_w / 2, p_y1 - end)
    # output inverter gates joined (OB)
    cv.box("Metal1", c4.s0 - R("Cnt.a") / 2, nbar_c - half_cut, c4.s0 + R("Cnt.a") / 2, pbar_c + half_cut)
    # N2: MP3 diode (drain strap down to its gate contact), on to MP4's gate, and MP5's source
    cv.box("Metal1", c2.s1 - R("Cnt.a") / 2, pbar_c - R("Cnt.a") / 2, c2.s1 + R("Cnt.a") / 2, p_y1 - end)
    cv.box("Metal1", c2.s0, pbar_c - R("Cnt.a") / 2, c3.s0, pbar_c + R("Cnt.a") / 2)
    cv.box("Metal1", c1.s0 - R("Cnt.a") / 2, p_y0 + end, c1.s0 + R("Cnt.a") / 2, p_y1 - end)
    y_n2 = grid_up(p_y0 + end + R("V1.a") / 2 + R("V1.c1"))
    for x in (c1.s0, c2.s1):
        via(cv, 1, x, y_n2)
    # a short MP5 source strap alone would miss the Metal1 area M1.d: widen it at the via
    half_w, half_h = gate_via_width() / 2, R("V1.a") / 2 + R("V1.c1")
    cv.box("Metal1", c1.s0 - half_w, y_n2 - half_h, c1.s0 + half_w, y_n2 + half_h)
    m2 = line_width("Metal2") / 2
    cap = R("V1.a") / 2 + R("M2.c1")
    cv.box("Metal2", c1.s0 - cap, y_n2 - m2, c2.s1 + cap, y_n2 + m2)
    # OB: MP5's gate, the OB drain strap and the output inverter's gates, on Metal2 at the
    # PMOS bar height
    via(cv, 1, c3.s1, pbar_c)
    for x in (c1.s0, c4.s0):
        gate_via(cv, x, pbar_c)
    cv.box("Metal2", c1.s0 - cap, pbar_c - m2, c4.s0 + cap, pbar_c + m2)
    # every gate contact sits next to an inner ring segment: keep that segment's contact
    # pads away from it (as from the lines that cross the segment)
    gate_pad = gate_via_width() / 2
    crossings = [(x - pin_w / 2, x + pin_w / 2) for x in (c1.s1, c3.s1, c4.s1)]
    crossings += [(x - gate_pad, x + gate_pad) for x in (c1.s0, c2.s0, c3.s0, c4.s0)]
    frame.draw(cv, width, crossings)
    return cols, width


def gate_via_width() -> float:
    """Metal1 width of a Via1 on a gate contact: the contact's Metal1 height, widened in x
    (the Via1 end cap side) until the lone pad meets the Metal1 area M1.d."""
    height = R("Cnt.a") + 2 * R("M1.c1")
    return max(R("V1.a") + 2 * R("V1.c1"), grid_up(R("M1.d") / height, 2))


def gate_via(cv: Canvas, x: float, y: float) -> None:
    via(cv, 1, x, y, lower_cap_x=True)
    half_w, half_h = gate_via_width() / 2, (R("Cnt.a") + 2 * R("M1.c1")) / 2
    cv.box("Metal1", x - half_w, y - half_h, x + half_w, y + half_h)


def _cross_routes(cv: Canvas, frame: Frame, p: LsconvParams, cols: list[Column], xr: float) -> None:
    """A and AN from the input inverter to the VDD part, on Metal2 below the OB line."""
    nbar, _ = _bars(frame, p)
    nbar_c = (nbar[0] + nbar[1]) / 2
    # the inverter's strips, as inv.draw places them (one finger)
    a = R("Cnt.a")
    x_a = frame.activ_x0 + R("Cnt.c") + a / 2
    x_an = frame.activ_x0 + 2 * sd_end_width() + p.l - R("Cnt.c") - a / 2
    c1, c3 = cols[0], cols[2]
    m2 = line_width("Metal2") / 2
    cap = R("V1.a") / 2 + R("M2.c1")
    y_an = round(nbar_c + 2 * m2 + R("M2.b"), 6)
    for x in (x_a, xr + c1.s0, xr + c3.s0):
        gate_via(cv, x, nbar_c)
    via(cv, 1, x_an, y_an)
    cv.box("Metal2", x_a - cap, nbar_c - m2, xr + c1.s0 + cap, nbar_c + m2)
    cv.box("Metal2", x_an - cap, y_an - m2, xr + c3.s0 + m2, y_an + m2)
    cv.box("Metal2", xr + c3.s0 - m2, nbar_c, xr + c3.s0 + m2, y_an + m2)
