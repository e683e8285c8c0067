"""Every cell of the sweep (library variants, corners, end sets, the seeded random sets over
the whole declared space, the committed long-channel sets; verify/library.py): zero kit DRC
violations (both decks, --no_density), LVS match against the hand-written CDL on the share
the suite checks (``library.ci_lvs_share``; ``make check`` checks them all), clean abutment
arrays; bad parameter sets are refused with a clear error."""
from __future__ import annotations

import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from cellkit import build
from cellkit.cells import REGISTRY
from cellkit.primitives import ParameterError
from verify import library
from verify.drc import run_drc
from verify.locate import locate
from verify.drc import violation_items

REPO = Path(__file__).resolve().parent.parent


def test_sweep_covers_every_type(library_run: dict) -> None:
    """Per cell type: its variants, 149 random sets (a defect covering 2 % of the space is
    found with >= 95 %), the all-low and all-high corners and every parameter at each end per
    flavour/domain combination, and every range reached at both ends."""
    from cellkit.cells import _sweep
    assert library.DEFAULT_RANDOM == 149
    assert 1 - (1 - library.DEFECT_SHARE) ** library.DEFAULT_RANDOM >= library.FIND_PROBABILITY
    assert 1 - (1 - library.DEFECT_SHARE) ** (library.DEFAULT_RANDOM - 1) < library.FIND_PROBABILITY
    cases = library_run["cases"]
    per_type = Counter((c.cell_type, c.origin) for c in cases)
    for cell_type, mod in REGISTRY.items():
        combos = len(_sweep.combos(mod.CHOICES))
        assert per_type[(cell_type, "random")] == library.DEFAULT_RANDOM, cell_type
        assert per_type[(cell_type, "variant")] == len(mod.VARIANTS), cell_type
        corners = set(mod.extremes())  # a corner equal to a variant is swept once, as that
        assert len(corners) >= 2 * combos, cell_type
        assert corners <= {c.params for c in cases if c.cell_type == cell_type
                           and c.origin in ("variant", "corner")}, cell_type
        # one set per numeric parameter and end per combination (fewer only where a set
        # equals a variant or a corner)
        n_ends = 2 * combos * len(_sweep.numeric_names(mod.pick))
        assert per_type[(cell_type, "end")] >= n_ends - per_type[(cell_type, "variant")] \
            - per_type[(cell_type, "corner")], cell_type
    committed = {(t, p) for _, t, p in library.committed_sets()}
    assert committed <= {(c.cell_type, c.params) for c in cases if c.origin == "case"}
    assert library.coverage_gaps(cases) == []
    # the LVS share: every cell type x flavour x domain, the variants, corners, committed sets
    share = library_run["lvs"]
    keys = {(c.cell_type, getattr(c.params, "flavour", None), getattr(c.params, "domain", None))
            for c in cases}
    assert keys == {(c.cell_type, getattr(c.params, "flavour", None),
                     getattr(c.params, "domain", None)) for c in cases if c.name in share}
    assert all(c.name in share for c in cases if c.origin in ("variant", "corner", "case"))


def test_drc_clean_every_cell(library_run: dict) -> None:
    counts = library_run["drc_all"]
    where = locate(library_run["gds"], "LHC_ALL", violation_items(library_run["out"] / "drc_all"))[:20]
    assert sum(counts.values()) == 0, f"{dict(counts)}\n" + "\n".join(map(str, where))


def test_drc_clean_abutment(library_run: dict) -> None:
    counts = library_run["drc_abut"]
    assert library_run["groups"], "no abutment rows were built"
    assert sum(counts.values()) == 0, dict(counts)


def test_lvs_match_every_cell(library_run: dict) -> None:
    bad = sorted(name for name, ok in library_run["lvs"].items() if not ok)
    assert not bad, f"LVS mismatch: {bad}"


@pytest.mark.parametrize("cell_type,overrides,needle", [
    ("inv", {"l": "0.12"}, "l (lv)=0.12 is outside"),
    ("inv", {"l": "0.3", "flavour": "hv"}, "l (hv)=0.3 is outside"),
    ("inv", {"wn": "0.2"}, "wn=0.2 is outside"),
    ("inv", {"nf": "0"}, "nf=0 is outside"),
    ("inv", {"domain": "VDDH"}, "domain='VDDH'"),
    ("inv", {"ring_w": "0.2"}, "ring_width=0.2 is outside"),
    ("inv", {"wn": "0.7412"}, "manufacturing grid"),
    ("nosuch", {}, "cell type 'nosuch'"),
    ("inv", {"colour": "red"}, "no parameter 'colour'"),
])
def test_bad_parameters_are_refused(cell_type: str, overrides: dict, needle: str, tmp_path: Path) -> None:
    out = tmp_path / "bad.gds"
    with pytest.raises(ParameterError) as err:
        build.write_one(cell_type, build.params_for(cell_type, overrides), out)
    assert needle in str(err.value)
    assert not out.exists()


def test_cli_refuses_and_writes_nothing(tmp_path: Path) -> None:
    out = tmp_path / "bad.gds"
    proc = subprocess.run([sys.executable, "-m", "cellkit.build", "--cell", "inv", "--param", "nf=99",
                           "-o", str(out)], cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 2 and "nf=99 is outside" in proc.stderr
    assert not out.exists()


def test_klayout_pcell_example_is_drc_clean(build_dir: Path) -> None:
    gds = REPO / "build" / "pcell_example.gds"
    gds.unlink(missing_ok=True)
    proc = subprocess.run(["klayout", "-zz", "-r", str(REPO / "examples" / "pcell_example.py")],
                          cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 0 and "ERROR" not in proc.stdout + proc.stderr, proc.stdout + proc.stderr
    assert gds.exists()
    counts = run_drc(gds, "TOP", build_dir / "pcell_example_drc")
    assert sum(counts.values()) == 0, dict(counts)


def test_long_channel_sets_drc_clean(build_dir: Path) -> None:
    """The long-channel sets a user drew from the declared ranges (tests/cases/long_channel.py,
    issue 23) are clean in the kit DRC on their own (they are also in the sweep)."""
    import klayout.db as kdb
    from cases import long_channel
    from cellkit import tech
    from verify.drc import place_library
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cells = [build.draw(layout, t, p, n) for n, t, p in long_channel.cases()]
    place_library(layout, cells, "LHC_LONG_L")
    out = build_dir / "long_channel"
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "long_channel.gds"))
    counts = run_drc(out / "long_channel.gds", "LHC_LONG_L", out / "drc")
    where = locate(out / "long_channel.gds", "LHC_LONG_L", violation_items(out / "drc"))[:20]
    assert sum(counts.values()) == 0, f"{dict(counts)}\n" + "\n".join(map(str, where))


def test_hv_tap_and_fill_are_library_cells() -> None:
    """An hv row segment can be closed and filled with library cells: a tap and fills of 1,
    2 and 4 sites in the hv flavour, in both domains (issue 21)."""
    from cellkit import template
    from cellkit.cells import variants
    have = {(t, getattr(p, "sites", None), p.domain) for _, t, p in variants()
            if t in ("tap", "fill") and p.flavour == "hv"}
    want = {("tap", None, d) for d in template.DOMAINS} | \
           {("fill", n, d) for n in (1, 2, 4) for d in template.DOMAINS}
    missing = sorted(want - have, key=str)
    assert not missing, f"hv library cells missing (type, sites, domain): {missing}"
