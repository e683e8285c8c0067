"""XOR of Activ, GatPoly and Metal1 against every kit standard cell: no library cell equals a
kit cell; and a kit cell copied into the comparison is reported as equal."""
from __future__ import annotations

import time

import klayout.db as kdb
import pytest

from cellkit import tech
from verify import xor


@pytest.fixture(scope="module")
def xor_run() -> tuple[list[xor.Result], int]:
    t0 = time.time()
    results, n_kit = xor.run()
    print(f"\nXOR: {len(results)} cells x {n_kit} kit cells in {time.time() - t0:.1f} s; "
          f"minimum {min(r.best_area for r in results):.3f} um^2")
    return results, n_kit


def test_no_cell_equals_a_kit_cell(xor_run) -> None:
    results, n_kit = xor_run
    assert n_kit > 50  # the whole kit library was read
    equal = [(r.cell, r.best_kit, r.best_area) for r in results if r.equal]
    assert not equal, equal


def test_report_renders(xor_run, tmp_path) -> None:
    results, n_kit = xor_run
    text = xor.report(results, n_kit, 0.0)
    for r in results:
        assert f"| {r.cell} |" in text


def test_copy_of_kit_cell_is_caught() -> None:
    """A kit cell dressed as ours (its own shapes, a 5.04 um boundary) must come out equal."""
    kit = {k.name: k for k in xor.kit_cells()}
    src = kit["sg13g2_inv_1"]
    copy = xor.Shape("lhc_fake_inv", (src.size[0], 5.04), {n: r.dup() for n, r in src.regions.items()})
    res = xor.compare(copy, list(kit.values()))
    assert res.equal and res.best_kit == "sg13g2_inv_1" and res.best_area == 0.0
    # moving one Metal1 shape by 0.1 um makes it differ again
    moved = xor.Shape("lhc_fake_inv2", copy.size, {n: r.dup() for n, r in copy.regions.items()})
    moved.regions["Metal1"] = moved.regions["Metal1"].moved(100, 0)
    assert not xor.compare(moved, list(kit.values())).equal
