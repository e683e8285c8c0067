"""Headline figures of one cell at one corner, ours (from lib/char_*.json) and the kit's.

The comparison point is our table's middle slew and middle load; the kit's tables are
interpolated at the same slew and load, so both stand on the same input conditions.
tpd is the mean of cell_rise and cell_fall of the first arc; power is the mean internal
energy per output transition (pJ), plus leakage (nW, mean over states).
"""
from __future__ import annotations

import json
from pathlib import Path
from typing import Any

from ..char import results
from . import geometry, kitlib, model


def ours(name: str, corner: str, char_dir: Path = results.LIB) -> dict[str, float] | None:
    p = results.path(corner, char_dir)
    if not p.exists():
        return None
    c = json.loads(p.read_text())["cells"].get(name)
    if c is None:
        return None
    out: dict[str, float] = {"area": geometry.geometry(name).area}
    if c.get("leakage"):
        out["leakage_nw"] = 1e9 * sum(x["power"] for x in c["leakage"]) / len(c["leakage"])
    if c["arcs"]:
        a = c["arcs"][0]
        i, k = len(a["slew"]) // 2, len(a["load"]) // 2
        out["slew_ns"], out["load_pf"] = a["slew"][i] * 1e9, a["load"][k] * 1e12
        out["arc"] = f"{a['related']}->{a['pin']}"  # type: ignore[assignment]
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if kind in a:
                out[kind] = a[kind][i][k] * 1e9
        for kind in ("rise", "fall"):
            if f"{kind}_energy" in a:
                out[f"{kind}_power"] = a[f"{kind}_energy"][i][k] * 1e12
    _summary(out)
    return out


def kit(name: str, cell_type: str, corner: str, at: dict[str, float] | None) -> dict[str, float] | None:
    kc = model.kit_cell(name, cell_type)
    if not kc:
        return None
    slew, load = (at or {}).get("slew_ns", 0.1), (at or {}).get("load_pf", 0.008)
    out = kitlib.figures(kc, corner, slew, load)
    if out is not None:
        out["cell"] = kc  # type: ignore[assignment]
        _summary(out)
    return out


def _bench_tpd(values: dict[str, float]) -> float | None:
    """tpd (ns) of bench values in seconds, by the same rule as every other figure here."""
    d: dict[str, Any] = {k: v * 1e9 for k, v in values.items()}
    _summary(d)
    return d.get("tpd")


def kit_on_our_bench(name: str, corner: str, char_dir: Path = results.LIB) -> dict[str, Any] | None:
    """tpd (ns) of the nearest kit cell's own netlist on our bench (cellkit.char.kitbench)."""
    p = char_dir / f"kitbench_{corner}.json"
    d = json.loads(p.read_text()).get(name) if p.exists() else None
    return None if d is None else {"cell": d["kit_cell"], "tpd": _bench_tpd(d["kit"])}


def pre_post(name: str, corner: str, char_dir: Path = results.LIB) -> dict[str, Any] | None:
    """tpd (ns) pre-layout and extracted, and the slot scale used (cellkit.char.prepost)."""
    p = char_dir / f"prepost_{corner}.json"
    d = json.loads(p.read_text()).get(name) if p.exists() else None
    if d is None:
        return None
    return {"pre": _bench_tpd(d["pre"]), "post": _bench_tpd(d["post"]), "slot_scale": d["slot_scale"]}


def _summary(d: dict[str, Any]) -> None:
    ds = [d[k] for k in ("cell_rise", "cell_fall") if k in d]
    ts = [d[k] for k in ("rise_transition", "fall_transition") if k in d]
    ps = [d[k] for k in ("rise_power", "fall_power") if k in d]
    if ds:
        d["tpd"] = sum(ds) / len(ds)
    if ts:
        d["tr"] = sum(ts) / len(ts)
    if ps:
        d["energy"] = sum(ps) / len(ps)
