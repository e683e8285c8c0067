"""Leakage header: a stack of ``stages`` series sg13_hv PMOS from VDD down to VDDL.

Parameters (um unless said):
    stages   devices in series, 1..STAGES_MAX (stage 1 has its source at VDD, the last stage
             its drain at VDDL; inner nodes N1..N<stages-1>)
    nf       finger positions per stage, 1..NF_MAX; every position is two fingers (one in
             each template row), so a stage is 2 * nf * w wide in total
    w        finger width, from one contact with its enclosure up to ``w_max`` (2.525 at the
             minimum ring)
    l        channel length, 0.45 (Gat.a3) .. 2.0
    bias     "zero_vgs": gate = source = body in every stage (off-biased leakage device);
             "diode":    gate = drain, body = source in every stage;
             or one letter per stage from VDD down, "z" (zero_vgs) or "d" (diode): "zd" is
             the study's stack (top stage zero Vgs, bottom stage diode-connected)
    ring_w   guard-ring Activ width (hv range of the template); neighbours use the same width
    domain   always "VDDL": the block drives the VDDL line (kept as a field so that the
             library groups it with the hv VDDL ring cells it abuts)
    flavour  always "hv": the block's devices are sg13_hv_pmos, and it abuts hv ring cells
             (its ThickGateOx runs to the edges like theirs)

Block width: a stage is one column of ``nf`` positions per row, so the study's 500 fingers
per device make a long block (about 210 um a stage) of one mirrored row pair: chosen over more
row pairs so the block stays two rows high, its VDDL stubs on the ring row's track, and every
stage a single NWell/ring column.

Block layout: two template rows (2 x 5.04 um), mirror-symmetric about the shared VDD line
y = 5.04, so that an abutted, flipped row above or below overlaps it exactly and VSS is on
both outer edges. Every stage is a column: one PMOS row in each template row, gates running
across both as single poly lines, joined by a poly bar at each outer end; the whole stage sits
in its own NWell inside its own closed ntap ring, whose contacts tie the body to the stage's
source (both bias options keep body = source, so each stage's NWell is its own net and stages
are NW.b1 apart). One closed ptap ring (contacts to the VSS rails and on its side segments)
encloses all stages.

Routing: S/D straps on Metal1 run across both rows; inner nodes on horizontal Metal2 lines
(odd nodes on the pair y = 5.04 +- 1.26, even nodes on y = 5.04); VDD on a Metal3 line at
y = 5.04, VDDL on Metal3 lines at the template's VDDL track and its mirror, each reached by
Via1+Via2 stacks on the straps. At both side edges the block ends in a margin that matches a
VDDL row cell: Metal1 VSS rails at the outer edges, a Metal1 VDD rail stub at y = 5.04 and
the VDDL Metal2 line stubs at ``template.VDDL_TRACK_Y`` (and its mirror), so ring cells abut on
either side in either row. No device shape comes within NW.b1 of a neighbour's VDDL NWell.

Pins: VDDL (Metal2, the four line stubs: the block's output, a POWER pin in LEF terms: it
supplies the ring), VDD and VSS on Metal1 (rails) and on Metal4 (vertical stripes, full
height, in each margin: VSS outer, VDD inner) for a power grid that cannot reach Metal1 under
the block's Metal2/Metal3.
"""
from __future__ import annotations

import json
import math
import random
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from .. import template
from ..blocks import grid_up, krule, line_width, ring_contacts, via
from ..frame import new_cell
from ..primitives import (Canvas, ParameterError, check_grid, check_range, contact_positions,
                          poly_contact, poly_pad_size, sd_end_width,
                          sd_strip_width, tap_ring, transistor_row)
from . import _sweep

R = krule
STAGES_MAX = 4
NF_MAX = 256  # positions per row: the study's 500 fingers per device are 250 positions
L_MAX = 2.0
BIASES = ("zero_vgs", "diode")
STAGE_BIAS = {"z": "zero_vgs", "d": "diode"}
DESIGN_JSON = Path(__file__).resolve().parents[2] / "sensor" / "design.json"
CDL = Path(__file__).resolve().parents[2] / "cdl" / "lhc_header.cdl"


@dataclass(frozen=True)
class HeaderParams:
    stages: int = 2
    nf: int = 25
    w: float = 2.0
    l: float = 0.45
    bias: str = "zero_vgs"
    ring_w: float = template.RING_WIDTH_DEFAULT
    domain: str = "VDDL"
    flavour: str = "hv"


CELL_TYPE = "header"
PARAMS = HeaderParams


