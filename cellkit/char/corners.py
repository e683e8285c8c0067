"""Corners and supplies. VDDL (the header's output) per corner comes from sensor/design.json.

Until the header's design file states its band, ``VDDL_PLACEHOLDER`` below is used, and the
results say so (``vddl_source`` in every char JSON and a comment in every Liberty file).
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .. import template

REPO = Path(__file__).resolve().parents[2]
DESIGN_JSON = REPO / "sensor" / "design.json"

# PLACEHOLDER, not a measured value: the header's VDDL band is not stated yet.
VDDL_PLACEHOLDER = {name: 0.60 for name, *_ in template.CORNERS}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddl: float
    vddl_source: str

    def supply(self, net: str) -> float:
        return {"VDD": self.vdd, "VDDL": self.vddl, "VSS": 0.0}[net]


def _band_value(entry: object) -> float | None:
    """A corner entry: a number, [low, high] (middle used), or a dict with nom/typ/min+max."""
    if isinstance(entry, (int, float)):
        return float(entry)
    if isinstance(entry, (list, tuple)) and len(entry) == 2:
        return round((float(entry[0]) + float(entry[1])) / 2, 4)
    if isinstance(entry, dict):
        for key in ("nom", "typ", "nominal", "vddl"):
            if key in entry:
                return float(entry[key])
        lo = entry.get("min", entry.get("low"))
        hi = entry.get("max", entry.get("high"))
        if lo is not None and hi is not None:
            return round((float(lo) + float(hi)) / 2, 4)
    return None


def vddl_for(corner: str) -> tuple[float, str]:
    """(VDDL in V, where it came from) for a corner name of template.CORNERS.

    In order: the header study's operating point at that corner (``vddl_at_corner_v``),
    the middle of its stated band for the corner's process (``vddl_band_v``), a placeholder."""
    if DESIGN_JSON.exists():
        data = json.loads(DESIGN_JSON.read_text())
        process = next(p for name, p, *_ in template.CORNERS if name == corner)
        at = data.get("vddl_at_corner_v", {})
        if corner in at:
            return float(at[corner]), f"sensor/design.json:vddl_at_corner_v[{corner}]"
        band = data.get("vddl_band_v", {})
        for key in (process, "all"):
            if key in band:
                v = _band_value(band[key])
                if v is not None:
                    return v, f"sensor/design.json:vddl_band_v[{key}] (middle of the band)"
        for key in ("vddl_band", "vddl", "vddl_per_corner"):
            table = data.get(key)
            if isinstance(table, dict) and corner in table:
                v = _band_value(table[corner])
                if v is not None:
                    return v, f"sensor/design.json:{key}[{corner}]"
            v = _band_value(table) if not isinstance(table, dict) or "min" in table else None
            if v is not None:  # one band for every corner
                return v, f"sensor/design.json:{key} (middle of the band)"
    return VDDL_PLACEHOLDER[corner], "PLACEHOLDER (cellkit/char/corners.py)"


def corners() -> list[Corner]:
    out = []
    for name, process, vdd, temp in template.CORNERS:
        vddl, src = vddl_for(name)
        out.append(Corner(name, process, vdd, temp, vddl, src))
    return out


def corner(name: str) -> Corner:
    for c in corners():
        if c.name == name:
            return c
    raise KeyError(f"unknown corner {name!r}; corners are {[c.name for c in corners()]}")
