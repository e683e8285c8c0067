"""Merge our cells' GDS into the routed block (OpenROAD's DEF) with KLayout's LEF/DEF reader.

The DEF's routing, vias, special wires and pins are mapped to GDS layers by the kit's
layer map (sg13g2.map); every macro takes its geometry from our cell GDS, not from the
LEF abstract (macro_resolution_mode 2). Run with the kit's Python (klayout module), from the
repository (``cellkit.kit`` says where the kit is):

    python -m block.merge --def X.def --tech-lef T.lef --lef L.lef --cells C.gds --top TOP -o X.gds
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from cellkit import kit

MAP = kit.path(kit.LAYER_MAP)


def merge(def_path: Path, lefs: list[Path], cells_gds: Path, top: str, out: Path) -> list[str]:
    """Write the merged GDS; returns the macros that had no GDS cell (must be empty)."""
    cells = kdb.Layout()
    cells.read(str(cells_gds))
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(MAP)
    cfg.lef_files = [str(p.resolve()) for p in lefs]  # relative paths resolve from the DEF
    cfg.read_lef_with_def = False
    cfg.macro_layouts = [cells]
    cfg.macro_resolution_mode = 2  # always the GDS cell, never the LEF abstract
    cfg.produce_blockages = False  # no LEF OBS in the GDS
    ly = kdb.Layout()
    ly.read(str(def_path), opt)
    top_cell = ly.top_cell()
    if top_cell.name != top:
        top_cell.name = top
    known = {cells.cell(i).name for i in range(cells.cells())}
    macros = set(re.findall(r"^MACRO (\S+)", lefs[-1].read_text(), re.M))
    used = {ly.cell(inst.cell_index).name for inst in top_cell.each_inst()}
    missing = sorted((used & macros) - known)
    ly.write(str(out))
    return missing


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--def", dest="def_path", type=Path, required=True)
    ap.add_argument("--tech-lef", type=Path, required=True)
    ap.add_argument("--lef", type=Path, required=True)
    ap.add_argument("--cells", type=Path, required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("-o", "--out", type=Path, required=True)
    args = ap.parse_args(argv)
    missing = merge(args.def_path, [args.tech_lef, args.lef], args.cells, args.top, args.out)
    if missing:
        print(f"error: no GDS for {missing}", file=sys.stderr)
        return 1
    print(f"{args.top} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