@lru_cache(maxsize=None)
def study_header() -> HeaderParams:
    """The one reader of the header study's choice (sensor/design.json "header")."""
    h = json.loads(DESIGN_JSON.read_text())["header"]
    fingers = int(h["fingers"]) * int(h.get("parallel", 1))
    if fingers % 2:
        raise ParameterError(f"{DESIGN_JSON.name}: {fingers} fingers per device; the block draws "
                             "them in pairs (one per row)")
    return HeaderParams(stages=int(h["height"]), nf=fingers // 2, w=float(h["finger_w_um"]),
                        l=float(h["l_um"]), bias=str(h["bias"]))


# header_1: the study's choice (issue 8, sensor/design.json).
VARIANTS = {"header_1": study_header()}
KIT_CELL: dict[str, str] = {}
PINS = {"VDDL": "output"}  # a supply output: LEF USE POWER, DIRECTION OUTPUT
FUNCTION: dict[str, str] = {}


# ---------------------------------------------------------------- geometry

@dataclass(frozen=True)
class Geometry:
    h: float  # one row (5.04); the block is 2h tall
    ring_w: float
    e: float  # NWell enclosure of the ntap ring
    d: float  # side edge -> ptap ring outer edge
    first_well: float  # side edge -> first stage NWell
    well_y0: float  # NWell bottom (top is 2h - well_y0)
    ring_y0: float  # ntap ring outer bottom
    activ_y0: float  # lower PMOS row bottom
    gx: float  # ntap ring inner edge -> Activ (x)
    w_max: float
    x_vss: float  # margin: VSS stack / Metal4 stripe
    x_vdd: float  # margin: VDD stack / Metal4 stripe
    stripe: float  # Metal4 stripe width


def geometry(ring_w: float) -> Geometry:
    h = template.CELL_HEIGHT
    e = max(R("NW.e1"), R("NW.c1"))
    # a neighbour VDDL cell's NWell reaches ring_w/2 + NW.e1 into the block: the ptap ring
    # keeps NW.f1 from it, every stage NWell keeps NW.b1
    reach = ring_w / 2 + R("NW.e1")
    d = grid_up(reach + R("NW.f1"))
    first_well = grid_up(max(d + ring_w + R("NW.f1"), reach + R("NW.b1")))
    # NWell bottom: clear of the ptap ring, and half of NW.b1 from the edge, where the mirrored
    # row below puts its own (other-net) stage wells
    well_y0 = grid_up(max(ring_w / 2 + R("NW.f1"), R("NW.b1") / 2))
    ring_y0 = round(well_y0 + e, 6)
    ring_in = ring_y0 + ring_w
    bar = poly_pad_size()
    # below the Activ: gate end cap, poly bar, then the ring; the bar contact's Metal1 (a
    # drain in diode mode) keeps M1.b from the ring's Metal1 loop; pSD keeps pSD.d1 from it
    gate_m1_bottom = -(R("Gat.c") + bar) + R("Cnt.d") - R("M1.c1")
    loop_top_max = gate_m1_bottom - R("M1.b")
    gap = max(R("Gat.c") + bar + R("Gat.d"), R("pSD.i1") + R("pSD.d1"),
              R("Cnt.a") / 2 - ring_w / 2 - loop_top_max)
    activ_y0 = grid_up(ring_in + gap)
    # the rows' gates are thick-oxide gates on separate Activ: Gat.b1 apart across the channel
    channel = max(R("Act.b"), R("Gat.b1"))
    w_max = math.floor((h - activ_y0 - channel / 2) / R("grid") + 1e-6) * R("grid")
    gx = max(R("Act.b"), R("pSD.c") + R("pSD.d1"))
    stripe = grid_up(line_width("Metal3") * 2 - R("grid") * 4)  # below the M4.e width
    x_vss = grid_up(max(stripe, pad()) / 2 + R("M2.b") / 2)
    x_vdd = grid_up(x_vss + max(stripe, pad()) + R("M2.b"))
    if x_vdd + (R("V1.a") / 2 + R("V1.c")) + R("M1.b") > d + (ring_w - R("Cnt.a")) / 2 + 1e-9:
        raise ParameterError("header margin too narrow for its VDD/VSS stacks")
    return Geometry(h, ring_w, e, d, first_well, well_y0, ring_y0, round(activ_y0, 6),
                    gx, round(w_max, 6), x_vss, x_vdd, stripe)


def pad() -> float:
    from ..blocks import pad_side
    return pad_side("Metal2")


def row_length(p: HeaderParams) -> float:
    return 2 * sd_end_width() + p.nf * p.l + (p.nf - 1) * sd_strip_width()


