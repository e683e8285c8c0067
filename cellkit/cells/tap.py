"""Tap: a one-site, device-free cell that ties the substrate and the well to their supplies.

Every cell of this library carries its own closed ptap ring (NMOS) and ntap ring (PMOS) with
ring-to-rail contacts, so no cell here *needs* a tap: a row of these cells meets the kit's
latch-up rules on its own. The tap is offered for the router's ``tapcell`` command (well tie /
end cap at row ends and at a fixed pitch) and to strengthen the ties: it is the frame drawn
solid (see ``fill``: a closed ring with a hole does not fit one site) with a full column of
contacts through the ptap block to VSS and through the ntap block to the VDD rail. In the
VDDL domain the ntap block is tied by the frame's two edge columns of contacts, strapped to the
Metal2 VDDL line (a centre column would break Cnt.b in one site).

Latch-up rules of the kit (values read with ``tech.rule``, shown here for SG13G2):
    LU.a  max. distance from any P+ Activ inside NWell to an NWell tie: 20.0 um (``LU_A``)
    LU.b  max. distance from any N+ Activ in the substrate to a substrate tie: 20.0 um
          (``LU_B``)
Cells without their own ring tie (none in this library; e.g. foreign tapless cells placed in
these rows) must lie within LU.a / LU.b of a tap: ``tapcell -distance`` at most LU_A.

Parameters:
    ring_w   guard-ring Activ width in um, template.RING_WIDTH_MIN..RING_WIDTH_MAX
             (0.30..0.50 lv, 0.30..0.36 hv); neighbours must use the same ring width
    domain   "VDD" or "VDDL" (variants tap, tap_vddl)
    flavour  "lv" or "hv"
The width is fixed at one site (0.48 um); there is no drive, width or length.
"""
from __future__ import annotations

import math
import random
from dataclasses import dataclass

import klayout.db as kdb

from .. import tech, template
from ..frame import Frame, new_cell
from ..primitives import Canvas
from . import _sweep
from .fill import draw_solid_frame, supply_problems  # noqa: F401  (re-exported for checks)

R = tech.rule
LU_A = R("LU.a")
LU_B = R("LU.b")
SITES = 1


@dataclass(frozen=True)
class TapParams:
    ring_w: float = template.RING_WIDTH_DEFAULT
    domain: str = "VDD"
    flavour: str = "lv"


CELL_TYPE = "tap"
PARAMS = TapParams
VARIANTS = {"tap": TapParams(), "tap_vddl": TapParams(domain="VDDL")}
KIT_CELL: dict[str, str] = {}  # the kit has no tap cell: its cells carry their own taps
PINS: dict[str, str] = {}
FUNCTION: dict[str, str] = {}


def ranges(p: TapParams) -> dict[str, tuple[float, float]]:
    """Declared range of every numeric parameter for the flavour of ``p``."""
    return {"ring_w": (template.RING_WIDTH_MIN, template.RING_WIDTH_MAX[p.flavour])}


def check(p: TapParams) -> Frame:
    return Frame(p.ring_w, p.domain, p.flavour)  # validates ring_w, domain, flavour


CHOICES = {"flavour": template.FLAVOURS, "domain": template.DOMAINS}


def pick(pk: _sweep.Picker) -> TapParams:
    """One parameter set over the declared space (random, or at ends the picker pins)."""
    flavour = pk.choice("flavour", template.FLAVOURS)
    domain = pk.choice("domain", template.DOMAINS)
    return TapParams(pk.num("ring_w", *ranges(TapParams(flavour=flavour))["ring_w"], 2), domain,
                     flavour)


def sweep(rng: random.Random) -> TapParams:
    return _sweep.random_set(pick, check, rng)


def extremes() -> list[TapParams]:
    return _sweep.corners(pick, check, CHOICES)


def ends(rng: random.Random) -> list[TapParams]:
    return _sweep.ends(pick, check, CHOICES, rng)


def draw(layout: kdb.Layout, name: str, p: TapParams) -> kdb.Cell:
    frame = check(p)
    cv = new_cell(layout, name)
    width = SITES * template.SITE_WIDTH
    draw_solid_frame(cv, frame, width, inner_contacts=False)
    x = width / 2  # on the frame's ring-to-rail contact grid
    ptap_top = frame.ptap_inner[1] + frame.w
    _column(cv, x, 0.0, ptap_top - R("Cnt.c") - R("Cnt.a") / 2)  # up from the VSS cut
    ntap_bottom = frame.ntap_inner[0] - frame.w
    if p.domain == "VDD":
        _column(cv, x, frame.height, ntap_bottom + R("Cnt.c") + R("Cnt.a") / 2)
    # VDDL: the frame's two edge columns already contact the whole ntap block up to the VDDL
    # vias; a centre column would sit 0.08 um from them (Cnt.b), so there is none
    return cv.cell


def _column(cv: Canvas, x: float, y_rail: float, y_end: float) -> None:
    """Cuts at the contact pitch from the rail cut (drawn by the frame) towards ``y_end``
    (last cut centre at most there), with a Metal1 strap from the rail over them."""
    pitch = R("Cnt.a") + R("Cnt.b")
    step = pitch if y_end > y_rail else -pitch
    n = math.floor(abs(y_end - y_rail) / pitch + 1e-6)
    half = R("Cnt.a") / 2
    for k in range(1, n + 1):
        y = round(y_rail + k * step, 6)
        cv.box("Cont", x - half, y - half, x + half, y + half)
    last = y_rail + n * step
    end = last + math.copysign(half + R("M1.c1"), step)
    Frame.strap(cv, x, y_rail, end, R("Cnt.a"))
