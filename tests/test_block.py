"""The sensor block and the every-cell block through the whole flow (block/run.py): cells and
views from source, OpenROAD place and route, KLayout merge, the kit's DRC (--no_density) and
LVS against our hand-written CDL, OpenSTA from our Liberty when it exists.

Runs in CI with the rest of tests/ (make test); both blocks run side by side, about a
minute on 2 cores."""
from __future__ import annotations

import json
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Any

import pytest

from cellkit import kit

os.environ["PDK"] = kit.KIT_NAME

from block import netlist, run  # noqa: E402
from cellkit import cpu_count, cpu_share  # noqa: E402
from block.lvs import run_block_lvs  # noqa: E402

BLOCKS = ("everycell", "sensor")


@pytest.fixture(scope="module")
def blocks() -> dict[str, dict[str, Any]]:
    t0 = time.time()
    run.build_library()  # once: both blocks then share build/block/lib
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {w: pool.submit(run.run, w, True, False, cpu_share(len(BLOCKS))) for w in BLOCKS}
        res = {w: f.result() for w, f in futs.items()}
    for w, r in res.items():
        print(f"\n{w}: {r['instances']} instances, route {r['route_violations']}, DRC {r['drc']}, "
              f"LVS {'match' if r['lvs_match'] else 'MISMATCH'}, {r['total_s']} s; notes {r['notes']}")
    print(f"blocks: {time.time() - t0:.0f} s")
    return res


@pytest.mark.parametrize("which", BLOCKS)
def test_router_clean(blocks: dict[str, dict[str, Any]], which: str) -> None:
    assert blocks[which]["route_violations"] == 0


@pytest.mark.parametrize("which", BLOCKS)
def test_drc_clean(blocks: dict[str, dict[str, Any]], which: str) -> None:
    assert blocks[which]["drc"] == {}, f"kit DRC on the merged {which} GDS"


@pytest.mark.parametrize("which", BLOCKS)
def test_lvs_match(blocks: dict[str, dict[str, Any]], which: str) -> None:
    assert blocks[which]["lvs_match"], f"kit LVS of {which}: see build/block/{which}/lvs/run_lvs.log"


def test_everycell_uses_every_row_cell(blocks: dict[str, dict[str, Any]]) -> None:
    row_cells = {c.name for c in netlist.library().values() if c.row_cell}
    missing = row_cells - set(blocks["everycell"]["cells"])
    assert not missing, f"row cells not in the every-cell block: {sorted(missing)}"


def test_everycell_timed_at_every_corner(blocks: dict[str, dict[str, Any]]) -> None:
    """OpenSTA reads every corner's Liberty and times every cell of the every-cell block:
    the 1.2 V paths meet a 20 ns clock (setup and hold); the VDDL-domain paths (the free-
    running ring's cells into the converter, timed unconstrained, block/sta.tcl) have a
    finite longest delay that grows as the header's VDDL falls with temperature."""
    sta = blocks["everycell"]["sta"]
    assert set(sta) == {c[0] for c in run.template.CORNERS}, sorted(sta)
    for corner, r in sta.items():
        assert not r["errors"] and not r["not_in_liberty"], (corner, r)
        assert r["wns_ns"] is not None and r["wns_ns"] >= 0, (corner, r)
        assert r["whs_ns"] is not None and r["whs_ns"] >= 0, (corner, r)
        assert r["vddl_max_ns"] is not None and r["vddl_max_ns"] > 0, (corner, r)
    tt = [sta[f"tt_1p20V_{t}"]["vddl_max_ns"] for t in ("m40C", "27C", "125C")]
    assert tt[0] > tt[1] > tt[2], tt


def test_sensor_vddl_row(blocks: dict[str, dict[str, Any]]) -> None:
    """The ring (start stage + 6 inverters) sits fixed in the VDDL row, and no VDD cell does."""
    out = run.BUILD / "sensor"
    plan = json.loads((out / "sensor.json").read_text())
    names = [e[0] for e in plan["vddl_row"]]
    assert [n for n in names if n.startswith("ring_s")] == [f"ring_s{i}" for i in range(7)]
    text = (out / "lhc_sensor.def").read_text()
    comps = text[text.index("\nCOMPONENTS"):text.index("END COMPONENTS")]
    row_y = round(plan["vddl_row"][0][3] * 1000)
    end_x = round(plan["vddl_end"] * 1000)  # right of a converter the row takes VDD cells
    in_row = [(i, m) for i, m, x in re.findall(rf"^\s*- (\S+) (\S+) .*?\( (-?\d+) {row_y} \)", comps, re.M)
              if int(x) < end_x]
    vddl_masters = {e[1] for e in plan["vddl_row"]}
    stray = [(i, m) for i, m in in_row if m not in vddl_masters]
    assert in_row and not stray, f"cells in the VDDL row that are not VDDL cells: {stray}"
    fixed = set(re.findall(r"- (\S+) \S+ \+ FIXED", text))
    assert set(names) <= fixed


