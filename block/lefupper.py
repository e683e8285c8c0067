"""WORKAROUND for the block flow: add a cell's Metal3..Metal5 shapes to our run-time copy of
the library LEF.

cellkit.views.lef writes pins and OBS on Metal1/Metal2 only. The header also draws Metal3
lines (VDD, VDDL) and Metal4 supply stripes (pins VDD/VSS): without them in the LEF, pdngen
puts core straps on the stripes and the router crosses the lines (a VDD/VSS short that the
kit LVS found). Until the LEF writer covers upper metals, the flow adds them here: pin-purpose
shapes (datatype 2) named by their labels (datatype 25) become PIN ports, the rest OBS.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

UPPER = {"Metal3": 30, "Metal4": 50, "Metal5": 67}


def _n(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".") if v else "0"


def _rects(region: kdb.Region, dbu: float) -> list[tuple[float, float, float, float]]:
    out = []
    for poly in region.merged().each():
        # rectilinear shapes split into horizontal slabs, which are rectangles
        parts = [poly] if poly.is_box() else poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)
        for part in parts:
            b = part.bbox()
            out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return sorted(out)


def upper_shapes(layout: kdb.Layout, cell: kdb.Cell) -> tuple[dict[str, dict[str, list]], dict[str, list]]:
    """({pin: {metal: rects}}, {metal: obs rects}) of a cell's upper metals."""
    pins: dict[str, dict[str, list]] = {}
    obs: dict[str, list] = {}
    dbu = layout.dbu
    for metal, num in UPPER.items():
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(num, 0)))
        pin_shapes = kdb.Region(cell.begin_shapes_rec(layout.layer(num, 2))).merged()
        texts = kdb.Texts(cell.begin_shapes_rec(layout.layer(num, 25)))
        named = kdb.Region()
        for poly in pin_shapes.each():
            labels = {t.string for t in texts.each() if poly.inside(t.position()) or poly.bbox().contains(t.position())}
            if len(labels) == 1:
                name = labels.pop()
                r = kdb.Region(poly)
                pins.setdefault(name, {}).setdefault(metal, []).extend(_rects(r, dbu))
                named += r
        rest = drawn - named
        if not rest.is_empty():
            obs[metal] = _rects(rest, dbu)
    return pins, obs


def augment(lef: Path, gds: Path) -> list[str]:
    """Rewrite ``lef`` in place; returns the macros that were extended."""
    layout = kdb.Layout()
    layout.read(str(gds))
    text = lef.read_text()
    changed = []

    def macro(m: re.Match[str]) -> str:
        name, body = m.group(1), m.group(0)
        if not layout.has_cell(name):
            return body
        pins, obs = upper_shapes(layout, layout.cell(name))
        if not pins and not obs:
            return body
        changed.append(name)
        for pin, metals in pins.items():
            port = "".join(f"    PORT\n      LAYER {metal} ;\n" + "".join(
                f"        RECT {_n(a)} {_n(b)} {_n(c)} {_n(d)} ;\n" for a, b, c, d in rects) + "    END\n"
                for metal, rects in metals.items())
            end = f"  END {pin}\n"
            if end in body:
                body = body.replace(end, port + end, 1)
            else:
                obs.setdefault(next(iter(metals)), []).extend(r for rs in metals.values() for r in rs)
        if obs:
            block = "".join(f"    LAYER {metal} ;\n" + "".join(
                f"      RECT {_n(a)} {_n(b)} {_n(c)} {_n(d)} ;\n" for a, b, c, d in rects)
                for metal, rects in obs.items())
            if "\n  OBS\n" in body:
                body = body.replace("\n  OBS\n", "\n  OBS\n" + block, 1)
            else:
                body = body.replace(f"END {name}", f"  OBS\n{block}  END\nEND {name}")
        return body

    text = re.sub(r"^MACRO (\S+)\s*\n.*?^END \1\n", macro, text, flags=re.M | re.S)
    lef.write_text(text)
    return changed
