"""Split-level converter: input A in the VDDL (header) domain, output Y = A at 1.2 V (VDD).

Topology (cdl/lhc_lsconv.cdl, hand-written by the simulation study, issue 8): a
leakage-limited cross-coupled converter.

* input inverter on VDDL, A -> AB, each side a stack of two lv devices (XI1PA/PB, XI1NA/NB);
* pull-downs: two stacked lv NMOS per side, X (gates A: XN1A/B) and Z (gates AB: XN2A/B);
* split pull-ups on VDD: a zero-Vgs lv PMOS limiter (XL1/XL2, gate = source = VDD) in series
  with a cross-coupled lv PMOS (XC1: X, gate Z; XC2: Z, gate X);
* output: two lv inverters on VDD, Z -> ZB -> Y (Y = A).

Layout, three parts side by side, each in its own closed ptap (NMOS) and ntap (PMOS) rings:

* LEFT: a VDDL-domain lv frame (NWell and ntap ring at VDDL, on the template's Metal2 VDDL
  line) with the input inverter. Its gate contacts sit over the stacks' middle strip, so the
  VDDL source via and the AB drain strap keep their own columns at any PMOS width.
* MIDDLE: the output inverters, two library lv inverters on VDD (``inv.draw``), abutted.
  They are lv, not the study's hv: ThickGateOx must reach past the rails, onto the lv cells
  of the flipped rows above and below (TGO.b/TGO.d in the abutment arrays); O2 is 2 fingers.
* RIGHT: the VDD lv core, columns XL1 | N1 stack under XC1 | N2 stack under XC2 | XL2, so X and
  Z each run as one vertical Metal1 strap from the NMOS drain to the PMOS drain.

Between the parts a gap of whole sites keeps the NWells NW.b1 apart (the left one is VDDL);
the Metal1 rails run through the gaps.
Cross-part nets run on horizontal Metal2 lines (tracks: line_tracks): A, AB, Z (from the middle to
the core) and ZB (inside the middle); X and P1/P2 stay inside the core.

Parameters (um unless said); the defaults are the study's sizes (reports/header.md):
    w_in     finger width of each input-inverter device (N and P), VDDL frame range
    w_pd     finger width of each stacked pull-down NMOS
    w_lim    finger width of the limiters, ``nf_lim`` fingers each (even: sources at both ends)
    w_cc     width of each cross-coupled PMOS (one finger); w_lim and w_cc at least what holds a
             Via1 on the strap (the P1/P2 line)
    ring_w   guard-ring width, template.RING_WIDTH_MIN..RING_WIDTH_MAX["lv"]
Lengths are the lv minimum (0.13), as in the study's schematic (its hv output inverters aside).
"""
from __future__ import annotations

import random
from dataclasses import dataclass

import klayout.db as kdb

from .. import template
from ..blocks import drop_texts, grid_up, krule, line_width, place, via
from ..frame import Frame, new_cell
from ..primitives import (Canvas, ParameterError, check_grid, check_range, poly_contact,
                          sd_end_width, sd_strip_width, transistor_row)
from . import _sweep, inv

R = krule
NF_LIM_MAX = 8
# output stage: the study's widths, O2 drawn as OUT2_NF fingers of OUT_W
OUT_W = 0.3
OUT2_NF = 2


@dataclass(frozen=True)
class LsconvParams:
    w_in: float = 0.3
    w_pd: float = 0.8
    # limiter at its widest (8 x 1.17 um) and the cross-coupled PMOS at its narrowest: with
    # the study's 4 x 1.0 / 0.5 um the leakage pull-up could not follow the ring at 125 C
    # (tt 2.2 MHz, ss 0.8 MHz, ff 6.5 MHz); narrow XC devices keep X/Z's capacitance low
    w_lim: float = 1.17
    nf_lim: int = 8
    w_cc: float = 0.33
    ring_w: float = template.RING_WIDTH_DEFAULT


CELL_TYPE = "lsconv"
# a domain-boundary cell: VDDL cells abut its left edge, VDD cells its right edge
EDGE_DOMAINS = ("VDDL", "VDD")
PARAMS = LsconvParams
# lsconv_1: the study's converter. The old lsconv_1_hv is gone: the input flavour is the
# study's choice (lv stacks), not a parameter.
VARIANTS = {"lsconv_1": LsconvParams()}
KIT_CELL: dict[str, str] = {}
PINS = {"A": "input", "Y": "output"}
PIN_SUPPLY = {"A": "VDDL", "Y": "VDD"}
FUNCTION = {"Y": "A"}