def test_lvs_catches_a_swap(blocks: dict[str, dict[str, Any]], tmp_path: Path) -> None:
    """LVS is not vacuous: input and output of one ring inverter swapped in the schematic fail."""
    out = run.BUILD / "sensor"
    cdl = (out / "sensor.cdl").read_text()
    line = next(ln for ln in cdl.splitlines() if ln.startswith("Xring_s3 "))
    parts = line.split()
    parts[1], parts[2] = parts[2], parts[1]
    bad = tmp_path / "swapped.cdl"
    bad.write_text(cdl.replace(line, " ".join(parts)))
    assert not run_block_lvs(out / "sensor.gds", "lhc_sensor", bad, tmp_path / "lvs")


# ---------------------------------------------------------------- sensing after extraction

# The extracted block split at the converted clock (block.sense.partition): the front end
# (header, ring, converter, clock buffers; the counters' clock-pin capacitance kept) at tt
# 27..125 C, each point settled at the block's own VDDL, then the extracted counters driven by
# each point's RINGCLK edges (replay_counters). The whole block in one ngspice run takes
# non-physical counter flips (reports/block.md). Colder, the lv converter input's gate leakage
# spoils the sensor: at 0 C it loads the ring node (221 Hz at the block's own VDDL, read as
# 4 C by the 27-125 C fit) and the converter misses ring edges (6 falls in 10 periods), at
# -40 C VDDL collapses, at -20 C ngspice stops: open in issue 6, not claimed here.
# Measured: 1.86 kHz (27 C) .. 1.11 MHz (125 C).
SENSE_TEMPS = (27, 50, 75, 100, 125)


@pytest.fixture(scope="module")
def sensed() -> dict[str, Any]:
    """The routed sensor block (placed and merged here if the block fixture has not run),
    extracted by Magic, its front end simulated at tt SENSE_TEMPS (block.sense: VDDL started
    at the header's equilibrium and settled at the block's own, four expected ring periods; an
    ngspice abort is retried once with half the step limit), then its counters on each point's
    converted clock."""
    from block import sense
    gds = run.BUILD / "sensor" / "sensor.gds"
    if not gds.exists():
        run.run("sensor", do_check=False)
    t0 = time.time()
    r = sense.sweep([("tt", t) for t in SENSE_TEMPS], gds, workers=cpu_count(), periods=4, attempts=2,
                    counters=False, replay=True)
    for p in r["points"]:
        print(f"\ntt {p['temp_c']:+d} C: f {p['f_hz']:.4g} Hz, rises {p['ring_rises']}, ringclk falls "
              f"{p.get('ringclk_falls')}, VDDL {p.get('vddl_start')} -> {p.get('vddl_last')}, "
              f"error {p.get('spice_error')}, earlier aborts {p.get('spice_errors_before')}, {p['sim_s']} s; "
              f"counted {p['counted'].get('rcnt_seen')}, reference {p['counted'].get('fcnt')}, "
              f"error {p['counted'].get('spice_error')}, {p['counted'].get('sim_s')} s")
    print(f"sensing: {time.time() - t0:.0f} s; fits {r['fits']}")
    return r


def test_front_end_has_no_counter(sensed: dict[str, Any]) -> None:
    """The front end lost exactly the two counters' flops and nothing else."""
    cdl = (run.REPO / "cdl" / "lhc_dfrn.cdl").read_text()
    per_flop = sum(1 for ln in cdl.splitlines() if ln[:1] in "Mm")
    want = 2 * netlist.COUNTER_BITS * per_flop
    assert sensed["netlist"]["front_end_removed_devices"] == want, (want, sensed["netlist"])


def test_sensed_ring_oscillates_and_rises(sensed: dict[str, Any]) -> None:
    """The extracted ring oscillates at every temperature and its frequency rises with it."""
    f = [p["f_hz"] for p in sensed["points"]]
    assert all(x == x and x > 0 for x in f), f"ring frequency per temperature {SENSE_TEMPS}: {f}"
    assert all(b > a for a, b in zip(f, f[1:])), f"not monotonic: {f}"


def test_sensed_converter_follows(sensed: dict[str, Any]) -> None:
    """At every temperature the converter (through the clock buffers) delivers a full-swing
    falling edge every ring period, and VDDL stays inside the header's stated tt band
    (sensor/design.json); at 125 C within 25 mV of the header's schematic equilibrium.
    (Colder, the converter's input leakage pulls it down further: 32 mV at 0 C, collapse at
    -40 C.)"""
    from block import sense
    band = json.loads((run.REPO / "sensor" / "design.json").read_text())["vddl_band_v"]["tt"]
    for p in sensed["points"]:
        assert p["ringclk_falls"] >= p["ring_rises"] - 1 >= 2, p
        assert band[0] <= p["vddl_last"] <= band[1], (p["temp_c"], p["vddl_last"], band)
    hot = next(p for p in sensed["points"] if p["temp_c"] == 125)
    assert abs(hot["vddl_last"] - sense.vddl_start("tt", 125)) < 0.025, (sense.vddl_start("tt", 125), hot["vddl_last"])


