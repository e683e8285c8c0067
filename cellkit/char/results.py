"""The committed per-corner characterisation results ``lib/char_<corner>.json``.

Layout::

    {"corner": {..., "probe_points", "constraints": bool},
     "cells": {name: {"cell_type", "supplies", "pin_supply", "inputs", "outputs",
                      "pins": {pin: {"rise_capacitance": F, "fall_capacitance": F}},
                      "arcs": [{"related", "pin", "kind", "sense", "when", "template",
                                "cell_rise"|"cell_fall"|"rise_transition"|"fall_transition":
                                    7x7 [slew][load] in s, "rise_energy"|"fall_energy": J,
                                "slot": 7x7 s between input edges, "tmax": per load, s,
                                "related_rise_energy"...}],
                      "leakage": [{"when": {pin: 0|1}, "power": W}],
                      "seq": {...} or null}}}
"""
from __future__ import annotations

import json
from pathlib import Path
from typing import Any

REPO = Path(__file__).resolve().parents[2]
LIB = REPO / "lib"


def path(corner: str, d: Path = LIB) -> Path:
    return d / f"char_{corner}.json"


def load(corner: str, d: Path = LIB) -> dict[str, Any]:
    return json.loads(path(corner, d).read_text())


def save(data: dict[str, Any], corner: str, d: Path = LIB) -> Path:
    p = path(corner, d)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return p


def merge(old: dict[str, Any] | None, new: dict[str, Any]) -> dict[str, Any]:
    """New cells replace old ones of the same name; others stay (partial re-characterisation)."""
    if not old:
        return new
    out = dict(new)
    out["cells"] = {**old.get("cells", {}), **new["cells"]}
    return out
