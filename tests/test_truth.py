"""Extracted netlists (Magic, parasitic C) simulated in ngspice against each cell's Liberty
function, at tt and ss, -40/27/125 C, 1.2 V or both ends of the VDDL band; stated DC tests
for cells without logic; and damage that these checks must catch."""
from __future__ import annotations

import sys
import time
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from cellkit import tech
from cellkit.cells import REGISTRY, variants
from verify import extract, truth

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import faults  # noqa: E402


# ------------------------------------------------------------------ the function parser

@pytest.mark.parametrize("func, table", [
    ("!A", {(0,): 1, (1,): 0}),
    ("A'", {(0,): 1, (1,): 0}),
    ("!((A1&A2)|B1)", None),
    ("(A*B)+C", None),
    ("A B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A^B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("1", {(): 1}),
])
def test_parse_function(func: str, table: dict | None) -> None:
    f = truth.parse_function(func)
    if func == "!((A1&A2)|B1)":
        for a1 in (0, 1):
            for a2 in (0, 1):
                for b1 in (0, 1):
                    assert f({"A1": a1, "A2": a2, "B1": b1}) == 1 - ((a1 & a2) | b1)
    elif func == "(A*B)+C":
        assert f({"A": 1, "B": 1, "C": 0}) == 1 and f({"A": 1, "B": 0, "C": 0}) == 0
    else:
        names = sorted({c for c in func if c.isalpha()})
        for bits, want in table.items():
            assert f(dict(zip(names, bits))) == want


def test_parse_function_rejects_garbage() -> None:
    with pytest.raises(ValueError):
        truth.parse_function("A & (B")


def test_vddl_band_is_stated() -> None:
    (lo, hi), source = truth.vddl_band()
    print(f"\nVDDL band {lo:g}..{hi:g} V from {source}")
    assert 0.2 < lo < hi <= 1.2


# ------------------------------------------------------------------ the library

@pytest.fixture(scope="module")
def library_truth() -> tuple[list[truth.Run], dict[str, str], dict[str, float]]:
    runs, skipped, times = truth.library()
    print(f"\ntruth tables: {len(runs)} decks; stage times {times}\n{truth.table(runs)}")
    return runs, skipped, times


def test_every_variant_covered(library_truth) -> None:
    runs, skipped, _ = library_truth
    checked = {r.cell for r in runs}
    for name, t, _ in variants():
        assert name in checked or name in skipped, f"{name} neither checked nor skipped"
        if REGISTRY[t].FUNCTION and truth.kind_of(REGISTRY[t]) != "skip":
            assert name in checked, f"{name} has a function but was not simulated"


def test_truth_tables_pass(library_truth) -> None:
    runs, _, _ = library_truth
    bad = [(r.cell, r.corner, r.vddl, r.failures[:3]) for r in runs if not r.ok]
    assert not bad, bad


def test_corners_and_supplies(library_truth) -> None:
    runs, _, _ = library_truth
    band = truth.vddl_band()[0]
    for name, t, p in variants():
        mine = {(r.corner, r.vddl) for r in runs if r.cell == name}
        if not mine:
            continue
        want = {(c, v) for c in truth.MOS_CORNERS for v in truth.supply_points(p, REGISTRY[t], band)}
        assert mine == want, name


# ------------------------------------------------------------------ the checks can fail

def _variant(t: str) -> tuple[str, str, object] | None:
    return next(((n, tt, p) for n, tt, p in variants() if tt == t), None)


def test_wrong_function_fails() -> None:
    """The inverter's extracted netlist judged against a buffer's function must fail."""
    name, t, p = _variant("inv")
    sub = extract.extract_variant(name, t, p)
    good = REGISTRY[t]
    fake = SimpleNamespace(CELL_TYPE="inv", PINS=good.PINS, FUNCTION={"Y": "A"})
    runs = truth.check_cell(sub, fake, p, corners=("tt",), temps=(27.0,), tag="wrongfn_")
    assert runs and all(not r.ok for r in runs)


def test_aoi21_swap_fails_truth_table() -> None:
    """AOI21 with A1 and B1 swapped at device level (labels traded in the layout): the
    extracted netlist no longer matches Y = !((A1&A2)|B1); the good copy does."""
    found = next(((n, t, p) for n, t, p in variants()
                  if t.startswith("aoi21") and {"A1", "B1"} <= set(REGISTRY[t].PINS)), None)
    assert found is not None, "no aoi21 cell with pins A1 and B1 in the library"
    name, t, p = found
    mod = REGISTRY[t]
    layout = kdb.Layout()
    cell = faults.fresh(layout, t, p, f"f_swap_{name}")
    faults.swap_labels(cell, "A1", "B1")
    gds = faults.write(layout, cell.name)
    sub = extract.extract(gds, cell.name, faults.FAULTS / "extract" / cell.name)
    runs = truth.check_cell(sub, mod, p, tag="swap_")
    assert runs and all(not r.ok for r in runs), [(r.corner, r.vddl) for r in runs if r.ok]


def test_supply_short_fails_dc_test() -> None:
    """A device-less cell with a Metal1 bar from VSS to VDD: the extraction merges the
    supplies and the stated DC test fails; the good copy passes."""
    found = next(((n, t, p) for n, t, p in variants() if not REGISTRY[t].PINS
                  and truth.kind_of(REGISTRY[t]) == "dc"), None)
    assert found is not None, "no cell without signal pins (fill, tap) with a DC test"
    name, t, p = found
    mod = REGISTRY[t]
    layout = kdb.Layout()
    cell = faults.fresh(layout, t, p, f"f_short_{name}")
    m1 = layout.layer(*tech.layer("Metal1"))
    cell.shapes(m1).insert(kdb.Box(100, 0, 300, 5040))  # 0.2 um wide, rail to rail
    gds = faults.write(layout, cell.name)
    bad = extract.extract(gds, cell.name, faults.FAULTS / "extract" / cell.name)
    runs = truth.check_cell(bad, mod, p, corners=("tt",), temps=(27.0,), tag="short_")
    assert runs and all(not r.ok for r in runs)
    good = extract.extract_variant(name, t, p)
    runs = truth.check_cell(good, mod, p, corners=("tt",), temps=(27.0,), tag="good_")
    assert runs and all(r.ok for r in runs)


def test_domain_check_on_good_cells() -> None:
    """Every PMOS gated by an input reaches only that input's supply (for VDDL cells: VDDL)."""
    t0 = time.time()
    bad = {}
    for name, t, p in variants():
        mod = REGISTRY[t]
        if not any(d == "input" for d in mod.PINS.values()):
            continue
        sub = extract.extract_variant(name, t, p)
        if (f := truth.domain_failures(sub, mod, p)):
            bad[name] = f
    print(f"\ndomain check: {time.time() - t0:.1f} s")
    assert not bad, bad
