"""Tie-high: L_HI = 1, driven through a PMOS, never shorted to a rail.

A diode-connected NMOS (gate and drain on the internal net TIE, source on VSS) holds TIE at
VSS; TIE drives the gate of the output PMOS, whose drain is L_HI and source VDD. The pin
reaches VDD only through a transistor channel, so an ESD event on the pin sees no gate oxide
tied straight to a rail (the reason kit ties exist). ``tielo`` is the mirror image and is
drawn by the same code (``draw_tie``).

Parameters (um unless said):
    nf       finger count of each of the two devices, 1..4
    wn, wp   finger widths of the NMOS and PMOS: from one contact with its enclosure (0.30)
             up to what the row holds (``Frame.n_width_max`` / ``p_width_max``: 0.81 / 1.17
             lv at the minimum ring; less with wider rings and for hv)
    l        channel length of both devices: >= 0.13 (lv), >= 0.45 (hv), at most 2.0
    ring_w   guard-ring Activ width, template.RING_WIDTH_MIN..RING_WIDTH_MAX
             (0.30..0.50 lv, 0.30..0.36 hv)
    flavour  "lv" (sg13_lv_*) or "hv" (sg13_hv_*)
A tie belongs to the 1.2 V domain (VDD): there is no domain parameter.

Layout: one NMOS row in its ptap ring, one PMOS row in its ntap ring, gates joined by a poly
bar per row with one contact each over the leftmost source strip. TIE runs on Metal1 from
the NMOS gate contact to the PMOS gate contact and, at the gate-bar height, across to the
diode's drains; the output drains are joined at their own gate-bar height.
"""
from __future__ import annotations

import random
from dataclasses import dataclass

import klayout.db as kdb

from .. import tech, template
from ..frame import Frame, new_cell
from ..primitives import (ParameterError, check_range, check_grid, poly_contact, sd_end_width,
                          sd_strip_width, transistor_row)
from . import _sweep

R = tech.rule
L_MAX = 2.0
NF_MAX = 4


@dataclass(frozen=True)
class TieParams:
    nf: int = 1
    wn: float = 0.74
    wp: float = 1.12
    l: float = 0.13
    ring_w: float = template.RING_WIDTH_DEFAULT
    flavour: str = "lv"


CELL_TYPE = "tiehi"
PARAMS = TieParams
VARIANTS = {"tiehi": TieParams()}
KIT_CELL = {"tiehi": "sg13g2_tiehi"}
PINS = {"L_HI": "output"}
FUNCTION = {"L_HI": "1"}


def ranges(p: TieParams) -> dict[str, tuple[float, float]]:
    frame = Frame(p.ring_w, "VDD", p.flavour)
    return {"nf": (1, NF_MAX), "wn": (frame.width_min, frame.n_width_max),
            "wp": (frame.p_width_min, frame.p_width_max), "l": (frame.fl.l_min, L_MAX),
            "ring_w": (template.RING_WIDTH_MIN, template.RING_WIDTH_MAX[p.flavour])}


CHOICES = {"flavour": template.FLAVOURS}


def pick(pk: _sweep.Picker) -> TieParams:
    """One parameter set over the declared space (random, or at ends the picker pins)."""
    flavour = pk.choice("flavour", template.FLAVOURS)
    ring_w = pk.num("ring_w", *ranges(TieParams(flavour=flavour))["ring_w"], 2)
    r = ranges(TieParams(ring_w=ring_w, flavour=flavour))
    return TieParams(pk.int("nf", *r["nf"]), pk.num("wn", *r["wn"]), pk.num("wp", *r["wp"]),
                     pk.num("l", *r["l"]), ring_w, flavour)


def sweep(rng: random.Random) -> TieParams:
    return _sweep.random_set(pick, check_size, rng)


def extremes() -> list[TieParams]:
    """The all-low and all-high corners per flavour."""
    return _sweep.corners(pick, check_size, CHOICES)


def ends(rng: random.Random) -> list[TieParams]:
    return _sweep.ends(pick, check_size, CHOICES, rng)


def check(p: TieParams) -> Frame:
    frame = Frame(p.ring_w, "VDD", p.flavour)
    if not isinstance(p.nf, int) or isinstance(p.nf, bool):
        raise ParameterError(f"nf={p.nf!r} must be an integer in [1, {NF_MAX}]")
    check_range("nf", p.nf, 1, NF_MAX)
    check_range(f"l ({p.flavour})", p.l, frame.fl.l_min, L_MAX)
    check_grid("l", p.l)
    frame.check_widths(p.wn, p.wp)
    return frame


