"""Buffer: Y = A, two inverter stages (A -> X -> Y).

Parameters (um unless said):
    nf       finger count of the output stage (NMOS and PMOS each): 1..8; drive 2 -> nf 2
    nf1      finger count of the first stage, which sizes it on its own: 1..4
    wn, wp   finger widths of all NMOS / PMOS fingers; from one contact with its enclosure
             up to what the row holds (``Frame.n_width_max`` / ``p_width_max``: 0.81 / 1.17
             lv at the minimum ring); in the VDDL domain wp starts higher
             (``Frame.p_width_min``: the VDDL via pad must clear the gate contact)
    l        channel length: >= 0.13 (lv), >= 0.45 (hv), at most 2.0
    ring_w   guard-ring Activ width, template.RING_WIDTH_MIN..RING_WIDTH_MAX
             (0.30..0.50 lv, 0.30..0.36 hv)
    domain   "VDD" (default, variant buf_2) or "VDDL" (PMOS sources on the Metal2 VDDL line);
             a VDDL buffer is at most ``Frame.max_width`` wide (11.04 um at the minimum ring,
             LU.d), which bounds nf + nf1 together with l (nf 8 with nf1 4 is too wide there)
    flavour  "lv" (sg13_lv_*) or "hv" (sg13_hv_*)

Layout: the two stages side by side on separate Activ (Act.b apart) in one NMOS row and one
PMOS row, in the shared rings. Each stage's gates are joined by a poly bar per row with one
gate contact over its leftmost source strip. A runs on Metal1 between the first stage's gate
contacts; X joins the first stage's drains at the well edge and climbs the second stage's gate
line; Y joins the second stage's drains.
"""
from __future__ import annotations

import random
from dataclasses import dataclass

import klayout.db as kdb

from .. import tech, template
from ..frame import Frame, new_cell
from ..primitives import (Canvas, Finger, ParameterError, check_grid, check_range, poly_contact,
                          sd_end_width, sd_strip_width, transistor_row)
from . import _sweep

R = tech.rule
L_MAX = 2.0
NF_MAX = 8
NF1_MAX = 4


@dataclass(frozen=True)
class BufParams:
    nf: int = 2
    nf1: int = 1
    wn: float = 0.74
    wp: float = 1.12
    l: float = 0.13
    ring_w: float = template.RING_WIDTH_DEFAULT
    domain: str = "VDD"
    flavour: str = "lv"


CELL_TYPE = "buf"
PARAMS = BufParams
VARIANTS = {"buf_2": BufParams(), "buf_2_vddl": BufParams(domain="VDDL")}
KIT_CELL = {"buf_2": "sg13g2_buf_2", "buf_2_vddl": "sg13g2_buf_2"}
PINS = {"A": "input", "Y": "output"}
FUNCTION = {"Y": "A"}


def ranges(p: BufParams) -> dict[str, tuple[float, float]]:
    """Declared range of every numeric parameter for the flavour/ring/domain of ``p``."""
    frame = Frame(p.ring_w, p.domain, p.flavour)
    return {"nf": (1, NF_MAX), "nf1": (1, NF1_MAX),
            "wn": (frame.width_min, frame.n_width_max),
            "wp": (frame.p_width_min, frame.p_width_max), "l": (frame.fl.l_min, L_MAX),
            "ring_w": (template.RING_WIDTH_MIN, template.RING_WIDTH_MAX[p.flavour])}


CHOICES = {"flavour": template.FLAVOURS, "domain": template.DOMAINS}


def pick(pk: _sweep.Picker) -> BufParams:
    """One parameter set over the declared space (random, or at ends the picker pins)."""
    flavour = pk.choice("flavour", template.FLAVOURS)
    domain = pk.choice("domain", template.DOMAINS)
    ring_w = pk.num("ring_w", *ranges(BufParams(flavour=flavour))["ring_w"], 2)
    r = ranges(BufParams(ring_w=ring_w, domain=domain, flavour=flavour))
    return BufParams(pk.int("nf", *r["nf"]), pk.int("nf1", *r["nf1"]), pk.num("wn", *r["wn"]),
                     pk.num("wp", *r["wp"]), pk.num("l", *r["l"]), ring_w, domain, flavour)


def sweep(rng: random.Random) -> BufParams:
    """A random valid parameter set (drawn again while too wide for its domain)."""
    return _sweep.random_set(pick, check_size, rng)


def extremes() -> list[BufParams]:
    """The all-low and all-high corners per flavour and domain (a VDDL all-high corner that
    is too wide: the nearest sets that fit, see cells/_sweep.py)."""
    return _sweep.corners(pick, check_size, CHOICES)


def ends(rng: random.Random) -> list[BufParams]:
    return _sweep.ends(pick, check_size, CHOICES, rng)


