"""Shared fixtures: the library sweep runs once per session (one kit DRC run for all cells,
one for the abutment arrays, LVS per cell in parallel). And the one list of unmet figures:
the tests that ``unmet.toml`` names are strict expected failures (verify/unmet.py)."""
from __future__ import annotations

import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cellkit import kit

os.environ["PDK"] = kit.KIT_NAME  # the kit decks and ngspice need it; the machine presets sky130A

from verify import library, unmet  # noqa: E402
from verify.drc import run_drc  # noqa: E402
from cellkit import cpu_count, cpu_share  # noqa: E402

BUILD = Path(__file__).resolve().parent.parent / "build" / "test"


def pytest_collection_modifyitems(config: pytest.Config, items: list[pytest.Item]) -> None:
    unmet.mark(items, unmet.load(), pytest)


@pytest.fixture(scope="session")
def build_dir() -> Path:
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD


@pytest.fixture(scope="session")
def library_run(build_dir: Path) -> dict:
    seed = int(os.environ.get("LHC_SEED", library.DEFAULT_SEED))
    print(f"\nlibrary sweep: seed {seed}, {library.DEFAULT_RANDOM} random sets per cell type")
    out = build_dir / "library"
    t0 = time.time()
    gds, cases, groups = library.build_all(out, seed, library.DEFAULT_RANDOM)
    # the two DRC runs side by side, half the cores each; then LVS (single-threaded klayout
    # processes), one per core: never more processes than the CPUs we may use
    with ThreadPoolExecutor(max_workers=2) as pool:
        drc_all = pool.submit(run_drc, gds, "LHC_ALL", out / "drc_all", cpu_share(2))
        drc_abut = pool.submit(run_drc, gds, "LHC_ABUT", out / "drc_abut", cpu_share(2))
        drc = {"drc_all": drc_all.result(), "drc_abut": drc_abut.result()}
    lvs = library.check_lvs(gds, cases, out, cpu_count())
    result = {"gds": gds, "cases": cases, "groups": groups, "lvs": lvs, "out": out, **drc}
    print(f"library sweep: {len(cases)} cells checked in {time.time() - t0:.0f} s")
    return result
