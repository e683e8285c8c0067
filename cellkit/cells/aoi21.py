"""AOI21: Y = !((A1 & A2) | B1), pin names as the kit's sg13g2_a21oi. Nearest kit cell:
sg13g2_a21oi_1.

Parameters (um unless said):
    nf       finger count per device: 1 (each input has one NMOS and one PMOS finger)
    wn       NMOS finger width (all three devices): ``Frame.width_min`` .. ``n_width_max``
             (0.30 .. 0.81 lv, 0.30 .. 0.63 hv at the minimum ring 0.30;
             0.51 lv at ring 0.50, 0.54 hv at ring 0.36)
    wp       PMOS finger width (all three devices): ``Frame.width_min`` .. ``p_width_max``
             (0.30 .. 1.17 lv, 0.30 .. 0.39 hv at the minimum ring 0.30;
             0.87 lv at ring 0.50, 0.30 hv at ring 0.36)
    l        channel length: 0.13 (lv) or 0.45 (hv) .. 2.0
    ring_w   guard-ring Activ width, template.RING_WIDTH_MIN .. RING_WIDTH_MAX
             (0.30 .. 0.50 lv, 0.30 .. 0.36 hv), an even number of grid steps
    domain   "VDD" only: the PMOS inner node is joined on Metal2 inside the PMOS row, where a
             VDDL cell runs its Metal2 VDDL line
    flavour  "lv" (sg13_lv_*) or "hv" (sg13_hv_*)

Layout: NMOS row Y |A1| (shared diffusion) |A2| VSS |B1| Y, PMOS row N1 |A1| VDD |A2| N1 |B1| Y.
The A1 and A2 gate contacts sit over strips 1 and 2 (kept Gat.b from the neighbouring gate),
B1's beyond the right end; each input is one vertical Metal1 pin. The NMOS Y strips join on
Metal2 inside the NMOS row, the PMOS N1 strips on Metal2 inside the PMOS row; Y is the
Metal1 strap at the right end, which joins both rows through the gap between the rings.
"""
from __future__ import annotations

import random
from dataclasses import dataclass

import klayout.db as kdb

from .. import gates
from . import _sweep

CELL_TYPE = "aoi21"
LIMITS = gates.Limits(nf_max=1, domains=("VDD",))
PLAN = gates.Plan(gates=("A1", "A2", "B1"), n_nets=("Y", None, "VSS", "Y"),
                  p_nets=("N1", "VDD", "N1", "Y"), pads={"A1": 1, "A2": 2, "B1": "right"},
                  vias=frozenset({("n", 0), ("p", 0), ("p", 2)}))


@dataclass(frozen=True)
class Aoi21Params(gates.GateParams):
    domain: str = "VDD"


PARAMS = Aoi21Params
VARIANTS = {"aoi21_1": Aoi21Params()}
KIT_CELL = {"aoi21_1": "sg13g2_a21oi_1"}
PINS = {"A1": "input", "A2": "input", "B1": "input", "Y": "output"}
FUNCTION = {"Y": "!((A1 & A2) | B1)"}


def ranges(p: Aoi21Params) -> dict[str, tuple[float, float]]:
    return gates.ranges(p, LIMITS)


def check_size(p: Aoi21Params) -> float:
    return gates.cell_width(p, LIMITS, PLAN)


CHOICES = gates.choices(LIMITS)


def pick(pk: _sweep.Picker) -> Aoi21Params:
    return gates.pick_params(pk, Aoi21Params, LIMITS)


def sweep(rng: random.Random) -> Aoi21Params:
    return _sweep.random_set(pick, check_size, rng)


def extremes() -> list[Aoi21Params]:
    return _sweep.corners(pick, check_size, CHOICES)


def ends(rng: random.Random) -> list[Aoi21Params]:
    return _sweep.ends(pick, check_size, CHOICES, rng)


def draw(layout: kdb.Layout, name: str, p: Aoi21Params) -> kdb.Cell:
    return gates.draw(layout, name, p, LIMITS, PLAN)
