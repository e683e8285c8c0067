"""KLayout XOR of Activ, GatPoly and Metal1 between every library cell and every kit standard
cell: no library cell may equal a kit cell.

    python -m verify.xor [--report reports/xor.md]

The kit cells' sizes come from the kit's LEF (its GDS carries no prBoundary). Two
comparisons per pair:

* same size (width and height equal): the XOR at aligned origins must not be empty. Our row
  is 5.04 um high and the kit's 3.78 um, so this set is normally empty, and the report says so.
* every kit cell, whatever its size, with origins aligned (lower-left corners of the
  boundaries) and, second, with the top edges aligned (kit cell moved up by the height
  difference, so the PMOS sides meet): the smallest XOR area over all kit cells and both
  alignments is reported per cell, and must be non-zero.
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from cellkit import kit, tech, template
from .lefcheck import parse_lef

REPO = Path(__file__).resolve().parent.parent
LAYERS = ("Activ", "GatPoly", "Metal1")
EQUAL_AREA = 1e-6  # um^2: an XOR below this is "equal"


def kit_stdcell_dir() -> Path:
    return kit.path(kit.STDCELL)


@dataclass
class Shape:
    """A cell reduced to the compared layers (merged regions) and its boundary size."""

    name: str
    size: tuple[float, float]
    regions: dict[str, kdb.Region]


def _regions(cell: kdb.Cell) -> dict[str, kdb.Region]:
    layout = cell.layout()
    out = {}
    for name in LAYERS:
        idx = layout.find_layer(*tech.layer(name))
        out[name] = kdb.Region(cell.begin_shapes_rec(idx)).merged() if idx is not None else kdb.Region()
    return out


def kit_cells() -> list[Shape]:
    d = kit_stdcell_dir()
    layout = kdb.Layout()
    layout.read(str(d / "gds" / "sg13g2_stdcell.gds"))
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise RuntimeError("kit GDS database unit differs from ours")
    macros = parse_lef((d / "lef" / "sg13g2_stdcell.lef").read_text())
    out = []
    for c in layout.top_cells():
        m = macros.get(c.name)
        if m is None or m.size is None:
            continue
        out.append(Shape(c.name, m.size, _regions(c)))
    return out


def library_cells() -> list[Shape]:
    from cellkit import build
    from cellkit.cells import variants
    from .lefcheck import boundary
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    out = []
    for name, t, p in variants():
        cell = build.draw(layout, t, p, name)
        b = boundary(cell)
        out.append(Shape(name, (round(b.width(), 6), round(b.height(), 6)), _regions(cell)))
    return out


def shape_of(cell: kdb.Cell) -> Shape:
    from .lefcheck import boundary
    b = boundary(cell)
    return Shape(cell.name, (round(b.width(), 6), round(b.height(), 6)), _regions(cell))


def xor_area(a: Shape, b: Shape, dy: float = 0.0) -> tuple[float, dict[str, float]]:
    """Total and per-layer XOR area (um^2) with ``b`` moved up by ``dy`` um."""
    t = kdb.Trans(0, int(round(dy / tech.DBU)))
    per = {}
    for name in LAYERS:
        x = a.regions[name] ^ b.regions[name].transformed(t)
        per[name] = x.area() * tech.DBU ** 2
    return sum(per.values()), per


@dataclass
class Result:
    cell: str
    size: tuple[float, float]
    same_size: list[tuple[str, float]]  # (kit cell, XOR area) for equal-size kit cells
    best_kit: str
    best_align: str
    best_area: float
    best_layers: dict[str, float]
    nearest_kit: str | None = None
    nearest_area: float | None = None

    @property
    def equal(self) -> bool:
        return self.best_area < EQUAL_AREA or any(a < EQUAL_AREA for _, a in self.same_size)


def compare(ours: Shape, kit: list[Shape], nearest: str | None = None) -> Result:
    same = []
    best: tuple[float, str, str, dict[str, float]] | None = None
    near_area = None
    for k in kit:
        if abs(k.size[0] - ours.size[0]) < 1e-6 and abs(k.size[1] - ours.size[1]) < 1e-6:
            same.append((k.name, xor_area(ours, k)[0]))
        for align, dy in (("origin", 0.0), ("top", ours.size[1] - k.size[1])):
            area, per = xor_area(ours, k, dy)
            if best is None or area < best[0]:
                best = (area, k.name, align, per)
            if k.name == nearest and align == "origin":
                near_area = area
    assert best is not None, "no kit cells"
    return Result(ours.name, ours.size, same, best[1], best[2], best[0], best[3], nearest, near_area)


def run(ours: list[Shape] | None = None) -> tuple[list[Result], int]:
    from cellkit.cells import REGISTRY, variants
    nearest = {}
    for name, t, _ in variants():
        v = name[len(template.CELL_PREFIX):]
        nearest[name] = getattr(REGISTRY[t], "KIT_CELL", {}).get(v)
    kit = kit_cells()
    ours = ours if ours is not None else library_cells()
    return [compare(s, kit, nearest.get(s.name)) for s in ours], len(kit)


def report(results: list[Result], n_kit: int, seconds: float) -> str:
    lines = [
        "# XOR of library cells against the kit standard cells",
        "",
        "Written by `python -m verify.xor` (do not edit). Layers XORed: Activ, GatPoly, Metal1 "
        f"(merged). Kit: {n_kit} cells of `sg13g2_stdcell` (sizes from its LEF).",
        "",
        f"Same-size pairs (width and height equal): {sum(len(r.same_size) for r in results)}. "
        f"Our row is {template.CELL_HEIGHT:g} um high, the kit's 3.78 um, so every cell is also compared "
        "with every kit cell at aligned origins and with aligned top edges; the smallest XOR area "
        "over all kit cells and both alignments is below. A cell equal to a kit cell would show 0.",
        "",
        "| cell | size (um) | smallest XOR (um^2) | kit cell | alignment | Activ / GatPoly / Metal1 | "
        "XOR vs nearest kit cell (origin) | equal? |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        per = " / ".join(f"{r.best_layers[n]:.2f}" for n in LAYERS)
        near = f"{r.nearest_kit}: {r.nearest_area:.2f}" if r.nearest_area is not None else "-"
        lines.append(f"| {r.cell} | {r.size[0]:g} x {r.size[1]:g} | {r.best_area:.3f} | {r.best_kit} | "
                     f"{r.best_align} | {per} | {near} | {'EQUAL' if r.equal else 'no'} |")
    lines += ["", f"Minimum over the library: {min(r.best_area for r in results):.3f} um^2. "
              f"Run time {seconds:.1f} s.", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--report", type=Path, default=REPO / "reports" / "xor.md")
    args = ap.parse_args(argv)
    t0 = time.time()
    results, n_kit = run()
    text = report(results, n_kit, time.time() - t0)
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(text)
    print(text)
    return 1 if any(r.equal for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
