"""Shared machinery for multi-input logic cells (NAND, NOR, AOI ...).

A cell is described by a ``Plan``: the input of every gate (left to right, the same in the
NMOS and the PMOS row, so that gate columns line up) and the net of every source/drain strip
in each row (``None``: an uncontacted strip, i.e. shared diffusion of a series stack).
From the plan this module draws

* both transistor rows on one column grid (an inner strip is as wide as a contacted strip
  when either row contacts it, else ``Gat.b``);
* one poly bar per input and row, in the bar region the Frame reserves (above the NMOS row,
  below the PMOS row), with one gate contact at the place the plan names: over a strip
  (shifted away from a neighbouring gate of another input by ``Gat.b``) or beyond the
  right end of the rows;
* each input as a vertical Metal1 pin from its NMOS gate contact to its PMOS gate contact;
* supply strips tied by ``Frame.source_tie`` (VDDL cells: the PMOS sources to the VDDL line);
* signal strips either strapped on Metal1 towards the gap between the two rings (NMOS up,
  PMOS down) and joined there at ``nwell_y``, or, where a gate contact must sit over the
  strip, tied by a Via1 inside the row and joined to the other strips of the same net in that
  row by a horizontal Metal2 line.

Nothing here knows a rule value by number: every distance comes from ``tech.rule`` or the
Frame.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import TYPE_CHECKING, Sequence

import klayout.db as kdb

from . import tech, template
from .frame import Frame, new_cell
from .primitives import (Canvas, ParameterError, check_grid, check_range, contact_strip,
                         poly_contact, poly_pad_size, sd_end_width, sd_strip_width, via1,
                         via1_m1_width)

if TYPE_CHECKING:
    from .cells._sweep import Picker

R = tech.rule
L_MAX = 2.0
SUPPLIES = ("VSS", "VDD")  # plan names; "VDD" means the domain's PMOS supply


# --------------------------------------------------------------------------- parameters

@dataclass(frozen=True)
class GateParams:
    """Parameters shared by the multi-input cells (um unless said)."""

    nf: int = 1
    wn: float = 0.74
    wp: float = 1.12
    l: float = 0.13
    ring_w: float = template.RING_WIDTH_DEFAULT
    domain: str = "VDD"
    flavour: str = "lv"


@dataclass(frozen=True)
class Limits:
    """What a cell type accepts: finger counts and domains (flavours: both)."""

    nf_max: int
    domains: tuple[str, ...]


def ranges(p: GateParams, lim: Limits) -> dict[str, tuple[float, float]]:
    """Declared range of every numeric parameter for the flavour/domain/ring of ``p``."""
    frame = Frame(p.ring_w, p.domain, p.flavour)
    return {"nf": (1, lim.nf_max), "wn": (frame.width_min, frame.n_width_max),
            "wp": (frame.p_width_min, frame.p_width_max), "l": (frame.fl.l_min, L_MAX),
            "ring_w": (template.RING_WIDTH_MIN, template.RING_WIDTH_MAX[p.flavour])}


def check(p: GateParams, lim: Limits) -> Frame:
    """Validate ``p``; raises ParameterError naming the parameter and its range."""
    if p.domain not in lim.domains:
        raise ParameterError(f"domain={p.domain!r} is not one of {lim.domains} for this cell")
    frame = Frame(p.ring_w, p.domain, p.flavour)
    if not isinstance(p.nf, int) or isinstance(p.nf, bool):
        raise ParameterError(f"nf={p.nf!r} must be an integer in [1, {lim.nf_max}]")
    check_range("nf", p.nf, 1, lim.nf_max)
    check_range(f"l ({p.flavour})", p.l, frame.fl.l_min, L_MAX)
    check_grid("l", p.l)
    frame.check_widths(p.wn, p.wp)
    return frame


@dataclass(frozen=True)
class RingSizes:
    """The header study's ring devices (sensor/design.json "ring"), um."""

    flavour: str
    wn: float  # inverter NMOS
    wp: float  # inverter PMOS (and each NAND2 PMOS)
    l: float
    nand2_wn: float  # total NMOS width of each series device of the NAND2 start stage