# Metal2 tracks above the A line (the core's NMOS gate-contact height). AB and Z switch in
# opposite directions, and Z is a node only leakage pulls up: on adjacent tracks their 3 fF of
# coupling held Z down after extraction (the converter did not switch within 3.8 us at 27 C,
# reports/prepost.md); Z takes the highest of Z_TRACKS that stays one track below the X line
# at the cross-coupled PMOS gate height, AB two tracks under it (not under the A line's
# neighbour), ZB (inside the middle part only) one above Z or on ZB_TRACK.
Z_TRACKS, ZB_TRACK = (4, 3, 2), 4


def line_tracks(y_a: float, y_x: float) -> tuple[int, int, int]:
    """(AB, Z, ZB) tracks above the A line at ``y_a``, the X line at ``y_x``."""
    pitch = template.TRACK_PITCH
    z = next((k for k in Z_TRACKS if y_a + (k + 1) * pitch <= y_x + 1e-6), Z_TRACKS[-1])
    return max(1, z - 2), z, max(z + 1, ZB_TRACK)


def cdl_fields(p: LsconvParams) -> dict[str, str]:
    lv = template.flavour("lv")
    f = lambda v: f"{v:.4f}".rstrip("0").rstrip(".")  # noqa: E731
    return {"nmos": lv.nmos, "pmos": lv.pmos,
            "l": f(lv.l_min), "w_lim_total": f(p.w_lim * p.nf_lim),
            "w_o1": f(OUT_W), "w_o2_total": f(OUT_W * OUT2_NF), "nf_o2": str(OUT2_NF)}


# ---------------------------------------------------------------- parameters

def _frames(ring_w: float) -> tuple[Frame, Frame, Frame]:
    """left (VDDL lv), middle (VDD lv), core (VDD lv)."""
    return Frame(ring_w, "VDDL", "lv"), Frame(ring_w, "VDD", "lv"), Frame(ring_w, "VDD", "lv")


def _wp_via_min() -> float:
    """PMOS width that holds a Via1 Metal1 pad on a strap inside the Activ."""
    strap_end = R("Cnt.c") - R("M1.c1")
    return grid_up(2 * (strap_end + R("V1.a") / 2 + R("V1.c1")))


def ranges(p: LsconvParams) -> dict[str, tuple[float, float]]:
    left, _, core = _frames(p.ring_w)
    pmin = max(core.p_width_min, _wp_via_min())
    return {"w_in": (left.width_min, min(left.n_width_max, left.p_width_max)),
            "w_pd": (core.width_min, core.n_width_max),
            "w_lim": (pmin, core.p_width_max),
            "w_cc": (pmin, core.p_width_max),
            "nf_lim": (2, NF_LIM_MAX),
            "ring_w": (template.RING_WIDTH_MIN, template.RING_WIDTH_MAX["lv"])}


def _out_params(p: LsconvParams, nf: int) -> inv.InvParams:
    lv = template.flavour("lv")
    return inv.InvParams(nf, OUT_W, OUT_W, lv.l_min, p.ring_w, "VDD", "lv")


def check(p: LsconvParams) -> tuple[Frame, Frame, Frame]:
    if not isinstance(p.nf_lim, int) or isinstance(p.nf_lim, bool) or p.nf_lim % 2:
        raise ParameterError(f"nf_lim={p.nf_lim!r} must be an even integer")
    check_range("ring_w", p.ring_w, template.RING_WIDTH_MIN, template.RING_WIDTH_MAX["lv"])
    check_grid("ring_w", p.ring_w, 2)
    frames = _frames(p.ring_w)
    r = ranges(p)
    for name in ("w_in", "w_pd", "w_lim", "w_cc", "nf_lim"):
        check_range(name, getattr(p, name), *r[name])
        if name != "nf_lim":
            check_grid(name, getattr(p, name))
    inv.check(_out_params(p, 1))
    inv.check(_out_params(p, OUT2_NF))
    return frames


CHOICES: dict[str, tuple[str, ...]] = {}  # one domain pair and flavour