def stage_width(p: HeaderParams, g: Geometry) -> float:
    return round(2 * (g.e + p.ring_w + g.gx) + row_length(p), 6)


def block_width(p: HeaderParams, g: Geometry) -> float:
    inner = p.stages * stage_width(p, g) + (p.stages - 1) * R("NW.b1")
    return template.sites(g.first_well * 2 + inner) * template.SITE_WIDTH


# ---------------------------------------------------------------- parameters

def ranges(p: HeaderParams) -> dict[str, tuple[float, float]]:
    g = geometry(p.ring_w)
    return {"stages": (1, STAGES_MAX), "nf": (1, NF_MAX),
            "w": (round(R("Cnt.a") + 2 * R("Cnt.c"), 6), g.w_max),
            "l": (R("Gat.a3"), L_MAX),
            "ring_w": (template.RING_WIDTH_MIN, template.RING_WIDTH_MAX["hv"])}


def check(p: HeaderParams) -> Geometry:
    for name in ("stages", "nf"):
        v = getattr(p, name)
        if not isinstance(v, int) or isinstance(v, bool):
            raise ParameterError(f"{name}={v!r} must be an integer")
    stage_biases(p)
    if p.domain != "VDDL":
        raise ParameterError("the header drives VDDL: domain must be 'VDDL'")
    if p.flavour != "hv":
        raise ParameterError("the header is built of sg13_hv devices: flavour must be 'hv'")
    check_range("ring_w", p.ring_w, template.RING_WIDTH_MIN, template.RING_WIDTH_MAX["hv"])
    check_grid("ring_w", p.ring_w, 2)
    r = ranges(p)
    for name in ("stages", "nf", "w", "l"):
        check_range(name, getattr(p, name), *r[name])
    check_grid("w", p.w)
    check_grid("l", p.l)
    return geometry(p.ring_w)


def stage_biases(p: HeaderParams) -> list[str]:
    """The bias of each stage, from VDD down (raises ParameterError on a bad code)."""
    if p.bias in BIASES:
        return [p.bias] * p.stages
    if len(p.bias) != p.stages or any(c not in STAGE_BIAS for c in p.bias):
        raise ParameterError(f"bias={p.bias!r} is not one of {BIASES} nor one letter per stage "
                             f"({p.stages}) from {sorted(STAGE_BIAS)}")
    return [STAGE_BIAS[c] for c in p.bias]


# the sweep: each bias for the whole stack, and one letter per stage drawn at random
MIXED = "mixed"
CHOICES = {"bias": BIASES + (MIXED,)}


def pick(pk: _sweep.Picker) -> HeaderParams:
    """One parameter set over the declared space (random, or at ends the picker pins)."""
    r = ranges(HeaderParams())
    ring_w = pk.num("ring_w", *r["ring_w"], 2)
    r = ranges(HeaderParams(ring_w=ring_w))
    stages = pk.int("stages", *r["stages"])
    bias = pk.choice("bias", CHOICES["bias"])
    if bias == MIXED:
        bias = "".join(pk.rng.choice(sorted(STAGE_BIAS)) for _ in range(stages))
    return HeaderParams(stages=stages, nf=pk.int("nf", *r["nf"]), w=pk.num("w", *r["w"]),
                        l=pk.num("l", *r["l"]), bias=bias, ring_w=ring_w)


def sweep(rng: random.Random) -> HeaderParams:
    return _sweep.random_set(pick, check, rng)


def extremes() -> list[HeaderParams]:
    """The all-low and all-high corners per bias (uniform, and mixed letters)."""
    return _sweep.corners(pick, check, CHOICES)


def ends(rng: random.Random) -> list[HeaderParams]:
    return _sweep.ends(pick, check, CHOICES, rng)


def node(k: int, stages: int) -> str:
    return "VDD" if k == 0 else "VDDL" if k == stages else f"N{k}"


def stage_rules() -> dict[str, str]:
    """The hand-written device line of a stage per bias, from the ``*@stage`` lines of
    cdl/lhc_header.cdl (the topology lives there, not here)."""
    rules = {}
    for line in CDL.read_text().splitlines():
        if line.startswith("*@stage "):
            _, bias, rule = line.split(None, 2)
            rules[bias] = rule
    return rules


def cdl_fields(p: HeaderParams) -> dict[str, str]:
    """One device line per stage (its bias's rule in cdl/lhc_header.cdl, nodes filled in)."""
    rules = stage_rules()
    lines = []
    for k, bias in enumerate(stage_biases(p), start=1):
        lines.append(rules[bias].format(k=k, source=node(k - 1, p.stages), drain=node(k, p.stages),
                                        w_total=f"{2 * p.nf * p.w:.4f}", l=f"{p.l:.4f}",
                                        ng=2 * p.nf))
    return {"devices": "\n".join(lines), "stages": str(p.stages), "fingers": str(2 * p.nf)}


