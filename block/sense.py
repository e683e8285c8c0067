"""Sensing after extraction: the routed, merged sensor block extracted by Magic and simulated
in ngspice over temperature and corner; ring frequency, counter check, fit T = b/(ln f - a).

    python -m block.sense                 # full sweep -> build/block/sense/results.json
    python -m block.sense --quick         # tt at -40, 27, 125 C
    python -m block.sense --counters      # the whole block in one run (non-physical counter flips)
    python -m block.sense --plot          # results.json -> build/block/sense/fit.png

By default the extracted block is simulated in two parts, split at the converted clock
(``partition``): the front end (``front_end``: header, ring, converter and clock buffers; the
counters' clock-pin capacitance kept), then the counters alone (``counter_part``) driven by
each point's RINGCLK edges (``replay_counters``). The whole block in one ngspice run
(``--counters``) takes counter flips that no clock caused (several ripple-counter bits in one
step while bit 0 stays) and stops "timestep too small" (reports/block.md).

What one point simulates (the extracted netlist, flat, every device and every Magic
capacitance, `ext2spice cthresh 0`):
* VDD = 1.2 V at every corner (only the MOS corner changes), VSS = 0.
* The operating point is solved with EN = 0 (ring static, NAND output high), RESET_B = 0
  (counters cleared) and the header node VDDL held at a start value (`.ic`): the header's
  equilibrium VDDL from reports/header.md (schematic study), so the microsecond-to-second
  charging of VDDL through the leakage header is skipped. After the OP, VDDL is free: the
  simulation reports its mean over the first and the last measured period; where it drifted
  more than SETTLE_V the point runs again from the last period's VDDL (the block's own
  equilibrium, below the schematic one by the converter's input leakage).
* RESET_B rises at 2 ns, EN at 3 ns (the ring starts). REFCLK gets 5 falling edges between
  10 and 60 ns (the reference counter must read 5), then stays high.
* The transient runs for a number of expected ring periods (more at warm points) taken from
  the design's tt fit, scaled per corner; if fewer than 2 full periods appear it is rerun
  4x longer.
* Frequency: mean over the full periods of the ring node driving the converter (rising
  crossings of half the local VDDL), the first period after EN left out.
* Counter: at every falling edge of the converter output (ringclk), RCNT decoded a quarter
  period later must equal the number of falling edges so far (mod 256).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Any

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from cellkit import cpu_count, kit, spice, template  # noqa: E402

os.environ["PDK"] = kit.KIT_NAME

BUILD = REPO / "build" / "block"
OUT = BUILD / "sense"
MAGICRC = kit.path(kit.MAGICRC)
TOP = "lhc_sensor"
VDD = template.VDD_NOMINAL
K0 = 273.15
BITS = 8
TEMPS_TT = (-40, -20, 0, 27, 50, 75, 100, 125)
TEMPS_CORNER = (-40, 27, 125)
REF_EDGES = 5
T_EN = 3e-9
EXTRACTED = 0.5
# numerics (issue 6): with ngspice's default step limit (tstop/4000 here) the counter flops
# jumped to their other state on a step that spanned a slow converter edge, and stopped with
# "timestep too small" at a flop node; reltol 1e-4 and a step limit of 1/STEPS_PER_PERIOD of
# the expected ring period fixed both at 75-125 C
RELTOL = 1e-4
STEPS_PER_PERIOD = 400
# VDDL drift (V) from the start value to the last measured period above which a point is run
# again from where VDDL went: the converter's input leakage pulls the block's VDDL 15-30 mV
# below the header's schematic equilibrium at 0-125 C, which moved the ring 2-4 % (27-125 C)
SETTLE_V = 0.005


# ---------------------------------------------------------------- extraction

def extract(gds: Path, out: Path) -> Path:
    """Magic: flatten the merged block, extract it with every coupling and area capacitance
    (`ext2spice cthresh 0`), flat SPICE out. Flattening first: the hierarchical extraction of
    the routed block (thousands of overlapping fill/via instances) took 5 min, flat < 1 min."""
    out.mkdir(parents=True, exist_ok=True)
    spc = out / f"{TOP}_pex.spice"
    tcl = out / "extract.tcl"
    tcl.write_text(f"gds read {gds}\nload {TOP}\nflatten {TOP}_flat\nload {TOP}_flat\n"
                   "extract all\next2spice cthresh 0\n"
                   f"ext2spice -o {spc.name}\nquit -noprompt\n")
    env = kit.env()
    with (out / "magic.log").open("w") as fh:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                       cwd=out, env=env, stdout=fh, stderr=subprocess.STDOUT, check=True)
    if not spc.exists():
        raise RuntimeError(f"Magic wrote no netlist; see {out / 'magic.log'}")
    return spc


def _net(names: set[str], pattern: str, what: str) -> str:
    hits = sorted(n for n in names if re.fullmatch(pattern, n))
    if len(hits) != 1:
        raise LookupError(f"{len(hits)} nets for {what} ({pattern}) in the extracted netlist: {hits[:5]}")
    return hits[0]


def prepare(spc: Path) -> tuple[Path, dict[str, Any]]:
    """The extracted netlist made ngspice-friendly: probed nets renamed to plain names (VDDL,
    RINGA = the ring node into the converter, RINGCLK = converter output), bus brackets to
    underscores, Magic's '**FLOATING' remarks dropped. Returns the file and device/cap counts."""
    text = spc.read_text()
    tokens = set()
    for ln in text.splitlines():
        if ln[:1] in ("X", "C", "R"):
            tokens.update(t for t in ln.split()[1:] if "=" not in t)
    probes = {
        # Magic names an unlabelled net after one subcell pin on it (instance.pin, flat)
        _net(tokens, r"(?:\S+[./])?VDDL", "VDDL"): "VDDL",
        # the last ring node: the start stage's ring input (and the converter's input)
        _net(tokens, r"\S*nand2en\S*[./]A", "ring node into the converter"): "RINGA",
        # the converted ring: the only flop clock that is not a block pin (REFCLK, RCNT[i])
        _net(tokens, r"\S*dfrn\S*[./]CLK", "converter output"): "RINGCLK",
    }
    out_lines = []
    n_dev = n_cap = 0
    for ln in text.splitlines():
        ln = ln.replace("**FLOATING", "")
        if ln[:1] in ("X", "C", "R"):
            parts = ln.split()
            parts = [probes.get(p, p) for p in parts]
            parts = [re.sub(r"\[(\d+)\]", r"_\1", p) if "=" not in p else p for p in parts]
            ln = " ".join(parts)
            n_dev += ln[0] == "X"
            n_cap += ln[0] == "C"
        out_lines.append(ln)
    out_lines, n_merged = merge_parallel(out_lines)
    p = spc.with_name(f"{TOP}_sim.spice")
    p.write_text("\n".join(out_lines) + "\n")
    return p, {"devices": n_dev, "capacitors": n_cap, "probes": probes, "device_lines_after_merge": n_merged}


