"""Timing constraints of a sequential cell (setup, hold, recovery, removal, minimum pulse
widths), measured with ngspice by bisection on the pre-layout netlist (``info.netlist``).

API::

    constraints(info, corner, slews, workers=None, *, load=5e-15, iterations=10) -> dict

``info``: a :class:`cellkit.char.arcs.CellInfo` with ``info.seq`` (keys clock, data, reset,
q, qn, edge "fall"|"rise", reset_active 0|1); ``corner``: a
:class:`cellkit.char.corners.Corner`; ``slews``: the library's 20-80 % input slews in s.
Three of them are used (the subset): the smallest, the middle one (``slews[len // 2]`` of the
sorted list) and the largest. Input ramps are linear, full length = slew * SLEW_TO_RAMP
(1 / 0.6), as in :mod:`cellkit.char.bench`. Every time is between 50 % points of the
inputs. Q and QN carry ``load`` each (5 fF).

Criteria (each value is the smallest offset that passes, bisected to ``range / 2**iterations``
(about 2.4 ps with the defaults) and reported at the passing end, so it is conservative):

* setup_rise / setup_fall: D rises / falls ``t`` before the active clock edge (D 50 % to
  CLK 50 %), Q held at the opposite value before. Pass: Q reaches its new value (beyond
  80 % / 20 % of VDD at the end of the window) and the CLK->Q delay (50 %-50 %) is no more
  than 1.10 x the delay with a long setup (1.5 ns).
* hold_rise / hold_fall: D has been at the captured value for 1.5 ns and changes (rises /
  falls) ``t`` after the active clock edge (negative: before it). Pass: as for setup (Q
  reaches the captured value, CLK->Q within 1.10 x its value with D held to the end).
* recovery_rise: RESET_B is released (rises, for active-low) ``t`` before the active clock
  edge, D = 1. Pass: Q rises and the CLK->Q delay is within 1.10 x its long-recovery value.
* removal_rise: RESET_B is released ``t`` after the active clock edge, D = 1. Pass: the
  edge is ignored: Q stays below 20 % of VDD from the edge to the end of the window.
* min_pulse_width: ``clock_high`` / ``clock_low`` (50 %-50 % width of a clock pulse of the
  given slew that must still do its job: for a falling-edge flop the high pulse must load
  the master, Q then rises within 1.10 x its long-pulse CLK->Q delay from the falling edge;
  the low pulse must let the slave take it, Q rises within 1.10 x and stays high after the
  clock rises again), ``reset_low`` (a RESET_B pulse with the clock idle in its inactive
  level after having loaded Q = 1: Q ends below 20 % of VDD and stays there). A pulse is
  never narrower than its own ramp length (a triangle); if that passes, the ramp length is
  reported.

Returned dict (plain JSON)::

    {
      "cell": str, "corner": str, "units": "s",
      "criterion": str,                    # the rule above, in one sentence
      "constrained_slews": [s0, s1, s2],   # index_1: slew of D (setup/hold) or RESET_B
      "related_slews":     [s0, s1, s2],   # index_2: slew of the clock
      "setup_rise":    [[...3] x3],        # table[i_constrained][j_related]
      "setup_fall":    [[...]], "hold_rise": [[...]], "hold_fall": [[...]],
      "recovery_rise": [[...]], "removal_rise": [[...]],
      "min_pulse_width": {"slews": [s0, s1, s2],   # slew of the pulsed pin itself
                          "clock_high": [3], "clock_low": [3], "reset_low": [3]},
      "reference_clk_q": {"setup_rise": [[...]], ...},   # the long-setup delays used
      "liberty": {   # how each table maps to a Liberty timing group on the constrained pin
        "setup_rise":    {"pin": "D", "related_pin": "CLK", "timing_type": "setup_falling",
                          "table": "rise_constraint"},
        "setup_fall":    {... "setup_falling", "fall_constraint"},
        "hold_rise":     {... "hold_falling", "rise_constraint"},
        "hold_fall":     {... "hold_falling", "fall_constraint"},
        "recovery_rise": {"pin": "RESET_B", ..., "timing_type": "recovery_falling",
                          "table": "rise_constraint"},
        "removal_rise":  {"pin": "RESET_B", ..., "timing_type": "removal_falling",
                          "table": "rise_constraint"},
        "min_pulse_width": {"clock_high": ["CLK", "min_pulse_width_high"],
                            "clock_low": ["CLK", "min_pulse_width_low"],
                            "reset_low": ["RESET_B", "min_pulse_width_low"]}}
    }

("_falling" becomes "_rising" for a rising-edge cell; "rise" names the edge of the
constrained pin; for an active-high reset the released edge is "fall".) Tables: variable_1
= constrained_pin_transition, variable_2 = related_pin_transition. A value that could not be
bracketed in its search range is ``None`` (the reason is in ``"errors"``); removal has no
reference delay (``None``). ``"retries"`` lists decks that did not run the first time (an
ngspice error or time-out under load) and were run once more.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .. import spice
from .arcs import CellInfo
from .bench import SLEW_TO_RAMP, deck_head
from .corners import Corner

CRITERION = ("smallest 50%-50% offset at which Q reaches its correct value (beyond 80/20 % "
             "VDD) with CLK->Q no more than 1.10 x its long-offset value; removal and reset "
             "pulse: Q stays below 20 % VDD; bisection, passing end reported")
PUSHOUT = 1.10
TMAX = 10e-12
LONG = 1.5e-9     # long setup / hold / pulse
T1 = 1.0e-9       # first (preparing) active clock edge
T2 = 4.0e-9       # measured active clock edge
WINDOW = 2.5e-9   # simulated after T2 (CLK->Q is about 0.5 ns at ss 125 C)
# search ranges (offset of the constrained event, s)
RANGES = {"setup": (-1.0e-9, LONG), "hold": (-1.0e-9, LONG), "recovery": (-1.0e-9, LONG),
          "removal": (-1.0e-9, LONG), "clock_high": (0.0, LONG), "clock_low": (0.0, LONG),
          "reset_low": (0.0, LONG)}


def pick_slews(slews: list[float]) -> list[float]:
    s = sorted(slews)
    if len(s) < 3:
        return s
    return [s[0], s[len(s) // 2], s[-1]]


@dataclass(frozen=True)
class Case:
    kind: str        # setup | hold | recovery | removal | clock_high | clock_low | reset_low
    direction: str   # rise | fall: edge of the constrained pin's event
    s_con: float     # slew of D / RESET_B (or of the pulsed pin)
    s_rel: float     # slew of the clock


class _Wave:
    """A PWL built from (time of 50 % point, level) events with a linear ramp each."""

    def __init__(self, level: int, vdd: float):
        self.level0 = level
        self.events: list[tuple[float, int, float]] = []
        self.vdd = vdd

    def at(self, t50: float, level: int, slew: float) -> "_Wave":
        self.events.append((t50, level, slew * SLEW_TO_RAMP))
        return self

    def pwl(self, tstop: float) -> str:
        pts = [(0.0, self.level0 * self.vdd)]
        lvl = self.level0
        for t50, new, ramp in sorted(self.events):
            if new == lvl:
                continue
            a, b = t50 - ramp / 2, t50 + ramp / 2
            a = max(a, pts[-1][0] + 1e-13)
            b = max(b, a + 1e-13)
            pts += [(a, lvl * self.vdd), (b, new * self.vdd)]
            lvl = new
        pts.append((max(tstop, pts[-1][0] + 1e-12), lvl * self.vdd))
        # times on a 0.1 ps grid: breakpoints closer than that to each other made ngspice
        # stop with "timestep too small" at a PWL corner
        return "PWL(" + " ".join(f"{round(t * 1e13) / 1e13:.10e} {v:.6g}" for t, v in pts) + ")"


def _ramp_ok(a: float, b: float, ramp: float) -> bool:
    return b - a >= ramp


def _stimulus(info: CellInfo, case: Case, x: float, vdd: float
              ) -> tuple[dict[str, _Wave], float, str, str]:
    """Waves of clock, data, reset for offset ``x``; returns (waves, edge time, expected
    Q outcome ("rise", "fall", "stay0", "stay0_after"), delay check "delay"/"none")."""
    s = info.seq
    assert s is not None
    act = 0 if s["edge"] == "fall" else 1     # clock level after the active edge
    ra = int(s["reset_active"])
    fast = min(case.s_con, case.s_rel)
    sc, sr = case.s_con, case.s_rel
    clk = _Wave(1 - act, vdd)
    d = _Wave(0, vdd)
    rst = _Wave(ra, vdd)
    edge = T2
    if case.kind in ("setup", "hold"):
        v = 1 if case.direction == "rise" else 0      # setup: new D value captured at T2
        if case.kind == "hold":
            v = 1 - v                                  # hold: D leaves the captured value
        rst.at(0.3e-9, 1 - ra, fast)
        d = _Wave(1 - v, vdd)
        clk.at(T1, act, sr).at((T1 + T2) / 2, 1 - act, sr).at(T2, act, sr)
        if case.kind == "setup":
            d.at(T2 - x, v, sc)
        else:
            d.at(T2 - LONG, v, sc).at(T2 + x, 1 - v, sc)
        want = "rise" if v else "fall"
        return {"clk": clk, "d": d, "rst": rst}, edge, want, "delay"
    if case.kind in ("recovery", "removal"):
        d = _Wave(1, vdd)
        clk.at(T1, act, sr).at((T1 + T2) / 2, 1 - act, sr).at(T2, act, sr)
        if case.kind == "recovery":
            rst.at(T2 - x, 1 - ra, sc)
            return {"clk": clk, "d": d, "rst": rst}, edge, "rise", "delay"
        rst.at(T2 + x, 1 - ra, sc)
        return {"clk": clk, "d": d, "rst": rst}, edge, "stay0", "none"
    if case.kind == "clock_high" or case.kind == "clock_low":
        # the pulse of the clock's own slew (s_con); D = 1, Q = 0 after the reset
        d = _Wave(1, vdd)
        rst.at(0.3e-9, 1 - ra, sr)
        inactive_first = (case.kind == "clock_high") == (act == 0)
        if inactive_first:   # pulse in the inactive level, ending with the active edge
            clk = _Wave(act, vdd)
            clk.at(T2 - x, 1 - act, sc).at(T2, act, sc)
            return {"clk": clk, "d": d, "rst": rst}, edge, "rise", "delay"
        # pulse in the active level: the active edge starts it
        clk.at(T2, act, sc).at(T2 + x, 1 - act, sc)
        return {"clk": clk, "d": d, "rst": rst}, edge, "rise", "delay_hold"
    if case.kind == "reset_low":
        d = _Wave(1, vdd)
        rst.at(0.3e-9, 1 - ra, sr)
        clk.at(T1, act, sr)                    # Q = 1, clock stays in the active level
        rst.at(T2, ra, sc).at(T2 + x, 1 - ra, sc)
        return {"clk": clk, "d": d, "rst": rst}, edge, "stay0_after", "none"
    raise ValueError(case.kind)


def _min_x(case: Case) -> float:
    """The smallest offset that keeps a pulse's two ramps apart (a triangle)."""
    if case.kind in ("clock_high", "clock_low", "reset_low"):
        return case.s_con * SLEW_TO_RAMP
    return RANGES[case.kind][0]


