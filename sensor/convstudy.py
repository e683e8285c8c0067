"""Split-level converter study: candidate topologies against the header's -40 C supply.

Run: ``PYTHONPATH=. python3 -m sensor.convstudy`` (``--quick``: tt only, fewer candidates).

Each candidate is a SPICE subcircuit ``<name> A Y VDDL VDD VSS`` built as text here. Checks:

(a) DC static load at -40 C per corner, A = 0 and A = VDDL, VDDL an ideal source at the
    corner's band ends. The load on the header is what VDDL's source delivers plus what A's
    source delivers when A is high (the ring's PMOS takes that from VDDL too); current pushed
    *into* A when A is low goes to VSS through the ring's NMOS and costs the header nothing.
(b) Transient: ideal square A at VDDL level, the ring's frequency at that corner and
    temperature, 5 fF on Y, 4 periods; Y's settled levels, 20-80 % edges, delays and the
    average power from VDD and VDDL over the last two periods.

No run has a wall-clock limit: a transient is bounded by its TRAN_PERIODS periods, its step
limit (period/TRAN_STEPS) and ABSTOL_RETRIES counted retries; an ngspice abort is kept in
the point as ``error = "abort: <ngspice's message>"``. The committed reports/converter.md
predates this (its runs had a 300 s wall-clock limit, which three k4 transients hit) and has
not been regenerated since.

Results: build/convstudy/results.json and reports/converter.md.
"""
from __future__ import annotations

import argparse
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from cellkit import spice, template
from sensor import bench

REPO = Path(__file__).resolve().parent.parent
OUT = REPO / "build" / "convstudy"
REPORT = REPO / "reports" / "converter.md"
WORKERS = 2          # the machine is shared: at most two ngspice processes
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40.0, 27.0, 125.0)
DESIGN = json.loads((REPO / "sensor" / "design.json").read_text())
BAND = tuple(DESIGN["vddl_band_v"]["all"])  # whole VDDL band: every corner is checked at both ends
BAND_CORNER = {k: tuple(DESIGN["vddl_band_v"][k]) for k in CORNERS}


def _header_supply_m40() -> dict[str, float]:
    """The header's available current at -40 C and VDDL 0.25 V (reports/header.md, sink table,
    column I@0.25), VDD 1.2 V; ss from its 1.32 V row, the only ss -40 C row the study filled."""
    rows = {}
    for ln in (REPO / "reports" / "header.md").read_text().splitlines():
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) == 12 and cells[0].count("/") == 2 and cells[9] not in ("-", "I@0.25"):
            rows[cells[0]] = float(cells[9])
    return {"tt": rows["tt/-40/1.2"], "ss": rows["ss/-40/1.32"], "ff": rows["ff/-40/1.2"]}


I_HDR_M40 = _header_supply_m40()
TARGET_FRAC = 0.10
TRAN_PERIODS = 4     # transient window in ring periods (the last two are measured)
TRAN_STEPS = 200     # step limit: a period / TRAN_STEPS
# an early-stopping transient runs again with these abstol values, one run each
ABSTOL_RETRIES = (("abstol=1e-18", "abstol=1e-16"), ("abstol=1e-16", "abstol=1e-15"))
# ring frequency (Hz) per corner and temperature, header-fed (reports/header.md); where the
# header report has none (ss -40/27, ff -40/27) the brief's range, on the fast side for ff
F_RING = {("tt", -40.0): 6.47, ("tt", 27.0): 5.06e3, ("tt", 125.0): 2.24e6,
          ("ss", -40.0): 1.0, ("ss", 27.0): 1.0e3, ("ss", 125.0): 8.2e5,
          ("ff", -40.0): 10.0, ("ff", 27.0): 2.0e4, ("ff", 125.0): 6.48e6}
C_LOAD = 5e-15
VDDL_TT27 = DESIGN["vddl_at_corner_v"]["tt_1p20V_27C"]  # header-fed VDDL at 27 C tt
# The ring's own frequency at VDDL = 0.237 V (fixed supply, bench.ring_point, tt/ss/ff 125 C):
# the 125 C points above pair 0.237 V with the header-fed 125 C frequency (VDDL 0.46-0.49 V
# there), 30-60x faster than any ring can run at 0.237 V. These give a self-consistent check.
F_RING_0237_125 = {"tt": 6.69e4, "ss": 1.46e4, "ff": 3.12e5}


# ---------------------------------------------------------------------------------------
# candidate netlists
# ---------------------------------------------------------------------------------------

def dev(flav: str, kind: str) -> str:
    f = template.flavour(flav)
    return f.nmos if kind == "nmos" else f.pmos


def lmin(flav: str) -> float:
    return template.flavour(flav).l_min