def pick(pk: _sweep.Picker) -> LsconvParams:
    """One parameter set over the declared space (random, or at ends the picker pins)."""
    ring_w = pk.num("ring_w", *ranges(LsconvParams())["ring_w"], 2)
    r = ranges(LsconvParams(ring_w=ring_w))
    return LsconvParams(pk.num("w_in", *r["w_in"]), pk.num("w_pd", *r["w_pd"]),
                        pk.num("w_lim", *r["w_lim"]), pk.int("nf_lim", *r["nf_lim"], 2),
                        pk.num("w_cc", *r["w_cc"]), ring_w)


def sweep(rng: random.Random) -> LsconvParams:
    return _sweep.random_set(pick, check, rng)


def extremes() -> list[LsconvParams]:
    """The all-low and all-high corners, and the two mixed ones the old list had: a narrow
    limiter with a wide cross-coupled device and the reverse (they pull X/Z against each
    other hardest)."""
    out = _sweep.corners(pick, check, CHOICES)
    for ring_w in (template.RING_WIDTH_MIN, template.RING_WIDTH_MAX["lv"]):
        r = ranges(LsconvParams(ring_w=ring_w))
        out.append(LsconvParams(r["w_in"][0], r["w_pd"][1], r["w_lim"][0], 2, r["w_cc"][1], ring_w))
        out.append(LsconvParams(r["w_in"][1], r["w_pd"][0], r["w_lim"][1], 4, r["w_cc"][0], ring_w))
    return out


def ends(rng: random.Random) -> list[LsconvParams]:
    return _sweep.ends(pick, check, CHOICES, rng)


# ---------------------------------------------------------------- geometry helpers

def _strip_x(x0: float, nf: int, l: float, i: int) -> float:
    """Centre of contacted strip i of a plain nf-finger row starting at x0 (transistor_row)."""
    a, c = R("Cnt.a"), R("Cnt.c")
    if i == 0:
        return round(x0 + c + a / 2, 6)
    if i == nf:
        return round(x0 + 2 * sd_end_width() + nf * l + (nf - 1) * sd_strip_width() - c - a / 2, 6)
    return round(x0 + sd_end_width() + i * l + (i - 0.5) * sd_strip_width(), 6)


def _row_len(nf: int, l: float) -> float:
    return round(2 * sd_end_width() + nf * l + (nf - 1) * sd_strip_width(), 6)


def _stack_len(l: float) -> float:
    return round(2 * sd_end_width() + 2 * l + R("Gat.b"), 6)


def gate_via_width() -> float:
    """Metal1 width of a Via1 on a gate contact: the contact's Metal1 height, widened in x
    (the Via1 end cap side) until the lone pad meets the Metal1 area M1.d."""
    height = R("Cnt.a") + 2 * R("M1.c1")
    return max(R("V1.a") + 2 * R("V1.c1"), grid_up(R("M1.d") / height, 2))


def gate_via(cv: Canvas, x: float, y: float) -> None:
    via(cv, 1, x, y, lower_cap_x=True)
    half_w, half_h = gate_via_width() / 2, (R("Cnt.a") + 2 * R("M1.c1")) / 2
    cv.box("Metal1", x - half_w, y - half_h, x + half_w, y + half_h)


def strap_via(cv: Canvas, x: float, y: float) -> None:
    """Via1 on a short S/D strap, its Metal1 widened so the strap alone meets M1.d."""
    via(cv, 1, x, y)
    half_w, half_h = gate_via_width() / 2, R("V1.a") / 2 + R("V1.c1")
    cv.box("Metal1", x - half_w, y - half_h, x + half_w, y + half_h)


def _gap(ring_w: float) -> float:
    """Whole sites between parts: NWells (ring + enclosure past each edge) NW.b1 apart."""
    e = max(R("NW.e1"), R("NW.e"))
    return template.sites(R("NW.b1") + ring_w + 2 * e) * template.SITE_WIDTH


def _col_gap() -> float:
    """Activ gap between core columns: end strips' gate-via pads keep M1.b, Metal2 pads M2.b."""
    end = R("Cnt.c") + R("Cnt.a") / 2
    return grid_up(max(R("Act.b"), gate_via_width() - 2 * end + R("M1.b"),
                       R("V1.a") + 2 * R("M2.c1") - 2 * end + R("M2.b")))


def _pin_w() -> float:
    return R("V1.a") + 2 * R("V1.c")


def _strap(cv: Canvas, x: float, y0: float, y1: float) -> None:
    Frame.strap(cv, x, y0, y1)