def _deck(info: CellInfo, corner: Corner, case: Case, x: float, load: float) -> str:
    s = info.seq
    assert s is not None
    vdd = corner.supply(info.pin_supply.get(s["q"], "VDD"))
    waves, edge, _, _ = _stimulus(info, case, x, vdd)
    tstop = edge + max(x, 0.0) + WINDOW
    src = {s["clock"]: waves["clk"], s["data"]: waves["d"], s["reset"]: waves["rst"]}
    act = 0 if s["edge"] == "fall" else 1
    lines = deck_head(info, corner, f"{case} x={x:.4g}")
    for pin in info.inputs:
        w = src.get(pin)
        lines.append(f"Vin_{pin} {pin} 0 " + (w.pwl(tstop) if w else "0"))
    lines.append(f"X0 {' '.join(info.ports)} {info.name}")
    for out in info.outputs:
        lines.append(f"C_{out} {out} 0 {load:g}")
    q = s["q"]
    td = edge - 0.2e-9
    cdir = "FALL=1" if act == 0 else "RISE=1"
    # largest step 10 ps; ngspice's truncation-error control refines the edges (a fixed
    # 2 ps step cost 5x the time for the same delays within 1 ps)
    lines += [".option method=gear", ".control", f"tran 1p {tstop:.6g} 0 {TMAX:g}",
              f"meas tran dcq TRIG v({s['clock']}) VAL={vdd / 2:g} TD={td:.6g} {cdir} "
              f"TARG v({q}) VAL={vdd / 2:g} TD={td:.6g} CROSS=1",
              f"meas tran qend FIND v({q}) AT={tstop - 1e-12:.6g}",
              f"meas tran qmax MAX v({q}) FROM={edge:.6g} TO={tstop:.6g}",
              f"meas tran qmaxr MAX v({q}) FROM={edge + max(x, 0) + 0.3e-9:.6g} TO={tstop:.6g}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _passes(res: dict[str, float], case: Case, want: str, mode: str, vdd: float,
            ref: float | None) -> bool:
    if "error" in res:
        return False
    qend = res.get("qend", math.nan)
    if want == "stay0":
        return res.get("qmax", math.nan) < 0.2 * vdd
    if want == "stay0_after":
        return qend < 0.2 * vdd and res.get("qmaxr", math.nan) < 0.2 * vdd
    ok = qend > 0.8 * vdd if want == "rise" else qend < 0.2 * vdd
    if not ok:
        return False
    d = res.get("dcq", math.nan)
    if ref is None:
        return d == d and d > 0
    return d == d and 0 < d <= PUSHOUT * ref


