"""Shared fixtures: the library sweep runs once per session (one kit DRC run for all cells,
one for the abutment arrays, LVS per cell in parallel)."""
from __future__ import annotations

import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cellkit import kit

os.environ["PDK"] = kit.KIT_NAME  # the kit decks and ngspice need it; the machine presets sky130A

from verify import library  # noqa: E402
from verify.drc import run_drc  # noqa: E402
from cellkit import cpu_count  # noqa: E402

BUILD = Path(__file__).resolve().parent.parent / "build" / "test"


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
    with ThreadPoolExecutor(max_workers=2) as pool:
        drc_all = pool.submit(run_drc, gds, "LHC_ALL", out / "drc_all")
        drc_abut = pool.submit(run_drc, gds, "LHC_ABUT", out / "drc_abut")
        # LVS runs are single-threaded klayout processes: one per CPU we may use
        lvs = library.check_lvs(gds, cases, out, max(2, cpu_count()))
        result = {"gds": gds, "cases": cases, "groups": groups, "lvs": lvs,
                  "drc_all": drc_all.result(), "drc_abut": drc_abut.result(), "out": out}
    print(f"library sweep: {len(cases)} cells checked in {time.time() - t0:.0f} s")
    return result
