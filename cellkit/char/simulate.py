"""Run the characterisation decks in parallel and collect table values per cell.

Table ranges (stated here, written into every table):
* loads: 1, 2, 4, 8, 16, 32, 64 fF: these cells drive ring nodes, counter stages and short
  routed nets inside a small block;
* input slews: 7 points, geometric, from half the cell's own output transition at 1 fF
  to 1.5 x its transition at 64 fF, rounded to 2 digits: the slews these cells see from
  cells like them. They are found by a probe run per cell and corner, so the low-supply
  (VDDL) and hv tables reach the slow edges those cells really have (an hv ring inverter
  at VDDL 0.247 V, -40 C switches in milliseconds).
* one deck per table point, its slot (time between input edges) from the probe:
  8 output transitions + 2 delays + 2 input ramps at that load and slew.
"""
from __future__ import annotations

import math
import time
from typing import Any

from .. import spice
from ..cells import variants
from ..views import logic, model
from . import bench, constraints, measure
from .arcs import Arc, CellInfo, cell_info, characterised
from .corners import Corner

LOADS = [1e-15, 2e-15, 4e-15, 8e-15, 16e-15, 32e-15, 64e-15]
N_SLEW = 7
PROBE_SLEW = 5e-12
PROBE_HPS = [2e-9 * 30 ** n for n in range(7)]  # 2 ns .. 1.5 s: a cold hv cell at VDDL needs ms
PROBE_POINTS = 500  # probe time step = slot / this; each result records its own (the committed
# tt 27 C was probed at 5000). The probe only places the slews and slots, which every table records.
HP_TRANSITIONS = 8  # slot = this many output transitions at the load, two delays, two ramps
RETRY_FACTOR = 4.0
TMAX_DIVISOR = 8  # time step <= output transition at the load / 8: measured 0.5 % accurate


def round2(x: float) -> float:
    return float(f"{x:.1e}")


def _t_est(t_small: float, t_big: float, c: float) -> float:
    """Reference output transition at load c, linear between the two probed loads."""
    return t_small + (t_big - t_small) * (c - LOADS[0]) / (LOADS[-1] - LOADS[0])


def infos(names: list[str] | None = None) -> list[CellInfo]:
    out = []
    for n, t, p in variants():
        if (names and n not in names and t not in names) or not characterised(t):
            continue
        out.append(cell_info(n, t, p))
    return out


def probe(all_infos: list[CellInfo], corner: Corner, workers: int | None) -> dict[str, dict[str, Any]]:
    """Per cell: its first arc at 1 and 64 fF with a fast input, in slots that grow 30x
    until both edges finish. Gives the cell's input slews (half its own output transition
    at 1 fF to 1.5 x at 64 fF, geometric, 2 digits: the slews these cells see from each
    other) and the scale of its slots and time steps."""
    measured: dict[str, tuple[float, float, float, float]] = {}
    for hp_try in PROBE_HPS:
        todo = [i for i in all_infos if i.arcs and i.name not in measured]
        if not todo:
            break
        jobs = [(bench.deck(i, i.arcs[0], corner, PROBE_SLEW, [LOADS[0], LOADS[-1]], hp_try,
                            PROBE_SLEW, [hp_try / PROBE_POINTS] * 2),
                 f"probe_{corner.name}_{i.name}_{hp_try:.0e}") for i in todo]
        for info, r in zip(todo, spice.run_many(jobs, workers)):
            t = [max(r.get(f"t_r_{k}", math.nan), r.get(f"t_f_{k}", math.nan)) for k in (0, 1)]
            d = [max(r.get(f"d_r_{k}", math.nan), r.get(f"d_f_{k}", math.nan)) for k in (0, 1)]
            if all(math.isfinite(x) for x in t + d) and t[1] + d[1] < hp_try / 3:
                measured[info.name] = (t[0], t[1], d[0], d[1])
    out: dict[str, dict[str, Any]] = {}
    for info in all_infos:
        if not info.arcs:
            continue
        if info.name not in measured:
            raise RuntimeError(f"probe failed for {info.name} at {corner.name}")
        t_small, t_big, d_small, d_big = measured[info.name]
        lo, hi = max(t_small / 2, 2e-12), 1.5 * t_big
        slews = [round2(lo * (hi / lo) ** (i / (N_SLEW - 1))) for i in range(N_SLEW)]
        out[info.name] = {"slew": slews, "load": list(LOADS), "t_ref": [t_small, t_big],
                          "d_ref": [d_small, d_big],
                          "tmax": [float(f"{_t_est(t_small, t_big, c) / TMAX_DIVISOR:.2e}") for c in LOADS]}
    return out


def _hp(t: dict[str, Any], i: int, k: int) -> float:
    """Slot for slew index i and load index k. One deck per load keeps the slot short at
    small loads (one slot for all loads made the small-load decks 10-60x longer)."""
    c = t["load"][k]
    return (HP_TRANSITIONS * _t_est(*t["t_ref"], c) + 2 * _t_est(*t["d_ref"], c)
            + 2 * t["slew"][i] * bench.SLEW_TO_RAMP)


def _jobs(info: CellInfo, corner: Corner, tmpl: dict[str, dict[str, Any]], scale: float,
          only: set[tuple[str, int, int]] | None = None) -> list[tuple[Arc, int, int, str, float]]:
    """(arc, slew index, load index, deck, slot) for every table point of ``info``."""
    out = []
    for arc in info.arcs:
        t = tmpl[info.name]
        for i, slew in enumerate(t["slew"]):
            for k, load in enumerate(t["load"]):
                if only is not None and (arc.key, i, k) not in only:
                    continue
                hp = _hp(t, i, k) * scale
                out.append((arc, i, k, bench.deck(info, arc, corner, slew, [load], hp, t["slew"][0],
                                                  [t["tmax"][k]]), hp))
    return out