def mos(name: str, d: str, g: str, s: str, b: str, flav: str, kind: str, w: float,
        l: float | None = None, ng: int = 1) -> str:
    """One kit device (a subcircuit in ngspice, hence X)."""
    return f"X{name} {d} {g} {s} {b} {dev(flav, kind)} w={w:g}u l={(l or lmin(flav)):g}u ng={ng}"


def stack(name: str, top: str, bot: str, g: str, b: str, flav: str, kind: str, w: float,
          n: int, l: float | None = None) -> list[str]:
    """``n`` devices in series from ``top`` to ``bot``, all gates on ``g``."""
    nodes = [top] + [f"{name}_m{i}" for i in range(1, n)] + [bot]
    return [mos(f"{name}{i}", nodes[i], g, nodes[i + 1], b, flav, kind, w, l) for i in range(n)]


def inverter(name: str, inp: str, out: str, sup: str, flav: str, wn: float, wp: float,
             n: int = 1, np_: int = 0) -> list[str]:
    """``n`` devices stacked per side (``np_`` PMOS if given)."""
    return (stack(f"{name}P", out, sup, inp, sup, flav, "pmos", wp, np_ or n)
            + stack(f"{name}N", out, "VSS", inp, "VSS", flav, "nmos", wn, n))


@dataclass(frozen=True)
class Cand:
    """A converter candidate. ``kind``: ``xc`` cross-coupled (needs AB), ``se`` single-ended."""
    name: str
    note: str
    kind: str = "xc"
    in_flav: str = "hv"          # input inverter A -> AB on VDDL
    in_wn: float = 0.6
    in_wp: float = 0.3
    in_stack: int = 1
    pd_flav: str = "lv"          # pull-downs, gates on A (and AB)
    pd_w: float = 0.8
    pd_stack: int = 2
    pd_ng: int = 1
    pd_cascode: float = 0.0      # hv NMOS (gate VDD) of this width between X/Z and the lv stack
    lim_flav: str = "lv"         # zero-Vgs PMOS limiters on VDD
    lim_w: float = 9.36
    lim_ng: int = 8
    lim_l: float | None = None
    cc_w: float = 0.33           # cross-coupled PMOS
    o1_flav: str = "lv"          # first output inverter (sees the slow edge)
    o1_wn: float = 0.3
    o1_wp: float = 0.3
    o1_stack: int = 1
    o1_pstack: int = 0           # PMOS stack height of O1 if different (0: o1_stack)
    o2_flav: str = "lv"          # second output inverter (sees O1's edge, gain-limited)
    cc_top: bool = False         # cross-coupled PMOS at VDD, limiter below it on X/Z
    boost: bool = False          # pulse pull-up on the slow node while O1 has flipped and O2 not
    raw: str = ""                # a fixed netlist (the current CDL) instead of the generator

    def subckt(self) -> str:
        if self.raw:
            return self.raw.replace("lhc_lsconv", self.name)
        return build_xc(self) if self.kind == "xc" else build_se(self)


def pulldown(c: Cand, tag: str, node: str, gate: str) -> list[str]:
    """Stacked pull-down; with ``pd_cascode`` an always-on hv NMOS on top keeps the lv drain
    well below VDD, so less drain-to-gate tunnelling pushes current into A/AB when they are low."""
    if c.pd_cascode:
        casc = mos(f"K{tag}", node, "VDD", f"k{tag}", "VSS", "hv", "nmos", c.pd_cascode)
        return [casc] + pulldown(Cand(**{**c.__dict__, "pd_cascode": 0.0}), tag, f"k{tag}", gate)
    return [mos(f"N{tag}{i}", d, gate, s, "VSS", c.pd_flav, "nmos", c.pd_w * c.pd_ng, ng=c.pd_ng)
            for i, (d, s) in enumerate(zip([node] + [f"n{tag}_{k}" for k in range(1, c.pd_stack)],
                                           [f"n{tag}_{k}" for k in range(1, c.pd_stack)] + ["VSS"]))]


def limiter(c: Cand, tag: str, node: str) -> str:
    return mos(f"L{tag}", node, "VDD", "VDD", "VDD", c.lim_flav, "pmos", c.lim_w, c.lim_l, c.lim_ng)


def out_stage(c: Cand, slow: str, n_inv: int) -> list[str]:
    """O1 (flavour/stack of the candidate) then lv inverters; the last one drives Y.

    With ``boost``: PMOS (gate = O1 out) in series with PMOS (gate = O2 out) from VDD to the
    slow node: on only between O1's and O2's switching after a rising slow edge, so it
    finishes that edge without ever fighting the pull-down (O2 out is high while it acts)."""
    nodes = [slow] + [f"o{i}" for i in range(1, n_inv)] + ["Y"]
    s = inverter("O1", slow, nodes[1], "VDD", c.o1_flav, c.o1_wn, c.o1_wp, c.o1_stack, c.o1_pstack)
    for i in range(1, n_inv):
        w = 0.6 if i == n_inv - 1 else 0.3
        s += inverter(f"O{i + 1}", nodes[i], nodes[i + 1], "VDD", c.o2_flav if i == 1 else "lv", w, w)
    if c.boost:
        s += [mos("B1", "bst", nodes[1], "VDD", "VDD", "lv", "pmos", 0.5),
              mos("B2", slow, nodes[2], "bst", "VDD", "lv", "pmos", 0.5)]
    return s


