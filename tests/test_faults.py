"""Fault injection: damaged copies of good cells must be caught by the check meant for them,
and the good copies must pass the same check.

* a Metal1 polygon pulled below M1.b -> the kit DRC reports M1.b (one DRC run for every
  DRC case, good copies included);
* the only contact of a node removed, an inner node cut, the AOI21's A1 and B1 swapped at
  device level -> the kit LVS reports a mismatch (LVS runs in parallel);
* a LEF pin rectangle moved off its layout shape -> verify.lefcheck fails;
* the converter's input stage tied to the 1.2 V rail -> verify.truth.domain_failures.

Damaged copies are written under build/faults/.
"""
from __future__ import annotations

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Any, Callable

import klayout.db as kdb
import pytest

from cellkit import cpu_count, tech, template
from cellkit.cells import REGISTRY, variants
from verify import extract, lefcheck, truth
from verify.drc import place_library, run_drc, violation_items
from verify.locate import locate
from verify.lvs import run_lvs
from verify.schematic import render

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import faults  # noqa: E402

JOBS = max(2, cpu_count() or 2)
DRC_CASES = 3  # M1.b damage in this many different cells (one DRC run for all)


def logic_variants() -> list[tuple[str, str, Any]]:
    """Library variants with a logic function, one per cell type first (most distinct
    geometry), then the rest."""
    out = [(n, t, p) for n, t, p in variants() if REGISTRY[t].FUNCTION]
    firsts, rest, seen = [], [], set()
    for v in out:
        (rest if v[1] in seen else firsts).append(v)
        seen.add(v[1])
    return firsts + rest


def damaged(builder: Callable[[kdb.Cell], str], cells: list[tuple[str, str, Any]], count: int,
            prefix: str) -> list[tuple[str, str, Any, kdb.Layout, kdb.Cell, str]]:
    """Up to ``count`` damaged copies: (variant, type, params, layout, cell, description)."""
    out = []
    for name, t, p in cells:
        layout = kdb.Layout()
        cell = faults.fresh(layout, t, p, f"{prefix}_{name}")
        try:
            what = builder(cell)
        except faults.NoSite:
            continue
        out.append((name, t, p, layout, cell, what))
        if len(out) == count:
            break
    return out


# ------------------------------------------------------------------ DRC

@pytest.fixture(scope="module")
def drc_run() -> dict:
    t0 = time.time()
    cases = damaged(faults.m1_spacing_cut, logic_variants(), DRC_CASES, "f_m1b")
    assert cases, "no cell offered a Metal1 pair for the spacing cut"
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cells = []
    for name, t, p, lay, cell, what in cases:
        good = faults.fresh(layout, t, p, f"g_{name}")
        bad = layout.create_cell(cell.name)
        bad.copy_tree(cell)
        cells += [good, bad]
    place_library(layout, cells, "FAULTS_DRC")
    gds = faults.write(layout, "drc_faults")
    out = faults.FAULTS / "drc"
    counts = run_drc(gds, "FAULTS_DRC", out)
    per_cell: dict[str, list[str]] = {c.name: [] for c in cells}
    for rule, cell, _ in locate(gds, "FAULTS_DRC", violation_items(out)):
        per_cell.setdefault(cell, []).append(rule)
    print(f"\nfault DRC: {len(cells)} cells in one run, {time.time() - t0:.1f} s; {dict(counts)}")
    return {"cases": cases, "per_cell": per_cell}


def test_drc_catches_m1_spacing_cut(drc_run: dict) -> None:
    for name, *_, cell, what in drc_run["cases"]:
        rules = drc_run["per_cell"][cell.name]
        assert "M1.b" in rules, f"{cell.name} ({what}): DRC reported {rules}, not M1.b"


def test_drc_good_copies_clean(drc_run: dict) -> None:
    for name, *_ in drc_run["cases"]:
        assert drc_run["per_cell"][f"g_{name}"] == [], f"good {name}: {drc_run['per_cell'][f'g_{name}']}"


