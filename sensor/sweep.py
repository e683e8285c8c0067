"""Ring characterisation and header exploration sweeps (equilibrium method, see bench.py).

``python -m sensor.sweep [--quick]`` writes build/sensor/{ring,explore}.json.
Quick mode: tt only, three temperatures, coarse supply grid (CI, < 2 min on 2 cores).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sensor import bench
from sensor.bench import Header, Ring

OUT = bench.REPO / "build" / "sensor"
TEMPS_FULL = [-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0]
TEMPS_QUICK = [-40.0, 27.0, 125.0]
VDDS = [1.08, 1.20, 1.32]


def vgrid(quick: bool) -> list[float]:
    # the hv ring still oscillates at 0.10 V (ff -40 C: 1.4 Hz); at ss/ff cold the
    # header-fed VDDL lies near 0.2 V, so the grid must reach well below it; the 1000 um
    # header lifts VDDL to ~0.5 V at 125 C: the grid must reach past it
    return [round(0.10 + 0.05 * i, 3) for i in range(11)]  # 0.10 .. 0.60 V


F_FLOOR = 0.02  # Hz: below this the sweep stops descending (far below every operating point)
WORKERS = 3     # parallel ngspice processes (the CPU is shared)


def ring_curve(r: Ring, corner: str, temp: float, grid: list[float], tag: str) -> dict[str, list[float]]:
    """f(V) and mean current I(V) of the ring at fixed supplies, ascending V.

    Simulated from the top of the grid downwards, each point's guess chained from the one
    above; once the ring is slower than F_FLOOR (or stops) the lower points are left nan:
    at ss -40 C a 0.10 V point would need ~1e5 s of simulated time, and no header-fed
    operating point lies there (the equilibrium search needs only the bracket).
    """
    rs = bench.ring_subckt(r)
    n = len(grid)
    fs, cur, sw = [math.nan] * n, [math.nan] * n, [math.nan] * n
    f_prev = math.nan
    for k in range(n - 1, -1, -1):
        v = grid[k]
        if not math.isnan(f_prev) and f_prev < F_FLOOR:
            break
        name = f"ring_{tag}_{corner}_{temp:g}_{v:g}"
        cache = OUT / "points" / f"{tag}_{hashlib.sha1(rs.encode()).hexdigest()[:10]}_{corner}_{temp:g}_{v:g}.json"
        if cache.exists():  # every point is kept, so an interrupted sweep resumes
            o = bench.OscResult(**json.loads(cache.read_text()))
        else:
            if math.isnan(f_prev):
                # the leakage guess is off by up to ~50x at ss/ff cold: start short (cheap:
                # nothing switches) and let ring_point lengthen from the edges it sees
                g = 20 * bench.ring_guess(rs, corner, temp, v, r, name + "_g")
            else:
                g = f_prev / 3
            o = bench.ring_point(rs, corner, temp, v, name, g, tries=6)
            cache.parent.mkdir(parents=True, exist_ok=True)
            cache.write_text(json.dumps(o.as_dict()))
        fs[k] = o.freq
        cur[k] = o.p_hdr / v if o.ok else math.nan
        sw[k] = o.swing
        if not o.ok:
            break
        f_prev = o.freq
    return {"v": grid, "f": fs, "i": cur, "swing": sw}


def ring_table(r: Ring, corners: list[str], temps: list[float], grid: list[float], tag: str,
               workers: int | None = None) -> dict[str, dict[str, dict[str, list[float]]]]:
    jobs = [(c, t) for c in corners for t in temps]
    with ThreadPoolExecutor(workers or WORKERS) as ex:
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
    with ThreadPoolExecutor(workers or WORKERS) as ex:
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
    t = load_or_run_ring(Ring(), a.quick)
    print(json.dumps(t)[:2000])
