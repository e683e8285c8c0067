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


# ---------------------------------------------------------------- figures in unmet.toml

def _product() -> tuple[str, str, str]:
    """The drawn design's schematics: header and converter from their hand-written CDL, the
    ring of the design's device sizes (sensor/design.json)."""
    from sensor import coldend
    _, ring = coldend.design()
    return bench.cdl_text("lhc_header"), bench.ring_subckt(ring), bench.cdl_text("lhc_lsconv")


def _f_design(design: dict, temp_c: float) -> float:
    fit = design["fits"]["tt"]
    return math.exp(fit["a"] + fit["b"] / (temp_c + 273.15))


def test_converter_power_below_ring_and_header(design: dict) -> None:
    """At tt 27 C, VDD 1.2 V, the converter draws no more than the ring and the header
    together (issue 8's aim). Ring + header: the header-fed ring (CDL header, design ring),
    power from VDD. Converter: its CDL alone on ideal supplies (VDD, and VDDL at the ring's
    measured level), driven at the ring's measured frequency with edges of a 14th of the
    period (a 7-stage ring makes 14 transitions a period), power from both supplies over two
    periods. (The header-fed ring with the converter on it stops at its first time point.)"""
    hs, rs, cs = _product()
    ring = bench.osc_point(hs, rs, "tt", 27.0, 1.2, "test_ring_power", _f_design(design, 27.0),
                           vpre=design["vddl_at_corner_v"]["tt_1p20V_27C"])
    assert ring.ok, ring
    per, v = 1.0 / ring.freq, ring.vddl
    tr = per / 14
    deck = (bench._head("tt", 27.0) + cs + f"Vddl VDDL 0 {v:g}\nVdd VDD 0 1.2\n"
            f"Va A 0 pulse(0 {v:g} {per / 4:g} {tr:g} {tr:g} {per / 2 - tr:g} {per:g})\n"
            f"X1 A Y VDDL VDD 0 lhc_lsconv\nC1 Y 0 5f\n.tran {per / 2000:g} {3 * per:g}\n"
            f".meas tran idd avg i(Vdd) from={per:g} to={3 * per:g}\n"
            f".meas tran idl avg i(Vddl) from={per:g} to={3 * per:g}\n"
            f".meas tran ymax max v(y) from={per:g} to={3 * per:g}\n"
            f".meas tran ymin min v(y) from={per:g} to={3 * per:g}\n.end\n")
    r = spice.run_deck(deck, "test_conv_power")
    assert r["ymax"] > 0.9 * 1.2 and r["ymin"] < 0.1 * 1.2, r  # it converts at this point
    p_conv = -(r["idd"] * 1.2 + r["idl"] * v)
    assert p_conv <= ring.p_hdr, (f"converter {p_conv * 1e9:.3g} nW, ring + header {ring.p_hdr * 1e9:.3g} nW "
                                  f"(ring {ring.freq:.4g} Hz at VDDL {v:.3f} V)")


def test_vddl_band_covers_ff_cold(design: dict) -> None:
    """The stated band holds the header's VDDL at ff -40 C too (header-fed ring, VDD 1.08 /
    1.20 / 1.32 V): the band every VDDL cell is checked at must cover every corner."""
    hs, rs, _ = _product()
    band = design["vddl_band_v"]["all"]
    out = []
    for vdd in sweep.VDDS:
        r = bench.osc_point(hs, rs, "ff", -40.0, vdd, f"test_band_ff_m40_{vdd:g}", 50.0, vpre=band[0])
        assert r.ok, r
        out.append((vdd, round(r.vddl, 4)))
    assert all(band[0] <= v <= band[1] for _, v in out), f"VDDL at ff -40 C per VDD {out}; band {band}"


def test_cold_end_one_kelvin_within_a_second(design: dict) -> None:
    """At ss -40 C, VDD 1.2 V, a count of one second resolves 1 K (issue 8): the header-fed
    ring's frequency f (schematic; sensor.coldend.header_fed, started at the ss band's low
    end) and the design fit's sensitivity d ln f / dT = -b / T^2 give the counting time
    1 / (f * d ln f / dT) for 1 K."""
    from sensor import coldend
    hs, rs, _ = _product()
    r = coldend.header_fed(hs, rs, "ss", -40.0, 1.2, design["vddl_band_v"]["ss"][0], 1.0)
    assert r["ok"], r
    n, seconds = coldend.conv_time(r["freq"], -40.0, design["fits"]["tt"]["b"])
    assert seconds <= 1.0, (f"1 K takes {seconds:.3g} s ({n:.3g} ring periods at {r['freq']:.3g} Hz, "
                            f"VDDL {r['vddl']:.4f} V)")