def characterise(all_infos: list[CellInfo], corner: Corner, workers: int | None = None,
                 log: Any = print, constrain: bool = True) -> dict[str, Any]:
    """Every arc and leakage state of ``all_infos`` at one corner -> the char JSON dict."""
    t0 = time.time()
    tmpl = probe(all_infos, corner, workers)
    cells: dict[str, Any] = {}
    pending = [(info, j) for info in all_infos for j in _jobs(info, corner, tmpl, 1.0)]
    points: dict[tuple[str, str, int, int], dict[str, list[float]]] = {}
    scale = 1.0
    for attempt in range(3):
        if not pending:
            break
        decks = [(j[3], f"{corner.name}_{info.name}_{j[0].key}_{j[1]}_{j[2]}_{attempt}".replace(">", ""))
                 for info, j in pending]
        res = spice.run_many(decks, workers)
        retry = []
        for (info, (arc, i, k, _, hp)), r in zip(pending, res):
            t = tmpl[info.name]
            st = bench.stimulus(info, arc, t["slew"][i], t["slew"][0])
            v = measure.edge_values(r, info, st, corner, hp, [t["load"][k]])
            v["slot"] = [hp]  # kept: the converter's delay depends on the time between edges
            if measure.complete(v) or attempt == 2:
                points[(info.name, arc.key, i, k)] = v
            else:
                retry.append((info, arc, i, k))
        scale *= RETRY_FACTOR
        pending = []
        for info, arc, i, k in retry:  # longer slots for edges that did not finish
            pending += [(info, j) for j in _jobs(info, corner, tmpl, scale, {(arc.key, i, k)})]
        if retry:
            log(f"  {corner.name}: {len(retry)} decks again with {scale:g}x longer slots")
    values: dict[tuple[str, str, int], dict[str, list[float]]] = {}
    for (name, key, i, k), v in sorted(points.items()):  # loads in order: k ascending
        row = values.setdefault((name, key, i), {})
        for m, vs in v.items():
            row.setdefault(m, []).extend(vs)
    leak_res = spice.run_many([(bench.leakage_deck(i, corner), f"{corner.name}_{i.name}_leak")
                               for i in all_infos if i.states], workers)
    leak_iter = iter(leak_res)
    for info in all_infos:
        cells[info.name] = _cell_result(info, corner, tmpl, values)
        if info.states:
            lv = measure.leakage_values(next(leak_iter), info, corner)
            cells[info.name]["leakage"] = [{"when": s, "power": p} for s, p in zip(info.states, lv)]
        if info.seq is not None and constrain:  # setup, hold, recovery, removal, pulse widths
            cells[info.name]["constraints"] = constraints.constraints(
                info, corner, tmpl[info.name]["slew"], workers)
    log(f"  {corner.name}: {len(cells)} cells in {time.time() - t0:.0f} s")
    return {"corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                       "vddl": corner.vddl, "temp": corner.temp, "vddl_source": corner.vddl_source,
                       "probe_points": PROBE_POINTS, "constraints": constrain},
            "cells": cells}


def _cell_result(info: CellInfo, corner: Corner, tmpl: dict[str, dict[str, Any]],
                 values: dict[tuple[str, str, int], dict[str, list[float]]]) -> dict[str, Any]:
    arcs_out = []
    caps: dict[str, dict[str, list[float]]] = {}
    leak_from_tran: list[float] = []
    for arc in info.arcs:
        t = tmpl[info.name]
        rows = [values[(info.name, arc.key, i)] for i in range(len(t["slew"]))]
        st = bench.stimulus(info, arc, t["slew"][0], t["slew"][0])
        entry: dict[str, Any] = {"related": arc.related, "pin": arc.pin, "kind": arc.kind,
                                 "sense": arc.sense, "when": dict(arc.when),
                                 "slew": t["slew"], "load": t["load"]}
        for e in st.edges:
            mid = rows[len(rows) // 2][f"cin_{e.tag}"][len(t["load"]) // 2]
            caps.setdefault(arc.related, {}).setdefault(f"{e.rel_dir}_capacitance", []).append(mid)
            if e.pin is None:  # clock edge without output change: pin power of the clock
                entry[f"pin_{e.rel_dir}_energy"] = [r[f"energy_{e.tag}"][3] for r in rows]
                continue
            d = e.out_dir
            entry[f"cell_{d}"] = [r[f"delay_{e.tag}"] for r in rows]
            entry[f"{d}_transition"] = [r[f"trans_{e.tag}"] for r in rows]
            entry[f"{d}_energy"] = [r[f"energy_{e.tag}"] for r in rows]
        entry["slot"] = [r["slot"] for r in rows]  # s between input edges, per table point
        entry["tmax"] = t["tmax"]  # largest time step per load
        arcs_out.append(entry)
    pins = {p: {k: max(v) for k, v in c.items()} for p, c in caps.items()}
    return {"cell_type": info.cell_type, "supplies": info.supplies, "pin_supply": info.pin_supply,
            "inputs": info.inputs, "outputs": info.outputs, "pins": pins, "arcs": arcs_out,
            "leakage": [], "seq": info.seq}
