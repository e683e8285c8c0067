"""Committed views equal the regenerated ones, and one arc a cell re-simulates within 10 %.

* LEF and Verilog are regenerated from the cells and compared in full;
* Liberty is regenerated from the committed raw results lib/char_<corner>.json (the writer
  is deterministic), so a changed cell or a hand-edited table shows up here;
* every corner of the template is committed (issue 5: tt 27/-40/125 C, ss 125 C, ff -40 C);
* the re-simulation runs ONE arc per cell at one table point (middle slew, middle load) at
  every corner with the characterisation bench, and compares it with the committed Liberty
  file's table; a copy with one delay table halved must fail.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from cellkit import template
from cellkit.char import resim, simulate
from cellkit.views import lef, liberty, verilog

REPO = Path(__file__).resolve().parents[1]
LIB = REPO / "lib"
NAME = template.LIBRARY_NAME
# every template corner; its characterisation results are committed (make characterise)
CORNERS = [c[0] for c in template.CORNERS]


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_characterised(corner: str) -> None:
    assert (LIB / f"char_{corner}.json").exists(), f"python -m cellkit.char --corners {corner}"
    assert (LIB / f"{NAME}_{corner}.lib").exists(), "python -m cellkit.views"


def test_lef_equal() -> None:
    assert (LIB / f"{NAME}.lef").read_text() == lef.lef_text(), "regenerate: python -m cellkit.views"


def test_verilog_equal() -> None:
    assert (LIB / f"{NAME}.v").read_text() == verilog.verilog_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_equal(corner: str) -> None:
    src = LIB / f"char_{corner}.json"
    assert src.exists(), f"{src.name} is not committed: run make characterise"
    want = liberty.liberty_text(json.loads(src.read_text()))
    assert (LIB / f"{NAME}_{corner}.lib").read_text() == want, "regenerate: python -m cellkit.views"


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cell_characterised(corner: str) -> None:
    char = json.loads((LIB / f"char_{corner}.json").read_text())
    missing = [i.name for i in simulate.infos() if i.name not in char["cells"]]
    assert not missing, f"not characterised at {corner}: {missing}"


@pytest.fixture(scope="module", params=CORNERS)
def resim_run(request: pytest.FixtureRequest) -> tuple[str, list[resim.Point]]:
    return request.param, resim.simulate_points(request.param)


def test_one_arc_resimulates(resim_run: tuple[str, list[resim.Point]]) -> None:
    corner, points = resim_run
    char = json.loads((LIB / f"char_{corner}.json").read_text())
    assert {p.cell for p in points} == {n for n, c in char["cells"].items() if c["arcs"]}
    bad = resim.compare((LIB / f"{NAME}_{corner}.lib").read_text(), points)
    assert not bad, "\n".join(bad)


def test_halved_delay_caught(resim_run: tuple[str, list[resim.Point]]) -> None:
    """Fault: one Liberty delay table halved -> the re-simulation check fails on that cell
    (and only there)."""
    corner, points = resim_run
    text = (LIB / f"{NAME}_{corner}.lib").read_text()
    victim = points[0].cell
    bad = resim.compare(resim.halve_one_delay(text, victim), points)
    assert bad and all(b.startswith(victim) for b in bad), bad


def test_readme_ratio_table_current() -> None:
    """The README's ratio table is the one the committed results give."""
    from cellkit.views import report
    text = (REPO / "README.md").read_text()
    assert report.readme_with_table(text) == text, "regenerate: python -m cellkit.views.report"


def _lef_layers(text: str) -> dict[str, set[str]]:
    out: dict[str, set[str]] = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", text, re.S | re.M):
        out[m.group(1)] = set(re.findall(r"LAYER (\S+) ;", m.group(2)))
    return out


def test_lef_covers_every_routing_layer() -> None:
    """Every routing layer a cell's layout draws on is in its LEF macro (as a pin or an
    obstruction), or a router and a power grid see free space where the cell has metal
    (issue 24: the header's Metal3 lines and Metal4 stripes)."""
    import klayout.db as kdb
    from cellkit import build, tech
    from cellkit.cells import variants
    routing = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    macros = _lef_layers((LIB / f"{NAME}.lef").read_text())
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    bad = []
    for name, cell_type, p in variants():
        cell = build.draw(layout, cell_type, p, name)
        drawn = {n for n in routing if not cell.dbbox_per_layer(layout.layer(*tech.layer(n))).empty()}
        missing = drawn - macros.get(name, set())
        if missing:
            bad.append(f"{name}: {sorted(missing)} drawn, not in the LEF")
    assert not bad, "\n".join(bad)
