"""Ring characterisation and header exploration sweeps (equilibrium method, see bench.py).

``python -m sensor.sweep [--quick]`` writes build/sensor/{ring,explore}.json.
Quick mode: tt only, three temperatures, coarse supply grid (CI, < 2 min on 2 cores).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cellkit import cpu_count, kit
from sensor import bench
from sensor.bench import Header, Ring

OUT = bench.REPO / "build" / "sensor"
TEMPS_FULL = [-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0]
TEMPS_QUICK = [-40.0, 27.0, 125.0]
VDDS = [1.08, 1.20, 1.32]


def vgrid(quick: bool) -> list[float]:
    # below ~0.15 V the hv ring has too little gain to oscillate at every corner
    # the 1000 um header lifts VDDL to ~0.5 V at 125 C: the grid must reach past it
    return [round(0.15 + 0.05 * i, 3) for i in range(10)]  # 0.15 .. 0.60 V


WORKERS: int | None = None  # parallel ngspice processes (None: one per core)


def ring_curve(r: Ring, corner: str, temp: float, grid: list[float], tag: str) -> dict[str, list[float]]:
    """f(V) and mean current I(V) of the ring at fixed supplies, ascending V (guess chaining)."""
    rs = bench.ring_subckt(r)
    fs, cur, sw = [], [], []
    f_prev = math.nan
    for v in grid:
        name = f"ring_{tag}_{corner}_{temp:g}_{v:g}"
        g = f_prev * 3 if not math.isnan(f_prev) else math.nan
        cache = OUT / "points" / f"{tag}_{hashlib.sha1(rs.encode()).hexdigest()[:10]}_{corner}_{temp:g}_{v:g}.json"
        if cache.exists():  # every point is kept, so an interrupted sweep resumes
            o = bench.OscResult(**json.loads(cache.read_text()))
        else:
            if math.isnan(g):
                g = bench.ring_guess(rs, corner, temp, v, r, name + "_g")
            o = bench.ring_point(rs, corner, temp, v, name, g, tries=3)
            cache.parent.mkdir(parents=True, exist_ok=True)
            cache.write_text(json.dumps(o.as_dict()))
        fs.append(o.freq)
        cur.append(o.p_hdr / v if o.ok else math.nan)
        sw.append(o.swing)
        if o.ok:
            f_prev = o.freq
    return {"v": grid, "f": fs, "i": cur, "swing": sw}


def ring_table(r: Ring, corners: list[str], temps: list[float], grid: list[float], tag: str,
               workers: int | None = None) -> dict[str, dict[str, dict[str, list[float]]]]:
    jobs = [(c, t) for c in corners for t in temps]
    with ThreadPoolExecutor(workers or cpu_count() or 1) as ex:
        res = list(ex.map(lambda j: ring_curve(r, j[0], j[1], grid, tag), jobs))
    out: dict[str, dict[str, dict[str, list[float]]]] = {}
    for (c, t), rc in zip(jobs, res):
        out.setdefault(c, {})[f"{t:g}"] = rc
    return out


def header_table(h: Header, corners: list[str], temps: list[float], vdds: list[float],
                 grid: list[float], fault: tuple[int, str] | None = None,
                 workers: int | None = None) -> dict[str, list[float]]:
    """Header I(V) for every corner, temperature and VDD, keyed 'corner/temp/vdd'."""
    hs = bench.header_subckt(h, fault=fault)
    jobs = [(c, t, v) for c in corners for t in temps for v in vdds]
    fl = "" if fault is None else f"_f{fault[0]}{fault[1]}"
    def run(j: tuple[str, float, float]) -> list[float]:
        return bench.header_iv(hs, j[0], j[1], j[2], grid, f"hiv_{h.label()}{fl}_{j[0]}_{j[1]:g}_{j[2]:g}")
    with ThreadPoolExecutor(workers or cpu_count() or 1) as ex:
        res = list(ex.map(run, jobs))
    return {f"{c}/{t:g}/{v:g}": r for (c, t, v), r in zip(jobs, res)}


def operate(ring: dict, hiv: dict[str, list[float]], corner: str, temp: float, vdd: float,
            iload: float = 0.0) -> tuple[float, float, float]:
    """(VDDL, f, I) for header + ring (+ a DC sink ``iload``) at one condition."""
    rc = ring[corner][f"{temp:g}"]
    ir = [i + iload for i in rc["i"]]
    return bench.equilibrium(rc["v"], ir, hiv[f"{corner}/{temp:g}/{vdd:g}"], rc["f"])


def load_or_run_ring(r: Ring, quick: bool, tag: str = "main") -> dict:
    """Ring table cached in build/sensor (keyed by the ring parameters and mode)."""
    OUT.mkdir(parents=True, exist_ok=True)
    key = f"ring_{tag}_{'quick' if quick else 'full'}.json"
    path = OUT / key
    if path.exists():
        d = json.loads(path.read_text())
        if d.get("ring") == r.__dict__:
            return d["table"]
    corners = ["tt"] if quick else ["tt", "ss", "ff"]
    temps = TEMPS_QUICK if quick else TEMPS_FULL
    table = ring_table(r, corners, temps, vgrid(quick), tag)
    path.write_text(json.dumps({"ring": r.__dict__, "table": table}))
    return table


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--quick", action="store_true")
    a = ap.parse_args()
    kit.require()  # before build/sensor, even when the ring table is cached there
    t = load_or_run_ring(Ring(), a.quick)
    print(json.dumps(t)[:2000])
