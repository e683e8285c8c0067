"""Layout primitives drawn with klayout.db: finger transistor, stacked (series) gates,
contact strip, via, tap ring.

Why klayout.db and not PDKMaster here: the PCells must run inside KLayout's own Python
(``klayout -zz -r``, Python 3.13 on this machine), where the PDKMaster stack (a Python 3.11
venv with shapely/numpy builds) cannot be imported, and flexcell chooses transistor widths
itself. Every dimension below is derived from kit rule values (``tech.rule``); PDKMaster's
technology object is used in the tests as an independent cross-check of those values.

All coordinates are in um; ``Canvas`` converts to database units.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .template import Flavour

R = tech.rule


class ParameterError(ValueError):
    """A parameter outside its declared range; the message names it and the range."""


def check_range(name: str, value: float, low: float, high: float) -> None:
    if not (low - 1e-9 <= value <= high + 1e-9):
        raise ParameterError(f"{name}={value} is outside its allowed range [{low}, {high}]")


def check_grid(name: str, value: float, multiple: int = 1) -> None:
    grid = R("grid") * multiple
    if abs(round(value / grid) * grid - value) > 1e-9:
        raise ParameterError(f"{name}={value} is not a multiple of {grid:g} um "
                             f"({multiple} x the manufacturing grid)")


class Canvas:
    """A KLayout cell with helpers that take um coordinates and kit layer names."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell) -> None:
        self.layout = layout
        self.cell = cell
        self._layers: dict[str, int] = {}

    def layer_index(self, name: str) -> int:
        if name not in self._layers:
            gds_layer, datatype = tech.layer(name)
            self._layers[name] = self.layout.layer(gds_layer, datatype)
        return self._layers[name]

    @staticmethod
    def dbu(value: float) -> int:
        return int(round(value / tech.DBU))

    def box(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
        b = kdb.Box(self.dbu(min(x0, x1)), self.dbu(min(y0, y1)),
                    self.dbu(max(x0, x1)), self.dbu(max(y0, y1)))
        self.cell.shapes(self.layer_index(layer)).insert(b)
        return b

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        self.cell.shapes(self.layer_index(layer)).insert(
            kdb.Text(text, kdb.Trans(self.dbu(x), self.dbu(y))))

    def pin(self, metal: str, net: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """A pin: drawing shape, pin-purpose shape and a text label, as the kit's LVS reads."""
        self.box(metal, x0, y0, x1, y1)
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        self.label(f"{metal}.text", net, (x0 + x1) / 2, (y0 + y1) / 2)


# ---------------------------------------------------------------- contacts and vias

def contact_positions(start: float, stop: float, size: float, space: float) -> list[float]:
    """Centres of as many cuts of ``size`` as fit in [start, stop], spread evenly."""
    length = stop - start
    if length < size - 1e-9:
        return []
    n = math.floor((length - size) / (size + space) + 1e-6) + 1
    pitch = size + space
    used = size + (n - 1) * pitch
    grid = R("grid")
    # snap the first centre down to the grid once; the pitch is on grid, so all cuts are
    first = math.floor((start + (length - used) / 2 + size / 2) / grid + 1e-6) * grid
    return [round(first + i * pitch, 6) for i in range(n)]


def contact_strip(cv: Canvas, x: float, y0: float, y1: float, metal: bool = True,
                  horizontal: bool = False) -> list[float]:
    """A column (or row) of Cont cuts centred on ``x`` between y0 and y1 (cut edges).

    The bottom layer (Activ or GatPoly) is the caller's; Metal1 covers the cuts with the
    end-cap enclosure M1.c1 along the strip.
    """
    size, space = R("Cnt.a"), R("Cnt.b")
    centres = contact_positions(y0, y1, size, space)
    for c in centres:
        if horizontal:
            cv.box("Cont", c - size / 2, x - size / 2, c + size / 2, x + size / 2)
        else:
            cv.box("Cont", x - size / 2, c - size / 2, x + size / 2, c + size / 2)
    if metal and centres:
        lo, hi = centres[0] - size / 2 - R("M1.c1"), centres[-1] + size / 2 + R("M1.c1")
        if horizontal:
            cv.box("Metal1", lo, x - size / 2, hi, x + size / 2)
        else:
            cv.box("Metal1", x - size / 2, lo, x + size / 2, hi)
    return centres


def via1(cv: Canvas, x: float, y: float, m2: bool = True) -> None:
    """One Via1 cut with Metal1 end-cap enclosure in y and Metal2 end-cap enclosure in x."""
    half = R("V1.a") / 2
    cv.box("Via1", x - half, y - half, x + half, y + half)
    cv.box("Metal1", x - half - R("V1.c"), y - half - R("V1.c1"),
           x + half + R("V1.c"), y + half + R("V1.c1"))
    if m2:
        cv.box("Metal2", x - half - R("M2.c1"), y - half - R("M2.c"),
               x + half + R("M2.c1"), y + half + R("M2.c"))


def via1_m1_width() -> float:
    return R("V1.a") + 2 * R("V1.c")


# ---------------------------------------------------------------- transistors

def sd_strip_width() -> float:
    """Width of a contacted source/drain strip between two gates."""
    return R("Cnt.a") + 2 * R("Cnt.f")


def sd_end_width() -> float:
    """Activ from its edge to the first gate, with one contact column."""
    return R("Cnt.c") + R("Cnt.a") + R("Cnt.f")


@dataclass
class Finger:
    """A drawn transistor row: Activ, gates and the x centres of its strips."""

    activ: tuple[float, float, float, float]
    gates: list[tuple[float, float]]  # (x0, x1) of each gate
    strips: list[float]  # x centre of each S/D strip (len(gates) + 1)
    contacted: list[bool] = field(default_factory=list)


def transistor_row(cv: Canvas, x0: float, y0: float, w: float, lengths: list[float],
                   contacted: list[bool], endcap_low: float, endcap_high: float) -> Finger:
    """Gates of lengths ``lengths`` across one Activ of width ``w`` from (x0, y0).

    ``contacted[i]`` says whether strip i (between gate i-1 and gate i) carries contacts;
    uncontacted inner strips make a series stack with shared diffusion (Gat.b apart).
    Poly extends ``endcap_low`` below and ``endcap_high`` above the Activ (>= Gat.c).
    Contacts are drawn in every contacted strip with Metal1 over them.
    """
    if len(contacted) != len(lengths) + 1:
        raise ParameterError("contacted must have one entry per strip (gates + 1)")
    check_range("finger width", w, R("Cnt.a") + 2 * R("Cnt.c"), 100.0)
    for i, length in enumerate(lengths):
        check_grid(f"gate {i} length", length)
    strips: list[float] = []
    gates: list[tuple[float, float]] = []
    x = x0
    for i, c in enumerate(contacted):
        first, last = i == 0, i == len(lengths)
        if c:
            width = sd_end_width() if (first or last) else sd_strip_width()
            centre = x + (R("Cnt.c") + R("Cnt.a") / 2 if first else
                          width - R("Cnt.c") - R("Cnt.a") / 2 if last else width / 2)
        else:
            if first or last:
                raise ParameterError("the outer strips of a transistor row must be contacted")
            width = R("Gat.b")
            centre = x + width / 2
        strips.append(round(centre, 6))
        x += width
        if not last:
            gates.append((round(x, 6), round(x + lengths[i], 6)))
            x += lengths[i]
    x1 = round(x, 6)
    cv.box("Activ", x0, y0, x1, y0 + w)
    for gx0, gx1 in gates:
        cv.box("GatPoly", gx0, y0 - endcap_low, gx1, y0 + w + endcap_high)
    for sx, c in zip(strips, contacted):
        if c:
            contact_strip(cv, sx, y0 + R("Cnt.c"), y0 + w - R("Cnt.c"))
    return Finger((x0, y0, x1, y0 + w), gates, strips, list(contacted))


def gate_pitch(length: float) -> float:
    return length + sd_strip_width()


def poly_contact(cv: Canvas, x: float, y: float) -> None:
    """A GatPoly pad with one contact centred on (x, y), with Metal1 over it."""
    half = R("Cnt.a") / 2 + R("Cnt.d")
    cv.box("GatPoly", x - half, y - half, x + half, y + half)
    cv.box("Cont", x - R("Cnt.a") / 2, y - R("Cnt.a") / 2, x + R("Cnt.a") / 2, y + R("Cnt.a") / 2)
    cv.box("Metal1", x - R("Cnt.a") / 2, y - R("Cnt.a") / 2 - R("M1.c1"),
           x + R("Cnt.a") / 2, y + R("Cnt.a") / 2 + R("M1.c1"))


def poly_pad_size() -> float:
    return R("Cnt.a") + 2 * R("Cnt.d")


# ---------------------------------------------------------------- tap ring

def tap_ring(cv: Canvas, kind: str, x0: float, y0: float, x1: float, y1: float,
             width: float) -> None:
    """A closed ring of tap Activ whose outer edge is the box (x0, y0, x1, y1).

    ``kind`` is ``ptap`` (pSD over it, to sit in PWell) or ``ntap`` (no pSD; the caller's
    NWell must enclose it). The ring is one closed Activ loop: four rectangles that overlap
    at the corners. Contacts are placed by the caller where the ring meets its supply.
    """
    if kind not in ("ptap", "ntap"):
        raise ParameterError(f"tap kind must be ptap or ntap, got {kind!r}")
    check_range("ring width", width, R("Cnt.a") + 2 * R("Cnt.c"), 10.0)
    if x1 - x0 < 2 * width + R("Act.b") or y1 - y0 < 2 * width + R("Act.b"):
        raise ParameterError("tap ring too small to enclose anything")
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for s in sides:
        cv.box("Activ", *s)
        if kind == "ptap":
            e = R("pSD.c1")
            cv.box("pSD", s[0] - e, s[1] - e, s[2] + e, s[3] + e)