def _run(info: CellInfo, corner: Corner, points: list[tuple[Case, float]], load: float,
         workers: int | None, name, errors: list[str]) -> list[dict[str, float]]:
    """One round of decks; a deck that did not run (ngspice error or time-out, which is not a
    failed criterion) is run once more, and noted in ``errors``."""
    decks = [(_deck(info, corner, c, x, load), name(c, "mid")) for c, x in points]
    out = spice.run_many(decks, workers)
    for k, r in enumerate(out):
        if "error" in r:
            errors.append(f"retried {decks[k][1]}: {r.get('_message', '')[:200]}")
            c, x = points[k]
            out[k] = spice.run_many([(_deck(info, corner, c, x + 0.5e-12, load), decks[k][1])], 1)[0]
            if "error" in out[k]:  # a deck that cannot run is an error, not a failed criterion
                errors.append(f"{c} at {x:.4g} s: ngspice did not run the deck")
    return out


def _bisect_all(info: CellInfo, corner: Corner, cases: list[Case], load: float,
                iterations: int, workers: int | None) -> tuple[dict[Case, float | None],
                                                                dict[Case, float], list[str]]:
    """Lock-step bisection of every case; each round is one parallel run_many."""
    s = info.seq
    assert s is not None
    vdd = corner.supply(info.pin_supply.get(s["q"], "VDD"))

    def name(c: Case, tag: str) -> str:
        return (f"con_{info.name}_{corner.name}_{c.kind}_{c.direction}_"
                f"{c.s_con * 1e12:.0f}_{c.s_rel * 1e12:.0f}_{tag}")

    def meta(c: Case) -> tuple[str, str]:
        _, _, want, mode = _stimulus(info, c, LONG, vdd)
        return want, mode

    # round 0: the long-offset reference (must pass without a delay limit) and both ends
    lo = {c: max(_min_x(c), RANGES[c.kind][0]) for c in cases}
    hi = {c: RANGES[c.kind][1] for c in cases}
    decks = []
    for c in cases:
        decks += [(_deck(info, corner, c, hi[c], load), name(c, "ref")),
                  (_deck(info, corner, c, lo[c], load), name(c, "lo"))]
    errors: list[str] = []
    out = spice.run_many(decks, workers)
    for k, r in enumerate(out):  # a deck that did not run (not a failed criterion): once more
        if "error" in r:
            errors.append(f"retried {decks[k][1]}: {r.get('_message', '')[:200]}")
            out[k] = spice.run_many([decks[k]], 1)[0]
    ref: dict[Case, float] = {}
    active = []
    result: dict[Case, float | None] = {}
    for k, c in enumerate(cases):
        want, mode = meta(c)
        r_hi, r_lo = out[2 * k], out[2 * k + 1]
        if not _passes(r_hi, c, want, mode, vdd, None):
            errors.append(f"{c}: fails at the long offset {hi[c]:.3g} s ({r_hi})")
            result[c] = None
            continue
        if mode != "none":
            ref[c] = r_hi.get("dcq", math.nan)
        if _passes(r_lo, c, want, mode, vdd, ref[c] if mode != "none" else None):
            if c.kind in ("clock_high", "clock_low", "reset_low"):
                result[c] = lo[c]   # limited by the pulse's own ramps
            else:
                errors.append(f"{c}: passes already at {lo[c]:.3g} s (search range too small)")
                result[c] = None
            continue
        active.append(c)
    for _ in range(iterations):
        if not active:
            break
        mids = {c: (lo[c] + hi[c]) / 2 for c in active}
        out = _run(info, corner, [(c, mids[c]) for c in active], load, workers, name, errors)
        for c, r in zip(active, out):
            want, mode = meta(c)
            if _passes(r, c, want, mode, vdd, ref[c] if mode != "none" else None):
                hi[c] = mids[c]
            else:
                lo[c] = mids[c]
    for c in active:
        result[c] = hi[c]
    return result, ref, errors