def pullup(c: Cand, tag: str, node: str, gate: str) -> list[str]:
    """Limiter and cross-coupled PMOS in series. Limiter on top (the CDL's order): the middle
    node is emptied through the on cc PMOS each time the side is pulled low, and the limiter
    has to refill it before the side can rise. ``cc_top``: the cc PMOS holds the middle node
    at VDD while it is on, so the limiter starts each rise with its full current."""
    if c.cc_top:
        return [mos(f"C{tag}", f"P{tag}", gate, "VDD", "VDD", "lv", "pmos", c.cc_w),
                mos(f"L{tag}", node, f"P{tag}", f"P{tag}", "VDD", c.lim_flav, "pmos", c.lim_w,
                    c.lim_l, c.lim_ng)]
    return [limiter(c, tag, f"P{tag}"), mos(f"C{tag}", node, gate, f"P{tag}", "VDD", "lv", "pmos", c.cc_w)]


def build_xc(c: Cand) -> str:
    """Cross-coupled leakage-limited converter (the CDL's topology, devices parametrised)."""
    s = [f".subckt {c.name} A Y VDDL VDD VSS"]
    s += inverter("I1", "A", "AB", "VDDL", c.in_flav, c.in_wn, c.in_wp, c.in_stack)
    s += pulldown(c, "1", "X", "A") + pulldown(c, "2", "Z", "AB")
    s += pullup(c, "1", "X", "Z") + pullup(c, "2", "Z", "X")
    s += out_stage(c, "Z", 2)        # Z = A, two inverters keep Y = A
    return "\n".join(s + [".ends"]) + "\n"


def build_se(c: Cand) -> str:
    """Single-ended: one pull-down (gate A) against a limiter, no input inverter, no AB.

    X = not A; static current from VDD (the limiter's leakage) only while A is high."""
    s = [f".subckt {c.name} A Y VDDL VDD VSS"]
    s += pulldown(c, "1", "X", "A") + [limiter(c, "1", "X")]
    s += out_stage(c, "X", 3)        # X = not A: three inverters give Y = A
    return "\n".join(s + [".ends"]) + "\n"