# ---------------------------------------------------------------- drawing

def draw(layout: kdb.Layout, name: str, p: HeaderParams) -> kdb.Cell:
    g = check(p)
    cv = new_cell(layout, name)
    width = block_width(p, g)
    h2 = 2 * g.h
    _substrate(cv, g, width)
    x = g.first_well
    for k in range(1, p.stages + 1):
        _stage(cv, p, g, x, k)
        x += stage_width(p, g) + R("NW.b1")
    _node_lines(cv, p, g)
    _supplies(cv, g, width)
    t = R("TGO.a")
    w = p.ring_w
    cv.box("ThickGateOx", -w / 2 - t, -w / 2 - t, width + w / 2 + t, h2 + w / 2 + t)
    cv.box("prBoundary", 0, 0, width, h2)
    return cv.cell


def _substrate(cv: Canvas, g: Geometry, width: float) -> None:
    """The ptap ring around all stages, tied to the VSS rails on both outer edges."""
    w = g.ring_w
    h2 = 2 * g.h
    x0, x1 = g.d, width - g.d
    tap_ring(cv, "ptap", x0, -w / 2, x1, h2 + w / 2, w)
    a, c = R("Cnt.a"), R("Cnt.c")
    site = template.SITE_WIDTH
    for k in range(int(round(width / site))):
        xc = (k + 0.5) * site
        if x0 + c + a / 2 <= xc <= x1 - c - a / 2:
            for y in (0.0, h2):
                cv.box("Cont", xc - a / 2, y - a / 2, xc + a / 2, y + a / 2)
    for xc in (x0 + w / 2, x1 - w / 2):
        ys = contact_positions(a / 2 + R("Cnt.b"), h2 - a / 2 - R("Cnt.b"), a, R("Cnt.b"))
        for y in ys:
            cv.box("Cont", xc - a / 2, y - a / 2, xc + a / 2, y + a / 2)
        cv.box("Metal1", xc - a / 2, 0.0, xc + a / 2, h2)


def _stage(cv: Canvas, p: HeaderParams, g: Geometry, x: float, k: int) -> None:
    """Stage k: NWell from x, ntap ring, two PMOS rows, bars, straps, node vias."""
    w, h2 = p.ring_w, 2 * g.h
    sw = stage_width(p, g)
    cv.box("NWell", x, g.well_y0, x + sw, h2 - g.well_y0)
    ring = (x + g.e, g.ring_y0, x + sw - g.e, h2 - g.ring_y0)
    tap_ring(cv, "ntap", *ring, w)
    ring_contacts(cv, ring, w)
    ax0 = round(ring[0] + w + g.gx, 6)
    lengths = [p.l] * p.nf
    ends = [True] * (p.nf + 1)
    y_lo, y_hi = g.activ_y0, round(h2 - g.activ_y0 - p.w, 6)
    lower = transistor_row(cv, ax0, y_lo, p.w, lengths, ends, R("Gat.c"), R("Gat.c"))
    transistor_row(cv, ax0, y_hi, p.w, lengths, ends, R("Gat.c"), R("Gat.c"))
    ax1 = lower.activ[2]
    cv.box("pSD", ax0 - R("pSD.c"), y_lo - R("pSD.i1"), ax1 + R("pSD.c"), h2 - y_lo + R("pSD.i1"))
    # poly: each gate one line from bar to bar; the bars cover the outer strips' contacts
    bar = poly_pad_size()
    b0_hi = y_lo - R("Gat.c")
    b0_lo = b0_hi - bar
    for gx0, gx1 in lower.gates:
        cv.box("GatPoly", gx0, b0_lo, gx1, h2 - b0_lo)
    for yb in (b0_lo, h2 - b0_hi):
        cv.box("GatPoly", ax0, yb, ax1, yb + bar)
    loop = (ring[1] + w / 2, ring[3] - w / 2)  # ntap Metal1 loop centre lines
    end = R("Cnt.c") - R("M1.c1")  # strap end inside the Activ edge
    a = R("Cnt.a")
    src_node, drn_node = k - 1, k
    gate_is_source = stage_biases(p)[k - 1] == "zero_vgs"
    bar_c = (b0_lo + b0_hi) / 2
    for i, sx in enumerate(lower.strips):
        is_src = i % 2 == 0
        if is_src:
            cv.box("Metal1", sx - a / 2, loop[0], sx + a / 2, loop[1])  # ring to ring: body
        else:
            yb = bar_c if not gate_is_source else y_lo + end
            cv.box("Metal1", sx - a / 2, yb, sx + a / 2, h2 - yb)
        if is_src == gate_is_source:
            poly_contact(cv, sx, bar_c)
            poly_contact(cv, sx, h2 - bar_c)
        _node_via(cv, p, g, src_node if is_src else drn_node, sx)


