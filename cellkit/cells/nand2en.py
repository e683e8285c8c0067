"""NAND2 with enable, the ring oscillator's start stage: Y = !(A & EN).

EN low stops the ring with Y high. Header supply (VDDL) by default, 1.2 V (VDD) variant.

Parameters (um unless said):
    nf       finger count per device: 1 (each input has one NMOS and one PMOS finger)
    wn       NMOS finger width (both series devices): ``Frame.width_min`` .. ``n_width_max``
             (0.30 .. 0.81 lv, 0.30 .. 0.63 hv at the minimum ring 0.30;
             0.51 lv at ring 0.50, 0.54 hv at ring 0.36)
    wp       PMOS finger width (both parallel devices): ``Frame.p_width_min`` ..
             ``p_width_max`` (0.30, lv VDDL 0.315, .. 1.17 lv, 0.39 hv at the minimum ring 0.30;
             0.87 lv at ring 0.50, 0.30 hv at ring 0.36)
    l        channel length: 0.13 (lv) or 0.45 (hv) .. 2.0
    ring_w   guard-ring Activ width, template.RING_WIDTH_MIN .. RING_WIDTH_MAX
             (0.30 .. 0.50 lv, 0.30 .. 0.36 hv), an even number of grid steps
    domain   "VDDL" (PMOS sources and ntap ring on the Metal2 VDDL line) or "VDD"
    flavour  "lv" (sg13_lv_*) or "hv" (sg13_hv_*; the header study's ring uses hv
             NMOS 0.6/0.45, PMOS 0.3/0.45: variant nand2en_1_hv)

Layout: NMOS row VSS |A| (shared diffusion) |EN| Y, PMOS row VDD |A| Y |EN| VDD. A's gate
contacts sit over the source strips at the left end, EN's beyond the right end; each input is
one vertical Metal1 pin. The drains join in the gap between the rings; Y is the PMOS strap.
"""
from __future__ import annotations

import random
from dataclasses import dataclass

import klayout.db as kdb

from .. import gates, template

CELL_TYPE = "nand2en"
LIMITS = gates.Limits(nf_max=1, domains=template.DOMAINS)
PLAN = gates.Plan(gates=("A", "EN"), n_nets=("VSS", None, "Y"), p_nets=("VDD", "Y", "VDD"),
                  pads={"A": 0, "EN": "right"})


@dataclass(frozen=True)
class Nand2enParams(gates.GateParams):
    domain: str = "VDDL"


PARAMS = Nand2enParams
VARIANTS = {
    "nand2en_1": Nand2enParams(),
    "nand2en_1_vdd": Nand2enParams(domain="VDD"),
    "nand2en_1_hv": Nand2enParams(wn=0.6, wp=0.3, l=0.45, flavour="hv"),
}
KIT_CELL = {v: "sg13g2_nand2_1" for v in VARIANTS}
PINS = {"A": "input", "EN": "input", "Y": "output"}
FUNCTION = {"Y": "!(A & EN)"}


def ranges(p: Nand2enParams) -> dict[str, tuple[float, float]]:
    return gates.ranges(p, LIMITS)


def check_size(p: Nand2enParams) -> float:
    return gates.cell_width(p, LIMITS, PLAN)


def sweep(rng: random.Random) -> Nand2enParams:
    return gates.sweep_valid(rng, lambda r: gates.random_params(r, Nand2enParams, LIMITS),
                             check_size)


def extremes() -> list[Nand2enParams]:
    return gates.extreme_params(Nand2enParams, LIMITS)


def draw(layout: kdb.Layout, name: str, p: Nand2enParams) -> kdb.Cell:
    return gates.draw(layout, name, p, LIMITS, PLAN)