DESIGN_JSON = Path(__file__).resolve().parent.parent / "sensor" / "design.json"


@lru_cache(maxsize=None)
def ring_sizes() -> RingSizes:
    """The one reader of the ring numbers that the ring cell variants follow."""
    ring = json.loads(DESIGN_JSON.read_text())["ring"]
    return RingSizes(ring["flavour"], float(ring["nmos_w_um"]), float(ring["pmos_w_um"]),
                     float(ring["l_um"]), float(ring["nand2_nmos_w_um"]))


def fingers_for(total: float, width_max: float) -> tuple[int, float]:
    """Fewest fingers of equal on-grid width that make ``total`` within ``width_max``."""
    grid = R("grid")
    nf = max(1, math.ceil(total / width_max - 1e-9))
    w = round(round(total / nf / grid) * grid, 6)
    return nf, w


def pick_params(pk: "Picker", cls: type, lim: Limits) -> GateParams:
    """One parameter set of dataclass ``cls`` over the declared space (cells/_sweep.py)."""
    flavour = pk.choice("flavour", template.FLAVOURS)
    domain = pk.choice("domain", lim.domains)
    ring_w = pk.num("ring_w", *ranges(cls(flavour=flavour, domain=domain), lim)["ring_w"], 2)
    r = ranges(cls(ring_w=ring_w, domain=domain, flavour=flavour), lim)
    return cls(nf=pk.int("nf", *r["nf"]), wn=pk.num("wn", *r["wn"]), wp=pk.num("wp", *r["wp"]),
               l=pk.num("l", *r["l"]), ring_w=ring_w, domain=domain, flavour=flavour)


def choices(lim: Limits) -> dict[str, tuple[str, ...]]:
    """The enumerated parameters whose every combination gets its corners and end sets."""
    return {"flavour": template.FLAVOURS, "domain": lim.domains}


# --------------------------------------------------------------------------- plan

@dataclass(frozen=True)
class Plan:
    """Topology of a two-row gate.

    gates   input of each gate column, left to right (both rows)
    n_nets  net of each NMOS strip (len(gates) + 1); None = uncontacted
    p_nets  net of each PMOS strip
    pads    input -> strip index its gate contact sits over, or "right" / "left" (beyond
            the rows)
    vias    (row, strip) pairs tied by an in-row Via1 instead of a Metal1 strap; row "n"/"p"
    output  the output net (its pin is a Metal1 strap)
    p_gates PMOS input of each column, None where the PMOS row has no gate (only at the ends
            of the row: the PMOS Activ spans the columns in between); default ``gates``.
            Lets a cell give its PMOS fewer fingers than its NMOS (strips outside the PMOS
            Activ are None in ``p_nets``).
    """

    gates: tuple[str, ...]
    n_nets: tuple[str | None, ...]
    p_nets: tuple[str | None, ...]
    pads: dict[str, int | str]
    vias: frozenset[tuple[str, int]] = field(default_factory=frozenset)
    output: str = "Y"
    p_gates: tuple[str | None, ...] | None = None

    def pmos_gates(self) -> tuple[str | None, ...]:
        return self.gates if self.p_gates is None else self.p_gates

    def p_span(self) -> tuple[int, int]:
        """First and last gate column of the PMOS row."""
        cols = [i for i, n in enumerate(self.pmos_gates()) if n is not None]
        if not cols or cols != list(range(cols[0], cols[-1] + 1)):
            raise ParameterError("plan: PMOS gates must be one run of adjacent columns")
        return cols[0], cols[-1]


@dataclass
class Geometry:
    """Derived x positions (um) of one plan at one parameter set."""

    gate_x: list[tuple[float, float]]
    strip_x: list[float]
    activ_x1: float
    pad_x: dict[str, float]


