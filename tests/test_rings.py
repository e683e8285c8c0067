"""The ring-closure check (verify.rings): every good library cell, every swept cell and every
abutment array passes; a gap of one grid step across any side of any ring (ptap and ntap, in
every library variant, the one-site solid fills and taps included) fails, alone in its cell
and in one instance of the abutment array; a ring drawn narrower than the template's fails.
Where a ring must be comes from the template's frame numbers and the cell's parameters, never
from the Activ under test."""
from __future__ import annotations

import dataclasses
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from cellkit import build, tech
from cellkit.cells import variants
from verify import rings

CELLS = variants()
_DRAWN: dict[str, kdb.Layout] = {}
_KEEP: list[kdb.Layout] = []  # a Cell dies with its Layout: keep the copies alive


def _cell(name: str, t: str, p: object) -> kdb.Cell:
    """A fresh copy of library variant ``name`` (drawn once per session)."""
    if name not in _DRAWN:
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        build.draw(layout, t, p, name)
        _DRAWN[name] = layout
    copy = _DRAWN[name].dup()
    _KEEP.append(copy)
    return copy.cell(name)


def unguarded(cell: kdb.Cell, params: object, lay: dict[str, kdb.Region] | None = None) -> list[str]:
    """Tap polygons no rule looks at: none on the template's band of their kind, no gate or
    well island of theirs in a hole. Empty when the check is not vacuous for ``cell``."""
    lay = rings.layers(cell) if lay is None else lay
    exp = rings.expected(cell, params, lay)
    out = []
    for kind in rings.KINDS:
        inside = exp.gates[kind] + (exp.islands if kind == "ptap" else kdb.Region())
        for poly in lay[kind].each_merged():
            shape = kdb.Region(poly)
            if not (shape & exp.bands[kind]).is_empty():
                continue
            if not (inside & rings.holes(shape)).is_empty():
                continue
            out.append(f"{cell.name}: {kind} polygon at {poly.bbox()} guarded by no rule")
    return out


# ---------------------------------------------------------------- library variants

@pytest.mark.parametrize("name, t, p", CELLS, ids=[c[0] for c in CELLS])
def test_good_cell_rings_closed(name: str, t: str, p: object) -> None:
    cell = _cell(name, t, p)
    assert rings.ring_failures(cell, p) == []
    assert unguarded(cell, p) == []


DAMAGE = [(n, t, p, kind, side) for n, t, p in CELLS for kind in rings.KINDS for side in rings.SIDES]


@pytest.mark.parametrize("name, t, p, kind, side", DAMAGE,
                         ids=[f"{d[0]}-{d[3]}-{d[4]}" for d in DAMAGE])
def test_one_grid_gap_fails(name: str, t: str, p: object, kind: str, side: str) -> None:
    """Every ring of ``kind`` in the cell (the converter has three of each, the header two
    ntap rings), cut across its ``side`` segment by one grid step, one cut at a time."""
    cuts = rings.gap_cuts(_cell(name, t, p), kind, side, p.ring_w)
    assert cuts, f"{name} draws no {kind} ring"
    grid = round(tech.rule("grid") / tech.DBU)
    for cut in cuts:
        assert grid in (cut.width(), cut.height())
        cell = _cell(name, t, p)
        rings.cut_activ(cell, [cut])
        fails = rings.ring_failures(cell, p)
        assert fails, f"{name}: one-grid gap at {cut} across the {side} side of a {kind} ring passed"


def test_ring_narrower_than_template_fails() -> None:
    """The ring's place comes from the template (ring width of the parameters), not from the
    drawn Activ: a fill drawn with rings one grid step per side narrower than its
    parameters say fails."""
    name, t, p = next(c for c in CELLS if c[1] == "fill" and c[2].sites > 1)
    wider = dataclasses.replace(p, ring_w=round(p.ring_w + 2 * tech.rule("grid"), 6))
    fails = rings.ring_failures(_cell(name, t, p), wider)
    assert any("ptap ring open" in f for f in fails) and any("ntap ring open" in f for f in fails), fails


def test_cell_without_boundary_fails() -> None:
    """Without a prBoundary the template's rings cannot be placed: that is a failure, not a pass."""
    name, t, p = next(c for c in CELLS if c[1] == "fill")
    cell = _cell(name, t, p)
    cell.shapes(cell.layout().find_layer(*tech.layer("prBoundary"))).clear()
    assert any("no prBoundary" in f for f in rings.ring_failures(cell, p))


# ---------------------------------------------------------------- the sweep and the arrays

def _read(gds: Path) -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


def test_swept_cells_rings_closed(library_run: dict) -> None:
    """Every swept cell (variants, extremes, random sets) of the sweep GDS, by its name."""
    layout = _read(library_run["gds"])
    t0 = time.time()
    fails, loose = [], []
    for case in library_run["cases"]:
        cell = layout.cell(case.name)
        assert cell is not None, case.name
        lay = rings.layers(cell)
        fails += rings.ring_failures(cell, case.params, lay)
        loose += unguarded(cell, case.params, lay)
    print(f"rings: {len(library_run['cases'])} swept cells in {time.time() - t0:.2f} s")
    assert fails == [] and loose == []


def _params(library_run: dict) -> dict[str, object]:
    return {c.name: c.params for c in library_run["cases"]}


def test_abutment_arrays_rings_closed(library_run: dict) -> None:
    """Every instance of the abutment arrays against the array's merged tap Activ."""
    layout = _read(library_run["gds"])
    top = layout.cell(rings.ARRAY_TOP)
    t0 = time.time()
    fails, n = rings.array_failures(top, _params(library_run))
    print(f"rings: {n} array instances in {time.time() - t0:.2f} s")
    assert n == top.child_instances() and n > 0
    assert fails == []


VICTIM = "lhc_fill_1"  # the solid one-site fill: every side shared (or inner), no gates


@pytest.mark.parametrize("kind", rings.KINDS)
@pytest.mark.parametrize("side", rings.SIDES)
def test_abutment_gap_fails(library_run: dict, kind: str, side: str) -> None:
    """A one-grid gap across one side of a ring of one fill instance in an upright row with
    neighbours on both sides: cut through the merged Activ there (the neighbour's or the
    flipped row's share of the segment too), so the array's segment is open."""
    layout = _read(library_run["gds"])
    top = layout.cell(rings.ARRAY_TOP)
    params = _params(library_run)
    upright = sorted((i.cplx_trans.disp.y, i.cplx_trans.disp.x, i) for i in top.each_inst()
                     if i.cell.name == VICTIM and not i.cplx_trans.is_mirror())
    row = [u for u in upright if u[0] == upright[0][0]]
    inst = row[len(row) // 2][2]
    t = inst.cplx_trans
    [cut] = rings.gap_cuts(inst.cell, kind, side, params[VICTIM].ring_w)
    copies = rings.cut_array(top, cut.transformed(t))
    fails, _ = rings.array_failures(top, {**params, **{c: params[o] for c, o in copies.items()}})
    victim = [rings.instance_name(c, t, layout.dbu) + ":" for c, o in copies.items() if o == VICTIM]
    assert any(f.startswith(v) and f"{kind} ring open" in f for f in fails for v in victim), (copies, fails)