def draw(layout: kdb.Layout, name: str, p: TieParams) -> kdb.Cell:
    return draw_tie(layout, name, p, high=True)


def draw_tie(layout: kdb.Layout, name: str, p: TieParams, high: bool) -> kdb.Cell:
    """Tie-high (``high``: NMOS diode, PMOS output) or tie-low (PMOS diode, NMOS output)."""
    frame = check(p)
    cv = new_cell(layout, name)
    lengths, contacted = [p.l] * p.nf, [True] * (p.nf + 1)
    x0, n_y0, p_y1 = frame.activ_x0, frame.n_activ_y0, frame.p_activ_y1
    p_y0 = round(p_y1 - p.wp, 6)
    nbar, pbar = frame.n_bar(n_y0 + p.wn), frame.p_bar(p_y0)
    endcap = R("Gat.c")
    nrow = transistor_row(cv, x0, n_y0, p.wn, lengths, contacted, endcap, nbar[1] - n_y0 - p.wn)
    prow = transistor_row(cv, x0, p_y0, p.wp, lengths, contacted, p_y0 - pbar[0], endcap)
    width = frame.width_for(nrow.activ[2])
    pin_w = R("V1.a") + 2 * R("V1.c")
    xg = nrow.strips[0]
    # only TIE crosses the inner ring segments: the ring contacts' pads fill the rest of
    # them (LU.d / LU.d1 at any finger count and length), and the drain joins below keep
    # M1.b from those pads
    frame.draw(cv, width, [(xg - pin_w / 2, xg + pin_w / 2)])

    ax0, ay0, ax1, ay1 = prow.activ
    cv.box("pSD", ax0 - R("pSD.c"), ay0 - frame.fl.psd_gate, ax1 + R("pSD.c"), ay1 + frame.fl.psd_gate)
    gx1 = nrow.gates[-1][1]
    cv.box("GatPoly", x0, nbar[0], gx1, nbar[1])
    cv.box("GatPoly", x0, pbar[0], gx1, pbar[1])
    y_n, y_p = (nbar[0] + nbar[1]) / 2, (pbar[0] + pbar[1]) / 2
    poly_contact(cv, xg, y_n)
    poly_contact(cv, xg, y_p)
    half_cut = R("Cnt.a") / 2 + R("M1.c1")
    cv.box("Metal1", xg - pin_w / 2, y_n - half_cut, xg + pin_w / 2, y_p + half_cut)  # TIE

    strap_end = R("Cnt.c") - R("M1.c1")  # strap end inside the Activ edge
    for x in nrow.strips[0::2]:
        frame.source_tie(cv, x, n_y0 + p.wn - strap_end, "n")
        frame.source_tie(cv, x, p_y0 + strap_end, "p", p_y1 - strap_end)
    drains = nrow.strips[1::2]
    out = "L_HI" if high else "L_LO"
    # drains run from their Activ's far end to the gate-bar height, where a line joins them:
    # on the diode side it starts at TIE (gate = drain), on the output side at the first drain.
    # The join spans the gate contacts' Metal1 height (which clears the source straps by
    # M1.b) less what keeps it M1.b from the inner ring segment's contact pads
    (n_pad, _), (_, p_pad) = frame.inner_pad_ys()
    n_join = (y_n - half_cut, min(y_n + half_cut, n_pad - R("M1.b")))
    p_join = (max(y_p - half_cut, p_pad + R("M1.b")), y_p + half_cut)
    _drains(cv, drains, n_y0 + strap_end, n_join[1], n_join, None if high else out,
            xg if high else None)
    _drains(cv, drains, p_y1 - strap_end, p_join[0], p_join, out if high else None,
            None if high else xg)
    return cv.cell


def _drains(cv, drains: list[float], y_far: float, y_bar: float, join: tuple[float, float],
            pin: str | None, tie_x: float | None) -> None:
    w = R("V1.a") + 2 * R("V1.c")
    if join[1] - join[0] < R("M1.a") - 1e-9:
        raise ParameterError("no room for the drain join between the gate bar and the ring pads")
    for k, x in enumerate(drains):
        box = (x - w / 2, min(y_far, y_bar), x + w / 2, max(y_far, y_bar))
        if pin and k == 0:
            cv.pin("Metal1", pin, *box)
        else:
            cv.box("Metal1", *box)
    left = tie_x if tie_x is not None else drains[0]
    if drains[-1] > left:
        cv.box("Metal1", left, join[0], drains[-1], join[1])


def check_size(p: TieParams) -> float:
    frame = check(p)
    return frame.width_for(frame.activ_x0 + 2 * sd_end_width() + p.nf * p.l
                           + (p.nf - 1) * sd_strip_width())
