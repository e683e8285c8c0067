"""Inverter (low-supply by default): Y = !A.

Parameters (um unless said):
    nf       finger count of each of NMOS and PMOS, 1..8 (drive 1, 2, 4 -> nf 1, 2, 4)
    wn, wp   finger widths; from one contact with its enclosure up to what the row holds
             (``Frame.n_width_max`` / ``p_width_max``: 0.81 / 1.17 lv at the minimum ring)
    l        channel length: >= 0.13 (lv), >= 0.45 (hv), at most 2.0
    ring_w   guard-ring Activ width, template.RING_WIDTH_MIN..RING_WIDTH_MAX
    domain   "VDDL" (header supply on the Metal2 line) or "VDD"
    flavour  "lv" (sg13_lv_*) or "hv" (sg13_hv_*)

Layout: one NMOS row in its ptap ring, one PMOS row in its ntap ring, gates joined by a poly
bar per row with one gate contact over the leftmost source strip; the input A runs on Metal1
from the NMOS gate contact to the PMOS gate contact, the output Y on Metal1 joins the drains.
"""
from __future__ import annotations

import random
from dataclasses import dataclass

import klayout.db as kdb

from .. import gates, tech, template
from ..frame import Frame, new_cell
from ..primitives import (ParameterError, check_grid, check_range, poly_contact, sd_end_width,
                          sd_strip_width, transistor_row)
from . import _sweep

R = tech.rule
L_MAX = 2.0
NF_MAX = 8


@dataclass(frozen=True)
class InvParams:
    nf: int = 1
    wn: float = 0.74
    wp: float = 1.12
    l: float = 0.13
    ring_w: float = template.RING_WIDTH_DEFAULT
    domain: str = "VDDL"
    flavour: str = "lv"


CELL_TYPE = "inv"
PARAMS = InvParams
# Library variants: drives 1, 2, 4 in the header domain, and drive 1 at 1.2 V
VARIANTS = {
    "inv_1": InvParams(nf=1),
    "inv_2": InvParams(nf=2),
    "inv_4": InvParams(nf=4),
    "inv_1_vdd": InvParams(nf=1, domain="VDD"),
}


def _ring_variant() -> InvParams:
    """The header study's ring inverter (sensor/design.json "ring", via gates.ring_sizes)."""
    r = gates.ring_sizes()
    return InvParams(nf=1, wn=r.wn, wp=r.wp, l=r.l, domain="VDDL", flavour=r.flavour)


VARIANTS["inv_1_hv"] = _ring_variant()
KIT_CELL = {"inv_1": "sg13g2_inv_1", "inv_2": "sg13g2_inv_2", "inv_4": "sg13g2_inv_4",
            "inv_1_vdd": "sg13g2_inv_1", "inv_1_hv": "sg13g2_inv_1"}
PINS = {"A": "input", "Y": "output"}
FUNCTION = {"Y": "!A"}


def ranges(p: InvParams) -> dict[str, tuple[float, float]]:
    """Declared range of every numeric parameter for the flavour/ring of ``p``."""
    frame = Frame(p.ring_w, p.domain, p.flavour)
    return {"nf": (1, NF_MAX), "wn": (frame.width_min, frame.n_width_max),
            "wp": (frame.p_width_min, frame.p_width_max),
            "l": (frame.fl.l_min, L_MAX),
            "ring_w": (template.RING_WIDTH_MIN, template.RING_WIDTH_MAX[p.flavour])}


# the sweep: every combination of these gets its corners and end sets (cells/_sweep.py)
CHOICES = {"flavour": template.FLAVOURS, "domain": template.DOMAINS}


def pick(pk: _sweep.Picker) -> InvParams:
    """One parameter set over the declared space (random, or at ends the picker pins)."""
    flavour = pk.choice("flavour", template.FLAVOURS)
    domain = pk.choice("domain", template.DOMAINS)
    ring_w = pk.num("ring_w", *ranges(InvParams(flavour=flavour))["ring_w"], 2)
    r = ranges(InvParams(ring_w=ring_w, domain=domain, flavour=flavour))
    return InvParams(nf=pk.int("nf", *r["nf"]), wn=pk.num("wn", *r["wn"]),
                     wp=pk.num("wp", *r["wp"]), l=pk.num("l", *r["l"]),
                     ring_w=ring_w, domain=domain, flavour=flavour)


def sweep(rng: random.Random) -> InvParams:
    """A random valid parameter set over the whole declared space (for the DRC/LVS sweep)."""
    return _sweep.random_set(pick, check_size, rng)


