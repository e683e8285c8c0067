"""Read a KLayout report database (.lyrdb): violation counts per rule, and locations."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path


def violations(path: Path) -> Counter[str]:
    """Items per category (rule name) in one .lyrdb."""
    root = ET.parse(path).getroot()
    counts: Counter[str] = Counter()
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        counts[cat] += 1
    return counts


def items(path: Path) -> list[tuple[str, str, str]]:
    """(rule, cell, geometry text) for every violation."""
    root = ET.parse(path).getroot()
    out = []
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        vals = item.find("values")
        geo = " ".join((v.text or "") for v in vals.iter("value")) if vals is not None else ""
        out.append((cat, cell, geo))
    return out
