"""Header exploration, sensor bench and report: ``python -m sensor.report [--quick]``.

Writes reports/header.md (full mode) or build/sensor/header_quick.md (quick mode) and
sensor/design.json (full mode). Method: ring characterised at fixed supplies (f, mean
current), header I(V) from DC sweeps, operating point where the currents meet (see bench.py).

Runs are bounded by count, not seconds (bench.ring_point: window, step limit, counted tries,
bench.RING_POINTS time points a run); an aborted ring run keeps ``abort: <ngspice's message>``
in its point's note. The committed reports/header.md predates this: its study ran with a
300 s wall-clock limit a ring run; of its cold ss/ff '-' gaps, the ff ones were that limit
under load, the ss ones ngspice aborts and an unconverged header I(V) (reports/coldend.md).
It has not been regenerated since.
"""
from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

from cellkit import kit
from sensor import bench, sweep
from sensor.bench import Header, Ring

REPO = bench.REPO
DESIGN = REPO / "sensor" / "design.json"

# Candidates: gate bias (top device first), fingers of 2 um. See Header for the letters.
CANDIDATES = [Header(b, 2.0, 0.45, ng) for b in ("zz", "zd", "vv", "zzz", "dd") for ng in (100, 500)]
CHOSEN = Header("zd", 2.0, 0.45, 500)
LOADS = [0.0, 1e-12, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6]
BAND_MARGIN = 0.010  # V added on each side of the simulated spread


def evaluate(h: Header, ring: dict, corners: list[str], temps: list[float]) -> dict:
    """Operating points of header + ring for every corner, temperature and VDD."""
    grid = ring[corners[0]][f"{temps[0]:g}"]["v"]
    hiv = sweep.header_table(h, corners, temps, sweep.VDDS, grid)
    ops: dict[str, dict[str, list[float]]] = {}
    for c in corners:
        for vdd in sweep.VDDS:
            pts = [sweep.operate(ring, hiv, c, t, vdd) for t in temps]
            ops[f"{c}/{vdd:g}"] = {"vddl": [p[0] for p in pts], "f": [p[1] for p in pts],
                                   "i": [p[2] for p in pts]}
    res: dict = {"label": h.label(), "ops": ops, "temps": temps}
    nom = {c: ops[f"{c}/1.2"] for c in corners}
    res["osc_all"] = all(not math.isnan(f) for o in ops.values() for f in o["f"])
    res["monotonic"] = all(all(b > a for a, b in zip(o["f"], o["f"][1:])) for o in ops.values()
                           if res["osc_all"])
    fits = {}
    for c in corners:
        if all(not math.isnan(f) for f in nom[c]["f"]):
            a, b, worst, _ = bench.fit_T(temps, nom[c]["f"])
            # line sensitivity: apparent temperature through this corner's own fit
            dts = []
            for k, t in enumerate(temps):
                for vdd in (1.08, 1.32):
                    fo = ops[f"{c}/{vdd:g}"]["f"][k]
                    if not math.isnan(fo):
                        dts.append(abs(bench.apparent_dT(nom[c]["f"][k], fo, a, b)))
            fits[c] = {"a": a, "b": b, "resid_K": worst, "line_K": max(dts) if dts else math.nan}
    res["fits"] = fits
    res["f_cold_ss"] = nom["ss"]["f"][0] if "ss" in nom else nom[corners[0]]["f"][0]
    res["power_27_tt"] = _at(nom[corners[0]]["i"], temps, 27.0) * bench.VDD_NOM
    vl = [v for o in ops.values() for v in o["vddl"] if 0 < v < math.inf]
    res["vddl_range"] = [min(vl), max(vl)] if vl else [math.nan, math.nan]
    res["area_um2"] = h.height * h.par * h.ng * h.w * (h.l + 0.6)  # rough: gate pitch ~ L + 0.6 um
    return res