def node_levels(k: int, stages: int, h: float) -> list[float]:
    """Metal2 y of node k inside the device area (see the module docstring)."""
    if k == 0:
        return [h]
    if k == stages:
        return [template.VDDL_TRACK_Y, round(2 * h - template.VDDL_TRACK_Y, 6)]
    if k % 2:
        off = 3 * template.TRACK_PITCH
        return [round(h - off, 6), round(h + off, 6)]
    return [h]


def _node_via(cv: Canvas, p: HeaderParams, g: Geometry, k: int, sx: float) -> None:
    for y in node_levels(k, p.stages, g.h):
        if k in (0, p.stages):  # up to the Metal3 supply line
            via(cv, 1, sx, y, upper_pad=True)
            via(cv, 2, sx, y, lower=False)
        else:
            via(cv, 1, sx, y)


def _node_lines(cv: Canvas, p: HeaderParams, g: Geometry) -> None:
    """Inner node k: Metal2 from stage k's first strap to stage k+1's last strap."""
    sw = stage_width(p, g)
    half = line_width("Metal2") / 2
    first = g.e + p.ring_w + g.gx + sd_end_width() - R("Cnt.f") - R("Cnt.a") / 2
    last = sw - first
    for k in range(1, p.stages):
        x0 = g.first_well + (k - 1) * (sw + R("NW.b1")) + first
        x1 = g.first_well + k * (sw + R("NW.b1")) + last
        cap = krule("V1.a") / 2 + krule("M2.c1")
        for y in node_levels(k, p.stages, g.h):
            cv.box("Metal2", x0 - cap, y - half, x1 + cap, y + half)


def _supplies(cv: Canvas, g: Geometry, width: float) -> None:
    """Rails, margin stubs, Metal3 supply lines and the Metal4 power pins."""
    h, h2 = g.h, 2 * g.h
    rail = template.RAIL_WIDTH
    for y in (0.0, h2):
        cv.pin("Metal1", "VSS", 0, y - rail / 2, width, y + rail / 2)
    stub = g.d + (g.ring_w - R("Cnt.a")) / 2 - R("M1.b")
    cv.pin("Metal1", "VDD", 0, h - rail / 2, stub, h + rail / 2)
    cv.pin("Metal1", "VDD", width - stub, h - rail / 2, width, h + rail / 2)
    m3 = line_width("Metal3")
    cv.box("Metal3", g.x_vdd - m3, h - m3 / 2, width - g.x_vdd + m3, h + m3 / 2)
    vw = template.VDDL_TRACK_WIDTH
    over = krule("V1.a") / 2 + krule("M2.c1")  # as the frame's line: past the edge
    for y in (template.VDDL_TRACK_Y, round(h2 - template.VDDL_TRACK_Y, 6)):
        cv.box("Metal3", 0.0, y - vw / 2, width, y + vw / 2)  # abutted copies merge
        for xs, xe, xv in ((-over, g.x_vss + m3, g.x_vss), (width - g.x_vss - m3, width + over, width - g.x_vss)):
            cv.box("Metal2", xs, y - vw / 2, xe, y + vw / 2)
            cv.pin("Metal2", "VDDL", max(xs, 0.0), y - vw / 2, min(xe, width), y + vw / 2)
            via(cv, 2, xv, y, lower=False, upper=False)
    s = g.stripe / 2
    for xv, xd in ((g.x_vss, g.x_vdd), (width - g.x_vss, width - g.x_vdd)):
        for y in (0.0, h2):
            via(cv, 1, xv, y, lower=False, upper_pad=True)
            via(cv, 2, xv, y, lower=False, upper_pad=True)
            via(cv, 3, xv, y, lower=False, upper=False)
        cv.pin("Metal4", "VSS", xv - s, -s, xv + s, h2 + s)
        via(cv, 1, xd, h, lower=False, upper_pad=True)
        via(cv, 2, xd, h, lower=False, upper=False)
        via(cv, 3, xd, h, lower=False, upper=False)
        gap = R("M2.b")
        cv.pin("Metal4", "VDD", xd - s, gap, xd + s, h2 - gap)