# ------------------------------------------------------------------ LVS

def aoi21_variant() -> tuple[str, str, Any] | None:
    for n, t, p in variants():
        mod = REGISTRY[t]
        if {"A1", "A2", "B1"} <= set(mod.PINS) and t.startswith("aoi21"):
            return n, t, p
    return None


def lvs_cases() -> list[tuple[str, str, str, Any, kdb.Layout, kdb.Cell, bool]]:
    """(case, variant, type, params, layout, cell, expected match)."""
    cases = []
    logic = logic_variants()
    for label, builder in (("only_contact", faults.remove_only_contact),
                           ("inner_cut", faults.cut_inner_node)):
        for name, t, p, layout, cell, what in damaged(builder, logic, 1, f"f_{label}"):
            cases.append((f"{label}: {what}", name, t, p, layout, cell, False))
    a = aoi21_variant()
    if a:
        name, t, p = a
        layout = kdb.Layout()
        cell = faults.fresh(layout, t, p, f"f_swap_{name}")
        what = faults.swap_labels(cell, "A1", "B1")
        cases.append((f"swap: {what}", name, t, p, layout, cell, False))
    conv = converters()
    if conv:
        name, t, p = conv[0]
        layout = kdb.Layout()
        cell = faults.fresh(layout, t, p, f"f_domain_{name}")
        what = faults.tie_vddl_to_vdd(cell)
        cases.append((f"domain: {what}", name, t, p, layout, cell, False))
    # the good copies of every damaged cell
    for name in sorted({c[1] for c in cases}):
        t, p = next((t, p) for n, t, p in variants() if n == name)
        layout = kdb.Layout()
        cases.append((f"good {name}", name, t, p, layout, faults.fresh(layout, t, p, f"g_{name}"), True))
    return cases


@pytest.fixture(scope="module")
def lvs_run() -> list[tuple[str, bool, bool]]:
    t0 = time.time()

    def one(case: tuple) -> tuple[str, bool, bool]:
        label, name, t, p, layout, cell, expect = case
        gds = faults.write(layout, cell.name)
        run_dir = faults.FAULTS / "lvs" / cell.name
        run_dir.mkdir(parents=True, exist_ok=True)
        cdl = run_dir / f"{cell.name}.cdl"
        text = render(t, cell.name, p)
        # a template with a fixed subckt name still names our (renamed) copy
        m = re.search(r"^\.SUBCKT\s+(\S+)", text, re.M | re.I)
        if m and m.group(1) != cell.name:
            text = re.sub(rf"\b{re.escape(m.group(1))}\b", cell.name, text)
        cdl.write_text(text)
        return label, expect, run_lvs(gds, cell.name, cdl, run_dir)

    cases = lvs_cases()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        res = list(pool.map(one, cases))
    print(f"\nfault LVS: {len(cases)} runs in {time.time() - t0:.1f} s")
    return res


def test_lvs_verdicts(lvs_run: list[tuple[str, bool, bool]]) -> None:
    wrong = [(label, expect, got) for label, expect, got in lvs_run if expect != got]
    assert not wrong, f"(case, expected match, LVS match): {wrong}"


def test_lvs_only_contact_removed(lvs_run: list[tuple[str, bool, bool]]) -> None:
    hits = [r for r in lvs_run if r[0].startswith("only_contact")]
    assert hits, "no cell offered a node with a single contact"
    assert not any(got for _, _, got in hits)


def test_lvs_inner_node_cut(lvs_run: list[tuple[str, bool, bool]]) -> None:
    hits = [r for r in lvs_run if r[0].startswith("inner_cut")]
    if not hits:
        pytest.fail("no library cell has an inner node on Metal1 to cut "
                    f"(types: {sorted(REGISTRY)})")
    assert not any(got for _, _, got in hits)


def test_lvs_converter_domain(lvs_run: list[tuple[str, bool, bool]]) -> None:
    hits = [r for r in lvs_run if r[0].startswith("domain")]
    if not hits:
        pytest.fail("no split-level converter in the library yet")
    assert not any(got for _, _, got in hits)


