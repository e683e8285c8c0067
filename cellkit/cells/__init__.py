"""Cell generators, one module per cell type, found by name.

Every module here defines:
    CELL_TYPE  the cell type name (also the CDL template cdl/lhc_<type>.cdl)
    PARAMS     a frozen dataclass of parameters with defaults
    VARIANTS   library cells: {variant name: PARAMS(...)}; the library cell is lhc_<variant>
    KIT_CELL   {variant name: nearest kit cell} for the datasheets (may be empty)
    PINS       {pin: "input" | "output"} (signal pins; supplies come from the domain)
    FUNCTION   {output pin: Liberty function} (empty for cells without logic)
    draw(layout, name, p) -> klayout.db.Cell    (raises ParameterError on a bad set)
    ranges(p) -> {name: (low, high)}            declared range of every numeric parameter
    CHOICES    {name: values} of the enumerated parameters the sweep combines (flavour,
               domain ...; empty where the cell has one of each)
    pick(pk) -> PARAMS                          the declared space, drawn through a
                                                ``_sweep.Picker`` (random values or pinned ends)
    sweep(rng) -> PARAMS                        a random valid set over the whole space
    extremes() -> list[PARAMS]                  the all-low and all-high corners per CHOICES
    ends(rng) -> list[PARAMS]                   each parameter at each end, the rest random
and may define ``cdl_fields(p) -> dict[str, str]`` for extra CDL template fields.
``sweep``, ``extremes`` and ``ends`` come from ``_sweep`` (one description, ``pick``).
Adding a module adds the cell to the library, the sweep and every view: no other edits.
"""
from __future__ import annotations

import importlib
import pkgutil
from types import ModuleType


def _discover() -> dict[str, ModuleType]:
    found: dict[str, ModuleType] = {}
    for info in sorted(pkgutil.iter_modules(__path__), key=lambda i: i.name):
        mod = importlib.import_module(f"{__name__}.{info.name}")
        if hasattr(mod, "CELL_TYPE"):
            found[mod.CELL_TYPE] = mod
    return found


REGISTRY: dict[str, ModuleType] = _discover()


def variants() -> list[tuple[str, str, object]]:
    """(library cell name, cell type, params) of every library variant."""
    from ..template import CELL_PREFIX
    out = []
    for cell_type, mod in REGISTRY.items():
        for vname, p in mod.VARIANTS.items():
            out.append((CELL_PREFIX + vname, cell_type, p))
    return out