def strip_widths(plan: Plan) -> list[float]:
    n = len(plan.gates) + 1
    out = []
    for i in range(n):
        if i in (0, n - 1):
            out.append(sd_end_width())
        elif plan.n_nets[i] is None and plan.p_nets[i] is None:
            out.append(R("Gat.b"))
        else:
            out.append(sd_strip_width())
    return out


def line_width() -> float:
    """Width of the vertical Metal1 lines (inputs, output straps): holds a Via1."""
    return via1_m1_width()


def left_pad_min(frame: Frame) -> float:
    """Smallest x of a "left" gate contact: its pin line keeps M1.b from the ring's edge
    strap (VDDL) or a neighbour's line across the cell edge, its poly Gat.d from the ring."""
    m1 = via1_m1_width() / 2 + R("M1.b") + line_width() / 2
    poly = frame.w / 2 + R("Gat.d") + poly_pad_size() / 2
    return max(m1, poly)


def geometry(plan: Plan, x0: float, l: float, left_min: float = 0.0) -> Geometry:
    widths = strip_widths(plan)
    grid = R("grid")
    left_x = None
    if "left" in plan.pads.values():
        # the rows move right until strip 0's Metal1 clears the pin line by M1.b
        left_x = round(math.ceil(left_min / grid - 1e-6) * grid, 6)
        need = left_x + line_width() + R("M1.b") - (R("Cnt.c") + R("Cnt.a") / 2)
        x0 = max(x0, round(math.ceil(need / grid - 1e-6) * grid, 6))
    strips, gates = [], []
    x = x0
    last = len(widths) - 1
    for i, w in enumerate(widths):
        if i == 0:
            strips.append(x + R("Cnt.c") + R("Cnt.a") / 2)
        elif i == last:
            strips.append(x + w - R("Cnt.c") - R("Cnt.a") / 2)
        else:
            strips.append(x + w / 2)
        x += w
        if i < last:
            gates.append((round(x, 6), round(x + l, 6)))
            x += l
    strips = [round(s, 6) for s in strips]
    pads = {name: (left_x if where == "left" else _pad_x(plan, name, where, strips, gates))
            for name, where in plan.pads.items()}
    return Geometry(gates, strips, round(x, 6), pads)


def _pad_x(plan: Plan, name: str, where: int | str, strips: list[float],
           gates: list[tuple[float, float]]) -> float:
    half = poly_pad_size() / 2
    grid = R("grid")
    if where == "right":
        # clear of the last strip's strap by a line width and M1.b
        x = strips[-1] + line_width() + R("M1.b")
        return round(math.ceil(x / grid - 1e-6) * grid, 6)
    k = int(where)
    x = strips[k]
    own = [g for g in (k - 1, k) if 0 <= g < len(plan.gates) and plan.gates[g] == name]
    if not own:
        raise ParameterError(f"plan: pad of {name} over strip {k} touches none of its gates")
    if k - 1 >= 0 and plan.gates[k - 1] != name:  # another input's gate on the left
        x = max(x, gates[k - 1][1] + R("Gat.b") + half)
    if k < len(plan.gates) and plan.gates[k] != name:  # another input's gate on the right
        x = min(x, gates[k][0] - R("Gat.b") - half)
    return round(round(x / grid) * grid, 6)


# --------------------------------------------------------------------------- drawing

