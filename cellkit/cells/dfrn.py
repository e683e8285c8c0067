"""Falling-edge D flip-flop with asynchronous active-low reset, for the ripple counters.

Q takes D at each falling edge of CLK; while RESET_B is low Q is low and QN high, whatever
the clock does. QN = !Q (a ripple stage is D = QN, clocked by the previous stage's Q).
1.2 V domain (VDD), lv devices.

Parameters (um unless said):
    drive    finger count of each output inverter (Q and QN), 1..4
    l        channel length of every device, 0.13..0.50 (lv), a multiple of 0.01
    ring_w   guard-ring Activ width, template.RING_WIDTH_MIN..RING_WIDTH_MAX["lv"]
             (0.30..0.50), an even number of grid steps
    domain   "VDD" only
    flavour  "lv" only

Internal devices are WN x l (NMOS) and WP x l (PMOS), fixed at 0.50 / 0.70 um so that six
Metal2 tracks fit between the gate contacts at every ring width; the output fingers use the
same widths.

Circuit (static, fully restoring, master-slave with clocked feedback, clocks made inside):
    cn = !CLK, cp = !cn
    master: transmission gate D -> m1 (on while CLK high); mf = NAND(m1, RESET_B);
            clocked inverter mf -> m1 (on while CLK low)
    slave:  clocked inverter mf -> s1 (on while CLK low); sf = NAND(s1, RESET_B);
            clocked inverter sf -> s1 (on while CLK high)
    Q = !sf, QN = !s1
Reset forces mf and sf high directly (NAND), so Q falls without waiting for the clock.

Layout: one row of runs (clock inverters | master | NAND | slave | NAND | output inverters),
built by ``cellkit.stages``. The master and slave pair NMOS and PMOS devices of different
sub-circuits in one column so that every gate column carries one signal in both rows (the
poly cannot cross the guard rings); internal nets join on Metal2 tracks in the middle band.
"""
from __future__ import annotations

import random
from dataclasses import dataclass

import klayout.db as kdb

from .. import stages, tech, template
from ..frame import Frame, new_cell
from ..primitives import ParameterError, check_grid, check_range
from ..stages import Stage
from . import _sweep

WN = 0.50
WP = 0.70
L_MAX = 0.50
DRIVE_MAX = 4


@dataclass(frozen=True)
class DfrnParams:
    drive: int = 1
    l: float = 0.13
    ring_w: float = template.RING_WIDTH_DEFAULT
    domain: str = "VDD"
    flavour: str = "lv"


