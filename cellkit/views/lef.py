"""Library LEF written from the generated layouts: our SITE, one MACRO per library cell.

Pins are the Metal1/Metal2 pin-purpose shapes (named by their labels), OBS is the rest of
Metal1/Metal2. Layer names are checked against the kit's tech LEF, never assumed.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .. import kit, template
from ..cells import REGISTRY
from .geometry import SUPPLIES, CellGeometry, library

# LEF CLASS by cell type where it is not plain CORE; a module may set LEF_CLASS itself
_CLASS_BY_TYPE = {"fill": "CORE SPACER", "tap": "CORE WELLTAP",
                  "tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW"}


def tech_lef() -> Path:
    return kit.path(kit.TECH_LEF)


@lru_cache(maxsize=None)
def lef_layers() -> set[str]:
    return set(re.findall(r"^\s*LAYER\s+(\S+)\s*$", tech_lef().read_text(), re.M))


def _n(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".") if v != 0 else "0"


def macro_class(geo: CellGeometry) -> str:
    mod = REGISTRY[geo.cell_type]
    if hasattr(mod, "LEF_CLASS"):
        return str(mod.LEF_CLASS)
    if abs(geo.height - template.CELL_HEIGHT) > 1e-6:
        return "BLOCK"  # not a row cell (the header)
    return _CLASS_BY_TYPE.get(geo.cell_type, "CORE")


def site_text() -> str:
    return (f"SITE {template.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_n(template.SITE_WIDTH)} BY {_n(template.CELL_HEIGHT)} ;\n"
            f"END {template.SITE_NAME}\n\n")


def _layer(metal: str) -> str:
    if metal not in lef_layers():
        raise ValueError(f"layer {metal} is not in the kit tech LEF {tech_lef()}")
    return metal


def _poly_lines(poly: list[tuple[float, float]], indent: str) -> str:
    if len(poly) == 2:  # a box: (lower-left, upper-right)
        (x0, y0), (x1, y1) = poly
        return f"{indent}RECT {_n(x0)} {_n(y0)} {_n(x1)} {_n(y1)} ;\n"
    pts = " ".join(f"{_n(x)} {_n(y)}" for x, y in poly)
    return f"{indent}POLYGON {pts} ;\n"


def macro_text(geo: CellGeometry) -> str:
    mod = REGISTRY[geo.cell_type]
    cls = macro_class(geo)
    n_sites = round(geo.width / template.SITE_WIDTH, 6)
    if cls != "BLOCK" and abs(n_sites - round(n_sites)) > 1e-6:
        raise ValueError(f"{geo.name}: width {geo.width} is not a whole number of sites")
    out = [f"MACRO {geo.name}\n  CLASS {cls} ;\n  ORIGIN 0 0 ;\n  FOREIGN {geo.name} 0 0 ;\n",
           f"  SIZE {_n(geo.width)} BY {_n(geo.height)} ;\n  SYMMETRY X Y ;\n"]
    if cls != "BLOCK":
        out.append(f"  SITE {template.SITE_NAME} ;\n")
    signal_order = list(mod.PINS)
    nets = [n for n in signal_order if n in geo.pins] + sorted(n for n in geo.pins if n not in signal_order)
    for net in nets:
        if net in SUPPLIES:
            use = "GROUND" if net == "VSS" else "POWER"
            direction = mod.PINS.get(net, "inout").upper()  # the header drives VDDL: OUTPUT
        elif net in mod.PINS:
            use, direction = "SIGNAL", mod.PINS[net].upper()
        else:
            raise ValueError(f"{geo.name}: pin {net} is neither a supply nor in PINS")
        out.append(f"  PIN {net}\n    DIRECTION {direction} ;\n    USE {use} ;\n")
        full = any(b[0] <= 0 and b[2] >= geo.width for m in geo.pins[net].values() for b in m)
        if net in SUPPLIES and full:
            out.append("    SHAPE ABUTMENT ;\n")
        out.append("    PORT\n")
        for metal, boxes in sorted(geo.pins[net].items()):
            out.append(f"      LAYER {_layer(metal)} ;\n")
            for b in boxes:
                out.append(_poly_lines([(b[0], b[1]), (b[2], b[3])], "        "))
        out.append(f"    END\n  END {net}\n")
    if geo.obs:
        out.append("  OBS\n")
        for metal, polys in sorted(geo.obs.items()):
            out.append(f"    LAYER {_layer(metal)} ;\n")
            for poly in polys:
                out.append(_poly_lines(poly, "      "))
        out.append("  END\n")
    out.append(f"END {geo.name}\n\n")
    return "".join(out)


def lef_text(cells: list[CellGeometry] | None = None) -> str:
    cells = library() if cells is None else cells
    head = (f"# {template.LIBRARY_NAME}: library LEF written by cellkit.views.lef from the generated\n"
            "# layouts (do not edit; regenerate with python -m cellkit.views)\n"
            "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")
    return head + site_text() + "".join(macro_text(g) for g in cells) + "END LIBRARY\n"


def write(path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef_text())
