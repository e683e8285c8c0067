"""Run the characterisation decks in parallel and collect table values per cell.

Table ranges (stated here, written into every table):
* loads: 1, 2, 4, 8, 16, 32, 64 fF: these cells drive ring nodes, counter stages and short
  routed nets inside a small block;
* input slews: 7 points, geometric, from half the output transition of the domain's
  reference inverter (its first inverter variant) at 1 fF to 1.5 x its transition at
  64 fF, rounded to 2 digits. They are found by a probe run per corner and supply, so the
  low-supply (VDDL) tables reach the slow edges that domain really has.
"""
from __future__ import annotations

import math
import time
from typing import Any

from .. import spice
from ..cells import variants
from ..views import logic, model
from . import bench, measure
from .arcs import Arc, CellInfo, cell_info, characterised
from .corners import Corner

LOADS = [1e-15, 2e-15, 4e-15, 8e-15, 16e-15, 32e-15, 64e-15]
N_SLEW = 7
PROBE_SLEW = 5e-12
PROBE_HP = 2e-6  # long enough for the slowest corner; the probe measures the real scale
HP_TRANSITIONS = 8  # slot = this many reference transitions at the largest load (+ ramps)
RETRY_FACTOR = 4.0
TMAX_DIVISOR = 8  # time step <= fastest reference transition / 8: measured 0.5 % accurate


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


def reference(all_infos: list[CellInfo], supply: str) -> tuple[CellInfo, Arc] | None:
    """The first single-input inverting cell whose pins are on ``supply`` (the inverter)."""
    for info in all_infos:
        if (info.seq is None and len(info.inputs) == 1 and len(info.arcs) == 1
                and info.arcs[0].sense == "negative_unate"
                and all(info.pin_supply[p] == supply for p in info.inputs + info.outputs)):
            return info, info.arcs[0]
    return None


def probe(all_infos: list[CellInfo], corner: Corner, supplies: list[str],
          workers: int | None) -> dict[str, dict[str, Any]]:
    """Slew index and slot length per supply, from the reference inverter."""
    jobs, keys = [], []
    for s in supplies:
        ref = reference(all_infos, s)
        if ref is None:
            continue
        info, arc = ref
        jobs.append((bench.deck(info, arc, corner, PROBE_SLEW, [LOADS[0], LOADS[-1]], PROBE_HP,
                                PROBE_SLEW), f"probe_{corner.name}_{s}"))
        keys.append(s)
    res = spice.run_many(jobs, workers)
    out: dict[str, dict[str, Any]] = {}
    for s, r in zip(keys, res):
        t_small = max(r.get("t_r_0", math.nan), r.get("t_f_0", math.nan))
        t_big = max(r.get("t_r_1", math.nan), r.get("t_f_1", math.nan))
        if not (math.isfinite(t_small) and math.isfinite(t_big)):
            raise RuntimeError(f"probe failed for {s} at {corner.name}: {r.get('_message', r)}")
        lo, hi = max(t_small / 2, 2e-12), 1.5 * t_big
        slews = [round2(lo * (hi / lo) ** (i / (N_SLEW - 1))) for i in range(N_SLEW)]
        hp = HP_TRANSITIONS * t_big + 2 * slews[-1] * bench.SLEW_TO_RAMP
        out[s] = {"slew": slews, "load": list(LOADS), "hp": float(f"{hp:.2e}"),
                  "tmax": [float(f"{_t_est(t_small, t_big, c) / TMAX_DIVISOR:.2e}") for c in LOADS]}
    for s in supplies:  # a supply without its own inverter borrows the slowest other one
        if s not in out and out:
            out[s] = max(out.values(), key=lambda t: t["hp"])
    return out


def _jobs(info: CellInfo, corner: Corner, tmpl: dict[str, dict[str, Any]], scale: float,
          only: set[tuple[str, int]] | None = None) -> list[tuple[Arc, int, str, float]]:
    out = []
    for arc in info.arcs:
        t = tmpl[info.pin_supply[arc.related]]
        for i, slew in enumerate(t["slew"]):
            if only is not None and (arc.key, i) not in only:
                continue
            hp = t["hp"] * scale
            out.append((arc, i, bench.deck(info, arc, corner, slew, t["load"], hp, t["slew"][0], t["tmax"]), hp))
    return out


def characterise(all_infos: list[CellInfo], corner: Corner, workers: int | None = None,
                 log: Any = print) -> dict[str, Any]:
    """Every arc and leakage state of ``all_infos`` at one corner -> the char JSON dict."""
    t0 = time.time()
    supplies = sorted({s for i in all_infos for s in i.pin_supply.values()} | {"VDD"})
    tmpl = probe(all_infos, corner, supplies, workers)
    cells: dict[str, Any] = {}
    pending = [(info, j) for info in all_infos for j in _jobs(info, corner, tmpl, 1.0)]
    values: dict[tuple[str, str, int], dict[str, list[float]]] = {}
    scale = 1.0
    for attempt in range(3):
        if not pending:
            break
        decks = [(j[2], f"{corner.name}_{info.name}_{j[0].key}_{j[1]}_{attempt}".replace(">", ""))
                 for info, j in pending]
        res = spice.run_many(decks, workers)
        retry = []
        for (info, (arc, i, _, hp)), r in zip(pending, res):
            t = tmpl[info.pin_supply[arc.related]]
            st = bench.stimulus(info, arc, t["slew"][i], t["slew"][0])
            v = measure.edge_values(r, info, st, corner, hp, t["load"])
            if measure.complete(v) or attempt == 2:
                values[(info.name, arc.key, i)] = v
            else:
                retry.append((info, arc, i))
        scale *= RETRY_FACTOR
        pending = []
        for info, arc, i in retry:  # longer slots for edges that did not finish
            pending += [(info, j) for j in _jobs(info, corner, tmpl, scale, {(arc.key, i)})]
        if retry:
            log(f"  {corner.name}: {len(retry)} decks again with {scale:g}x longer slots")
    leak_res = spice.run_many([(bench.leakage_deck(i, corner), f"{corner.name}_{i.name}_leak")
                               for i in all_infos if i.states], workers)
    leak_iter = iter(leak_res)
    for info in all_infos:
        cells[info.name] = _cell_result(info, corner, tmpl, values)
        if info.states:
            lv = measure.leakage_values(next(leak_iter), info, corner)
            cells[info.name]["leakage"] = [{"when": s, "power": p} for s, p in zip(info.states, lv)]
    log(f"  {corner.name}: {len(cells)} cells in {time.time() - t0:.0f} s")
    return {"corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                       "vddl": corner.vddl, "temp": corner.temp, "vddl_source": corner.vddl_source},
            "cells": cells}


def _cell_result(info: CellInfo, corner: Corner, tmpl: dict[str, dict[str, Any]],
                 values: dict[tuple[str, str, int], dict[str, list[float]]]) -> dict[str, Any]:
    arcs_out = []
    caps: dict[str, dict[str, list[float]]] = {}
    leak_from_tran: list[float] = []
    for arc in info.arcs:
        t = tmpl[info.pin_supply[arc.related]]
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
        arcs_out.append(entry)
    pins = {p: {k: max(v) for k, v in c.items()} for p, c in caps.items()}
    return {"cell_type": info.cell_type, "supplies": info.supplies, "pin_supply": info.pin_supply,
            "inputs": info.inputs, "outputs": info.outputs, "pins": pins, "arcs": arcs_out,
            "leakage": [], "seq": info.seq}