def draw(layout: kdb.Layout, name: str, p: GateParams, lim: Limits, plan: Plan) -> kdb.Cell:
    frame = check(p, lim)
    cv = new_cell(layout, name)
    g = geometry(plan, frame.activ_x0, p.l, left_pad_min(frame))
    n_y0, p_y1 = frame.n_activ_y0, frame.p_activ_y1
    n_y1, p_y0 = round(n_y0 + p.wn, 6), round(p_y1 - p.wp, 6)
    nbar, pbar = frame.n_bar(n_y1), frame.p_bar(p_y0)
    y_npad, y_ppad = (nbar[0] + nbar[1]) / 2, (pbar[0] + pbar[1]) / 2

    _row(cv, g, plan.n_nets, n_y0, n_y1, n_y0 - R("Gat.c"), nbar[1])
    px0, px1 = _row(cv, g, plan.p_nets, p_y0, p_y1, pbar[0], p_y1 + R("Gat.c"),
                    plan.p_span())
    cv.box("pSD", px0 - R("pSD.c"), p_y0 - frame.fl.psd_gate,
           px1 + R("pSD.c"), p_y1 + frame.fl.psd_gate)

    width = frame.width_for(_needed_x(frame, g))
    lines = _inputs(cv, plan, g, nbar, pbar, y_npad, y_ppad)
    straps = _signals(cv, frame, plan, g, (n_y0, n_y1), (p_y0, p_y1))
    lw = line_width()
    crossings = [(x - lw / 2, x + lw / 2) for x in lines + straps]
    frame.draw(cv, width, crossings)
    return cv.cell


def _needed_x(frame: Frame, g: Geometry) -> float:
    """Rightmost drawn x that ``Frame.width_for`` must treat like an Activ edge."""
    right = g.activ_x1
    for x in g.pad_x.values():
        right = max(right, x + poly_pad_size() / 2)
        # the pin line keeps M1.b from a neighbour's edge strap (VDDL) across the edge
        edge_need = x + line_width() / 2 + R("M1.b") + via1_m1_width() / 2
        right = max(right, edge_need - frame.activ_margin - frame.w / 2)
    return right


def _row(cv: Canvas, g: Geometry, nets: Sequence[str | None], y0: float, y1: float,
         poly_lo: float, poly_hi: float,
         span: tuple[int, int] | None = None) -> tuple[float, float]:
    """One transistor row over gate columns ``span`` (default: all); returns its Activ x.

    A row that starts or ends at an inner strip ends its Activ at the neighbouring column's
    gate edge: the strip is as wide as a contacted inner strip, so the contact keeps Cnt.f
    (>= Cnt.c) to the Activ edge."""
    first, last = span if span is not None else (0, len(g.gate_x) - 1)
    x0 = (g.strip_x[0] - R("Cnt.c") - R("Cnt.a") / 2) if first == 0 else g.gate_x[first - 1][1]
    x1 = g.activ_x1 if last == len(g.gate_x) - 1 else g.gate_x[last + 1][0]
    cv.box("Activ", x0, y0, x1, y1)
    for gx0, gx1 in g.gate_x[first:last + 1]:
        cv.box("GatPoly", gx0, poly_lo, gx1, poly_hi)
    for x, net in list(zip(g.strip_x, nets))[first:last + 2]:
        if net is not None:
            contact_strip(cv, x, y0 + R("Cnt.c"), y1 - R("Cnt.c"))
    return x0, x1


def _inputs(cv: Canvas, plan: Plan, g: Geometry, nbar: tuple[float, float],
            pbar: tuple[float, float], y_npad: float, y_ppad: float) -> list[float]:
    """Poly bars, gate contacts and the vertical Metal1 pin of every input."""
    half = poly_pad_size() / 2
    lw = line_width()
    half_cut = R("Cnt.a") / 2 + R("M1.c1")
    xs = []
    for name, x in g.pad_x.items():
        for row_gates, bar, y in ((plan.gates, nbar, y_npad), (plan.pmos_gates(), pbar, y_ppad)):
            cols = [i for i, n in enumerate(row_gates) if n == name]
            if not cols or cols != list(range(cols[0], cols[-1] + 1)):
                raise ParameterError(f"plan: gates of {name} must be adjacent, in both rows")
            bx0 = min(g.gate_x[cols[0]][0], x - half)
            bx1 = max(g.gate_x[cols[-1]][1], x + half)
            cv.box("GatPoly", bx0, bar[0], bx1, bar[1])
            poly_contact(cv, x, y)
        cv.pin("Metal1", name, x - lw / 2, y_npad - half_cut, x + lw / 2, y_ppad + half_cut)
        xs.append(x)
    return xs