# ---------------------------------------------------------------- drawing

@dataclass
class Left:
    width: float
    x_a: float  # A strap
    x_ab: float  # AB strap


@dataclass
class Core:
    width: float
    x_n1g: float  # N1 gate contact (A)
    x_n2g: float  # N2 gate contact (AB)
    x_z: float  # Z strap
    y_a: float  # NMOS gate-contact centre
    y_z: float  # the Z line
    y_x: float  # the X line (cross-coupled PMOS gate height)


def draw(layout: kdb.Layout, name: str, p: LsconvParams) -> kdb.Cell:
    fl, _, fc = check(p)
    cv = new_cell(layout, name)
    left_cv = new_cell(layout, f"{name}__in")
    y_a = sum(fc.n_bar(fc.n_activ_y0 + p.w_pd)) / 2  # the A line: the core's NMOS gate height
    left = _draw_left(left_cv, fl, p, y_a)
    place(cv, left_cv.cell, 0.0)
    gap = _gap(p.ring_w)
    # middle: the output inverters, O1 (Z -> ZB) and O2 (ZB -> Y), abutted
    xm = round(left.width + gap, 6)
    o1 = inv.draw(layout, f"{name}__o1", _out_params(p, 1))
    o2 = inv.draw(layout, f"{name}__o2", _out_params(p, OUT2_NF))
    drop_texts(o1, {"A", "Y"})
    drop_texts(o2, {"A"})
    w1, w2 = inv.check_size(_out_params(p, 1)), inv.check_size(_out_params(p, OUT2_NF))
    place(cv, o1, xm)
    place(cv, o2, round(xm + w1, 6))
    xc = round(xm + w1 + w2 + gap, 6)
    core_cv = new_cell(layout, f"{name}__core")
    core = _draw_core(core_cv, fc, p)
    place(cv, core_cv.cell, xc)
    rail = template.RAIL_WIDTH
    h = template.CELL_HEIGHT
    for x0, x1 in ((left.width, xm), (xm + w1 + w2, xc)):
        cv.box("Metal1", x0, -rail / 2, x1, rail / 2)
        cv.box("Metal1", x0, h - rail / 2, x1, h + rail / 2)
    # Metal2 lines, one track apart from the core's NMOS gate-contact height up
    out_x0 = Frame(p.ring_w, "VDD", "lv").activ_x0
    l_out = template.flavour("lv").l_min
    x_o1a = xm + _strip_x(out_x0, 1, l_out, 0)
    x_o1y = xm + _strip_x(out_x0, 1, l_out, 1)
    x_o2a = xm + w1 + _strip_x(out_x0, OUT2_NF, l_out, 0)
    pitch = template.TRACK_PITCH
    y_a = core.y_a
    t_ab, _, t_zb = line_tracks(core.y_a, core.y_x)
    y_ab, y_zb = (round(y_a + k * pitch, 6) for k in (t_ab, t_zb))
    y_z = core.y_z
    m2 = line_width("Metal2") / 2
    cap = R("V1.a") / 2 + R("M2.c1")
    # A: the input strap to N1's gate
    via(cv, 1, left.x_a, y_a)
    gate_via(cv, xc + core.x_n1g, y_a)
    cv.box("Metal2", left.x_a - cap, y_a - m2, xc + core.x_n1g + cap, y_a + m2)
    # AB: the input inverter's output to N2's gate (down one track at its end)
    via(cv, 1, left.x_ab, y_ab)
    gate_via(cv, xc + core.x_n2g, y_a)
    cv.box("Metal2", left.x_ab - cap, y_ab - m2, xc + core.x_n2g + m2, y_ab + m2)
    cv.box("Metal2", xc + core.x_n2g - m2, y_a, xc + core.x_n2g + m2, y_ab + m2)
    # Z: from the core's Z strap to O1's input (the core draws its own Z branch to XC1)
    via(cv, 1, x_o1a, y_z)
    cv.box("Metal2", x_o1a - cap, y_z - m2, xc + core.x_z + cap, y_z + m2)
    # ZB: O1's output to O2's input
    for x in (x_o1y, x_o2a):
        via(cv, 1, x, y_zb)
    cv.box("Metal2", x_o1y - cap, y_zb - m2, x_o2a + cap, y_zb + m2)
    cv.box("prBoundary", 0, 0, xc + core.width, h)
    cv.cell.flatten(-1, True)
    return cv.cell


