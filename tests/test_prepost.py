"""Pre-layout against extracted (cellkit.char.prepost): every characterised cell's first arc,
the same bench on the hand-written CDL and on the Magic extraction of the built layout.

Extraction only adds capacitance, so an extracted delay below the schematic one (beyond the
measurement's 2 %) means a broken extraction or bench; an edge that never completes, even in
a 100x longer slot, means a cell that does not work as drawn.
"""
from __future__ import annotations

import math
from typing import Any

import pytest

from cellkit.char import prepost, simulate

CORNER = "tt_1p20V_27C"


@pytest.fixture(scope="module")
def data() -> dict[str, Any]:
    return prepost.run(CORNER)


def test_every_cell_pre_and_post(data: dict[str, Any]) -> None:
    want = {i.name for i in simulate.infos() if i.arcs}
    assert set(data) == want
    broken = {c: d for c, d in data.items()
              if not d["post"] or not all(math.isfinite(v) for v in list(d["pre"].values()) + list(d["post"].values()))}
    assert not broken, broken


def test_extracted_not_faster(data: dict[str, Any]) -> None:
    fast = {f"{c} {t}": (d["pre"][t], v) for c, d in data.items() for t, v in d["post"].items()
            if t.startswith("cell_") and v < 0.98 * d["pre"][t]}
    assert not fast, fast
