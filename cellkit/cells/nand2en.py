"""NAND2 with enable, the ring oscillator's start stage: Y = !(A & EN).

EN low stops the ring with Y high. Header supply (VDDL) by default, 1.2 V (VDD) variant.

Parameters (um unless said):
    nf       NMOS finger count of each series device, 1..4 (parallel fingers of the stack)
    nfp      PMOS finger count of each parallel device, 1..nf. In deep subthreshold the
             low level of Y is the series stack's current against both PMOS' leakage, so
             the stack needs more width than the PMOS (the header study: NMOS 2 x 0.6)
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
    flavour  "lv" (sg13_lv_*) or "hv" (sg13_hv_*)

Variant nand2en_1_hv follows the header study's ring (sensor/design.json "ring", read by
``gates.ring_sizes``): NMOS nand2_nmos_w_um as fingers of nmos-row width, PMOS one finger of
pmos_w_um, L l_um.

Layout (nf = 1): NMOS row VSS |A| (shared diffusion) |EN| Y, PMOS row VDD |A| Y |EN| VDD.
nf > 1: the A fingers, then the EN fingers, mirrored so neighbours share strips; the
inner node N1 is contacted in every strip it owns and joined on Metal2 inside the NMOS row:
    NMOS  (nf 2)  N1 |A| VSS |A| N1 |EN| Y |EN| N1
    PMOS  (nfp 1)         VDD |A| Y |EN| VDD          (on the middle columns)
A's gate contacts sit over a VSS/VDD strip with no Y strap to its left, or beyond the left
end where there is none (nf = nfp = 2, 4), EN's beyond the right
end; each input is one vertical Metal1 pin. The Y straps join in the gap between the rings;
Y's pin is the leftmost PMOS Y strap.
"""
from __future__ import annotations

import random
from dataclasses import dataclass, replace

import klayout.db as kdb

from .. import gates, template
from ..frame import Frame
from ..primitives import ParameterError, check_range
from . import _sweep

CELL_TYPE = "nand2en"
LIMITS = gates.Limits(nf_max=4, domains=template.DOMAINS)


@dataclass(frozen=True)
class Nand2enParams(gates.GateParams):
    domain: str = "VDDL"
    nfp: int = 1


def plan(p: Nand2enParams) -> gates.Plan:
    """The row plan for nf NMOS and nfp PMOS fingers per device (see the module text)."""
    nf, nfp = p.nf, p.nfp
    if not isinstance(nfp, int) or isinstance(nfp, bool):
        raise ParameterError(f"nfp={nfp!r} must be an integer in [1, nf={nf}]")
    check_range("nfp", nfp, 1, nf)
    n_nets: list[str | None] = []
    for i in range(2 * nf + 1):
        if i < nf:
            n_nets.append("VSS" if (nf - i) % 2 else "N1")
        else:
            n_nets.append("Y" if (i - nf) % 2 else "N1")
    if nf == 1:
        n_nets[1] = None  # a single stack: shared diffusion, no contact
    p_nets = [("VDD" if abs(i - nf) % 2 else "Y") if nf - nfp <= i <= nf + nfp else None
              for i in range(2 * nf + 1)]
    cols = ("A",) * nf + ("EN",) * nf
    p_gates = tuple(c if nf - nfp <= i < nf + nfp else None for i, c in enumerate(cols))
    vias = frozenset(("n", i) for i, n in enumerate(n_nets) if n == "N1")
    # A's contact over a VSS/VDD strip with no Y strap to its left (the pin line would
    # cross the Y join in the gap), else beyond the left end
    ok = [k for k in range(nf) if n_nets[k] == "VSS" and p_nets[k] in ("VDD", None)
          and "Y" not in n_nets[:k] + p_nets[:k]]
    return gates.Plan(gates=cols, n_nets=tuple(n_nets), p_nets=tuple(p_nets),
                      pads={"A": ok[-1] if ok else "left", "EN": "right"},
                      vias=vias, p_gates=p_gates)


def _ring_variant() -> Nand2enParams:
    """The study's start stage: its NMOS width as fingers that fit the hv row."""
    r = gates.ring_sizes()
    nf, wn = gates.fingers_for(r.nand2_wn, Frame(template.RING_WIDTH_DEFAULT, "VDDL",
                                                 r.flavour).n_width_max)
    return Nand2enParams(nf=nf, nfp=1, wn=wn, wp=r.wp, l=r.l, flavour=r.flavour)


PARAMS = Nand2enParams
VARIANTS = {
    "nand2en_1": Nand2enParams(),
    "nand2en_1_vdd": Nand2enParams(domain="VDD"),
    "nand2en_1_hv": _ring_variant(),
}
KIT_CELL = {v: "sg13g2_nand2_1" for v in VARIANTS}
PINS = {"A": "input", "EN": "input", "Y": "output"}
FUNCTION = {"Y": "!(A & EN)"}


def cdl_fields(p: Nand2enParams) -> dict[str, str]:
    """PMOS totals from their own finger count (the generic ones use nf)."""
    return {"wp_total": f"{round(p.wp * p.nfp, 6):.4f}".rstrip("0").rstrip(".")}


def ranges(p: Nand2enParams) -> dict[str, tuple[float, float]]:
    return {**gates.ranges(p, LIMITS), "nfp": (1, p.nf)}


def check_size(p: Nand2enParams) -> float:
    return gates.cell_width(p, LIMITS, plan(p))


CHOICES = gates.choices(LIMITS)


def pick(pk: _sweep.Picker) -> Nand2enParams:
    p = gates.pick_params(pk, Nand2enParams, LIMITS)
    return replace(p, nfp=pk.int("nfp", *ranges(p)["nfp"]))


def sweep(rng: random.Random) -> Nand2enParams:
    return _sweep.random_set(pick, check_size, rng)


def extremes() -> list[Nand2enParams]:
    """The all-low and all-high corners (nfp = 1 and nfp = nf) per flavour and domain."""
    return _sweep.corners(pick, check_size, CHOICES)


def ends(rng: random.Random) -> list[Nand2enParams]:
    return _sweep.ends(pick, check_size, CHOICES, rng)


def draw(layout: kdb.Layout, name: str, p: Nand2enParams) -> kdb.Cell:
    return gates.draw(layout, name, p, LIMITS, plan(p))