def _draw_left(cv: Canvas, frame: Frame, p: LsconvParams, y_a: float) -> Left:
    """Input inverter on VDDL: PMOS stack [VDDL | . | AB] over NMOS stack [VSS | . | AB]."""
    l = template.flavour("lv").l_min
    x0, n_y0, p_y1 = frame.activ_x0, frame.n_activ_y0, frame.p_activ_y1
    w = p.w_in
    p_y0 = round(p_y1 - w, 6)
    nbar, pbar = frame.n_bar(n_y0 + w), frame.p_bar(p_y0)
    endcap = R("Gat.c")
    stack = [True, False, True]
    nrow = transistor_row(cv, x0, n_y0, w, [l, l], stack, endcap, nbar[1] - n_y0 - w)
    prow = transistor_row(cv, x0, p_y0, w, [l, l], stack, p_y0 - pbar[0], endcap)
    ax0, ay0, ax1, ay1 = prow.activ
    cv.box("pSD", ax0 - R("pSD.c"), ay0 - frame.fl.psd_gate, ax1 + R("pSD.c"), ay1 + frame.fl.psd_gate)
    gx0, gx1 = nrow.gates[0][0], nrow.gates[-1][1]
    for bar in (nbar, pbar):
        cv.box("GatPoly", gx0, bar[0], gx1, bar[1])
    x_a = round((nrow.gates[0][1] + nrow.gates[1][0]) / 2, 6)  # middle strip
    yn, yp = (nbar[0] + nbar[1]) / 2, (pbar[0] + pbar[1]) / 2
    poly_contact(cv, x_a, yn)
    poly_contact(cv, x_a, yp)
    pin_w = _pin_w()
    half_cut = R("Cnt.a") / 2 + R("M1.c1")
    # the A strap reaches down to the A line's via (over the stack's uncontacted middle strip)
    y_lo = min(yn - half_cut, y_a - R("V1.a") / 2 - R("V1.c1"))
    cv.pin("Metal1", "A", x_a - pin_w / 2, y_lo, x_a + pin_w / 2, yp + half_cut)
    end = R("Cnt.c") - R("M1.c1")
    xs, x_ab = nrow.strips[0], nrow.strips[2]
    frame.source_tie(cv, xs, n_y0 + w - end, "n")
    frame.source_tie(cv, xs, p_y0 + end, "p", p_y1 - end)
    _strap(cv, x_ab, n_y0 + end, p_y1 - end)
    width = frame.width_for(ax1)
    gpad = gate_via_width() / 2
    frame.draw(cv, width, [(x_a - gpad, x_a + gpad), (x_ab - pin_w / 2, x_ab + pin_w / 2)])
    return Left(width, x_a, x_ab)


