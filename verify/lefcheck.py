"""LEF against layout: every LEF pin rectangle must lie on a same-named pin shape of the
layout (pin-purpose shape of that metal, named by a text label inside it), and each macro's
SIZE must equal the cell's prBoundary.

    python -m verify.lefcheck [--lef lib/leakheader_cellkit.lef] [--gds X.gds]

Without ``--gds`` the layouts are rebuilt from the cell modules (every library variant).
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from cellkit import tech

REPO = Path(__file__).resolve().parent.parent
DEFAULT_LEF = REPO / "lib" / "leakheader_cellkit.lef"


@dataclass
class Macro:
    name: str
    size: tuple[float, float] | None = None
    origin: tuple[float, float] = (0.0, 0.0)
    # pin -> [(layer, (x0, y0, x1, y1))]
    pins: dict[str, list[tuple[str, tuple[float, float, float, float]]]] = field(default_factory=dict)


def parse_lef(text: str) -> dict[str, Macro]:
    """MACROs with SIZE, ORIGIN and the RECTs of every PIN's PORTs (POLYGONs as bboxes)."""
    macros: dict[str, Macro] = {}
    macro: Macro | None = None
    pin: str | None = None
    layer: str | None = None
    in_obs = False
    for stmt in re.split(r";|\n", re.sub(r"#[^\n]*", "", text)):
        tok = stmt.split()
        if not tok:
            continue
        key = tok[0].upper()
        if key == "MACRO":
            macro = macros.setdefault(tok[1], Macro(tok[1]))
        elif macro is None:
            continue
        elif key == "SIZE":
            macro.size = (float(tok[1]), float(tok[3]))
        elif key == "ORIGIN":
            macro.origin = (float(tok[1]), float(tok[2]))
        elif key == "PIN":
            pin, in_obs = tok[1], False
            macro.pins.setdefault(pin, [])
        elif key == "OBS":
            in_obs, pin = True, None
        elif key == "LAYER":
            layer = tok[1]
        elif key in ("RECT", "POLYGON") and pin is not None and not in_obs:
            nums = [float(v) for v in tok[1:] if re.match(r"^-?[\d.]+$", v)]
            xs, ys = nums[0::2], nums[1::2]
            macro.pins[pin].append((layer or "?", (min(xs), min(ys), max(xs), max(ys))))
        elif key == "END" and len(tok) > 1:
            if tok[1] == pin:
                pin = None
            elif macro is not None and tok[1] == macro.name:
                macro, pin, in_obs = None, None, False
        elif key == "END" and in_obs:
            in_obs = False
    return macros


def layout_pins(cell: kdb.Cell, metal: str) -> dict[str, kdb.Region]:
    """Pin-purpose shapes of ``metal`` grouped by the label (``.text`` or ``.pin``) inside."""
    layout = cell.layout()
    out: dict[str, kdb.Region] = {}
    pin_idx = layout.find_layer(*tech.layer(f"{metal}.pin"))
    if pin_idx is None:
        return out
    shapes = kdb.Region(cell.begin_shapes_rec(pin_idx)).merged()
    texts: list[tuple[str, kdb.Point]] = []
    for purpose in ("text", "pin"):
        try:
            idx = layout.find_layer(*tech.layer(f"{metal}.{purpose}"))
        except KeyError:
            continue
        if idx is None:
            continue
        it = cell.begin_shapes_rec(idx)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                texts.append((t.string, kdb.Point(t.x, t.y)))
            it.next()
    for poly in shapes.each():
        for name, pt in texts:
            if poly.inside(pt) or poly.bbox().contains(pt) and poly.inside(pt):
                out.setdefault(name, kdb.Region()).insert(poly)
    return out


def boundary(cell: kdb.Cell) -> kdb.DBox:
    idx = cell.layout().find_layer(*tech.layer("prBoundary"))
    return cell.dbbox_per_layer(idx) if idx is not None else kdb.DBox()


def check_macro(macro: Macro, cell: kdb.Cell) -> list[str]:
    fails = []
    dbu = cell.layout().dbu
    b = boundary(cell)
    if macro.size is None:
        fails.append(f"{macro.name}: no SIZE")
    elif b.empty() or abs(b.width() - macro.size[0]) > 1e-6 or abs(b.height() - macro.size[1]) > 1e-6:
        fails.append(f"{macro.name}: SIZE {macro.size[0]:g} x {macro.size[1]:g} != prBoundary "
                     f"{b.width():g} x {b.height():g}")
    ox, oy = macro.origin
    by_metal: dict[str, dict[str, kdb.Region]] = {}
    for pin, rects in macro.pins.items():
        if not rects:
            fails.append(f"{macro.name}.{pin}: no port rectangle")
        for lay, (x0, y0, x1, y1) in rects:
            if lay not in by_metal:
                by_metal[lay] = layout_pins(cell, lay)
            shapes = by_metal[lay].get(pin)
            # the LEF origin moves the macro: layout point = LEF point - ORIGIN
            r = kdb.Region(kdb.Box(round((x0 - ox) / dbu), round((y0 - oy) / dbu),
                                   round((x1 - ox) / dbu), round((y1 - oy) / dbu)))
            if shapes is None:
                fails.append(f"{macro.name}.{pin}: no {lay} pin shape named {pin} in the layout")
            elif not (r - shapes).is_empty():
                fails.append(f"{macro.name}.{pin}: {lay} RECT {x0:g} {y0:g} {x1:g} {y1:g} is not on "
                             f"the layout's {pin} pin shape")
    return fails


def check(lef: Path, layout: kdb.Layout, names: list[str] | None = None) -> dict[str, list[str]]:
    macros = parse_lef(lef.read_text())
    out = {}
    for name, macro in macros.items():
        if names is not None and name not in names:
            continue
        cell = layout.cell(name)
        out[name] = (check_macro(macro, cell) if cell is not None
                     else [f"{name}: in the LEF but not in the layout"])
    return out


def library_layout() -> kdb.Layout:
    from cellkit import build
    from cellkit.cells import variants
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    for name, t, p in variants():
        build.draw(layout, t, p, name)
    return layout


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", type=Path, default=DEFAULT_LEF)
    ap.add_argument("--gds", type=Path)
    args = ap.parse_args(argv)
    t0 = time.time()
    if args.gds:
        layout = kdb.Layout()
        layout.read(str(args.gds))
    else:
        layout = library_layout()
    res = check(args.lef, layout)
    missing = [c.name for c in layout.top_cells() if c.name not in res and not args.gds]
    for name, fails in sorted(res.items()):
        print(f"{name:28s} {'ok' if not fails else 'FAIL'}")
        for f in fails:
            print("   ", f)
    for name in missing:
        print(f"{name:28s} not in the LEF")
    bad = sum(bool(f) for f in res.values()) + len(missing)
    print(f"lefcheck: {len(res)} macros, {bad} failing, {time.time() - t0:.1f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
