"""The kit's own Liberty and LEF figures for the datasheets (read where the kit keeps them)."""
from __future__ import annotations

import re
from bisect import bisect_left
from functools import lru_cache
from pathlib import Path

from .. import kit

# our corner -> the kit Liberty at the same process, voltage and temperature (closest)
KIT_CORNER = {"tt_1p20V_27C": "typ_1p20V_25C", "ss_1p08V_125C": "slow_1p08V_125C",
              "ff_1p32V_m40C": "fast_1p32V_m40C"}


def lib_path(corner: str) -> Path | None:
    k = KIT_CORNER.get(corner)
    return kit.path(kit.STDCELL, "lib", f"sg13g2_stdcell_{k}.lib") if k else None


@lru_cache(maxsize=None)
def _text(path: Path) -> str:
    return path.read_text()


def _block(text: str, start: int) -> str:
    """The {...} block whose opening brace follows ``start``."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i:j + 1]
    raise ValueError("unbalanced Liberty")


def _nums(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)]


def _table(block: str, kind: str) -> tuple[list[float], list[float], list[list[float]]] | None:
    m = re.search(rf"\b{kind}\s*\([^)]*\)\s*{{", block)
    if not m:
        return None
    b = _block(block, m.start())
    i1 = _nums(re.search(r"index_1\s*\(([^)]*)\)", b).group(1))
    i2 = _nums(re.search(r"index_2\s*\(([^)]*)\)", b).group(1))
    vals = _nums(re.search(r"values\s*\((.*?)\)\s*;", b, re.S).group(1))
    return i1, i2, [vals[r * len(i2):(r + 1) * len(i2)] for r in range(len(i1))]


def _interp(axis: list[float], x: float) -> tuple[int, float]:
    j = min(max(bisect_left(axis, x), 1), len(axis) - 1)
    return j - 1, (x - axis[j - 1]) / (axis[j] - axis[j - 1])


def lookup(table: tuple[list[float], list[float], list[list[float]]], slew_ns: float, load_pf: float) -> float:
    i1, i2, v = table
    a, fa = _interp(i1, slew_ns)
    b, fb = _interp(i2, load_pf)
    top = v[a][b] * (1 - fb) + v[a][b + 1] * fb
    bot = v[a + 1][b] * (1 - fb) + v[a + 1][b + 1] * fb
    return top * (1 - fa) + bot * fa


def figures(cell: str, corner: str, slew_ns: float, load_pf: float) -> dict[str, float] | None:
    """Area, first-arc delays / transitions (ns) and internal energy (pJ) of a kit cell."""
    p = lib_path(corner)
    if p is None or not p.exists():
        return None
    text = _text(p)
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text)
    if not m:
        return None
    cb = _block(text, m.start())
    out: dict[str, float] = {"area": float(re.search(r"\barea\s*:\s*([\d.]+)", cb).group(1))}
    lk = re.search(r"\bcell_leakage_power\s*:\s*([-\d.eE+]+)", cb)
    if lk:
        out["leakage_nw"] = float(lk.group(1)) * _leak_scale(text)
    t = re.search(r"\btiming\s*\(\s*\)\s*{", cb)
    if t:
        tb = _block(cb, t.start())
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tab = _table(tb, kind)
            if tab:
                out[kind] = lookup(tab, slew_ns, load_pf)
    pw = re.search(r"\binternal_power\s*\(\s*\)\s*{", cb)
    if pw:
        pb = _block(cb, pw.start())
        for kind in ("rise_power", "fall_power"):
            tab = _table(pb, kind)
            if tab:
                out[kind] = lookup(tab, slew_ns, load_pf)
    return out


def _leak_scale(text: str) -> float:
    """Kit leakage_power_unit -> nW."""
    m = re.search(r'leakage_power_unit\s*:\s*"?(\d+)\s*(\w+)"?', text)
    if not m:
        return 1.0
    return float(m.group(1)) * {"pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6}.get(m.group(2), 1.0)
