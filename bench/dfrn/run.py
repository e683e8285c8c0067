"""Run the dfrn benches (pre-layout, from the hand-written CDL) and report.

    python -m bench.dfrn.run function [--corners tt:27,ss:125 ...]
    python -m bench.dfrn.run counter  [--corners ...]      (fastest clock the counter counts)
    python -m bench.dfrn.run counter --extracted [--corners ss:125,ff:-40]
    python -m bench.dfrn.run power [--corners tt:27]   (energy per clock cycle, leakage)

``--extracted``: the eight flops are the Magic extraction of the dfrn_1 layout
(``verify.extract``, every coupling capacitance); the counter counts two bursts of 130 edges
at the ring's highest frequency (``ring_fmax``: the largest f in reports/header.md), and
the counter's own fastest clock is searched as for the pre-layout bench.

Function: every corner of tt/ss/ff x -40/27/125 C by default; the flop passes when Q and QN
match the reference model at every check time (Q above 80 % / below 20 % of the supply).
Figures: clock-to-Q (Q rising and falling, 50 % of CLK fall to 50 % of Q), reset-to-Q
(50 % of RESET_B fall to 50 % of Q), Q rise/fall time (20-80 %), 5 fF on Q and QN.
"""
from __future__ import annotations

import argparse
import json
import math
from dataclasses import asdict, dataclass, field

from pathlib import Path

from cellkit import spice
from cellkit.cells import dfrn
from verify import extract
from . import decks

CORNERS = [(c, t) for c in ("tt", "ss", "ff") for t in (-40.0, 27.0, 125.0)]


@dataclass
class FunctionResult:
    corner: str
    temp: float
    ok: bool
    errors: list[str] = field(default_factory=list)
    clk_q_rise_ps: float = math.nan
    clk_q_fall_ps: float = math.nan
    reset_q_ps: float = math.nan
    q_rise_ps: float = math.nan
    q_fall_ps: float = math.nan


def crossing(t: list[float], y: list[float], level: float, after: float, rising: bool) -> float:
    """First time after ``after`` where y crosses ``level`` in the given direction."""
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = y[i - 1], y[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
    return math.nan


def value_at(t: list[float], y: list[float], when: float) -> float:
    for i in range(1, len(t)):
        if t[i] >= when:
            return y[i - 1] + (y[i] - y[i - 1]) * (when - t[i - 1]) / (t[i] - t[i - 1])
    return y[-1]


def function_point(corner: str, temp: float) -> FunctionResult:
    st = decks.stimulus()
    name = f"dfrn_func_{corner}_{temp:g}"
    spice.run_deck(decks.function_deck(corner, temp, st=st), name)
    w = spice.read_wrdata(spice.run_dir(name) / "wave.txt", ["clk", "d", "rb", "q", "qn"])
    return analyse_function(w, st, corner, temp)


def analyse_function(w: dict[str, list[float]], st: decks.Stimulus, corner: str,
                     temp: float) -> FunctionResult:
    vdd = decks.SUPPLY[corner]
    res = FunctionResult(corner, temp, True)
    t = w["time"]
    for tc in decks.check_times(st):
        want = decks.expected_q(st, tc)
        for node, exp in (("q", want), ("qn", 1 - want)):
            v = value_at(t, w[node], tc)
            got = 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None
            if got != exp:
                res.ok = False
                res.errors.append(f"{node} at {tc * 1e9:.2f} ns: {v:.3f} V, want {exp}")
    half = vdd / 2
    edges = st.falling_edges()
    # Q rises at edge 1 (D = 1 after the reset) and falls at edge 3 (D = 0)
    tr = crossing(t, w["q"], half, edges[1] - 1e-12, True)
    res.clk_q_rise_ps = (tr - crossing(t, w["clk"], half, edges[1] - st.period / 8, False)) * 1e12
    tf = crossing(t, w["q"], half, edges[3] - 1e-12, False)
    res.clk_q_fall_ps = (tf - crossing(t, w["clk"], half, edges[3] - st.period / 8, False)) * 1e12
    t_rb = st.rb[2][0]  # the reset pulse while CLK is high, Q = 1
    res.reset_q_ps = (crossing(t, w["q"], half, t_rb, False)
                      - crossing(t, w["rb"], half, t_rb - 1e-12, False)) * 1e12
    res.q_rise_ps = (crossing(t, w["q"], 0.8 * vdd, edges[1], True)
                     - crossing(t, w["q"], 0.2 * vdd, edges[1], True)) * 1e12
    res.q_fall_ps = (crossing(t, w["q"], 0.2 * vdd, edges[3], False)
                     - crossing(t, w["q"], 0.8 * vdd, edges[3], False)) * 1e12
    res.errors = res.errors[:10]
    return res


def run_function(points: list[tuple[str, float]]) -> list[FunctionResult]:
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor() as ex:
        return list(ex.map(lambda ct: function_point(*ct), points))


# ----------------------------------------------------------------- counter

def counter_point(corner: str, temp: float, freq: float, bursts: tuple[int, ...] = (130, 130),
                  sub: extract.Subckt | None = None) -> tuple[bool, list[int]]:
    """Does the ripple counter count the bursts of edges at ``freq``? Returns the counts read.
    ``sub``: the extracted flop (default: the CDL)."""
    deck, samples = decks.counter_deck(corner, temp, freq, bursts, sub=sub)
    tag = "x" if sub is not None else ""
    name = f"dfrn_cnt{tag}_{corner}_{temp:g}_{freq / 1e6:.3f}M_{'-'.join(map(str, bursts))}"
    spice.run_deck(deck, name)
    names = [f"q{i}" for i in range(8)]
    w = spice.read_wrdata(spice.run_dir(name) / "wave.txt", names)
    vdd = decks.SUPPLY[corner]
    counts = []
    for ts in samples:
        bits = [value_at(w["time"], w[n], ts) for n in names]
        if any(0.2 * vdd < b < 0.8 * vdd for b in bits):
            counts.append(-1)
            continue
        counts.append(sum(1 << i for i, b in enumerate(bits) if b > vdd / 2))
    return counts == wanted(bursts), counts


def wanted(bursts: tuple[int, ...]) -> list[int]:
    out, total = [], 0
    for n in bursts:
        total += n
        out.append(total % 256)
    return out


_SUB: dict[str, extract.Subckt] = {}


def extracted(p: dfrn.DfrnParams | None = None) -> extract.Subckt:
    """The dfrn_1 layout (rebuilt from the generator) extracted with Magic, in its own
    directory build/extract/dfrn_counter/ (cached per process)."""
    if "sub" not in _SUB:
        name = "lhc_dfrn_1"
        work = extract.BUILD / "dfrn_counter"
        gds = extract.library_gds("dfrn", p or dfrn.DfrnParams(), name, work)
        _SUB["sub"] = extract.extract(gds, name, work)
    return _SUB["sub"]


HEADER_REPORT = Path(__file__).resolve().parents[2] / "reports" / "header.md"


def ring_fmax() -> float:
    """The ring's highest frequency over every corner and temperature: the largest number
    in the ``f (Hz)`` rows of reports/header.md (6.48 MHz, ff 125 C, when this was written)."""
    best = 0.0
    for line in HEADER_REPORT.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) > 1 and cells[0].endswith(" f (Hz)"):
            for c in cells[1:]:
                try:
                    best = max(best, float(c))
                except ValueError:
                    pass  # "-": no oscillation found at that point
    if best <= 0:
        raise RuntimeError(f"no ring frequency in {HEADER_REPORT}")
    return best