def candidates() -> list[Cand]:
    base = Cand("k0_cdl", "current cdl/lhc_lsconv.cdl (lv input stacks, lv pull-downs 2 x 0.8 um)",
                raw=bench.cdl_text("lhc_lsconv"))
    return [
        base,
        Cand("k1_hvin", "K0 with an hv input inverter (N 0.6, P 0.3 um, L 0.45); lv pull-downs 0.8 um"),
        Cand("k2_hvin_pd015", "hv input inverter; lv stacked pull-downs 0.15 um; limiter 2 x 0.88 um",
             pd_w=0.15, lim_w=1.76, lim_ng=2, cc_w=0.15),
        Cand("k3_k2_hvo1_boost", "K2 + hv first output inverter + pulse boost on Z",
             pd_w=0.15, lim_w=1.76, lim_ng=2, cc_w=0.15, o1_flav="hv", boost=True),
        Cand("k3b_k2_hvo1", "K2 + hv first output inverter (no boost)",
             pd_w=0.15, lim_w=1.76, lim_ng=2, cc_w=0.15, o1_flav="hv"),
        Cand("k2c_hvin_pd03", "hv input inverter; lv stacked pull-downs 0.3 um; limiter 4 x 0.88 um",
             pd_w=0.3, lim_w=3.52, lim_ng=4),
        # K0's limiter (8 x 1.17 um, sets the 125 C speed) kept; only the pull-down gate area shrunk
        Cand("k6_hvin_pd02_lim", "hv input inverter (N 0.6, P 0.6); lv stacked pull-downs 0.2 um; "
             "K0's limiter 8 x 1.17 um; hv O1", in_wp=0.6, pd_w=0.2, o1_flav="hv"),
        Cand("k6b_hvin_pd03_lim", "as K6 with lv stacked pull-downs 0.3 um",
             in_wp=0.6, pd_w=0.3, o1_flav="hv"),
        Cand("k7_se_pd02_lim", "single-ended: lv stacked pull-down 0.2 um, K0's limiter, hv O1, "
             "no input inverter", kind="se", pd_w=0.2, o1_flav="hv"),
        Cand("k7b_se_pd03_lim", "as K7 with pull-down 0.3 um", kind="se", pd_w=0.3, o1_flav="hv"),
        Cand("k8_k6_cctop", "K6 with the cc PMOS at VDD and the limiter (gate = source = middle "
             "node) below it", in_wp=0.6, pd_w=0.2, o1_flav="hv", cc_top=True),
        Cand("k8b_k6_cctop_lvo1", "K8 with an lv first output inverter", in_wp=0.6, pd_w=0.2,
             cc_top=True),
        # O1 skewed towards Z's slow (rising) edge: a low threshold sees the leakage-limited
        # rise earlier, and the narrow PMOS caps O1's crowbar
        Cand("k9_k6_skew", "K6 with a skewed hv O1 (N 0.6, P 0.15 um) and cc PMOS 0.15 um",
             in_wp=0.6, pd_w=0.2, o1_flav="hv", o1_wn=0.6, o1_wp=0.15, cc_w=0.15),
        Cand("k9b_k6_skew_n1", "K9 with O1 N 1.0 um", in_wp=0.6, pd_w=0.2, o1_flav="hv",
             o1_wn=1.0, o1_wp=0.15, cc_w=0.15),
        # O1's PMOS stacked: a weaker pull-up lowers O1's threshold further and limits the
        # crowbar while Z crawls up through it
        Cand("k10_k9_p2", "K9 with O1's PMOS a stack of two (hv 0.15 um each)", in_wp=0.6, pd_w=0.2,
             o1_flav="hv", o1_wn=0.6, o1_wp=0.15, o1_pstack=2, cc_w=0.15),
        Cand("k10b_k9_p3", "K9 with O1's PMOS a stack of three", in_wp=0.6, pd_w=0.2,
             o1_flav="hv", o1_wn=0.6, o1_wp=0.15, o1_pstack=3, cc_w=0.15),
        # O1's output still moves only as fast as Z crawls through O1's gain region: an hv O2
        # (Vtn + |Vtp| close to VDD) draws almost no crowbar on that edge
        Cand("k11_k10_hvo2", "K10 with an hv second output inverter (N 0.6, P 0.6 um)", in_wp=0.6,
             pd_w=0.2, o1_flav="hv", o1_wn=0.6, o1_wp=0.15, o1_pstack=2, cc_w=0.15, o2_flav="hv"),
        # smaller / stacked O1: its crowbar while Z crawls is what remains of K11's power
        Cand("k12_k11_o1n03", "K11 with O1 N 0.3 um", in_wp=0.6, pd_w=0.2, o1_flav="hv",
             o1_wn=0.3, o1_wp=0.15, o1_pstack=2, cc_w=0.15, o2_flav="hv"),
        Cand("k12b_k11_o1st", "K11 with O1 N 2 x 0.3 um stacked, P 3 x 0.15 um stacked", in_wp=0.6,
             pd_w=0.2, o1_flav="hv", o1_wn=0.3, o1_wp=0.15, o1_stack=2, o1_pstack=3, cc_w=0.15,
             o2_flav="hv"),
        Cand("k13_k11_casc", "K11 with an always-on hv NMOS cascode (0.6 um, gate VDD) on top "
             "of each pull-down stack", in_wp=0.6, pd_w=0.2, o1_flav="hv", o1_wn=0.6, o1_wp=0.15,
             o1_pstack=2, cc_w=0.15, o2_flav="hv", pd_cascode=0.6),
        Cand("k4_allhv", "every gate on A/AB hv: hv input inverter, hv pull-downs 4 um (single), "
             "lv limiter 0.15 um", pd_flav="hv", pd_w=1.0, pd_stack=1, pd_ng=4, lim_w=0.15, lim_ng=1,
             cc_w=0.15),
        Cand("k5_se", "single-ended: lv stacked pull-down 0.15 um on A vs limiter 2 x 0.88 um, "
             "no input inverter, no AB", kind="se", pd_w=0.15, lim_w=1.76, lim_ng=2),
        Cand("k5b_se_pd08", "single-ended with K0's pull-down (2 x 0.8 um stacked) and limiter "
             "(8 x 1.17 um), no input inverter", kind="se"),
    ]


# ---------------------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------------------

def head(corner: str, temp: float) -> str:
    # bench's header: gmin 1e-18 (fA nodes), gear
    return bench._head(corner, temp)