def _at(xs: list[float], temps: list[float], t: float) -> float:
    return xs[temps.index(t)] if t in temps else xs[len(xs) // 2]


def vddl_at_corners(ev: dict, band_all: list[float]) -> dict[str, float]:
    """The header's VDDL at each library corner (process, VDD, temperature of
    template.CORNERS), for the characterisation. A corner the sweep did not solve (a cold
    ss/ff point the committed study left blank: reports/coldend.md) takes the low end of the
    whole band: the slowest VDDL the cells are stated to work at; the Liberty says so through
    ``vddl_source``."""
    from cellkit import template
    out = {}
    for name, process, vdd, temp in template.CORNERS:
        op = ev["ops"].get(f"{process}/{vdd:g}")
        v = math.nan
        if op is not None and temp in ev["temps"]:
            v = op["vddl"][ev["temps"].index(temp)]
        out[name] = round(v, 3) if 0 < v < math.inf else band_all[0]
    return out


def bands(ev: dict, corners: list[str]) -> dict[str, list[float]]:
    """Per-corner band (all temperatures and VDDs, margin added) and the union 'all'."""
    out = {}
    for c in corners:
        v = [x for vdd in sweep.VDDS for x in ev["ops"][f"{c}/{vdd:g}"]["vddl"] if 0 < x < math.inf]
        out[c] = [round(min(v) - BAND_MARGIN, 3), round(max(v) + BAND_MARGIN, 3)]
    out["all"] = [min(b[0] for b in out.values()), max(b[1] for b in out.values())]
    return out


def fault_matrix(h: Header, ring: dict, band: list[float], corner: str, temps: list[float]) -> list[dict]:
    """Each device gate tied to each wrong node: VDDL at every temperature vs the band."""
    grid = ring[corner][f"{temps[0]:g}"]["v"]
    rows = []
    for i in range(h.height):
        for node in "zdvlmg":
            if _gate_node(h, i, node) == _gate_node(h, i, h.bias[i]):
                continue  # the same net under another name: not a fault
            hiv = sweep.header_table(h, [corner], temps, [1.2], grid, fault=(i, node))
            v = [sweep.operate(ring, hiv, corner, t, 1.2)[0] for t in temps]
            out = any(not (band[0] <= x <= band[1]) for x in v if not math.isnan(x))
            rows.append({"device": i, "gate_to": node, "vddl": v, "caught": out})
    return rows


def _gate_node(h: Header, i: int, code: str) -> str:
    nodes = ["VDD"] + [f"m{k}" for k in range(1, h.height)] + ["VDDL"]
    return {"z": nodes[i], "d": nodes[i + 1], "v": "VDD", "l": "VDDL",
            "m": nodes[1] if h.height > 1 else nodes[i + 1], "g": "VSS"}[code]


def load_table(h: Header, corners: list[str], temps: list[float]) -> dict[str, list[float]]:
    """VDDL of the header alone against a DC sink: header I(V) on a fine grid, inverted."""
    grid = [round(0.01 * k, 3) for k in range(0, 101)]  # 0 .. 1.0 V (below every VDD)
    hiv = sweep.header_table(h, corners, temps, sweep.VDDS, grid)
    out: dict[str, list[float]] = {}
    for key, iv in hiv.items():
        row = []
        for il in LOADS:
            # header current falls with V: first grid point where it drops below the sink
            if any(math.isnan(x) for x in iv):
                row.append(math.nan)
                continue
            v = next((grid[k] for k in range(len(grid)) if iv[k] <= il), math.inf)
            row.append(v)
        # the header's available current at a few outputs: where the sink table flips
        row += [iv[grid.index(x)] for x in (0.25, 0.35, 0.45)]
        out[key] = row
    return out


def conv_check(band: list[float], corners: list[str], temps: list[float], ev: dict) -> list[dict]:
    """Converter driven by a VDDL-level square wave at the ring's own frequency at that corner
    and temperature (header-fed operating point, VDD 1.2 V), at both ends of the whole band:
    output swing over periods 3-4 and power drawn from VDD (and VDDL) over periods 2-4."""
    from cellkit import spice
    conv = bench.cdl_text("lhc_lsconv")
    decks, keys = [], []
    for c in corners:
        for t in temps:
            f = ev["ops"][f"{c}/1.2"]["f"][ev["temps"].index(t)]
            if math.isnan(f):
                continue
            per = 1.0 / f
            tr = per / 20
            for v in band:
                d = bench._head(c, t) + conv + (
                    f"Vddl VDDL 0 {v}\nVdd VDD 0 1.2\n"
                    f"Va A 0 pulse(0 {v} {per / 4} {tr} {tr} {per / 2 - tr} {per})\n"
                    "X1 A Y VDDL VDD 0 lhc_lsconv\nC1 Y 0 5f\n"
                    f".tran {per / 400} {4 * per}\n"
                    f".meas tran yhi max v(y) from={per * 3} to={per * 4}\n"
                    f".meas tran ylo min v(y) from={per * 3} to={per * 4}\n"
                    f".meas tran pconv avg i(Vdd) from={2 * per} to={4 * per}\n"
                    f".meas tran pl avg i(Vddl) from={2 * per} to={4 * per}\n.end\n")
                decks.append((d, f"conv_{c}_{t:g}_{v:g}"))
                keys.append((c, t, v, f))
    out = []
    for (c, t, v, f), r in zip(keys, spice.run_many(decks, workers=sweep.WORKERS)):
        hi, lo = r.get("yhi", math.nan), r.get("ylo", math.nan)
        out.append({"corner": c, "temp": t, "vddl": v, "f": f, "y_high": hi, "y_low": lo,
                    "p_nw": (-r.get("pconv", math.nan) * 1.2 - r.get("pl", math.nan) * v) * 1e9,
                    "ok": hi > 0.9 * 1.2 and lo < 0.1 * 1.2,
                    **({"note": r["_abort"]} if "_abort" in r else {})})  # kept: "abort: <message>"
    return out


def verify(ev: dict, corner: str, temps: list[float]) -> list[dict]:
    """Header-fed transients from the CDL netlists (header + ring + converter), started from
    the equilibrium VDDL: checks the method and shows what the converter's load costs."""
    from concurrent.futures import ThreadPoolExecutor
    hs, rs, cs = bench.cdl_text("lhc_header"), bench.ring_subckt(Ring()), bench.cdl_text("lhc_lsconv")
    o = ev["ops"][f"{corner}/1.2"]
    jobs = []
    for t in temps:
        k = ev["temps"].index(t)
        if 0 < o["vddl"][k] < math.inf:
            for with_conv in (False, True):
                jobs.append((t, o["vddl"][k], o["f"][k], with_conv))
    def run(j: tuple) -> dict:
        t, v, f, wc = j
        r = bench.osc_point(hs, rs, corner, t, 1.2, f"verify_{corner}_{t:g}_{int(wc)}", f,
                            conv_sub=cs if wc else "", vpre=v)
        return {"temp": t, "conv": wc, "f_eq": f, "vddl_eq": v, **r.as_dict()}
    with ThreadPoolExecutor(sweep.WORKERS) as ex:
        return list(ex.map(run, jobs))


def _fmt(x: float, unit: str = "") -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    if x == math.inf:
        return "above grid"
    return f"{x:.3g}{unit}"


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--quick", action="store_true", help="tt only, 3 temperatures")
    a = ap.parse_args()
    kit.require()  # before build/sensor, even when the ring table is cached there
    corners = ["tt"] if a.quick else ["tt", "ss", "ff"]
    temps = sweep.TEMPS_QUICK if a.quick else sweep.TEMPS_FULL
    ring_p = Ring()
    ring = sweep.load_or_run_ring(ring_p, a.quick)
    cands = CANDIDATES  # header DC sweeps are cheap; the ring table is shared
    evs = {h.label(): evaluate(h, ring, corners, temps) for h in cands}
    ev = evs[CHOSEN.label()]
    bd = bands(ev, corners)
    faults = fault_matrix(CHOSEN, ring, bd["tt"], "tt", temps)
    loads = load_table(CHOSEN, corners, [-40.0, 0.0, 27.0, 85.0, 125.0])
    conv = conv_check(bd["all"], corners, [-40.0, 27.0, 125.0], ev)
    ver = verify(ev, "tt", [-40.0, 27.0, 125.0])
    L: list[str] = []
    w = L.append
    w("# Leakage header, ring and split-level converter (schematic level, ngspice)\n")
    w(f"Generated by `python -m sensor.report{' --quick' if a.quick else ''}`; numbers from the kit's "
      "PSP models, gmin = 1e-18. Method: the ring is simulated at fixed supplies (frequency, mean "
      "current); the header's I(V) comes from DC sweeps; the header-fed operating point is where "
      "the two currents meet (interpolated on a 50 mV grid).\n")
    h = CHOSEN
    w("## Chosen\n")
    w(f"- Header `{h.label()}`: {h.height} sg13_hv_pmos in series, top gate = source = VDD "
      f"(Vgs = 0, sets the current, saturated so VDD barely matters), bottom diode-connected "
      f"(gate = drain = VDDL); each {h.ng} fingers x {h.w} um, L = {h.l} um, body = own source "
      "(own NWell per device).")
    w(f"- Ring: {ring_p.flavour} devices, NMOS W/L = {ring_p.wn}/{ring_p.l} um, PMOS W/L = "
      f"{ring_p.wp}/{ring_p.l} um (NAND2 start stage NMOS 2 x {ring_p.wn} um), "
      f"{ring_p.cnode * 1e15:g} fF per node.")
    w(f"- Stated VDDL band (every VDDL-domain cell must work in it): **{bd['all'][0]:.3f} - "
      f"{bd['all'][1]:.3f} V**; per corner: " +
      ", ".join(f"{c} {bd[c][0]:.3f}-{bd[c][1]:.3f} V" for c in corners) + ".")
    w(f"- Cold end at {'ss' if 'ss' in corners else 'tt'} -40 C: {_fmt(ev['f_cold_ss'], ' Hz')} "
      f"(one ring period = one conversion window with a reference-clock counter).")
    w("- Fit residual / line sensitivity (VDD 1.08 and 1.32 vs 1.20 V, each corner's own fit): " +
      "; ".join(f"{c}: {f['resid_K']:.2f} K / {f['line_K']:.2f} K" for c, f in ev["fits"].items()))
    w(f"- Header + ring power at 27 C tt: {_fmt(ev['power_27_tt'], ' W')}\n")
    w("## Frequency and VDDL against temperature (VDD = 1.2 V)\n")
    w("| corner | " + " | ".join(f"{t:g} C" for t in temps) + " |")
    w("|---" * (len(temps) + 1) + "|")
    for c in corners:
        o = ev["ops"][f"{c}/1.2"]
        w(f"| {c} f (Hz) | " + " | ".join(_fmt(x) for x in o["f"]) + " |")
        w(f"| {c} VDDL (V) | " + " | ".join(_fmt(x) for x in o["vddl"]) + " |")
        w(f"| {c} P (W) | " + " | ".join(_fmt(x * 1.2) for x in o["i"]) + " |")
    w("\n## Candidates (header + the same ring)\n")
    w("| header | oscillates everywhere | monotonic | f ss -40 C (Hz) | VDDL range (V) | "
      "fit resid tt (K) | line sens. max (K) | P 27 C tt (W) | area (um2, rough) |")
    w("|---|---|---|---|---|---|---|---|---|")
    for lab, e in evs.items():
        fr = e["fits"].get("tt", {})
        ls = max((f["line_K"] for f in e["fits"].values()), default=math.nan)
        w(f"| {lab} | {e['osc_all']} | {e['monotonic']} | {_fmt(e['f_cold_ss'])} | "
          f"{_fmt(e['vddl_range'][0])}-{_fmt(e['vddl_range'][1])} | {_fmt(fr.get('resid_K', math.nan))} | "
          f"{_fmt(ls)} | {_fmt(e['power_27_tt'])} | {e['area_um2']:.0f} |")
    w("\n## What failed and why\n")
    w("- Zero-Vgs stacks (`zz`, `zzz`): best line sensitivity, but every single gate fault that "
      "turns a device on is hidden: the other device still sets the current (VDDL moves a few mV, "
      "far inside any band). Measured in the header I(V): faults change the current by 1.02-1.13x.")
    w("- `vv` (both gates at VDD): every fault is visible but only as a 1.2-1.9x current change "
      "(~10-20 mV of VDDL), smaller than the band's spread over temperature.")
    w("- `dd` (diode stack): VDDL follows VDD one to one; the current moves 0.13x-7.7x at -40 C for "
      "VDD +-10 %: large apparent-temperature error.")
    w("- Chosen `zd`: the zero-Vgs top device sets the current (line sensitivity as zz); any wrong "
      "gate on it (VSS, VDDL, middle node, own drain) turns it on and drives VDDL out of the band "
      "by hundreds of mV. The diode-connected bottom device is redundant for faults that turn it on "
      "(gate to VSS, its own source, middle node): those are NOT caught; gate to VDD is caught.")
    w("- Converter: a plain cross-coupled shifter cannot be pulled down from 0.15-0.3 V gates; the "
      "first leakage-limited version (hv input inverter, 2 um limiter) failed at ss -40 C (the high "
      "side stuck at 0.58 V: stacked-NMOS off-leakage equal to the limiter's). Fixed with an lv "
      "input inverter, 0.8 um stacked NMOS and 4 um limiters.")
    w("- The equilibrium method ignores VDDL ripple; one header-fed transient check per corner "
      "is still to be added (the fully self-consistent transient from a static start needs "
      "minutes per point, because VDDL starts near VDD with a static ring).")
    w("\n## Fault: one header gate tied to a wrong node (tt, VDD 1.2 V, against the tt band)\n")
    w("Letters: z = own source, d = own drain, v = VDD, l = VDDL, m = middle node, g = VSS.\n")
    w("| device (0 = top) | gate to | VDDL over " + ", ".join(f"{t:g}" for t in temps) + " C | caught |")
    w("|---|---|---|---|")
    for r in faults:
        w(f"| {r['device']} | {r['gate_to']} | " + ", ".join(_fmt(x) for x in r["vddl"]) +
          f" | {'yes' if r['caught'] else 'NO'} |")
    w("\n## VDDL of the header alone against a DC sink (V)\n")
    w("The header is a current source: with a DC sink below its available current VDDL rises "
      "towards VDD, above it VDDL collapses to 0. The last three columns give that available "
      "current (A) at VDDL = 0.25 / 0.35 / 0.45 V.\n")
    w("| corner/temp/VDD | " + " | ".join(f"{il:g} A" for il in LOADS) + " | I@0.25 | I@0.35 | I@0.45 |")
    w("|---" * (len(LOADS) + 4) + "|")
    for k, row in loads.items():
        n = len(LOADS)
        w(f"| {k} | " + " | ".join("> 1.0" if v == math.inf else _fmt(v) for v in row[:n]) + " | "
          + " | ".join(_fmt(x) for x in row[n:]) + " |")
    w("\n## Check: header-fed transients from the CDL netlists (tt, VDD 1.2 V)\n")
    w("Started at the equilibrium VDDL, about 8 periods. Without the converter this checks the "
      "equilibrium method; with it, the converter's input load (gate capacitance on the ring "
      "output, its VDDL-domain inverter's leakage on VDDL) and its power in the sensor.\n")
    w("| temp | converter | f equilibrium | f transient | VDDL eq. | VDDL mean (min-max) | "
      "P header+ring (W) | P converter (W) | converter output full swing |")
    w("|---|---|---|---|---|---|---|---|---|")
    for r in ver:
        w(f"| {r['temp']:g} | {'yes' if r['conv'] else 'no'} | {_fmt(r['f_eq'])} | {_fmt(r['freq'])} | "
          f"{_fmt(r['vddl_eq'])} | {_fmt(r['vddl'])} ({_fmt(r['vddl_min'])}-{_fmt(r['vddl_max'])}) | "
          f"{_fmt(r['p_hdr'])} | {_fmt(r['p_conv'])} | {r['conv_ok'] if r['conv'] else '-'}"
          f"{'' if r['ok'] else ' (' + (r['note'] or 'failed') + ')'} |")
    w("\n## Converter at the band ends (VDDL-level square input at the ring's frequency there, "
      "5 fF load)\n")
    w("Power = VDD and VDDL supplies, averaged over two periods (mostly crowbar current in the "
      "output inverter while the leakage-limited pull-up raises Z slowly).\n")
    w("| corner | temp | f (Hz) | VDDL | Y high | Y low | P (nW) | ok |")
    w("|---|---|---|---|---|---|---|---|")
    for r in conv:
        w(f"| {r['corner']} | {r['temp']:g} | {_fmt(r['f'])} | {r['vddl']:.3f} | {_fmt(r['y_high'])} | "
          f"{_fmt(r['y_low'])} | {_fmt(r['p_nw'])} | {r['ok']}{' (' + r['note'] + ')' if r.get('note') else ''} |")
    text = "\n".join(L) + "\n"
    # design.json and the report carry the mode; a full run replaces a quick one
    full_exists = DESIGN.exists() and json.loads(DESIGN.read_text()).get("mode") == "full"
    if a.quick and full_exists:
        out = REPO / "build" / "sensor" / "header_quick.md"
    else:
        out = REPO / "reports" / "header.md"
        if a.quick:
            text = ("> QUICK MODE: tt only, -40/27/125 C. The full tt/ss/ff sweep "
                    "(`make header-table`) replaces this file.\n\n" + text)
        DESIGN.write_text(json.dumps({
            "mode": "quick" if a.quick else "full",
            "header": {"bias": h.bias, "height": h.height, "fingers": h.ng, "finger_w_um": h.w,
                       "l_um": h.l, "parallel": h.par, "device": "sg13_hv_pmos",
                       "total_w_um_per_device": h.ng * h.w},
            "ring": {"flavour": ring_p.flavour, "nmos_w_um": ring_p.wn, "pmos_w_um": ring_p.wp,
                     "l_um": ring_p.l, "nand2_nmos_w_um": 2 * ring_p.wn, "node_cap_f": ring_p.cnode},
            "vddl_band_v": bd, "vddl_at_corner_v": vddl_at_corners(ev, bd["all"]),
            "f_cold_ss_hz": ev["f_cold_ss"],
            "fits": ev["fits"]}, indent=1) + "\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
