"""What the views need to know about a cell, read from its module (the cell contract).

Sequential cells describe themselves with a module attribute ``SEQUENTIAL``::

    SEQUENTIAL = {"clock": "CLK", "edge": "fall", "data": "D", "reset": "RESET_B",
                  "reset_active": 0, "q": "Q", "qn": "QN"}

Until the dfrn module declares it, the falling-edge flop with active-low reset below stands
in for cell type ``dfrn`` (its pins are the ones the brief fixes: CLK D RESET_B Q QN).
"""
from __future__ import annotations

from types import ModuleType
from typing import Any

from ..cells import REGISTRY

_DFRN_STANDIN = {"clock": "CLK", "edge": "fall", "data": "D", "reset": "RESET_B",
                 "reset_active": 0, "q": "Q", "qn": "QN"}


def module(cell_type: str) -> ModuleType:
    return REGISTRY[cell_type]


def sequential(cell_type: str) -> dict[str, Any] | None:
    mod = module(cell_type)
    if hasattr(mod, "SEQUENTIAL"):
        return dict(mod.SEQUENTIAL)
    if cell_type == "dfrn":
        return dict(_DFRN_STANDIN)
    return None


SUPPLIES = ("VDD", "VDDL", "VSS")


def signal_pins(cell_type: str) -> list[str]:
    """PINS without supplies (the header lists the VDDL it drives)."""
    return [p for p in module(cell_type).PINS if p not in SUPPLIES]


def inputs(cell_type: str) -> list[str]:
    return [p for p in signal_pins(cell_type) if module(cell_type).PINS[p] == "input"]


def outputs(cell_type: str) -> list[str]:
    return [p for p in signal_pins(cell_type) if module(cell_type).PINS[p] == "output"]


def domain(params: Any) -> str:
    return getattr(params, "domain", "VDD")


def kit_cell(name: str, cell_type: str) -> str | None:
    from ..template import CELL_PREFIX
    return module(cell_type).KIT_CELL.get(name[len(CELL_PREFIX):])
