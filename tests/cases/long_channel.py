"""Parameter sets with a long channel that a user drew from the declared ranges (issue 23)
and that the kit DRC rejected before the generators were fixed: M1.b between the Metal1 pads
of neighbouring ring-tie contacts on an inner guard-ring segment (aoi21, buf: pad centres
rounded to the grid one by one), LU.d / LU.d1 on an inner ring segment too far from a
contact (tiehi, nf 4: the drain joins kept every ring contact off the segment). Written
here, so they live in tests/cases; the library sweep (verify/library.py) checks them too."""
from __future__ import annotations

from typing import Any

from cellkit.cells import REGISTRY

# (cell type, parameters) as the issue reported them
SETS: list[tuple[str, dict[str, Any]]] = [
    ("aoi21", dict(nf=1, wn=0.41, wp=0.9, l=1.16, ring_w=0.47, domain="VDD", flavour="lv")),
    ("aoi21", dict(nf=1, wn=0.44, wp=0.32, l=1.845, ring_w=0.34, domain="VDD", flavour="hv")),
    ("buf", dict(nf=4, nf1=4, wn=0.575, wp=0.375, l=1.425, ring_w=0.3, domain="VDD", flavour="hv")),
    ("tiehi", dict(nf=4, wn=0.395, wp=0.645, l=1.945, ring_w=0.47, flavour="lv")),
]


def cases() -> list[tuple[str, str, Any]]:
    """(cell name, cell type, parameter object) of every set."""
    return [(f"lc_{t}_{i}", t, REGISTRY[t].PARAMS(**p)) for i, (t, p) in enumerate(SETS)]
