"""The kit's own numbers, read where the kit keeps them (never copied into the repo).

* Design-rule values come from the kit DRC deck's ``sg13g2_tech_default.json``.
* Layer numbers come from the kit's KLayout layer-properties file ``sg13g2.lyp``.

Both are read through ``kit.path`` (where the kit is: ``cellkit.kit``), so a wrong kit stops
the first import of ``cellkit.template`` with one line.

Rule names follow the DRM with the dot replaced by an underscore (``Act.b`` -> ``Act_b``).
All lengths are in micrometres; ``dbu`` is the layout database unit.
"""
from __future__ import annotations

import json
import re
from functools import lru_cache

from . import kit

DBU = 0.001  # um per database unit, as in the kit's own GDS


@lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    return json.loads(kit.path(kit.RULES).read_text())["drc_rules"]


# Rules the JSON keeps under another name: Metal2..5 share the "Mn" entries, and the
# Metal(n) end-cap enclosure of a via (M2.c1, checked in the maximal deck) equals Vn.c1.
_ALIASES = {"M2.c1": "Vn_c1"}


def rule(name: str) -> float:
    """One DRM rule value in um, e.g. ``rule("M1.b")``."""
    key = _ALIASES.get(name) or re.sub(r"^M[2-5]\.", "Mn.", name).replace(".", "_")
    try:
        return float(rules()[key])
    except KeyError:
        raise KeyError(f"rule {name!r} is not in the kit's rule file") from None


@lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """Kit layer name -> (GDS layer, datatype), e.g. ``layers()["Metal1.pin"] == (8, 2)``."""
    text = kit.path(kit.LAYER_PROPS).read_text()
    found: dict[str, tuple[int, int]] = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = src.split("/")
        found.setdefault(name, (int(layer), int(datatype)))
    return found


def layer(name: str) -> tuple[int, int]:
    """``layer("Activ")`` is the drawing purpose; ``layer("Metal1.pin")`` names a purpose."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return layers()[key]
    except KeyError:
        raise KeyError(f"layer {key!r} is not in the kit's sg13g2.lyp") from None


def snap(value: float) -> float:
    """Round up to the manufacturing grid (rule ``grid``)."""
    grid = rules()["grid"]
    steps = -(-round(value / grid, 6) // 1)
    return round(steps * grid, 6)
