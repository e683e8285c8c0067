"""Tie-low: L_LO = 0, driven through an NMOS, never shorted to a rail.

The mirror of ``tiehi``: a diode-connected PMOS (gate and drain on the internal net TIE,
source on VDD) holds TIE at VDD; TIE drives the gate of the output NMOS, whose drain is
L_LO and source VSS. Drawn by ``tiehi.draw_tie``.

Parameters (um unless said): the same as ``tiehi``:
    nf       finger count of each of the two devices, 1..4
    wn, wp   finger widths of the NMOS and PMOS: 0.30 up to ``Frame.n_width_max`` /
             ``p_width_max`` (0.81 / 1.17 lv at the minimum ring)
    l        channel length: >= 0.13 (lv), >= 0.45 (hv), at most 2.0
    ring_w   guard-ring Activ width, template.RING_WIDTH_MIN..RING_WIDTH_MAX
             (0.30..0.50 lv, 0.30..0.36 hv)
    flavour  "lv" or "hv"
1.2 V domain (VDD) only: there is no domain parameter.
"""
from __future__ import annotations

import klayout.db as kdb

from .tiehi import (CHOICES, TieParams, check_size, draw_tie, ends, extremes, pick,  # noqa: F401
                    ranges, sweep)

CELL_TYPE = "tielo"
PARAMS = TieParams
VARIANTS = {"tielo": TieParams()}
KIT_CELL = {"tielo": "sg13g2_tielo"}
PINS = {"L_LO": "output"}
FUNCTION = {"L_LO": "0"}


def draw(layout: kdb.Layout, name: str, p: TieParams) -> kdb.Cell:
    return draw_tie(layout, name, p, high=False)
