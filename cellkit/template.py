"""The row template: the single source of every template number of the library.

Geometry (um):

* one SITE ``LhcSite`` of 0.48 x 5.04 (12 horizontal tracks of 0.42);
* VSS rail on Metal1 centred on y = 0, VDD rail on Metal1 centred on y = CELL_HEIGHT,
  both RAIL_WIDTH wide, so rows abut and flip;
* the header's low supply VDDL on a horizontal Metal2 line of width VDDL_TRACK_WIDTH centred
  on y = VDDL_TRACK_Y, spanning the whole cell, in every VDDL-domain cell;
* a closed ptap ring around the NMOS group (below the well edge) and a closed ntap ring around
  the PMOS group (above it). The outer ring segments are centred on the cell edges, so abutting
  cells share them; the inner segments sit at fixed offsets from the well edge ``nwell_y``.

Rule values are never typed here: they come from the kit (``tech.rule``).
"""
from __future__ import annotations

from dataclasses import dataclass

from . import tech

LIBRARY_NAME = "leakheader_cellkit"
CELL_PREFIX = "lhc_"
SITE_NAME = "LhcSite"
SITE_WIDTH = 0.48
TRACK_PITCH = 0.42
TRACKS = 12
CELL_HEIGHT = round(TRACKS * TRACK_PITCH, 6)  # 5.04
RAIL_WIDTH = 0.48
# Metal2 VDDL line: centred on horizontal track 10 (tracks are at (k + 1/2) * pitch), well
# inside the PMOS region and clear of the VDD rail.
VDDL_TRACK_INDEX = 10
VDDL_TRACK_Y = round((VDDL_TRACK_INDEX + 0.5) * TRACK_PITCH, 6)
VDDL_TRACK_WIDTH = 0.30

# Guard-ring Activ width range (um). The lower end holds one contact with its enclosure;
# the upper end keeps a useful transistor width inside the 5.04 um row (hv: the 0.62 um
# well spacings inside ThickGateOx leave less room, so its rings stay narrower).
RING_WIDTH_MIN = round(tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"), 6)
RING_WIDTH_MAX = {"lv": 0.50, "hv": 0.36}
RING_WIDTH_DEFAULT = RING_WIDTH_MIN

DOMAINS = ("VDD", "VDDL")
FLAVOURS = ("lv", "hv")

# Supplies and the corners every cell is checked at (name, MOS corner, VDD, temperature C).
VDD_NOMINAL = 1.20
TEMPERATURES = (-40.0, 27.0, 125.0)
CORNERS = (
    ("tt_1p20V_27C", "tt", 1.20, 27.0),
    ("tt_1p20V_m40C", "tt", 1.20, -40.0),
    ("tt_1p20V_125C", "tt", 1.20, 125.0),
    ("ss_1p08V_125C", "ss", 1.08, 125.0),
    ("ff_1p32V_m40C", "ff", 1.32, -40.0),
)


@dataclass(frozen=True)
class Flavour:
    """Device flavour: lv (thin oxide, 1.2 V core) or hv (ThickGateOx)."""

    name: str
    nmos: str  # kit device names, as LVS extracts them
    pmos: str
    l_min: float
    well_gap: float  # ptap Activ to NWell and NWell to ntap Activ
    psd_gate: float  # pSD enclosure of a PFET gate / space to an NFET gate
    thick_oxide: bool


def flavour(name: str) -> Flavour:
    if name == "lv":
        return Flavour("lv", "sg13_lv_nmos", "sg13_lv_pmos", tech.rule("Gat.a1"),
                       tech.rule("NW.f"), tech.rule("pSD.i"), False)
    if name == "hv":
        return Flavour("hv", "sg13_hv_nmos", "sg13_hv_pmos", tech.rule("Gat.a3"),
                       tech.rule("NW.f1"), tech.rule("pSD.i1"), True)
    raise ValueError(f"flavour must be one of {FLAVOURS}, got {name!r}")


# Height of the NWell edge per flavour: chosen so that NMOS and PMOS regions share the row
# roughly as the kit's 0.74 / 1.12 um inverter does (lv) or as the header ring needs (hv).
NWELL_Y = {"lv": 2.34, "hv": 2.64}


def sites(width_um: float) -> int:
    """Whole sites needed for a width."""
    n = -(-round(width_um / SITE_WIDTH, 6) // 1)
    return int(n)