def test_lvs_aoi21_swap(lvs_run: list[tuple[str, bool, bool]]) -> None:
    hits = [r for r in lvs_run if r[0].startswith("swap")]
    if not hits:
        pytest.fail("no aoi21 cell in the library yet")
    assert not any(got for _, _, got in hits)


# ------------------------------------------------------------------ LEF

LEF = lefcheck.DEFAULT_LEF


def move_first_signal_pin(text: str, dx: float = 1.0) -> tuple[str, str]:
    """Shift the first RECT of the first non-supply PIN by ``dx`` um; returns (text, pin)."""
    out, pin, done, moved = [], None, False, ""
    for line in text.splitlines():
        tok = line.split()
        if tok[:1] == ["PIN"]:
            pin = tok[1]
        if (not done and pin and pin not in ("VDD", "VSS", "VDDL") and tok[:1] == ["RECT"]):
            x0, y0, x1, y1 = (float(v) for v in tok[1:5])
            line = re.sub(r"RECT.*;", f"RECT {x0 + dx:g} {y0:g} {x1 + dx:g} {y1:g} ;", line)
            done, moved = True, pin
        out.append(line)
    return "\n".join(out) + "\n", moved


def test_lefcheck_good_and_moved_pin() -> None:
    layout = lefcheck.library_layout()
    good = lefcheck.check(LEF, layout)
    assert good and all(not f for f in good.values()), {k: v for k, v in good.items() if v}
    bad_text, pin = move_first_signal_pin(LEF.read_text())
    assert pin, "the LEF has no signal pin to move"
    bad = faults.FAULTS / "moved_pin.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(bad_text)
    res = lefcheck.check(bad, layout)
    failing = {k: v for k, v in res.items() if v}
    assert len(failing) == 1 and any(f".{pin}:" in f for f in next(iter(failing.values()))), failing


def test_lefcheck_size_mismatch() -> None:
    layout = lefcheck.library_layout()
    text = LEF.read_text()
    # the first macro's SIZE one site wider
    m = re.search(r"MACRO (\S+).*?SIZE ([\d.]+) BY", text, re.S)
    assert m
    w = float(m.group(2))
    bad = text[:m.start(2)] + f"{w + template.SITE_WIDTH:g}" + text[m.end(2):]
    path = faults.FAULTS / "wrong_size.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bad)
    res = lefcheck.check(path, layout)
    assert any("SIZE" in f for f in res[m.group(1)]), res[m.group(1)]


# ------------------------------------------------------------------ converter domain

def converters() -> list[tuple[str, str, Any]]:
    """Cells whose inputs are on VDDL and an output on VDD (split-level converters)."""
    out = []
    for n, t, p in variants():
        mod = REGISTRY[t]
        sup = {pin: truth.pin_supply(mod, p, pin) for pin in mod.PINS}
        ins = {sup[k] for k, d in mod.PINS.items() if d == "input"}
        outs = {sup[k] for k, d in mod.PINS.items() if d == "output"}
        if ins == {"VDDL"} and "VDD" in outs:
            out.append((n, t, p))
    return out


def test_converter_input_domain_on_vdd_fails() -> None:
    """The converter's input stage tied to the 1.2 V rail: the domain check (connectivity of
    the extracted netlist) fails; the good copy passes it."""
    for name, t, p in converters():
        mod = REGISTRY[t]
        good = extract.extract_variant(name, t, p)
        assert truth.domain_failures(good, mod, p) == [], name
        layout = kdb.Layout()
        cell = faults.fresh(layout, t, p, f"f_domain_{name}")
        faults.tie_vddl_to_vdd(cell)
        gds = faults.write(layout, cell.name)
        bad = extract.extract(gds, cell.name, faults.FAULTS / "extract" / cell.name)
        fails = truth.domain_failures(bad, mod, p)
        assert fails and any("VDD'" in f for f in fails), (name, fails)