def _draw_core(cv: Canvas, frame: Frame, p: LsconvParams) -> Core:
    """XL1 | N1 stack under XC1 (X strap right) | N2 stack under XC2 (Z strap left) | XL2."""
    l = template.flavour("lv").l_min
    n_y0, p_y1 = frame.n_activ_y0, frame.p_activ_y1
    endcap = R("Gat.c")
    end = R("Cnt.c") - R("M1.c1")
    g = _col_gap()
    pin_w = _pin_w()
    m2 = line_width("Metal2") / 2
    cap = R("V1.a") / 2 + R("M2.c1")
    ls, lc, ll = _stack_len(l), _row_len(1, l), _row_len(p.nf_lim, l)
    nbar = frame.n_bar(n_y0 + p.w_pd)
    y_nb = round((nbar[0] + nbar[1]) / 2, 6)
    y_p = round(p_y1 - end - R("V1.a") / 2 - R("V1.c1"), 6)  # P1/P2 line: top of the straps

    def prow(x0: float, w: float, nf: int, contact: int) -> tuple[list[float], float]:
        """A PMOS row with its bar and one gate contact over strip ``contact``."""
        y0 = round(p_y1 - w, 6)
        bar = frame.p_bar(y0)
        row = transistor_row(cv, x0, y0, w, [l] * nf, [True] * (nf + 1), y0 - bar[0], endcap)
        bx0 = x0 if contact == 0 else row.gates[0][0]
        bx1 = row.activ[2] if contact == nf else row.gates[-1][1]
        cv.box("GatPoly", bx0, bar[0], bx1, bar[1])
        yb = round((bar[0] + bar[1]) / 2, 6)
        poly_contact(cv, row.strips[contact], yb)
        return row.strips, yb

    def nstack(x0: float, contact: int) -> list[float]:
        row = transistor_row(cv, x0, n_y0, p.w_pd, [l, l], [True, False, True], endcap,
                             nbar[1] - n_y0 - p.w_pd)
        bx0 = x0 if contact == 0 else row.gates[0][0]
        bx1 = row.activ[2] if contact == 2 else row.gates[-1][1]
        cv.box("GatPoly", bx0, nbar[0], bx1, nbar[1])
        poly_contact(cv, row.strips[contact], y_nb)
        return row.strips

    # XL1 (gate contact over its left source strip)
    x = frame.activ_x0
    sl1, yl1 = prow(x, p.w_lim, p.nf_lim, 0)
    xa_p = round(x + ll + g, 6)  # XC1
    xa_n = round(xa_p + lc - ls, 6)  # N1, right-aligned with XC1
    sc1, yc = prow(xa_p, p.w_cc, 1, 0)
    sn1 = nstack(xa_n, 0)
    xb = round(xa_p + lc + g, 6)  # XC2 and N2, left-aligned
    sc2, _ = prow(xb, p.w_cc, 1, 1)
    sn2 = nstack(xb, 2)
    xl2 = round(xb + max(lc, ls) + g, 6)
    sl2, yl2 = prow(xl2, p.w_lim, p.nf_lim, p.nf_lim)
    x_end = round(xl2 + ll, 6)
    p_y0_min = round(p_y1 - max(p.w_lim, p.w_cc), 6)
    cv.box("pSD", frame.activ_x0 - R("pSD.c"), p_y0_min - frame.fl.psd_gate,
           x_end + R("pSD.c"), p_y1 + frame.fl.psd_gate)
    # supplies: stack sources to VSS, limiter sources (and gates: zero Vgs) to VDD
    for xs in (sn1[0], sn2[2]):
        frame.source_tie(cv, xs, n_y0 + p.w_pd - end, "n")
    yl_y0 = round(p_y1 - p.w_lim, 6)
    for strips, yb, gate_strip in ((sl1, yl1, 0), (sl2, yl2, p.nf_lim)):
        for i in range(0, p.nf_lim + 1, 2):
            frame.source_tie(cv, strips[i], yb if i == gate_strip else yl_y0 + end, "p")
    # X (N1 drain, XC1 drain) and Z (N2 drain, XC2 drain): straps NMOS to PMOS
    x_x, x_z = sn1[2], sn2[0]
    for xs in (x_x, x_z):
        _strap(cv, xs, n_y0 + end, p_y1 - end)
    # P1 / P2: limiter drains to the cross-coupled sources on Metal2 at the top of the straps
    for drains, src in (([sl1[i] for i in range(1, p.nf_lim, 2)], sc1[0]),
                        ([sl2[i] for i in range(1, p.nf_lim, 2)], sc2[1])):
        xs_all = drains + [src]
        for xs in xs_all:
            strap_via(cv, xs, y_p)
        cv.box("Metal2", min(xs_all) - cap, y_p - m2, max(xs_all) + cap, y_p + m2)
    # cross-coupling: X to XC2's gate on Metal2 at the bar height; Z to XC1's gate from the
    # Z line (drawn by the parent, Z_TRACK tracks above the A line) up to the bar
    y_z = round(y_nb + line_tracks(y_nb, yc)[1] * template.TRACK_PITCH, 6)
    x_g1, x_g2 = sc1[0], sc2[1]
    via(cv, 1, x_x, yc)
    gate_via(cv, x_g2, yc)
    cv.box("Metal2", x_x - cap, yc - m2, x_g2 + cap, yc + m2)
    via(cv, 1, x_z, y_z)
    gate_via(cv, x_g1, yc)
    cv.box("Metal2", x_g1 - m2, y_z - m2, x_g1 + m2, yc)
    width = frame.width_for(x_end)
    gpad = gate_via_width() / 2
    crossings = [(xs - pin_w / 2, xs + pin_w / 2) for xs in (x_x, x_z)]
    crossings += [(xs - gpad, xs + gpad) for xs in (sn1[0], sn2[2], x_g1, x_g2, sl1[0], sl2[-1])]
    frame.draw(cv, width, crossings)
    return Core(width, sn1[0], sn2[2], x_z, y_nb, y_z, yc)