def _signals(cv: Canvas, frame: Frame, plan: Plan, g: Geometry, nrow: tuple[float, float],
             prow: tuple[float, float]) -> list[float]:
    """Supplies, in-row Via1/Metal2 joins and Metal1 straps to the gap; returns strap xs."""
    strap_end = R("Cnt.c") - R("M1.c1")  # strap end inside the Activ edge
    lw = line_width()
    y_gap = frame.nwell_y
    # an in-row Via1 pad keeps M1.b from the gate contacts' Metal1 beyond the row
    pad_gap = frame.bar_offset + (poly_pad_size() - R("Cnt.a")) / 2 - R("M1.c1")
    v_half = R("V1.a") / 2 + R("V1.c1")
    via_y = {"n": round(nrow[1] - (R("M1.b") - pad_gap) - v_half, 6),
             "p": round(prow[0] + (R("M1.b") - pad_gap) + v_half, 6)}
    straps: dict[str, list[tuple[str, float]]] = {}
    for row, nets, (y0, y1) in (("n", plan.n_nets, nrow), ("p", plan.p_nets, prow)):
        m2: dict[str, list[float]] = {}
        for i, (x, net) in enumerate(zip(g.strip_x, nets)):
            if net is None:
                continue
            if net in SUPPLIES:
                if row == "n":
                    frame.source_tie(cv, x, y1 - strap_end, "n")
                else:
                    frame.source_tie(cv, x, y0 + strap_end, "p", y1 - strap_end)
                continue
            if (row, i) in plan.vias:
                m2.setdefault(net, []).append(x)
                _via_pad(cv, x, (y0 + strap_end, y1 - strap_end), via_y[row])
                continue
            straps.setdefault(net, []).append((row, x))
            if row == "n":
                Frame.strap(cv, x, y0 + strap_end, y_gap + lw / 2, lw)
            else:
                Frame.strap(cv, x, y_gap - lw / 2, y1 - strap_end, lw)
        for net, xs in m2.items():
            # every strip of the net in this row takes the Metal2 line
            xs = sorted(xs + [x for r, x in straps.get(net, []) if r == row])
            _m2_join(cv, xs, via_y[row])
    out = []
    for net, items in straps.items():
        xs = sorted(x for _, x in items)
        if net == plan.output:
            p_first = min(x for r, x in items if r == "p")
            cv.pin("Metal1", net, p_first - lw / 2, y_gap - lw / 2, p_first + lw / 2,
                   prow[1] - strap_end)
        if len(xs) > 1:
            cv.box("Metal1", xs[0] - lw / 2, y_gap - lw / 2, xs[-1] + lw / 2, y_gap + lw / 2)
        out += xs
    return sorted(set(out))


def _via_pad(cv: Canvas, x: float, strip: tuple[float, float], y: float) -> None:
    """Metal1 of a strip tied by an in-row Via1: strip and via pad in one box, widened
    sideways (where the neighbours are a strip pitch away) until it holds M1.d."""
    v_half = R("V1.a") / 2 + R("V1.c1")
    lo, hi = min(strip[0], y - v_half), max(strip[1], y + v_half)
    wide = max(via1_m1_width(), R("M1.d") / (hi - lo))
    wide = math.ceil(wide / (2 * R("grid")) - 1e-6) * 2 * R("grid")
    Frame.strap(cv, x, lo, hi, wide)


def _m2_join(cv: Canvas, xs: list[float], y: float) -> None:
    for x in xs:
        via1(cv, x, y)
    if len(xs) > 1:
        ext = R("V1.a") / 2 + R("M2.c1")
        half = R("V1.a") / 2 + R("M2.c")
        cv.box("Metal2", xs[0] - ext, y - half, xs[-1] + ext, y + half)


def cell_width(p: GateParams, lim: Limits, plan: Plan) -> float:
    """The cell width for ``p``; raises ParameterError when it is out of range."""
    frame = check(p, lim)
    return frame.width_for(_needed_x(frame, geometry(plan, frame.activ_x0, p.l,
                                                     left_pad_min(frame))))
