"""NOR2: Y = !(A | B). Nearest kit cell: sg13g2_nor2_1.

Parameters (um unless said):
    nf       finger count per device: 1 (each input has one NMOS and one PMOS finger)
    wn       NMOS finger width (both parallel devices): ``Frame.width_min`` .. ``n_width_max``
             (0.30 .. 0.81 lv, 0.30 .. 0.63 hv at the minimum ring 0.30;
             0.51 lv at ring 0.50, 0.54 hv at ring 0.36)
    wp       PMOS finger width (both series devices): ``Frame.p_width_min`` .. ``p_width_max``
             (0.30, lv VDDL 0.315, .. 1.17 lv, 0.39 hv at the minimum ring 0.30;
             0.87 lv at ring 0.50, 0.30 hv at ring 0.36)
    l        channel length: 0.13 (lv) or 0.45 (hv) .. 2.0
    ring_w   guard-ring Activ width, template.RING_WIDTH_MIN .. RING_WIDTH_MAX
             (0.30 .. 0.50 lv, 0.30 .. 0.36 hv), an even number of grid steps
    domain   "VDD" (default) or "VDDL" (PMOS source and ntap ring on the Metal2 VDDL line)
    flavour  "lv" (sg13_lv_*) or "hv" (sg13_hv_*)

Layout: NMOS row VSS |A| Y |B| VSS, PMOS row VDD |A| (shared diffusion) |B| Y. A's gate
contacts sit over the source strips at the left end, B's beyond the right end; each input is
one vertical Metal1 pin. The drains join in the gap between the rings; Y is the PMOS strap.
"""
from __future__ import annotations

import random
from dataclasses import dataclass

import klayout.db as kdb

from .. import gates, template
from . import _sweep

CELL_TYPE = "nor2"
LIMITS = gates.Limits(nf_max=1, domains=template.DOMAINS)
PLAN = gates.Plan(gates=("A", "B"), n_nets=("VSS", "Y", "VSS"), p_nets=("VDD", None, "Y"),
                  pads={"A": 0, "B": "right"})


@dataclass(frozen=True)
class Nor2Params(gates.GateParams):
    domain: str = "VDD"


PARAMS = Nor2Params
VARIANTS = {"nor2_1": Nor2Params()}
KIT_CELL = {"nor2_1": "sg13g2_nor2_1"}
PINS = {"A": "input", "B": "input", "Y": "output"}
FUNCTION = {"Y": "!(A | B)"}


def ranges(p: Nor2Params) -> dict[str, tuple[float, float]]:
    return gates.ranges(p, LIMITS)


def check_size(p: Nor2Params) -> float:
    return gates.cell_width(p, LIMITS, PLAN)


CHOICES = gates.choices(LIMITS)


def pick(pk: _sweep.Picker) -> Nor2Params:
    return gates.pick_params(pk, Nor2Params, LIMITS)


def sweep(rng: random.Random) -> Nor2Params:
    return _sweep.random_set(pick, check_size, rng)


def extremes() -> list[Nor2Params]:
    return _sweep.corners(pick, check_size, CHOICES)


def ends(rng: random.Random) -> list[Nor2Params]:
    return _sweep.ends(pick, check_size, CHOICES, rng)


def draw(layout: kdb.Layout, name: str, p: Nor2Params) -> kdb.Cell:
    return gates.draw(layout, name, p, LIMITS, PLAN)