def test_sensed_counters_count(sensed: dict[str, Any]) -> None:
    """The extracted counters, driven by the extracted front end's converted clock, count
    every converter falling edge (read a quarter period after it), and the reference counter
    reads its REFCLK edges, at every temperature."""
    from block import sense
    for p in sensed["points"]:
        c = p["counted"]
        assert not c["spice_error"], (p["temp_c"], c["spice_error"])
        assert c["ringclk_falls"] == p["ringclk_falls"] >= 3, (p["temp_c"], c["ringclk_falls"], p["ringclk_falls"])
        assert c["rcnt_seen"] == list(range(1, len(c["rcnt_seen"]) + 1)), (p["temp_c"], c["rcnt_seen"])
        assert len(c["rcnt_seen"]) >= c["ringclk_falls"] - 1 and not c["rcnt_errors"], (p["temp_c"], c)
        assert c["fcnt"] == c["fcnt_end"] == sense.REF_EDGES, (p["temp_c"], c["fcnt"], c["fcnt_end"])


def test_sensed_fit_residual(sensed: dict[str, Any]) -> None:
    """T = b/(ln f - a) over the five points: residual within 1 K (measured 0.13 K; the
    schematic study: 2.6 K over eight points down to -40 C)."""
    fi = sensed["fits"].get("tt")
    assert fi is not None and len(fi["resid_k"]) == len(SENSE_TEMPS), sensed["fits"]
    assert fi["b"] < 0 and fi["max_abs_resid_k"] < 1.0, fi



# ---------------------------------------------------------------- the cold end (unmet.toml)

# The points the sensed fixture does not run: tt below 27 C, ss and ff at -40/27/125 C. The
# user's figure is a monotonic f(T) from -40 to 125 C at tt, ss and ff after extraction; it
# fails today below 0 C (issue 15), so each corner's test is listed in unmet.toml.
COLD_TT = (-40, -20, 0)
CORNER_TEMPS = (-40, 27, 125)


@pytest.fixture(scope="module")
def sensed_corners() -> dict[str, Any]:
    """The extracted front end at COLD_TT (tt) and CORNER_TEMPS (ss, ff); one ngspice run a
    point, as many at once as the CPUs we may use."""
    from block import sense
    gds = run.BUILD / "sensor" / "sensor.gds"
    if not gds.exists():
        run.run("sensor", do_check=False)
    points = [("tt", t) for t in COLD_TT] + [(c, t) for c in ("ss", "ff") for t in CORNER_TEMPS]
    r = sense.sweep(points, gds, workers=cpu_count(), periods=4, attempts=2, counters=False)
    for p in r["points"]:
        print(f"\n{p['corner']} {p['temp_c']:+d} C: f {p['f_hz']:.4g} Hz, VDDL {p.get('vddl_start')} -> "
              f"{p.get('vddl_last')}, error {p.get('spice_error')}")
    return r


@pytest.mark.parametrize("corner", ("tt", "ss", "ff"))
def test_sensed_monotonic_minus40_to_125(sensed: dict[str, Any], sensed_corners: dict[str, Any],
                                         corner: str) -> None:
    """After extraction the ring oscillates at every point from -40 to 125 C and its
    frequency rises with temperature (tt: COLD_TT and the sensed fixture's SENSE_TEMPS)."""
    pts = [p for p in sensed_corners["points"] if p["corner"] == corner]
    if corner == "tt":
        pts += sensed["points"]
    pts.sort(key=lambda p: p["temp_c"])
    table = [(p["temp_c"], p["f_hz"], (p.get("spice_error") or [None])[0]) for p in pts]
    assert pts[0]["temp_c"] == -40 and pts[-1]["temp_c"] == 125, table
    assert all(not p.get("spice_error") and p["f_hz"] == p["f_hz"] and p["f_hz"] > 0 for p in pts), table
    f = [p["f_hz"] for p in pts]
    assert all(b > a for a, b in zip(f, f[1:])), table


def _cell_area_um2(def_text: str, lef_text: str) -> float:
    """Area of the placed instances that are not fill (fill only pads the rows)."""
    sizes = {m[1]: float(m[2]) * float(m[3])
             for m in re.finditer(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", lef_text, re.S)}
    comps = def_text[def_text.index("\nCOMPONENTS"):def_text.index("END COMPONENTS")]
    masters = re.findall(r"^\s*- \S+ (\S+)", comps, re.M)
    return sum(sizes[m] for m in masters if "_fill_" not in m)


def test_sensor_block_within_twice_its_cells(blocks: dict[str, dict[str, Any]]) -> None:
    """The sensor block's die is at most twice the area of its cells (issue 14)."""
    out = run.BUILD / "sensor"
    x0, y0, x1, y1 = blocks["sensor"]["die"]
    die = (x1 - x0) * (y1 - y0)
    cells = _cell_area_um2((out / "lhc_sensor.def").read_text(), run.LEF.read_text())
    assert die <= 2 * cells, f"die {die:.0f} um2, cells {cells:.0f} um2: ratio {die / cells:.1f}"