CELL_TYPE = "dfrn"
PARAMS = DfrnParams
VARIANTS = {"dfrn_1": DfrnParams()}
KIT_CELL = {"dfrn_1": "sg13g2_dfrbp_1"}
PINS = {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output", "QN": "output"}
FUNCTION = {"Q": "IQ", "QN": "IQN"}
SEQUENTIAL = {"clock": "CLK", "edge": "fall", "data": "D", "reset": "RESET_B",
              "reset_active": 0, "q": "Q", "qn": "QN"}


def ranges(p: DfrnParams) -> dict[str, tuple[float, float]]:
    return {"drive": (1, DRIVE_MAX), "l": (template.flavour("lv").l_min, L_MAX),
            "ring_w": (template.RING_WIDTH_MIN, template.RING_WIDTH_MAX["lv"])}


def check(p: DfrnParams) -> Frame:
    if p.domain != "VDD":
        raise ParameterError(f"domain={p.domain!r}: dfrn exists in the VDD domain only")
    if p.flavour != "lv":
        raise ParameterError(f"flavour={p.flavour!r}: dfrn exists as lv only")
    frame = Frame(p.ring_w, p.domain, p.flavour)
    if not isinstance(p.drive, int) or isinstance(p.drive, bool):
        raise ParameterError(f"drive={p.drive!r} must be an integer in [1, {DRIVE_MAX}]")
    r = ranges(p)
    check_range("drive", p.drive, *r["drive"])
    check_range("l", p.l, *r["l"])
    check_grid("l", p.l, 2)  # gate contacts are centred on the gate: l/2 must be on grid
    frame.check_widths(WN, WP)
    return frame


def plan(p: DfrnParams) -> list[list[Stage]]:
    """The stages, run by run, left to right."""
    clk = [stages.inverter("I1", "CLK", "cn").mirrored(), stages.inverter("I2", "cn", "cp")]
    master = Stage("M", ("cp", "mf", "cn"), ("D", "m1", "xm", "VSS"), ("VDD", "ym", "m1", "D"))
    nand_m = stages.nand2("NM", "m1", "RESET_B", "mf", "zm")
    slave = Stage("S", ("cp", "mf", "cn", "sf"), ("xs2", "s1", "xs", "VSS", "xs2"),
                  ("s1", "ys", "VDD", "ys2", "s1"))
    nand_s = stages.nand2("NS", "s1", "RESET_B", "sf", "zs")
    outs = [stages.inverter("IQ", "sf", "Q", p.drive).mirrored(),
            stages.inverter("IQN", "s1", "QN", p.drive)]
    return [clk, [master], [nand_m], [slave], [nand_s], outs]


def layout_plan(p: DfrnParams) -> tuple[Frame, list[stages.Run], float]:
    """Place the runs, widening breaks until the inner ring segments get their contacts."""
    frame = check(p)
    runs = stages.build_runs(plan(p))
    stages.classify(runs, set(PINS))
    geo = stages.row_geometry(frame, WN, WP)
    # path from an inner ring segment to the outer one's contacts, and the LU.d reach
    edge_reach = frame.height - frame.ptap_inner[1]
    spacing = 2 * tech.rule("LU.d") - 2 * frame.w - 1.0
    extra: dict[int, float] = {}
    while True:
        width = frame.width_for(stages.place(runs, p.l, frame.activ_x0, extra))
        pieces = stages.pieces_of(runs, geo)
        stages.grow_to_tracks(pieces, geo)
        gaps = stages.tie_gaps(stages.crossings(pieces, frame), width)
        k = stages.break_to_widen(runs, gaps, width, edge_reach, spacing)
        if k is None:
            return frame, runs, width
        if k in extra:
            raise ParameterError("widening a run break did not make room for a ring contact")
        extra[k] = stages.break_for_tie(runs, k)


def check_size(p: DfrnParams) -> float:
    return layout_plan(p)[2]


CHOICES: dict[str, tuple[str, ...]] = {}  # VDD and lv only


def pick(pk: _sweep.Picker) -> DfrnParams:
    """One parameter set over the declared space (random, or at ends the picker pins)."""
    r = ranges(DfrnParams())
    return DfrnParams(drive=pk.int("drive", *r["drive"]), l=pk.num("l", *r["l"], 2),
                      ring_w=pk.num("ring_w", *r["ring_w"], 2))


def sweep(rng: random.Random) -> DfrnParams:
    """A random valid parameter set."""
    return _sweep.random_set(pick, check_size, rng)


def extremes() -> list[DfrnParams]:
    return _sweep.corners(pick, check_size, CHOICES)


def ends(rng: random.Random) -> list[DfrnParams]:
    return _sweep.ends(pick, check_size, CHOICES, rng)


def _um(v: float) -> str:
    return f"{v:.4f}".rstrip("0").rstrip(".")


def cdl_fields(p: DfrnParams) -> dict[str, str]:
    """Widths for cdl/lhc_dfrn.cdl: internal devices and the output inverters' totals."""
    return {"wn": _um(WN), "wp": _um(WP), "wnq": _um(WN * p.drive), "wpq": _um(WP * p.drive)}


def draw(layout: kdb.Layout, name: str, p: DfrnParams) -> kdb.Cell:
    frame, runs, width = layout_plan(p)
    cv = new_cell(layout, name)
    geo = stages.row_geometry(frame, WN, WP)
    stages.draw_devices(cv, frame, runs, geo)
    pieces = stages.pieces_of(runs, geo)
    stages.grow_to_tracks(pieces, geo)
    stages.route(cv, pieces, geo, set(PINS))
    frame.draw(cv, width, stages.crossings(pieces, frame))
    return cv.cell
