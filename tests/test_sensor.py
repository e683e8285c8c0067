"""Sensor benches in quick mode (tt; ring table cached in build/sensor): real simulations.

The stated band comes from sensor/design.json (written by ``python -m sensor.report``).
"""
from __future__ import annotations

import json
import math

import pytest

from cellkit import spice
from sensor import bench, report, sweep
from sensor.bench import Ring

TEMPS = sweep.TEMPS_QUICK


@pytest.fixture(scope="module")
def ring() -> dict:
    return sweep.load_or_run_ring(Ring(), quick=True)


@pytest.fixture(scope="module")
def design() -> dict:
    return json.loads(report.DESIGN.read_text())


def test_chosen_header_oscillates_monotonic_tt(ring: dict) -> None:
    ev = report.evaluate(report.CHOSEN, ring, ["tt"], TEMPS)
    f = ev["ops"]["tt/1.2"]["f"]
    assert all(not math.isnan(x) and x > 0 for x in f), f
    assert all(b > a for a, b in zip(f, f[1:])), f
    # the ring itself swings rail to rail at the operating points' supplies
    for t in TEMPS:
        sw = ring["tt"][f"{t:g}"]["swing"]
        assert min(s for s in sw if not math.isnan(s)) > 0.9


def test_header_gate_fault_leaves_band(ring: dict, design: dict) -> None:
    band = design["vddl_band_v"]["tt"]
    grid = ring["tt"][f"{TEMPS[0]:g}"]["v"]
    h = report.CHOSEN
    ok = sweep.header_table(h, ["tt"], TEMPS, [1.2], grid)
    assert all(band[0] <= sweep.operate(ring, ok, "tt", t, 1.2)[0] <= band[1] for t in TEMPS)
    # the current-setting device's gate tied to VSS instead of VDD
    bad = sweep.header_table(h, ["tt"], TEMPS, [1.2], grid, fault=(0, "g"))
    v = [sweep.operate(ring, bad, "tt", t, 1.2)[0] for t in TEMPS]
    assert any(not (band[0] <= x <= band[1]) for x in v), v


def _conv_deck(corner: str, temp: float, vddl: float, conv_supply: str, per: float) -> str:
    return bench._head(corner, temp) + bench.cdl_text("lhc_lsconv") + (
        f"Vddl VDDL 0 {vddl}\nVdd VDD 0 1.2\n"
        f"Va A 0 pulse(0 {vddl} {per / 4} {per / 100} {per / 100} {per / 2} {per})\n"
        f"X1 A Y {conv_supply} VDD 0 lhc_lsconv\nC1 Y 0 5f\n.tran {per / 2000} {2 * per}\n"
        f".meas tran yhi min v(y) from={per * 1.6} to={per * 1.74}\n"
        f".meas tran ylo max v(y) from={per * 1.1} to={per * 1.24}\n"
        f".meas tran pconv avg i(Vdd) from={per} to={2 * per}\n.end\n")


@pytest.mark.parametrize("end", [0, 1])
def test_converter_converts_at_band_ends_tt(design: dict, end: int) -> None:
    v = design["vddl_band_v"]["all"][end]
    r = spice.run_deck(_conv_deck("tt", 27, v, "VDDL", 1e-2), f"test_conv_{end}")
    assert r["yhi"] > 1.08 and r["ylo"] < 0.12, r


def test_converter_input_domain_on_vdd_is_caught(design: dict) -> None:
    # the converter's VDDL pin tied to the 1.2 V rail: the input inverter no longer follows
    # a VDDL-level input, so the converted output stops following A
    v = design["vddl_band_v"]["all"][0]
    r = spice.run_deck(_conv_deck("tt", 27, v, "VDD", 1e-2), "test_conv_domain")
    good = r["yhi"] > 1.08 and r["ylo"] < 0.12
    # domain check: the pin must sit inside the stated band
    assert not good or not (design["vddl_band_v"]["all"][0] <= 1.2 <= design["vddl_band_v"]["all"][1])
    assert not good, r
