"""Committed views equal the regenerated ones, and one arc a cell re-simulates within 10 %.

* LEF and Verilog are regenerated from the cells and compared in full;
* Liberty is regenerated from the committed raw results lib/char_<corner>.json (the writer
  is deterministic), so a changed cell or a hand-edited table shows up here;
* the re-simulation test runs ONE arc per cell at one table point (middle slew, middle load)
  of tt 1.20 V 27 C with the same bench, and compares with the committed table.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import pytest

from cellkit import spice, template
from cellkit.char import bench, corners, measure, simulate
from cellkit.views import lef, liberty, verilog

REPO = Path(__file__).resolve().parents[1]
LIB = REPO / "lib"
NAME = template.LIBRARY_NAME


def test_lef_equal() -> None:
    assert (LIB / f"{NAME}.lef").read_text() == lef.lef_text(), "regenerate: python -m cellkit.views"


def test_verilog_equal() -> None:
    assert (LIB / f"{NAME}.v").read_text() == verilog.verilog_text()


CORNERS = [c[0] for c in template.CORNERS]


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_equal(corner: str) -> None:
    src = LIB / f"char_{corner}.json"
    if not src.exists():
        pytest.fail(f"{src.name} is not committed: run make characterise")
    want = liberty.liberty_text(json.loads(src.read_text()))
    assert (LIB / f"{NAME}_{corner}.lib").read_text() == want


def test_every_cell_characterised() -> None:
    char = json.loads((LIB / f"char_{CORNERS[0]}.json").read_text())
    missing = [i.name for i in simulate.infos() if i.name not in char["cells"]]
    assert not missing, f"not characterised: {missing}"


def _points() -> list[tuple[str, int]]:
    src = LIB / f"char_{CORNERS[0]}.json"
    if not src.exists():
        return []  # test_liberty_equal already fails for the missing results
    char = json.loads(src.read_text())
    return [(n, 0) for n, c in sorted(char["cells"].items()) if c["arcs"]]


@pytest.fixture(scope="module")
def resim() -> dict[str, tuple[dict, dict, float]]:
    """All one-arc decks in one parallel batch: name -> (arc entry, measured values, hp)."""
    corner = corners.corner(CORNERS[0])
    char = json.loads((LIB / f"char_{corner.name}.json").read_text())
    infos = {i.name: i for i in simulate.infos()}
    jobs, keys = [], []
    for name, _ in _points():
        info = infos[name]
        a = char["cells"][name]["arcs"][0]
        arc = next(x for x in info.arcs if x.related == a["related"] and x.pin == a["pin"])
        i, k = len(a["slew"]) // 2, len(a["load"]) // 2
        # slot long enough for this point: 30 x the committed output transition plus ramps
        tr = max(a.get("rise_transition", a.get("fall_transition"))[i][k],
                 a.get("fall_transition", a.get("rise_transition"))[i][k])
        hp = 30 * tr + 3 * a["slew"][i] * bench.SLEW_TO_RAMP + 5 * max(
            a.get("cell_rise", a.get("cell_fall"))[i][k], a.get("cell_fall", a.get("cell_rise"))[i][k])
        deck = bench.deck(info, arc, corner, a["slew"][i], [a["load"][k]], hp, a["slew"][0], [tr / 8])
        jobs.append((deck, f"resim_{name}"))
        keys.append((name, a, i, k, hp, info, arc))
    res = spice.run_many(jobs)
    out = {}
    for (name, a, i, k, hp, info, arc), r in zip(keys, res):
        st = bench.stimulus(info, arc, a["slew"][i], a["slew"][0])
        out[name] = (a, measure.edge_values(r, info, st, corner, hp, [a["load"][k]]), i, k, st)
    return out


@pytest.mark.parametrize("name,_", _points(), ids=[p[0] for p in _points()])
def test_one_arc_resimulates(resim: dict, name: str, _: int) -> None:
    a, v, i, k, st = resim[name]
    checked = []
    for e in st.edges:
        if e.pin is None:
            continue
        for meas, table in (("delay", f"cell_{e.out_dir}"), ("trans", f"{e.out_dir}_transition")):
            got, want = v[f"{meas}_{e.tag}"][0], a[table][i][k]
            assert math.isfinite(got), f"{name}: {table} did not measure"
            assert abs(got / want - 1) <= 0.10, (
                f"{name} {a['related']}->{a['pin']} {table}[{i}][{k}]: re-simulated {got:.4g} s, "
                f"table {want:.4g} s ({100 * (got / want - 1):+.1f} %)")
            checked.append(table)
    assert checked, f"{name}: no edge measured"
