"""The ring-closure check (verify.rings): every good library cell passes; removing one
segment of either ring (whole side, or a short gap) makes it fail."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from cellkit import build, tech
from cellkit.cells import variants
from verify import rings

CELLS = [(n, t, p) for n, t, p in variants()]


_KEEP: list[kdb.Layout] = []  # a Cell dies with its Layout: keep the layouts alive


def _cell(t: str, p: object, name: str) -> kdb.Cell:
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    _KEEP.append(layout)
    return build.draw(layout, t, p, name)


@pytest.mark.parametrize("name, t, p", CELLS, ids=[c[0] for c in CELLS])
def test_good_cell_rings_closed(name: str, t: str, p: object) -> None:
    cell = _cell(t, p, name)
    assert rings.ring_failures(cell) == []


def _with_gates() -> list[tuple[str, str, object, str]]:
    out = []
    for name, t, p in CELLS:
        nn, np_ = rings.gate_count(_cell(t, p, name))
        if nn:
            out.append((name, t, p, "ptap"))
        if np_:
            out.append((name, t, p, "ntap"))
    return out


DAMAGE = _with_gates()


@pytest.mark.parametrize("name, t, p, kind", DAMAGE, ids=[f"{d[0]}-{d[3]}" for d in DAMAGE])
@pytest.mark.parametrize("length", [None, 0.2])
def test_segment_removed_fails(name: str, t: str, p: object, kind: str, length: float | None) -> None:
    cell = _cell(t, p, name)
    rings.remove_ring_segment(cell, kind, length)
    fails = rings.ring_failures(cell)
    gate = "NMOS" if kind == "ptap" else "PMOS"
    assert fails and all(gate in f for f in fails), fails


def test_every_gated_cell_damaged() -> None:
    """Every cell type with transistors has a damage case (the check is not vacuous)."""
    gated = {t for n, t, p, _ in DAMAGE}
    assert "inv" in gated and len(DAMAGE) >= 2