def dc_deck(c: Cand, corner: str, vddl: float, a_high: bool, vdd: float = 1.2) -> str:
    """A = 0: one operating point. A = VDDL: a DC sweep of A from 0 (whose operating point
    converges) up to VDDL, so the latch is carried into its state by continuation; a direct
    operating point at A = VDDL sometimes fails every homotopy and ngspice's fallback
    ('transient op') stops at a not yet settled state of the fA-level nodes."""
    sweep = (f"dc Va 0 {vddl:g} {vddl / 50:g}\n" if a_high else "op\n")
    return (head(corner, -40.0) + c.subckt() +
            f"Vddl VDDL 0 {vddl:g}\nVdd VDD 0 {vdd:g}\nVa A 0 0\n"
            f"X1 A Y VDDL VDD 0 {c.name}\nC1 Y 0 {C_LOAD:g}\n"
            ".control\nset wr_singlescale\n" + sweep +
            "let il = -i(Vddl)\nlet ia = -i(Va)\nlet idd = -i(Vdd)\nlet vy = v(Y)\n"
            "wrdata dc.dat il ia idd vy\n.endc\n.end\n")


def dc_result(name: str) -> dict[str, float]:
    """The last row of the wrdata file: A = VDDL at the end of the sweep, or the op point."""
    cols = spice.read_wrdata(spice.run_dir(name) / "dc.dat", ["il", "ia", "idd", "vy"])
    if not cols["il"]:
        return {}
    out = {k: cols[k][-1] for k in ("il", "ia", "idd", "vy")}
    log = spice.run_dir(name) / "stdout.log"
    out["fallback"] = float("Transient op" in (log.read_text() if log.exists() else ""))
    return out


def tran_deck(c: Cand, corner: str, temp: float, vddl: float, f: float, vdd: float = 1.2) -> str:
    per = 1.0 / f
    tr = per / 20          # ring edges are a sizeable part of the period
    t4 = TRAN_PERIODS * per
    t2 = t4 - 2 * per  # the last two periods are measured
    hv, h = vdd / 2, vddl / 2
    ton = per / 4                                   # A rises at per/4 + k per
    meas = [
        f"meas tran yhi find v(y) at={t2 + ton + per / 2 - tr:g}",   # end of A's high plateau
        f"meas tran ylo find v(y) at={t2 + ton + per - tr:g}",       # end of A's low plateau
        f"meas tran ymax max v(y) from={t2:g} to={t4:g}",
        f"meas tran ymin min v(y) from={t2:g} to={t4:g}",
        f"meas tran trise trig v(y) val={0.2 * vdd:g} rise=1 td={t2:g} targ v(y) val={0.8 * vdd:g} rise=1 td={t2:g}",
        f"meas tran tfall trig v(y) val={0.8 * vdd:g} fall=1 td={t2:g} targ v(y) val={0.2 * vdd:g} fall=1 td={t2:g}",
        f"meas tran dr trig v(a) val={h:g} rise=1 td={t2:g} targ v(y) val={hv:g} rise=1 td={t2:g}",
        f"meas tran df trig v(a) val={h:g} fall=1 td={t2:g} targ v(y) val={hv:g} fall=1 td={t2:g}",
        f"meas tran idd avg i(Vdd) from={t2:g} to={t4:g}",
        f"meas tran idl avg i(Vddl) from={t2:g} to={t4:g}",
        f"meas tran ia avg i(Va) from={t2:g} to={t4:g}",
    ]
    return (head(corner, temp) + c.subckt() +
            f"Vddl VDDL 0 {vddl:g}\nVdd VDD 0 {vdd:g}\n"
            f"Va A 0 pulse(0 {vddl:g} {ton:g} {tr:g} {tr:g} {per / 2 - tr:g} {per:g})\n"
            f"X1 A Y VDDL VDD 0 {c.name}\nC1 Y 0 {C_LOAD:g}\n"
            f".control\ntran {per / 2000:g} {t4:g} 0 {per / TRAN_STEPS:g}\n" + "\n".join(meas) +
            "\n.endc\n.end\n")


# ---------------------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------------------

def stopped_early(name: str) -> bool:
    """ngspice still runs the .meas lines on a transient cut short; its log tells."""
    log = spice.run_dir(name) / "stdout.log"
    text = log.read_text() if log.exists() else ""
    return "Timestep too small" in text or "aborted" in text


def run(deck: str, name: str) -> dict[str, float]:
    """Run a deck. A transient that stops early ('timestep too small' on fA-level nodes at
    -40 C) is retried with abstol 1e-16, then 1e-15 (ABSTOL_RETRIES; transients only: the
    static load is a DC operating point at 1e-18); a third early stop is an error, kept as
    ``_message = "abort: <ngspice's message>"``."""
    try:
        r = spice.run_deck(deck, name)
        if not stopped_early(name):
            return r
        log = (spice.run_dir(name) / "stdout.log").read_text()
        err = spice.ABORT + spice.abort_reason(log) + " (transient stopped early)"
    except spice.SpiceError as e:
        err = spice.abort_note(e)
    for a, b in ABSTOL_RETRIES:
        if a in deck and "\ntran " in deck:
            r = run(deck.replace(a, b), name)
            return {**r, "retried": 1.0}
    return {"error": math.nan, "_message": err}  # type: ignore[dict-item]


