"""Fill the hand-written CDL templates in cdl/ with a cell's parameters.

The topology lives in cdl/<cell>.cdl, written by hand; this module only substitutes the
numbers (widths, length, finger count, device names, supply net) named in braces.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path
from typing import Any

from cellkit import template

CDL_DIR = Path(__file__).resolve().parent.parent / "cdl"


def fields_for(p: Any) -> dict[str, str]:
    """Template fields derived from any parameter set (missing ones are not offered)."""
    values = {f.name: getattr(p, f.name) for f in dataclasses.fields(p)}
    out: dict[str, str] = {k: _fmt(v) for k, v in values.items()}
    domain = values.get("domain", "VDD")
    out["vpos"] = domain
    out["supply_ports"] = "VDD VDDL VSS" if domain == "VDDL" else "VDD VSS"
    fl = template.flavour(values.get("flavour", "lv"))
    out["nmos"], out["pmos"] = fl.nmos, fl.pmos
    nf = values.get("nf", 1)
    for side in ("wn", "wp"):
        if side in values:
            out[f"{side}_total"] = _fmt(round(values[side] * nf, 6))
    return out


def _fmt(v: Any) -> str:
    if isinstance(v, float):
        return f"{v:.4f}".rstrip("0").rstrip(".")
    return str(v)


def render(cell_type: str, name: str, p: Any) -> str:
    """The schematic netlist of one cell: its CDL template with the parameters filled in.

    A cell module may add fields of its own with ``cdl_fields(p) -> dict[str, str]``."""
    from cellkit.cells import REGISTRY
    text = (CDL_DIR / f"lhc_{cell_type}.cdl").read_text()
    body = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    fields = fields_for(p)
    extra = getattr(REGISTRY.get(cell_type), "cdl_fields", None)
    if extra is not None:
        fields.update(extra(p))
    return body.format(name=name, **fields) + "\n"
