"""Helpers for cells beyond one plain frame: upper-metal rule names, via stacks, tap-ring
contacts, and drawing a sub-cell's shapes at an offset.

``krule`` extends ``tech.rule`` to the via rules the kit's JSON keeps under shared names:
Via2..Via4 share the ``Vn`` entries, and the Metal(n>2) end-cap enclosure of a via (``M3.c1``)
equals ``Vn.c1``. All values still come from the kit.
"""
from __future__ import annotations

import math
import re

import klayout.db as kdb

from . import tech
from .primitives import Canvas, contact_positions

R = tech.rule


def krule(name: str) -> float:
    """A kit rule value, also for ``V2.a``/``V3.c1`` and ``M3.c1``/``M4.c1`` style names."""
    if re.match(r"^V[2-4]\.", name):
        return tech.rule("Vn." + name.split(".", 1)[1].replace(".", "_"))
    if re.match(r"^M[3-5]\.c1$", name):
        return tech.rule("Vn.c1")
    return tech.rule(name)


def grid_up(value: float, multiple: int = 1) -> float:
    g = R("grid") * multiple
    return round(math.ceil(value / g - 1e-6) * g, 6)


def grid_down(value: float, multiple: int = 1) -> float:
    g = R("grid") * multiple
    return round(math.floor(value / g + 1e-6) * g, 6)


def pad_side(metal: str) -> float:
    """Side of a square stand-alone pad that meets the metal's minimum area (M1.d / Mn.d)."""
    area = R("M1.d") if metal == "Metal1" else R("M2.d")
    width = R("M1.a") if metal == "Metal1" else R("M2.a")
    return max(width, grid_up(math.sqrt(area), 2))


def via(cv: Canvas, n: int, x: float, y: float, lower: bool = True, upper: bool = True,
        lower_pad: bool = False, upper_pad: bool = False, lower_cap_x: bool = False) -> None:
    """Via<n> (1..3) at (x, y). The lower metal is taken as a vertical strap (end cap in y)
    for n == 1 and a horizontal line (end cap in x) above; the upper metal is a horizontal line
    for Metal2/Metal3 and a vertical strap for Metal4. ``*_pad`` draws a square pad that meets
    the minimum area instead (for metals that only join two vias). ``lower_cap_x`` puts the
    Metal1 end cap in x (a via on a gate contact, whose Metal1 already reaches past it in y)."""
    cut = krule(f"V{n}.a")
    half = cut / 2
    cv.box(f"Via{n}", x - half, y - half, x + half, y + half)
    lo, hi = f"Metal{n}", f"Metal{n + 1}"
    side_lo = krule(f"V{n}.c")
    cap_lo = krule(f"V{n}.c1")
    side_hi = krule(f"M{n + 1}.c")
    cap_hi = krule(f"M{n + 1}.c1")
    if lower:
        if lower_pad:
            _pad(cv, lo, x, y, cut + 2 * cap_lo)
        elif n == 1 and not lower_cap_x:
            cv.box(lo, x - half - side_lo, y - half - cap_lo, x + half + side_lo, y + half + cap_lo)
        else:
            cv.box(lo, x - half - cap_lo, y - half - side_lo, x + half + cap_lo, y + half + side_lo)
    if upper:
        if upper_pad:
            _pad(cv, hi, x, y, cut + 2 * cap_hi)
        elif n + 1 == 4:
            cv.box(hi, x - half - side_hi, y - half - cap_hi, x + half + side_hi, y + half + cap_hi)
        else:
            cv.box(hi, x - half - cap_hi, y - half - side_hi, x + half + cap_hi, y + half + side_hi)


def _pad(cv: Canvas, metal: str, x: float, y: float, least: float) -> None:
    s = max(pad_side(metal), least) / 2
    cv.box(metal, x - s, y - s, x + s, y + s)


def line_width(metal: str) -> float:
    """Width of a horizontal line that just encloses a via cut (Metal2/3: Mn.a or more)."""
    n = int(metal[-1])
    cut = krule(f"V{n - 1}.a") if n > 1 else R("Cnt.a")
    enc = krule(f"M{n}.c") if n > 1 else 0.0
    return max(R("M2.a") if n > 1 else R("M1.a"), round(cut + 2 * enc, 6))


def ring_contacts(cv: Canvas, box: tuple[float, float, float, float], width: float) -> None:
    """Contacts along all four segments of a tap ring whose outer edge is ``box``, with a
    closed Metal1 loop over them (each segment's Activ then sits within LU.d of a contact)."""
    x0, y0, x1, y1 = box
    a, c = R("Cnt.a"), R("Cnt.c")
    cx0, cx1 = x0 + width / 2, x1 - width / 2
    cy0, cy1 = y0 + width / 2, y1 - width / 2
    m1c = R("M1.c1")
    for cy in (cy0, cy1):
        xs = contact_positions(x0 + c, x1 - c, a, R("Cnt.b"))
        for x in xs:
            cv.box("Cont", x - a / 2, cy - a / 2, x + a / 2, cy + a / 2)
        cv.box("Metal1", xs[0] - a / 2 - m1c, cy - a / 2, xs[-1] + a / 2 + m1c, cy + a / 2)
    for cx in (cx0, cx1):
        ys = contact_positions(cy0 + a / 2 + R("Cnt.b"), cy1 - a / 2 - R("Cnt.b"), a, R("Cnt.b"))
        for y in ys:
            cv.box("Cont", cx - a / 2, y - a / 2, cx + a / 2, y + a / 2)
        cv.box("Metal1", cx - a / 2, cy0 - a / 2, cx + a / 2, cy1 + a / 2)


def place(cv: Canvas, sub: kdb.Cell, dx: float, mirror_x: bool = False, width: float = 0.0) -> None:
    """Instantiate ``sub`` at x offset ``dx`` (optionally mirrored about its own centre)."""
    t = kdb.DTrans(kdb.DTrans.M90) if mirror_x else kdb.DTrans(kdb.DTrans.R0)
    disp = kdb.DVector(dx + (width if mirror_x else 0.0), 0.0)
    cv.cell.insert(kdb.DCellInstArray(sub.cell_index(), kdb.DTrans(disp) * t))


def drop_texts(cell: kdb.Cell, names: set[str]) -> None:
    """Erase text labels (all layers) whose string is in ``names`` (internal nets of a reused
    sub-cell that would otherwise name a net of the parent)."""
    layout = cell.layout()
    spots = []
    for li in layout.layer_indexes():
        shapes = cell.shapes(li)
        doomed = [s for s in shapes.each() if s.is_text() and s.text_string in names]
        for s in doomed:
            spots.append(s.text_pos)
            shapes.erase(s)
    # the pin-purpose shapes under those labels go too: a pin without a name is no pin
    for metal in ("Metal1", "Metal2"):
        li = layout.find_layer(*tech.layer(f"{metal}.pin"))
        if li is None:
            continue
        shapes = cell.shapes(li)
        for s in [s for s in shapes.each() if any(s.bbox().contains(p) for p in spots)]:
            shapes.erase(s)