def constraints(info: CellInfo, corner: Corner, slews: list[float], workers: int | None = None,
                *, load: float = 5e-15, iterations: int = 10) -> dict:
    """Setup, hold, recovery, removal and minimum pulse widths of ``info`` at ``corner``;
    see the module docstring for the criteria and the dict layout."""
    s = info.seq
    if s is None:
        raise ValueError(f"{info.name} is not sequential")
    sub = pick_slews(list(slews))
    rel_edge = "falling" if s["edge"] == "fall" else "rising"
    rel_dir = "rise" if int(s["reset_active"]) == 0 else "fall"   # the release edge
    tables = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"),
              ("recovery", rel_dir), ("removal", rel_dir)]
    cases = [Case(k, d, sc, sr) for k, d in tables for sc in sub for sr in sub]
    pulses = [("clock_high", "rise"), ("clock_low", "fall"), ("reset_low", "fall")]
    cases += [Case(k, d, sl, sub[0]) for k, d in pulses for sl in sub]
    found, ref, errors = _bisect_all(info, corner, cases, load, iterations, workers)

    def tbl(kind: str, d: str, src: dict) -> list[list[float | None]]:
        return [[src.get(Case(kind, d, sc, sr)) for sr in sub] for sc in sub]

    out: dict = {"cell": info.name, "corner": corner.name, "units": "s", "criterion": CRITERION,
                 "constrained_slews": sub, "related_slews": sub, "reference_clk_q": {},
                 "errors": [e for e in errors if not e.startswith("retried")],
                 "retries": [e for e in errors if e.startswith("retried")]}
    lib: dict = {}
    for kind, d in tables:
        key = f"{kind}_{d}"
        out[key] = tbl(kind, d, found)
        out["reference_clk_q"][key] = tbl(kind, d, ref)
        pin = s["data"] if kind in ("setup", "hold") else s["reset"]
        lib[key] = {"pin": pin, "related_pin": s["clock"], "timing_type": f"{kind}_{rel_edge}",
                    "table": f"{d}_constraint"}
    out["min_pulse_width"] = {"slews": sub, **{k: [found.get(Case(k, d, sl, sub[0])) for sl in sub]
                                               for k, d in pulses}}
    lib["min_pulse_width"] = {"clock_high": [s["clock"], "min_pulse_width_high"],
                              "clock_low": [s["clock"], "min_pulse_width_low"],
                              "reset_low" if int(s["reset_active"]) == 0 else "reset_high":
                                  [s["reset"], "min_pulse_width_low" if int(s["reset_active"]) == 0
                                   else "min_pulse_width_high"]}
    out["liberty"] = lib
    return out


def probe(info: CellInfo, corner: Corner, kind: str, direction: str, s_con: float, s_rel: float,
          x: float, *, load: float = 5e-15, ref: float | None = None, name: str = "") -> dict:
    """One simulation of a case at offset ``x``: the measured values (dcq, qend, qmax) and
    ``passes`` (with ``ref`` the long-offset CLK->Q for the 10 % rule; without it only the
    final value counts). For tests and for looking at one point of a table."""
    s = info.seq
    assert s is not None
    c = Case(kind, direction, s_con, s_rel)
    vdd = corner.supply(info.pin_supply.get(s["q"], "VDD"))
    _, _, want, mode = _stimulus(info, c, x, vdd)
    tag = name or f"probe_{info.name}_{corner.name}_{kind}_{direction}_{x * 1e12:.1f}"
    res = spice.run_deck(_deck(info, corner, c, x, load), tag)
    res = dict(res)
    res["passes"] = _passes(res, c, want, mode, vdd, ref if mode != "none" else None)
    return res