def fastest_clock(corner: str, temp: float, lo: float = 0.5e9, hi: float = 8e9,
                  steps: int = 5, sub: extract.Subckt | None = None) -> tuple[float, list[int]]:
    """Fastest input clock the counter counts: bisect (geometrically) with a short burst of
    24 edges (the first stages see the full rate), then confirm with the two full bursts
    (every bit toggles, the count wraps), stepping down 10 % until they pass."""
    short = (24,)
    if not counter_point(corner, temp, lo, short, sub)[0]:
        return math.nan, []
    if counter_point(corner, temp, hi, short, sub)[0]:
        lo = hi
    else:
        for _ in range(steps):
            mid = math.sqrt(lo * hi)
            if counter_point(corner, temp, mid, short, sub)[0]:
                lo = mid
            else:
                hi = mid
    f = lo
    for _ in range(5):
        ok, counts = counter_point(corner, temp, f, sub=sub)
        if ok:
            return f, counts
        f *= 0.9
    return math.nan, counts


def parse_points(text: str | None) -> list[tuple[str, float]]:
    if not text:
        return CORNERS
    return [(c, float(t)) for c, t in (item.split(":") for item in text.split(","))]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("bench", choices=("function", "counter", "power"))
    ap.add_argument("--corners", help="corner:temp,... (default: tt/ss/ff x -40/27/125)")
    ap.add_argument("--extracted", action="store_true",
                    help="counter from the Magic extraction of the dfrn_1 layout, at the ring's fastest clock")
    ap.add_argument("--no-fmax", action="store_true", help="counter: skip the fastest-clock search")
    args = ap.parse_args(argv)
    points = parse_points(args.corners)
    if args.bench == "function":
        results = run_function(points)
        for r in results:
            print(json.dumps(asdict(r)))
        return 0 if all(r.ok for r in results) else 1
    if args.bench == "power":
        for c, t in points:
            r = spice.run_deck(decks.power_deck(c, t), f"dfrn_power_{c}_{t:g}")
            print(json.dumps({"corner": c, "temp": t, "e_toggle_fJ": round(r["e_toggle"] * 1e15, 2),
                              "e_idle_fJ": round(r["e_idle"] * 1e15, 2),
                              "leak_pW": round(r["i_leak"] * decks.SUPPLY[c] * 1e12, 1)}))
        return 0
    from concurrent.futures import ThreadPoolExecutor
    sub = extracted() if args.extracted else None
    ok = True
    if sub is not None:
        f_ring = ring_fmax()
        with ThreadPoolExecutor() as ex:
            at_ring = list(ex.map(lambda ct: counter_point(ct[0], ct[1], f_ring, sub=sub), points))
        for (c, t), (good, counts) in zip(points, at_ring):
            ok &= good
            print(json.dumps({"corner": c, "temp": t, "netlist": "extracted", "clock_MHz": f_ring / 1e6,
                              "ok": good, "counts_read": counts, "counts_wanted": wanted((130, 130))}),
                  flush=True)
    if args.no_fmax:
        return 0 if ok else 1
    with ThreadPoolExecutor() as ex:
        fmax = list(ex.map(lambda ct: fastest_clock(*ct, sub=sub), points))
    for (c, t), (f, counts) in zip(points, fmax):
        print(json.dumps({"corner": c, "temp": t, "netlist": "extracted" if sub else "cdl",
                          "fmax_GHz": round(f / 1e9, 3),
                          "counts_read": counts, "counts_wanted": wanted((130, 130))}))
    return 0 if ok and all(f == f for f, _ in fmax) else 1

if __name__ == "__main__":
    raise SystemExit(main())
