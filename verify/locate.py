"""Map DRC markers of a placed library back to the cell instance they fall in."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as kdb


def locate(gds: Path, top: str, items: list[tuple[str, str, str]]) -> list[tuple[str, str, str]]:
    layout = kdb.Layout()
    layout.read(str(gds))
    boxes = [(inst.cell.name, inst.dbbox()) for inst in layout.cell(top).each_inst()]
    out = []
    for rule, _, geo in items:
        nums = [float(v) for v in re.findall(r"-?\d+\.?\d*", geo)]
        x, y = nums[0], nums[1]
        hit = next((name for name, b in boxes if b.contains(kdb.DPoint(x, y))), "?")
        for name, b in boxes:
            if name == hit:
                x, y = x - b.left, y - b.bottom
                break
        out.append((rule, hit, f"{geo}  (cell-relative bbox corner: {x:.3f},{y:.3f})"))
    return out


if __name__ == "__main__":
    from .drc import violation_items
    for row in locate(Path(sys.argv[1]), sys.argv[2], violation_items(Path(sys.argv[3])))[:60]:
        print(*row)