def extremes() -> list[InvParams]:
    """The all-low and all-high corners per flavour and domain."""
    return _sweep.corners(pick, check_size, CHOICES)


def ends(rng: random.Random) -> list[InvParams]:
    """Each parameter at each end, the rest random, per flavour and domain."""
    return _sweep.ends(pick, check_size, CHOICES, rng)


def check_size(p: InvParams) -> float:
    """The cell width for ``p``; raises ParameterError when it is out of range."""
    frame = check(p)
    return frame.width_for(frame.activ_x0 + 2 * sd_end_width() + p.nf * p.l
                           + (p.nf - 1) * sd_strip_width())


def check(p: InvParams) -> Frame:
    frame = Frame(p.ring_w, p.domain, p.flavour)
    if not isinstance(p.nf, int) or isinstance(p.nf, bool):
        raise ParameterError(f"nf={p.nf!r} must be an integer in [1, {NF_MAX}]")
    check_range("nf", p.nf, 1, NF_MAX)
    check_range(f"l ({p.flavour})", p.l, frame.fl.l_min, L_MAX)
    check_grid("l", p.l)
    frame.check_widths(p.wn, p.wp)
    return frame


def draw(layout: kdb.Layout, name: str, p: InvParams) -> kdb.Cell:
    frame = check(p)
    cv = new_cell(layout, name)
    lengths = [p.l] * p.nf
    contacted = [True] * (p.nf + 1)
    x0 = frame.activ_x0
    n_y0 = frame.n_activ_y0
    p_y1 = frame.p_activ_y1
    p_y0 = round(p_y1 - p.wp, 6)
    nbar = frame.n_bar(n_y0 + p.wn)
    pbar = frame.p_bar(p_y0)
    endcap = R("Gat.c")
    nrow = transistor_row(cv, x0, n_y0, p.wn, lengths, contacted, endcap, nbar[1] - n_y0 - p.wn)
    prow = transistor_row(cv, x0, p_y0, p.wp, lengths, contacted, p_y0 - pbar[0], endcap)
    width = frame.width_for(nrow.activ[2])
    pin_w = R("V1.a") + 2 * R("V1.c")
    lines = [nrow.strips[0]] + nrow.strips[1::2]  # A, then the drains (Y)
    frame.draw(cv, width, [(x - pin_w / 2, x + pin_w / 2) for x in lines])

    # implants: PMOS pSD encloses its Activ (pSD.c) and its gates (pSD.i / pSD.i1)
    ax0, ay0, ax1, ay1 = prow.activ
    cv.box("pSD", ax0 - R("pSD.c"), ay0 - frame.fl.psd_gate, ax1 + R("pSD.c"), ay1 + frame.fl.psd_gate)

    # gate bars with one contact each over strip 0
    gx1 = nrow.gates[-1][1]
    cv.box("GatPoly", x0, nbar[0], gx1, nbar[1])
    cv.box("GatPoly", x0, pbar[0], gx1, pbar[1])
    xa = nrow.strips[0]
    ya_n = (nbar[0] + nbar[1]) / 2
    ya_p = (pbar[0] + pbar[1]) / 2
    poly_contact(cv, xa, ya_n)
    poly_contact(cv, xa, ya_p)
    half_cut = R("Cnt.a") / 2 + R("M1.c1")
    cv.pin("Metal1", "A", xa - pin_w / 2, ya_n - half_cut, xa + pin_w / 2, ya_p + half_cut)

    # sources to the supplies, drains joined into Y
    strap_end = R("Cnt.c") - R("M1.c1")  # strap end inside the Activ edge
    drains = []
    for i, x in enumerate(nrow.strips):
        if i % 2 == 0:
            frame.source_tie(cv, x, n_y0 + p.wn - strap_end, "n")
            frame.source_tie(cv, x, p_y0 + strap_end, "p", p_y1 - strap_end)
        else:
            drains.append(x)
    y_lo = n_y0 + strap_end
    y_hi = p_y1 - strap_end
    for k, x in enumerate(drains):
        if k == 0:
            cv.pin("Metal1", "Y", x - pin_w / 2, y_lo, x + pin_w / 2, y_hi)
        else:
            Frame.strap(cv, x, y_lo, y_hi)
    if len(drains) > 1:
        ym = frame.nwell_y
        cv.box("Metal1", drains[0] - pin_w / 2, ym - pin_w / 2, drains[-1] + pin_w / 2, ym + pin_w / 2)
    return cv.cell