def check(p: BufParams) -> Frame:
    frame = Frame(p.ring_w, p.domain, p.flavour)
    for name, value, top in (("nf", p.nf, NF_MAX), ("nf1", p.nf1, NF1_MAX)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise ParameterError(f"{name}={value!r} must be an integer in [1, {top}]")
        check_range(name, value, 1, top)
    check_range(f"l ({p.flavour})", p.l, frame.fl.l_min, L_MAX)
    check_grid("l", p.l)
    frame.check_widths(p.wn, p.wp)
    return frame


def _stage_width(nf: int, l: float) -> float:
    return 2 * sd_end_width() + nf * l + (nf - 1) * sd_strip_width()


def check_size(p: BufParams) -> float:
    """The cell width for ``p``; raises ParameterError when it is out of range."""
    frame = check(p)
    return frame.width_for(frame.activ_x0 + _stage_width(p.nf1, p.l) + R("Act.b")
                           + _stage_width(p.nf, p.l))


def cdl_fields(p: BufParams) -> dict[str, str]:
    """First-stage totals for the CDL (the template also works without them: it uses m=)."""
    return {"wn1_total": f"{round(p.wn * p.nf1, 6):g}", "wp1_total": f"{round(p.wp * p.nf1, 6):g}"}


@dataclass
class _Stage:
    n: Finger
    p: Finger
    y_n: float  # gate contact heights
    y_p: float


def _stage(cv: Canvas, frame: Frame, x0: float, nf: int, p: BufParams) -> _Stage:
    """One inverter stage from x0: both rows, pSD, gate bars with their contacts, sources."""
    lengths, contacted = [p.l] * nf, [True] * (nf + 1)
    n_y0, p_y1 = frame.n_activ_y0, frame.p_activ_y1
    p_y0 = round(p_y1 - p.wp, 6)
    nbar, pbar = frame.n_bar(n_y0 + p.wn), frame.p_bar(p_y0)
    endcap = R("Gat.c")
    nrow = transistor_row(cv, x0, n_y0, p.wn, lengths, contacted, endcap, nbar[1] - n_y0 - p.wn)
    prow = transistor_row(cv, x0, p_y0, p.wp, lengths, contacted, p_y0 - pbar[0], endcap)
    gx1 = nrow.gates[-1][1]
    cv.box("GatPoly", x0, nbar[0], gx1, nbar[1])
    cv.box("GatPoly", x0, pbar[0], gx1, pbar[1])
    y_n, y_p = (nbar[0] + nbar[1]) / 2, (pbar[0] + pbar[1]) / 2
    poly_contact(cv, nrow.strips[0], y_n)
    poly_contact(cv, nrow.strips[0], y_p)
    strap_end = R("Cnt.c") - R("M1.c1")
    for x in nrow.strips[0::2]:
        frame.source_tie(cv, x, n_y0 + p.wn - strap_end, "n")
        frame.source_tie(cv, x, p_y0 + strap_end, "p", p_y1 - strap_end)
    return _Stage(nrow, prow, y_n, y_p)


def draw(layout: kdb.Layout, name: str, p: BufParams) -> kdb.Cell:
    frame = check(p)
    width = check_size(p)
    cv = new_cell(layout, name)
    s1 = _stage(cv, frame, frame.activ_x0, p.nf1, p)
    s2 = _stage(cv, frame, s1.n.activ[2] + R("Act.b"), p.nf, p)
    pin_w = R("V1.a") + 2 * R("V1.c")
    half_cut = R("Cnt.a") / 2 + R("M1.c1")
    d1, d2 = s1.n.strips[1::2], s2.n.strips[1::2]
    lines = [s1.n.strips[0]] + d1 + [s2.n.strips[0]] + d2
    frame.draw(cv, width, [(x - pin_w / 2, x + pin_w / 2) for x in lines])
    # one pSD over both PMOS rows (pSD.c around Activ, psd_gate around the gates)
    cv.box("pSD", s1.p.activ[0] - R("pSD.c"), s1.p.activ[1] - frame.fl.psd_gate,
           s2.p.activ[2] + R("pSD.c"), s1.p.activ[3] + frame.fl.psd_gate)

    xa, xx = s1.n.strips[0], s2.n.strips[0]
    cv.pin("Metal1", "A", xa - pin_w / 2, s1.y_n - half_cut, xa + pin_w / 2, s1.y_p + half_cut)
    cv.box("Metal1", xx - pin_w / 2, s2.y_n - half_cut, xx + pin_w / 2, s2.y_p + half_cut)
    strap_end = R("Cnt.c") - R("M1.c1")
    y_lo, y_hi = frame.n_activ_y0 + strap_end, frame.p_activ_y1 - strap_end
    ym = frame.nwell_y
    for k, x in enumerate(d1 + d2):
        box = (x - pin_w / 2, y_lo, x + pin_w / 2, y_hi)
        cv.pin("Metal1", "Y", *box) if x == d2[0] else cv.box("Metal1", *box)
    # X: first-stage drains to the second stage's gate line; Y: second-stage drains
    cv.box("Metal1", d1[0] - pin_w / 2, ym - pin_w / 2, xx + pin_w / 2, ym + pin_w / 2)
    if len(d2) > 1:
        cv.box("Metal1", d2[0] - pin_w / 2, ym - pin_w / 2, d2[-1] + pin_w / 2, ym + pin_w / 2)
    return cv.cell