def pmap(fn: Callable[[tuple], dict], jobs: list[tuple]) -> list[dict]:
    with ThreadPoolExecutor(WORKERS) as ex:
        return list(ex.map(fn, jobs))


def static_load(c: Cand, corners: tuple[str, ...]) -> list[dict]:
    jobs = [(corner, v, hi) for corner in corners for v in sorted({BAND_CORNER[corner][0], BAND[1]})
            for hi in (False, True)]

    def one(j: tuple) -> dict:
        corner, v, hi = j
        name = f"cs_dc_{c.name}_{corner}_{v:g}_{int(hi)}"
        r = run(dc_deck(c, corner, v, hi), name)
        if "_message" not in r:
            r = dc_result(name)
        il, ia = r.get("il", math.nan), r.get("ia", math.nan)
        load = il + max(ia, 0.0)   # A's source stands for the ring, fed from VDDL
        return {"cand": c.name, "corner": corner, "vddl": v, "a_high": hi, "i_vddl": il, "i_a": ia,
                "i_vdd": r.get("idd", math.nan), "y": r.get("vy", math.nan), "load": load,
                "op_fallback": bool(r.get("fallback", 0.0)),
                **({"error": r["_message"]} if "_message" in r else {})}
    return pmap(one, jobs)


def tran_points(corners: tuple[str, ...], temps: tuple[float, ...]) -> list[tuple]:
    return [(corner, t, v) for corner in corners for t in temps for v in BAND]


def conversion(c: Cand, points: list[tuple], vdd: float = 1.2,
               freqs: dict[str, float] | None = None) -> list[dict]:
    """``freqs`` (per corner) replaces the header-fed ring frequency, e.g. F_RING_0237_125."""
    def one(j: tuple) -> dict:
        corner, t, v = j
        f = freqs[corner] if freqs else F_RING[(corner, t)]
        # -40 C runs cover seconds of fA-level nodes: bounded by periods, step limit, retries
        r = run(tran_deck(c, corner, t, v, f, vdd), f"cs_tr_{c.name}_{corner}_{t:g}_{v:g}_{vdd:g}")
        return judge(c.name, corner, t, v, f, vdd, r)
    return pmap(one, points)


def judge(cand: str, corner: str, t: float, v: float, f: float, vdd: float, r: dict) -> dict:
    """Converts: Y swings past 10 % / 90 % of VDD in the last two periods, both 20-80 % edges
    exist and both delays are under half a period (each A edge gives its own Y edge; a
    constant delay does not change the counted period). Settled levels are reported too."""
    g = lambda k: r.get(k, math.nan)  # noqa: E731
    per = 1 / f
    p_vdd = -g("idd") * vdd
    p_vddl = -g("idl") * v
    ok = (g("ymax") > 0.9 * vdd and g("ymin") < 0.1 * vdd and g("trise") > 0 and g("tfall") > 0
          and abs(g("dr")) < per / 2 and abs(g("df")) < per / 2)
    return {"cand": cand, "corner": corner, "temp": t, "vddl": v, "vdd": vdd, "f": f,
            "y_max": g("ymax"), "y_min": g("ymin"),
            "y_high": g("yhi"), "y_low": g("ylo"), "t_rise": g("trise"), "t_fall": g("tfall"),
            "d_rise": g("dr"), "d_fall": g("df"), "p_vdd": p_vdd, "p_vddl": p_vddl,
            "i_a_avg": -g("ia"), "ok": bool(ok), "abstol_1e16": "retried" in r,
            **({"error": r["_message"]} if "_message" in r else {})}


# ---------------------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------------------

def fmt(x: float, unit: str = "") -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    return f"{x:.3g}{unit}"


def load_summary(dc: list[dict], cand: str, corner: str) -> tuple[float, float]:
    """Worst static load over both input states at the corner's low band end, and at 0.498 V."""
    lo = BAND_CORNER[corner][0]
    rows = [r for r in dc if r["cand"] == cand and r["corner"] == corner]
    at = lambda v: max((r["load"] for r in rows if r["vddl"] == v), default=math.nan)  # noqa: E731
    return at(lo), at(BAND[1])


MARKER = "## What failed and why; recommendation (hand-written, kept across runs)\n"