def merge_parallel(lines: list[str]) -> tuple[list[str], int]:
    """Identical devices in parallel (same model, W, L, and the same gate, bulk and pair of
    source/drain nets) become one instance with m = their count and the mean of their
    S/D areas and perimeters: the same circuit (the 1000 header fingers become 4 instances),
    simulated about 3x faster."""
    groups: dict[tuple, list[dict[str, float]]] = {}
    order: list[tuple] = []
    rest: list[str] = []
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

    def num(v: str) -> float:
        return float(v[:-1]) * units[v[-1]] if v[-1] in units else float(v)
    for ln in lines:
        parts = ln.split()
        if not ln.startswith("X") or len(parts) < 6:
            rest.append(ln)
            continue
        d, g, s_, b, model = parts[1:6]
        kv = dict(t.split("=", 1) for t in parts[6:])
        if set(kv) - {"ad", "pd", "as", "ps", "w", "l"}:
            rest.append(ln)
            continue
        key = (min(d, s_), max(d, s_), g, b, model, kv["w"], kv["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        flip = d != key[0]
        a_d, p_d = num(kv.get("ad", "0")), num(kv.get("pd", "0"))
        a_s, p_s = num(kv.get("as", "0")), num(kv.get("ps", "0"))
        if flip:
            a_d, p_d, a_s, p_s = a_s, p_s, a_d, p_d
        groups[key].append({"ad": a_d, "pd": p_d, "as": a_s, "ps": p_s})
    merged = []
    for k, key in enumerate(order):
        devs = groups[key]
        n = len(devs)
        mean = {q: sum(dv[q] for dv in devs) / n for q in ("ad", "pd", "as", "ps")}
        merged.append(f"XM{k} {key[0]} {key[2]} {key[1]} {key[3]} {key[4]} w={key[5]} l={key[6]} "
                      f"ad={mean['ad']:.4g} pd={mean['pd']:.4g} as={mean['as']:.4g} ps={mean['ps']:.4g} m={n}")
    return rest + merged, len(merged)


SUPPLY_NETS = {"VDD", "VSS", "VDDL", "0"}
COUNTER_SOURCES = ("RINGCLK", "REFCLK", "RESET_B")


def partition(lines: list[str]) -> tuple[set[str], set[str]]:
    """The counters of the extracted block: every device in the forward cone of their inputs
    (gates on RINGCLK, REFCLK or RESET_B, then the nets their channels touch, to a fixed
    point), and the nets only those devices drive. Returns (device lines, nets)."""
    devs = []
    for ln in lines:
        if ln.startswith("X"):
            d, g, s_ = ln.split()[1:4]
            devs.append((ln, d, g, s_))
    removed_nets: set[str] = set()
    removed: set[str] = set()
    frontier = set(COUNTER_SOURCES)
    while frontier:
        new: set[str] = set()
        for ln, d, g, s_ in devs:
            if ln in removed:
                continue
            if g in frontier or d in removed_nets or s_ in removed_nets:
                removed.add(ln)
                new |= {n for n in (d, s_) if n not in SUPPLY_NETS and n not in COUNTER_SOURCES}
        frontier = new - removed_nets
        removed_nets |= new
    return removed, removed_nets


def front_end(lines: list[str], clk_pin_cap: float) -> tuple[list[str], int]:
    """The sensor without its counters (``partition``): header, ring, converter and clock
    buffers. A capacitor to a removed net goes to VSS instead, and RINGCLK keeps the first
    flop's clock-pin capacitance (``clk_pin_cap``, from our Liberty). Used because the full
    block's ngspice run takes non-physical counter flips (reports/block.md) to measure the
    ring, which does not depend on the counters. Returns the lines and the number of devices
    removed."""
    removed, removed_nets = partition(lines)
    out = []
    for ln in lines:
        if ln in removed:
            continue
        if ln.startswith("C"):
            name, a, b, val = ln.split()[:4]
            a, b = ("VSS" if a in removed_nets else a), ("VSS" if b in removed_nets else b)
            if a == b:
                continue
            ln = f"{name} {a} {b} {val}"
        out.append(ln)
    out.append(f"Cclkpin RINGCLK VSS {clk_pin_cap:.4g}")
    return out, len(removed)


def counter_part(lines: list[str]) -> list[str]:
    """The counters alone (``partition``), the complement of ``front_end``: their devices
    and every capacitor on their nets, a capacitor to a front-end net going to VSS instead.
    RINGCLK, REFCLK and RESET_B are inputs, driven by the deck."""
    removed, removed_nets = partition(lines)
    own = removed_nets | set(COUNTER_SOURCES) | {"VDD", "VSS"}
    out = [ln for ln in lines if ln in removed]
    for ln in lines:
        if ln.startswith("C"):
            name, a, b, val = ln.split()[:4]
            if a not in removed_nets and b not in removed_nets:
                continue
            a, b = (a if a in own else "VSS"), (b if b in own else "VSS")
            if a != b:
                out.append(f"{name} {a} {b} {val}")
    return out


# ---------------------------------------------------------------- expectations

def _header_table() -> dict[str, dict[int, float]]:
    """Equilibrium VDDL per corner and temperature from reports/header.md (schematic study)."""
    text = (REPO / "reports" / "header.md").read_text()
    head = re.search(r"^\| corner \|(.*)$", text, re.M)
    temps = [int(t.strip().split()[0]) for t in head.group(1).split("|") if t.strip()]
    out: dict[str, dict[int, float]] = {}
    for m in re.finditer(r"^\| (tt|ss|ff) VDDL \(V\) \|(.*)$", text, re.M):
        vals = [v.strip() for v in m.group(2).split("|") if v.strip()]
        out[m.group(1)] = {t: float(v) for t, v in zip(temps, vals)
                           if v not in ("-", "0") and float(v) > 0}
    return out


def vddl_start(corner: str, temp: float) -> float:
    tab = _header_table()
    row = tab.get(corner) or {}
    if len(row) < 2:
        row = tab["tt"]
    ts = sorted(row)
    if temp <= ts[0]:
        t0, t1 = ts[0], ts[1]
    elif temp >= ts[-1]:
        t0, t1 = ts[-2], ts[-1]
    else:
        t0 = max(t for t in ts if t <= temp)
        t1 = min(t for t in ts if t > temp) if temp not in ts else t0
    if t0 == t1:
        return row[t0]
    return row[t0] + (row[t1] - row[t0]) * (temp - t0) / (t1 - t0)


def f_guess(corner: str, temp: float) -> float:
    d = json.loads((REPO / "sensor" / "design.json").read_text())["fits"]["tt"]
    f = math.exp(d["a"] + d["b"] / (temp + K0))
    # EXTRACTED: the routed block's wiring roughly halves the schematic frequency (measured
    # 1.00 MHz against 2.0 MHz at tt 125 C), so the window is sized from the halved guess
    return f * EXTRACTED * {"tt": 1.0, "ss": 0.25, "ff": 3.0}.get(corner, 1.0)


def periods_wanted(f: float) -> int:
    """Counter edges to check: many where the ring is fast, a few where it is slow."""
    return 40 if f >= 1e5 else 12 if f >= 1e3 else 3


# ---------------------------------------------------------------- one point

COUNT_PROBES = " ".join(f"v(RCNT_{i})" for i in range(BITS)) + " " + " ".join(f"v(FCNT_{i})" for i in range(BITS))


def refclk_pwl() -> str:
    """REF_EDGES falling edges, 10 ns apart from 10 ns on: the reference counter must read
    REF_EDGES."""
    ref = [f"0 {VDD}"]
    for k in range(REF_EDGES):
        t = 10e-9 + k * 10e-9
        ref += [f"{t:.4g} {VDD}", f"{t + 0.1e-9:.4g} 0", f"{t + 5e-9:.4g} 0", f"{t + 5.1e-9:.4g} {VDD}"]
    return " ".join(ref)


def deck(netlist: Path, corner: str, temp: float, tstop: float, data: str,
         tmax: float | None = None, extra: str = "", counters: bool = True,
         v0: float | None = None) -> str:
    v0 = vddl_start(corner, temp) if v0 is None else v0
    cnt = COUNT_PROBES if counters else ""
    tstep = tstop / 4000
    return (f"* {TOP} extracted, {corner} {temp} C\n" + spice.corner_includes(corner)
            + f".include '{Path(netlist).resolve()}'\n.temp {temp}\n.options gmin=1e-18 method=gear {extra}\n"
            f"Vdd VDD 0 {VDD}\nVss VSS 0 0\n"
            f"Ven EN 0 PWL(0 0 {T_EN:.3g} 0 {T_EN + 0.1e-9:.4g} {VDD})\n"
            f"Vrst RESET_B 0 PWL(0 0 2n 0 2.1n {VDD})\n"
            f"Vref REFCLK 0 PWL({refclk_pwl()})\n"
            f".ic v(VDDL)={v0:.4f}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {tstep:.4g} {tstop:.4g}" + (f" 0 {tmax:.4g}" if tmax else "") + "\n"
            f"wrdata {data} v(VDDL) v(RINGA) v(RINGCLK) i(Vdd) {cnt}\n"
            "echo done_ok = 1\n.endc\n.end\n")


def _crossings(t: list[float], y: list[float], level: list[float] | float, rising: bool) -> list[float]:
    out = []
    for k in range(1, len(t)):
        lv0 = level[k - 1] if isinstance(level, list) else level
        lv1 = level[k] if isinstance(level, list) else level
        a, b = y[k - 1] - lv0, y[k] - lv1
        if (a < 0 <= b) if rising else (a > 0 >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * a / (a - b))
    return out


def _word(cols: dict[str, list[float]], bus: str, k: int) -> int:
    return sum(1 << i for i in range(BITS) if cols[f"v({bus}_{i})"][k] > VDD / 2)


def _index_at(t: list[float], x: float) -> int:
    lo, hi = 0, len(t) - 1
    while lo < hi:
        mid = (lo + hi) // 2
        if t[mid] < x:
            lo = mid + 1
        else:
            hi = mid
    return lo


def analyse(path: Path) -> dict[str, Any]:
    with path.open() as fh:
        counters = "v(RCNT_0)" in fh.readline().split()  # a front-end wave has no counters
    names = ["v(VDDL)", "v(RINGA)", "v(RINGCLK)", "i(Vdd)"] + ([f"v(RCNT_{i})" for i in range(BITS)]
                                                              + [f"v(FCNT_{i})" for i in range(BITS)]) * counters
    cols = spice.read_wrdata(path, names)
    t = cols["time"]
    half = [v / 2 for v in cols["v(VDDL)"]]
    rises = [x for x in _crossings(t, cols["v(RINGA)"], half, True) if x > T_EN]
    res: dict[str, Any] = {"t_end": t[-1], "ring_rises": len(rises)}
    if counters:  # the reference counter
        k_ref = _index_at(t, 100e-9)
        res["fcnt"] = _word(cols, "FCNT", k_ref)
        res["fcnt_end"] = _word(cols, "FCNT", len(t) - 1)
    # the ring counter, at every falling edge of the converted ring
    falls = [x for x in _crossings(t, cols["v(RINGCLK)"], VDD / 2, False) if x > T_EN]
    res["ringclk_falls"] = len(falls)
    periods = [b - a for a, b in zip(rises[1:], rises[2:])]  # the first period after EN left out
    if len(rises) >= 3:
        res["f_hz"] = (len(rises) - 2) / (rises[-1] - rises[1])
        res["period_spread"] = (max(periods) - min(periods)) / (sum(periods) / len(periods))
        k0, k1 = _index_at(t, rises[1]), _index_at(t, rises[2])
        k2, k3 = _index_at(t, rises[-2]), _index_at(t, rises[-1])

        def mean(v: list[float], i: int, j: int) -> float:
            num = sum((v[k] + v[k + 1]) / 2 * (t[k + 1] - t[k]) for k in range(i, j))
            return num / (t[j] - t[i])
        res["vddl_first"] = mean(cols["v(VDDL)"], k0, k1)
        res["vddl_last"] = mean(cols["v(VDDL)"], k2, k3)
        res["p_w"] = -VDD * mean(cols["i(Vdd)"], k0, k3)
    else:
        res["f_hz"] = math.nan
    res["vddl_end"] = cols["v(VDDL)"][-1]
    res["ringa_end"] = cols["v(RINGA)"][-1]
    if not counters:
        return res
    res.update(count_check(cols, falls, (1 / res["f_hz"]) if res["f_hz"] == res["f_hz"] else 1e-6))
    return res


def count_check(cols: dict[str, list[float]], falls: list[float], period: float) -> dict[str, Any]:
    """The ring counter read a quarter period after each converter falling edge must equal
    the number of falling edges so far (mod 256)."""
    t = cols["time"]
    seen, bad = [], []
    for n, x in enumerate(falls, 1):
        tx = min(x + 0.25 * period, t[-1])
        if tx < x + 1e-9:  # too close to the end to have settled
            continue
        got = _word(cols, "RCNT", _index_at(t, tx))
        seen.append(got)
        if got != n % (1 << BITS):
            bad.append((n, got))
    return {"rcnt_seen": seen, "rcnt_errors": bad, "rcnt_end": _word(cols, "RCNT", len(t) - 1)}


def fresh_wave(d: Path) -> Path | None:
    """The wave of the deck that last ran in ``d``: one older than its deck.sp is left from an
    earlier run (ngspice stopped before writing this one's) and is no result."""
    wave, deck_sp = d / "wave.txt", d / "deck.sp"
    if wave.exists() and deck_sp.exists() and wave.stat().st_mtime >= deck_sp.stat().st_mtime:
        return wave
    return None


def run_point(netlist: Path, corner: str, temp: float, periods: int | None = None,
              attempts: int = 3, counters: bool = True) -> dict[str, Any]:
    """Simulate one point. Too few ring edges: a four times longer window. An ngspice abort
    ("timestep too small" at a flop node, seen on one CI host at 75 and 100 C but not on
    others): the same window with a step limit half as long; every abort stays recorded.
    VDDL starts at the header's schematic equilibrium; where the block's own load moved it by
    more than SETTLE_V by the last measured period, the point runs again from that VDDL and
    the first run is kept under "unsettled"."""
    name = (f"sense_{corner}_{temp:+d}" + ("" if counters else "_front")).replace("+", "p").replace("-", "m")
    f0 = f_guess(corner, temp)
    n = periods or periods_wanted(f0)
    t0 = time.time()

    def simulate(v0: float) -> dict[str, Any]:
        tstop, tmax = (n + 2.5) / f0, 1 / f0 / STEPS_PER_PERIOD
        errors: list[list[str]] = []
        for attempt in range(attempts):
            d = spice.run_dir(name)
            err = None
            try:
                spice.run_deck(deck(netlist, corner, temp, tstop, "wave.txt", tmax=tmax, v0=v0,
                                    extra=f"reltol={RELTOL}", counters=counters), name)
            except spice.SpiceError as e:  # recorded with the point, never dropped
                err = [spice.abort_note(e)]  # "abort: <ngspice's error lines>"
                errors.append(err)
            wave = fresh_wave(d)
            res = analyse(wave) if wave else {"f_hz": math.nan, "ring_rises": 0}
            res["spice_error"] = err
            if attempt == attempts - 1 or (not err and res["ring_rises"] >= 4):
                break
            if err:
                tmax /= 2
            else:
                tstop *= 4
        res.update({"wave": str(wave) if wave else None, "vddl_start": v0, "tstop_s": tstop, "tmax_s": tmax,
                    "spice_errors_before": errors[:-1] if res["spice_error"] else errors})
        return res

    res = simulate(vddl_start(corner, temp))
    if not res["spice_error"] and abs(res.get("vddl_last", res["vddl_start"]) - res["vddl_start"]) > SETTLE_V:
        first = {k: res.get(k) for k in ("vddl_start", "vddl_last", "f_hz", "ring_rises", "ringclk_falls")}
        res = simulate(round(res["vddl_last"], 4))
        res["unsettled"] = first
    res.update({"corner": corner, "temp_c": temp, "vdd": VDD, "counters": counters,
                "sim_s": round(time.time() - t0, 1)})
    return res


# ---------------------------------------------------------------- counters on the front end's clock

FRONT_NAMES = ["v(VDDL)", "v(RINGA)", "v(RINGCLK)", "i(Vdd)"]


def clock_edge_s(corner: str, temp: float) -> float:
    """0-100 % duration of a replayed clock edge: the slowest 20-80 % transition of the clock
    buffer (lhc_buf_2) at its smallest load in our Liberty results of the nearest corner of the
    same process, as a full ramp (cellkit.char.bench.SLEW_TO_RAMP)."""
    from cellkit.char import bench, results
    name = min((c for c in template.CORNERS if c[1] == corner) or template.CORNERS,
               key=lambda c: abs(c[3] - temp))[0]
    arcs = results.load(name)["cells"][f"{template.CELL_PREFIX}buf_2"]["arcs"]
    worst = max(row[0] for a in arcs for k in ("rise_transition", "fall_transition") for row in a[k])
    return worst * bench.SLEW_TO_RAMP


def clock_pwl(t: list[float], v: list[float], edge: float) -> list[tuple[float, float]]:
    """The front end's RINGCLK as a PWL source: its half-VDD crossings in the extracted
    front end's wave, each made an edge of ``edge`` seconds. The front end's own
    samples around an edge lie up to a step limit apart (microseconds when the ring is slow),
    and a linear interpolation between them made a microseconds-long clock edge that the real
    buffer does not make (a replayed 1.6 us fall stopped ngspice in a flop at tt 0 C)."""
    level = v[0]
    out = [(0.0, level)]
    rises = set(_crossings(t, v, VDD / 2, True))
    for x in sorted(rises | set(_crossings(t, v, VDD / 2, False))):
        if x - edge / 2 <= out[-1][0]:
            continue
        new = VDD if x in rises else 0.0
        out += [(x - edge / 2, level), (x + edge / 2, new)]
        level = new
    return out + [(t[-1], level)]


def replay_deck(netlist: Path, corner: str, temp: float, clk: list[tuple[float, float]], data: str) -> str:
    tstop = clk[-1][0]
    pwl = "\n".join(f"+ {x:.9e} {y:.4f}" for x, y in clk)
    return (f"* {TOP} extracted counters, {corner} {temp} C, RINGCLK replayed from the extracted front end\n"
            + spice.corner_includes(corner)
            + f".include '{Path(netlist).resolve()}'\n.temp {temp}\n.options gmin=1e-18 method=gear reltol={RELTOL}\n"
            f"Vdd VDD 0 {VDD}\nVss VSS 0 0\n"
            f"Vrst RESET_B 0 PWL(0 0 2n 0 2.1n {VDD})\n"
            f"Vref REFCLK 0 PWL({refclk_pwl()})\n"
            f"Vclk RINGCLK 0 PWL(\n{pwl}\n+ )\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {tstop / 4000:.4g} {tstop:.4g}\n"
            f"wrdata {data} v(RINGCLK) i(Vdd) {COUNT_PROBES}\n"
            "echo done_ok = 1\n.endc\n.end\n")


def replay_counters(netlist: Path, point: dict[str, Any]) -> dict[str, Any]:
    """The extracted counters (``counter_part``) driven by the RINGCLK wave of a front-end
    point: the block split in two at the converted clock, each half with its own extracted
    devices and capacitances (a capacitor across the split goes to VSS on both sides). The
    ring counter must count every converter falling edge; the reference counter REF_EDGES."""
    if not point.get("wave"):
        return {"spice_error": ["no front-end wave"], "rcnt_seen": [], "rcnt_errors": []}
    cols = spice.read_wrdata(point["wave"], FRONT_NAMES)
    clk = clock_pwl(cols["time"], cols["v(RINGCLK)"], clock_edge_s(point["corner"], point["temp_c"]))
    name = f"sense_{point['corner']}_{point['temp_c']:+d}_count".replace("+", "p").replace("-", "m")
    t0 = time.time()
    err = None
    try:
        spice.run_deck(replay_deck(netlist, point["corner"], point["temp_c"], clk, "wave.txt"), name)
    except spice.SpiceError as e:  # recorded, never dropped: the point then fails its check
        err = [spice.abort_note(e)]
    wave = fresh_wave(spice.run_dir(name))
    if not wave:
        return {"spice_error": err or ["no wave"], "rcnt_seen": [], "rcnt_errors": [], "clock_points": len(clk)}
    c = spice.read_wrdata(wave, ["v(RINGCLK)", "i(Vdd)"] + COUNT_PROBES.split())
    falls = [x for x in _crossings(c["time"], c["v(RINGCLK)"], VDD / 2, False) if x > T_EN]
    f = point.get("f_hz", math.nan)
    res = count_check(c, falls, 1 / f if f == f else 1e-6)
    res.update({"ringclk_falls": len(falls), "fcnt": _word(c, "FCNT", _index_at(c["time"], 100e-9)),
                "fcnt_end": _word(c, "FCNT", len(c["time"]) - 1), "spice_error": err,
                "clock_points": len(clk), "sim_s": round(time.time() - t0, 1)})
    return res


# ---------------------------------------------------------------- fit, sweep

def fit(points: list[dict[str, Any]]) -> dict[str, Any]:
    """ln f = a + b / T (least squares over 1/T), i.e. T = b / (ln f - a); residual in K."""
    xs = [1 / (p["temp_c"] + K0) for p in points]
    ys = [math.log(p["f_hz"]) for p in points]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    a = my - b * mx
    resid = [b / (y - a) - (p["temp_c"] + K0) for y, p in zip(ys, points)]
    return {"a": a, "b": b, "resid_k": resid, "max_abs_resid_k": max(abs(r) for r in resid)}


def sweep(points: list[tuple[str, int]], gds: Path | None = None, workers: int | None = None,
          periods: int | None = None, attempts: int = 3, counters: bool = True,
          replay: bool = False) -> dict[str, Any]:
    """Extract the routed sensor and simulate ``points``; ``counters=False`` simulates the
    front end alone (front_end: header, ring, converter, clock buffers), and ``replay`` then
    drives the extracted counters with each point's RINGCLK (replay_counters, result under
    the point's "counted")."""
    OUT.mkdir(parents=True, exist_ok=True)
    gds = gds or BUILD / "sensor" / "sensor.gds"
    t0 = time.time()
    spc = extract(gds, OUT / "pex")
    t_ext = time.time() - t0
    net, info = prepare(spc)
    if not counters:
        from cellkit.char import results
        ff = f"{template.CELL_PREFIX}dfrn_1"
        clk_cap = results.load(template.CORNERS[0][0])["cells"][ff]["pins"]["CLK"]["rise_capacitance"]
        lines, info["front_end_removed_devices"] = front_end(net.read_text().splitlines(), clk_cap)
        full = net
        net = net.with_name(f"{TOP}_front.spice")
        net.write_text("\n".join(lines) + "\n")
    with ThreadPoolExecutor(max_workers=workers or cpu_count()) as ex:  # one ngspice a worker
        res = list(ex.map(lambda cp: run_point(net, *cp, periods=periods, attempts=attempts,
                                               counters=counters), points))
        if replay and not counters:
            cnet = full.with_name(f"{TOP}_counters.spice")
            cnet.write_text("\n".join(counter_part(full.read_text().splitlines())) + "\n")
            counted = ex.map(lambda p: replay_counters(cnet, p), res)
            for p, c in zip(res, counted):
                p["counted"] = c
    out: dict[str, Any] = {"gds": str(gds), "extract_s": round(t_ext, 1), "netlist": info,
                           "points": res, "fits": {}}
    for corner in sorted({p["corner"] for p in res}):
        # a point whose ngspice run stopped is not a measurement (its last attempt's partial wave)
        pts = sorted((p for p in res if p["corner"] == corner and p["f_hz"] == p["f_hz"]
                      and not p["spice_error"]), key=lambda p: p["temp_c"])
        if len(pts) >= 2:
            out["fits"][corner] = fit(pts)
    out["total_s"] = round(time.time() - t0, 1)
    return out


def plot(results: Path, png: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    r = json.loads(results.read_text())
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(10, 4))
    for corner, mk in (("tt", "o"), ("ss", "v"), ("ff", "^")):
        pts = sorted((p for p in r["points"] if p["corner"] == corner and p["f_hz"] == p["f_hz"]
                      and not p["spice_error"]), key=lambda p: p["temp_c"])
        if not pts:
            continue
        ax1.semilogy([p["temp_c"] for p in pts], [p["f_hz"] for p in pts], mk + "-", label=corner)
        if corner in r["fits"]:
            fi = r["fits"][corner]
            ax2.plot([p["temp_c"] for p in pts], fi["resid_k"], mk + "-",
                     label=f"{corner}: a={fi['a']:.2f}, b={fi['b']:.0f} K")
    ax1.set_xlabel("T (C)"); ax1.set_ylabel("ring frequency (Hz)"); ax1.grid(True, which="both", alpha=.3)
    ax1.legend(); ax1.set_title(f"extracted lhc_sensor, VDD {VDD:g} V")
    ax2.set_xlabel("T (C)"); ax2.set_ylabel("fit residual (K)"); ax2.grid(True, alpha=.3)
    ax2.legend(fontsize=8); ax2.set_title("T = b / (ln f - a)")
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--quick", action="store_true", help="tt at -40, 27, 125 C only")
    ap.add_argument("--plot", action="store_true", help="plot build/block/sense/results.json")
    ap.add_argument("--workers", type=int, default=cpu_count(), help="parallel ngspice runs")
    ap.add_argument("--counters", action="store_true", help="the whole block, counters included")
    args = ap.parse_args(argv)
    if args.plot:
        plot(OUT / "results.json", OUT / "fit.png")
        print(OUT / "fit.png")
        return 0
    pts = [("tt", t) for t in (TEMPS_CORNER if args.quick else TEMPS_TT)]
    if not args.quick:
        pts += [(c, t) for c in ("ss", "ff") for t in TEMPS_CORNER]
    r = sweep(pts, workers=args.workers, counters=args.counters, replay=not args.counters)
    name = ("quick" if args.quick else "results") + ("_counters" if args.counters else "")
    (OUT / f"{name}.json").write_text(json.dumps(r, indent=1) + "\n")
    for p in r["points"]:
        print(f"{p['corner']} {p['temp_c']:+4d} C  f={p['f_hz']:.4g} Hz  rises={p['ring_rises']} "
              f"VDDL {p['vddl_start']:.3f} -> {p.get('vddl_last')} rcnt_end={p.get('rcnt_end')} "
              f"errors={p.get('rcnt_errors', [])[:3]} fcnt={p.get('fcnt')} abort={p['spice_error']} "
              f"sim={p['sim_s']} s" + (f" | counted {c.get('rcnt_seen')} errors {c.get('rcnt_errors')} "
                                        f"reference {c.get('fcnt')} abort {c.get('spice_error')}"
                                        if (c := p.get("counted")) else ""))
    print(json.dumps(r["fits"], indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
