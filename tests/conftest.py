"""Shared fixtures: the library sweep runs once per session (one kit DRC run for all cells,
one for the abutment arrays, LVS per cell of the suite's share in parallel). And the one list
of unmet figures: the tests that ``unmet.toml`` names are strict expected failures
(verify/unmet.py)."""
from __future__ import annotations

import os
import time
from pathlib import Path

import pytest

from cellkit import kit

os.environ["PDK"] = kit.KIT_NAME  # the kit decks and ngspice need it; the machine presets sky130A

from verify import library, unmet  # noqa: E402
from cellkit import cpu_count  # noqa: E402

BUILD = Path(__file__).resolve().parent.parent / "build" / "test"


def pytest_collection_modifyitems(config: pytest.Config, items: list[pytest.Item]) -> None:
    unmet.mark(items, unmet.load(), pytest)


@pytest.fixture(scope="session")
def build_dir() -> Path:
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD


@pytest.fixture(scope="session")
def library_run(build_dir: Path) -> dict:
    """The whole sweep (verify/library.py): one kit DRC run over every cell, one over the
    abutment arrays, LVS over ``library.ci_lvs_share`` (``make check`` runs it over all)."""
    seed = int(os.environ.get("LHC_SEED", library.DEFAULT_SEED))
    print(f"\nlibrary sweep: seed {seed} (LHC_SEED), {library.DEFAULT_RANDOM} random sets per "
          "cell type")
    out = build_dir / "library"
    t0 = time.time()
    gds, cases, groups = library.build_all(out, seed, library.DEFAULT_RANDOM)
    # the two DRC runs side by side or one after the other (library.run_both_drc); then LVS
    # (single-threaded klayout processes), one per core: never more processes than the CPUs
    # we may use
    drc = dict(zip(("drc_all", "drc_abut"), library.run_both_drc(gds, out, cpu_count())))
    t1 = time.time()
    share = library.ci_lvs_share(cases)
    lvs = library.check_lvs(gds, share, out, cpu_count())
    result = {"gds": gds, "cases": cases, "groups": groups, "lvs": lvs, "out": out, **drc}
    print(f"library sweep: {len(cases)} cells, DRC {t1 - t0:.0f} s (with the build), LVS of "
          f"{len(share)} in {time.time() - t1:.0f} s")
    return result