def write_report(res: dict) -> None:
    order = {c.name: i for i, c in enumerate(candidates())}
    cands: list[dict] = sorted(res["candidates"], key=lambda c: order.get(c["name"], len(order)))
    rank = lambda r: order.get(r["cand"], len(order))  # noqa: E731
    dc, tr = sorted(res["dc"], key=rank), sorted(res["tran"], key=rank)
    w: list[str] = []
    w.append("# Split-level converter: static VDDL load at -40 C and conversion (schematic, ngspice)\n")
    w.append("Generated by `PYTHONPATH=. python3 -m sensor.convstudy`; kit PSP models, gmin 1e-18, "
             "VDD 1.2 V unless said. Static load = current from the VDDL source plus, when A is high, "
             "from A's source (the ring takes it from VDDL); worst of A = 0 / A = VDDL. Header supply "
             "at -40 C: tt 47 fA, ss 7.9 fA, ff 337 fA; target < 10 %. Runs are bounded by count, "
             f"not seconds: {TRAN_PERIODS} periods, step limit period/{TRAN_STEPS}, "
             f"{len(ABSTOL_RETRIES)} abstol retries. Conclusions and the recommended netlist: "
             "last section.\n")
    w.append("## Candidates\n")
    for c in cands:
        w.append(f"- `{c['name']}`: {c['note']}")
    w.append("\n## (a) Static load on VDDL at -40 C (worst input state)\n")
    w.append("| candidate | tt @0.237 | ss @0.256 | ff @0.324 | tt/ss/ff @0.498 | vs 10 % target |")
    w.append("|---|---|---|---|---|---|")
    for c in cands:
        vals = {k: load_summary(dc, c["name"], k) for k in CORNERS if any(
            r["corner"] == k and r["cand"] == c["name"] for r in dc)}
        ok = all(vals[k][0] < TARGET_FRAC * I_HDR_M40[k] for k in vals)
        cell = lambda k: fmt(vals[k][0], " A") + f" ({vals[k][0] / I_HDR_M40[k] * 100:.2g} %)" if k in vals else "-"  # noqa: E731
        hi = "/".join(fmt(vals[k][1]) for k in vals)
        w.append(f"| {c['name']} | {cell('tt')} | {cell('ss')} | {cell('ff')} | {hi} | "
                 f"{'meets' if ok else 'FAILS'} |")
    w.append("\n## (b) Conversion (square A at VDDL level, ring frequency, 5 fF on Y)\n")
    w.append("Points: tt/ss/ff x -40/27/125 C x VDDL 0.237/0.498 V at the header-fed ring frequency of "
             "that corner and temperature. 'ring-consistent': 125 C, 0.237 V at the ring's own "
             "frequency at 0.237 V. 'VDD ends': 1.08 and 1.32 V at -40 and 125 C (if run). "
             "Converts = Y passes 10 %/90 % of VDD in the last two periods with both edges and "
             "both delays under half a period.\n")
    w.append("| candidate | points ok | failing points | ring-consistent 125 C/0.237 V | VDD ends | "
             "P 27 C tt @0.329 (W) | P 27 C tt @0.237/0.498 (W) | P 125 C tt @0.498 (W) |")
    w.append("|---|---|---|---|---|---|---|---|")
    for c in cands:
        rows = [r for r in tr if r["cand"] == c["name"] and r["vdd"] == 1.2 and "f_source" not in r]
        cons = [r for r in tr if r["cand"] == c["name"] and r.get("f_source") == "ring at 0.237 V"]
        p_op = [r["p_vdd"] + r["p_vddl"] for r in tr if r["cand"] == c["name"]
                and r.get("f_source") == "27 C operating point"]
        vdd_rows = [r for r in tr if r["cand"] == c["name"] and r["vdd"] != 1.2]
        bad = [f"{r['corner']}/{r['temp']:g}/{r['vddl']:g}" for r in rows if not r["ok"]]
        p27 = [r["p_vdd"] + r["p_vddl"] for r in rows if r["corner"] == "tt" and r["temp"] == 27.0]
        p125 = [r["p_vdd"] + r["p_vddl"] for r in rows if r["corner"] == "tt" and r["temp"] == 125.0
                and r["vddl"] == BAND[1]]
        okn = lambda rr: f"{sum(r['ok'] for r in rr)}/{len(rr)}" if rr else "-"  # noqa: E731
        w.append(f"| {c['name']} | {len(rows) - len(bad)}/{len(rows)} | {', '.join(bad) or '-'} | "
                 f"{okn(cons)} | {okn(vdd_rows)} | {fmt(p_op[0]) if p_op else '-'} | "
                 f"{'/'.join(fmt(p) for p in p27) or '-'} | {fmt(p125[0]) if p125 else '-'} |")
    w.append("\n### Every transient point\n")
    w.append("| cand | corner | T | VDDL | VDD | f (Hz) | Y max/min | Y hi | Y lo | rise/fall 20-80 (s) | delay r/f (s) | P VDD (W) | P VDDL (W) | ok |")
    w.append("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in tr:
        w.append(f"| {r['cand']} | {r['corner']} | {r['temp']:g} | {r['vddl']:g} | {r['vdd']:g} | {fmt(r['f'])} | "
                 f"{fmt(r.get('y_max', math.nan))}/{fmt(r.get('y_min', math.nan))} | "
                 f"{fmt(r['y_high'])} | {fmt(r['y_low'])} | {fmt(r['t_rise'])}/{fmt(r['t_fall'])} | "
                 f"{fmt(r['d_rise'])}/{fmt(r['d_fall'])} | {fmt(r['p_vdd'])} | {fmt(r['p_vddl'])} | "
                 f"{'yes' if r['ok'] else 'NO'}{' (' + r['error'] + ')' if 'error' in r else ''} |")
    w.append("\n### Static-load detail (-40 C)\n")
    w.append("A = VDDL rows come from a DC sweep of A from 0 (continuation); 'fallback': ngspice "
             "needed its transient-op fallback somewhere in that run; an aborted run shows "
             "'abort: <ngspice's message>'.\n")
    w.append("| cand | corner | VDDL | A | I(VDDL) | I(A src) | load | Y | fallback / abort |")
    w.append("|---|---|---|---|---|---|---|---|---|")
    for r in dc:
        w.append(f"| {r['cand']} | {r['corner']} | {r['vddl']:g} | {'VDDL' if r['a_high'] else '0'} | "
                 f"{fmt(r['i_vddl'])} | {fmt(r['i_a'])} | {fmt(r['load'])} | {fmt(r['y'])} | "
                 f"{'yes' if r.get('op_fallback') else ''}{r.get('error', '')} |")
    # the hand-written conclusions below the marker survive a re-run (numbers above refresh)
    old = REPORT.read_text() if REPORT.exists() else ""
    kept = old.split(MARKER, 1)[1] if MARKER in old else "\n(to be written)\n"
    REPORT.write_text("\n".join(w) + "\n\n" + MARKER + kept)


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--quick", action="store_true", help="tt only, -40 and 27 C, two candidates")
    ap.add_argument("--cands", default="", help="comma-separated candidate names (default all)")
    ap.add_argument("--no-tran", action="store_true", help="static load only")
    ap.add_argument("--temps", default="", help="comma-separated temperatures (default -40,27,125)")
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite reports/converter.md from build/convstudy/results.json")
    ap.add_argument("--vdd-ends", action="store_true", help="also VDD 1.08/1.32 V for the candidates")
    args = ap.parse_args()
    if args.report_only:
        write_report(json.loads((OUT / "results.json").read_text()))
        return
    cands = candidates()
    if args.cands:
        keep = set(args.cands.split(","))
        cands = [c for c in cands if c.name in keep]
    elif args.quick:
        cands = [c for c in cands if c.name in ("k0_cdl", "k12_k11_o1n03")]
    corners = ("tt",) if args.quick else CORNERS
    temps = (-40.0, 27.0) if args.quick else TEMPS
    if args.temps:
        temps = tuple(float(t) for t in args.temps.split(","))
    OUT.mkdir(parents=True, exist_ok=True)
    res: dict = {"candidates": [], "dc": [], "tran": []}
    # --quick is a smoke test: its own file, the full results and the report stay untouched
    path = OUT / ("results_quick.json" if args.quick else "results.json")
    if path.exists() and not args.quick:  # keep other candidates' results across partial runs
        old = json.loads(path.read_text())
        names = {c.name for c in cands}
        res = {k: [r for r in old.get(k, []) if (r.get("cand") or r.get("name")) not in names]
               for k in ("candidates", "dc", "tran")}
    for c in cands:
        res["candidates"].append({"name": c.name, "note": c.note, "subckt": c.subckt()})
        res["dc"] += static_load(c, corners)
        print(f"{c.name}: static load done", flush=True)
        if not args.no_tran:
            res["tran"] += conversion(c, tran_points(corners, temps))
            if "tt" in corners:  # power at the sensor's own 27 C operating point
                op = conversion(c, [("tt", 27.0, VDDL_TT27)])
                res["tran"] += [{**r, "f_source": "27 C operating point"} for r in op]
            cons = conversion(c, [(k, 125.0, BAND[0]) for k in corners if 125.0 in temps],
                              freqs=F_RING_0237_125)
            res["tran"] += [{**r, "f_source": "ring at 0.237 V"} for r in cons]
            if args.vdd_ends:
                pts = [(k, t, v) for k in corners for t in (-40.0, 125.0) for v in BAND]
                for vdd in (1.08, 1.32):
                    res["tran"] += conversion(c, pts, vdd)
            print(f"{c.name}: conversion done", flush=True)
        path.write_text(json.dumps(res, indent=1))
    path.write_text(json.dumps(res, indent=1))
    if args.quick:
        for r in res["tran"]:
            print(f"{r['cand']} {r['corner']} {r['temp']:g} C {r['vddl']:g} V: "
                  f"{'converts' if r['ok'] else 'FAILS'}, P {r['p_vdd'] + r['p_vddl']:.3g} W")
        return
    write_report(res)


if __name__ == "__main__":
    main()
