"""One arc a cell, re-simulated at one table point and compared with a Liberty file.

The check reads the delay and transition tables from the Liberty TEXT (not from the JSON
the Liberty was written from), so a damaged Liberty file (a delay halved) is caught:

    points = resim.simulate("tt_1p20V_27C")        # ngspice, one deck per cell
    bad = resim.compare(lib_text, points)           # [] when every value is within 10 %

The point is the middle slew and middle load of the cell's first arc; the bench is the
characterisation bench (cellkit.char.bench) with that point's slot and time step.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from . import bench, measure, results, simulate
from .arcs import CellInfo
from .corners import corner as corner_by_name

TOLERANCE = 0.10  # the mission's "within 10 % of its table"


@dataclass
class Point:
    cell: str
    related: str
    pin: str
    i: int  # slew index
    k: int  # load index
    measured: dict[str, float]  # Liberty table name (cell_rise ...) -> seconds


def simulate_points(corner_name: str, names: list[str] | None = None,
                    char_dir: Path = results.LIB, workers: int | None = None,
                    infos: dict[str, CellInfo] | None = None, tag: str = "resim",
                    slot_scale: float = 1.0) -> list[Point]:
    """Re-simulate the first arc of each characterised cell (or of ``names``) at one point.
    ``infos`` replaces the cells' netlists (the extracted ones, cellkit.char.prepost);
    ``slot_scale`` stretches the point's slot and time step (a leakage-limited cell whose
    extracted edge does not finish in the table's slot)."""
    corner = corner_by_name(corner_name)
    char = results.load(corner_name, char_dir)
    infos = infos or {i.name: i for i in simulate.infos()}
    jobs, keys = [], []
    for name, c in sorted(char["cells"].items()):
        if not c["arcs"] or (names and name not in names) or name not in infos:
            continue
        info, a = infos[name], c["arcs"][0]
        arc = next(x for x in info.arcs if x.related == a["related"] and x.pin == a["pin"])
        i, k = len(a["slew"]) // 2, len(a["load"]) // 2
        # the table point's own slot and time step: a leakage-limited converter's delay
        # depends on the time since the previous edge
        hp = a["slot"][i][k] * slot_scale
        deck = bench.deck(info, arc, corner, a["slew"][i], [a["load"][k]], hp, a["slew"][0],
                          [a["tmax"][k] * slot_scale])
        jobs.append((deck, f"{tag}_{corner_name}_{name}"))
        keys.append((name, a, arc, info, i, k, hp))
    out = []
    for (name, a, arc, info, i, k, hp), r in zip(keys, spice.run_many(jobs, workers)):
        st = bench.stimulus(info, arc, a["slew"][i], a["slew"][0])
        v = measure.edge_values(r, info, st, corner, hp, [a["load"][k]])
        got: dict[str, float] = {}
        for e in st.edges:
            if e.pin is not None:
                got[f"cell_{e.out_dir}"] = v[f"delay_{e.tag}"][0]
                got[f"{e.out_dir}_transition"] = v[f"trans_{e.tag}"][0]
        out.append(Point(name, a["related"], a["pin"], i, k, got))
    return out


_CELL = re.compile(r"^\s*cell \((\w+)\) \{")
_PIN = re.compile(r"^\s*pin \((\w+)\) \{")
_RELATED = re.compile(r'^\s*related_pin : "(\w+)";')
_TABLE = re.compile(r"^\s*(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{")
_ROW = re.compile(r'"([-0-9.eE, +]+)"')


def liberty_tables(text: str) -> dict[tuple[str, str, str, str], list[list[float]]]:
    """(cell, related pin, pin, table) -> values [slew][load] in seconds, from our Liberty
    (time_unit 1ns); the first timing group of a (related, pin) pair wins."""
    out: dict[tuple[str, str, str, str], list[list[float]]] = {}
    cell = pin = related = table = None
    rows: list[list[float]] = []
    in_values = False
    for line in text.splitlines():
        if (m := _CELL.match(line)):
            cell, pin, related = m.group(1), None, None
        elif (m := _PIN.match(line)):
            pin, related = m.group(1), None
        elif (m := _RELATED.match(line)):
            related = m.group(1)
        elif (m := _TABLE.match(line)):
            table, rows, in_values = m.group(1), [], False
        elif table and "values" in line:
            in_values = True
        if table and in_values:
            rows += [[float(x) * 1e-9 for x in r.split(",")] for r in _ROW.findall(line)]
            if ");" in line:
                key = (cell, related, pin, table)
                out.setdefault(key, rows)  # type: ignore[arg-type]
                table, in_values = None, False
    return out


def compare(lib_text: str, points: list[Point], tol: float = TOLERANCE) -> list[str]:
    """Every re-simulated value against the Liberty table; one line per value off by > tol."""
    tables = liberty_tables(lib_text)
    bad = []
    for p in points:
        if not p.measured:
            bad.append(f"{p.cell}: no edge measured")
        for table, got in p.measured.items():
            want_t = tables.get((p.cell, p.related, p.pin, table))
            if want_t is None:
                bad.append(f"{p.cell} {p.related}->{p.pin} {table}: not in the Liberty file")
                continue
            want = want_t[p.i][p.k]
            if not math.isfinite(got) or abs(got / want - 1) > tol:
                bad.append(f"{p.cell} {p.related}->{p.pin} {table}[{p.i}][{p.k}]: re-simulated "
                           f"{got:.4g} s, Liberty {want:.4g} s")
    return bad


def halve_one_delay(lib_text: str, cell: str) -> str:
    """Damage for the fault test: every value of the first cell_rise/cell_fall table of
    ``cell`` divided by two."""
    lines = lib_text.splitlines()
    out, in_cell, done, in_table = [], False, False, False
    for line in lines:
        if _CELL.match(line):
            in_cell = _CELL.match(line).group(1) == cell  # type: ignore[union-attr]
        if in_cell and not done and re.match(r"^\s*cell_(rise|fall) \(", line):
            in_table = True
        if in_table and _ROW.search(line) and "index" not in line:
            line = _ROW.sub(lambda m: '"' + ", ".join(f"{float(x) / 2:.5g}" for x in m.group(1).split(",")) + '"', line)
            if ");" in line:
                in_table, done = False, True
        out.append(line)
    if not done:
        raise ValueError(f"no delay table of {cell} found")
    return "\n".join(out) + "\n"
