"""Schematic-level benches for the leakage header, the 7-stage ring and the level converter.

Every bench is a plain ngspice deck built from text here; the header and converter
subcircuits are read from the hand-written CDL files in ``cdl/`` when the chosen design is
simulated, and generated from a :class:`Header` description during the exploration.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, asdict
from pathlib import Path

from cellkit import spice

REPO = Path(__file__).resolve().parent.parent
CDL = REPO / "cdl"
GMIN = 1e-18  # header currents reach fA: the default gmin (1e-12 S) would swamp them
VDD_NOM = 1.2
# ring_point's runs have no wall-clock limit; they are bounded by count: the window
# (RING_PERIODS of the guess), the step limit tstop/RING_STEPS, a counted number of tries,
# and at most RING_POINTS time points per run (ngspice's "stop after"; a run of RING_PERIODS
# ring periods took 3000-3800 at tt 27 C), where a guess far too low (a window of millions
# of ring periods) ends whatever the machine's load
RING_PERIODS = 10.0
RING_STEPS = 3000
RING_POINTS = 10 * RING_STEPS
STOPPED = "simulation interrupted"  # what ngspice prints when "stop after" ends a run


@dataclass(frozen=True)
class Header:
    """A stack of ``height`` sg13_hv PMOS (top at VDD), ``par`` stacks in parallel.

    ``bias`` names how each device's gate is tied, top device first, with one letter
    per device: ``z`` gate = own source (Vgs = 0), ``d`` gate = own drain (diode),
    ``v`` gate = VDD, ``l`` gate = VDDL, ``m`` gate = the stack's first middle node.
    Each device body is its own source (own NWell) unless ``body_vdd``.
    """
    bias: str = "zz"
    w: float = 2.0       # um per finger
    l: float = 0.45      # um
    ng: int = 100        # fingers per device
    par: int = 1
    body_vdd: bool = False
    kind: str = "pmos"

    @property
    def height(self) -> int:
        return len(self.bias)

    def label(self) -> str:
        b = "bodyVDD" if self.body_vdd else "ownwell"
        return f"{self.kind}{self.height}_{self.bias}_{self.ng}x{self.w:g}/{self.l:g}_p{self.par}_{b}"


@dataclass(frozen=True)
class Ring:
    """7-stage ring: NAND2 start stage + 6 inverters, all devices of one flavour."""
    flavour: str = "hv"   # hv or lv
    wn: float = 0.6
    wp: float = 0.3
    l: float = 0.45
    cnode: float = 1.5e-15  # extra capacitance per ring node (wiring + next gate estimate)
    cvddl: float = 20e-15   # VDDL track and wells


def header_subckt(h: Header, name: str = "lhc_header", fault: tuple[int, str] | None = None) -> str:
    """Subcircuit ``name VDDL VDD VSS``; ``fault=(device index, node letter)`` rewires one gate."""
    n = h.height
    lines = [f".subckt {name} VDDL VDD VSS"]
    for p in range(h.par):
        nodes = ["VDD"] + [f"m{p}_{i}" for i in range(1, n)] + ["VDDL"]
        for i in range(n):
            s, d = nodes[i], nodes[i + 1]
            code = h.bias[i]
            if fault is not None and fault[0] == i and p == 0:
                code = fault[1]
            g = {"z": s, "d": d, "v": "VDD", "l": "VDDL", "m": nodes[1] if n > 1 else d,
                 "g": "VSS"}[code]
            b = "VDD" if h.body_vdd else s
            lines.append(f"XH{p}_{i} {d} {g} {s} {b} sg13_hv_pmos w={h.w * h.ng:g}u l={h.l:g}u ng={h.ng}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _dev(flav: str, t: str) -> str:
    return f"sg13_{flav}_{t}"


def ring_subckt(r: Ring, name: str = "lhc_ring7") -> str:
    """Subcircuit ``name EN OUT VDDL VSS``: NAND2(EN, n7) -> n1, inverters n1..n7; OUT = n7."""
    n, p = _dev(r.flavour, "nmos"), _dev(r.flavour, "pmos")
    L = f"l={r.l:g}u"
    s = [f".subckt {name} EN OUT VDDL VSS",
         # NAND2: parallel PMOS, series NMOS (2x width so its pull-down matches an inverter)
         f"XNa1 n1 EN VDDL VDDL {p} w={r.wp:g}u {L}",
         f"XNa2 n1 n7 VDDL VDDL {p} w={r.wp:g}u {L}",
         f"XNa3 n1 EN x0 VSS {n} w={2 * r.wn:g}u {L} ng=2",
         f"XNa4 x0 n7 VSS VSS {n} w={2 * r.wn:g}u {L} ng=2"]
    for i in range(1, 7):
        s += [f"XP{i} n{i + 1} n{i} VDDL VDDL {p} w={r.wp:g}u {L}",
              f"XN{i} n{i + 1} n{i} VSS VSS {n} w={r.wn:g}u {L}"]
    s += [f"C{i} n{i} VSS {r.cnode:g}" for i in range(1, 8)]
    s += ["Vout OUT n7 0", ".ends"]
    return "\n".join(s) + "\n"


def cdl_text(name: str) -> str:
    """A hand-written CDL subcircuit from ``cdl/`` as an ngspice subcircuit.

    The layout side keeps ``cdl/lhc_<type>.cdl`` as templates (``{braces}``); these are
    filled through ``verify.schematic.render`` with the cell's first variant (the study's
    sizes). Kit devices are subcircuits in ngspice, so CDL ``M`` instances become ``X``.
    """
    text = (CDL / f"{name}.cdl").read_text()
    if "{" in text:
        from cellkit.cells import REGISTRY
        from verify.schematic import render
        ctype = name.removeprefix("lhc_")
        params = next(iter(REGISTRY[ctype].VARIANTS.values()))
        text = render(ctype, name, params)
    lines = []
    for line in text.splitlines():
        if line.upper().startswith(".GLOBAL"):
            continue
        lines.append("X" + line[1:] if line[:1] in "Mm" else line)
    return "\n".join(lines) + "\n"


def _head(corner: str, temp: float) -> str:
    return (f"* lhc bench\n{spice.corner_includes(corner)}"
            f".option gmin={GMIN:g} abstol=1e-18 reltol=1e-3 method=gear\n.temp {temp:g}\n")


def static_deck(hdr_sub: str, ring_sub: str, corner: str, temp: float, vdd: float,
                iload: float = 0.0, ring_on: bool = True, vddl_force: float | None = None) -> str:
    """DC operating point: header + static ring (EN low) + DC sink ``iload`` on VDDL."""
    ring = "Xring 0 rout VDDL 0 lhc_ring7\n" if ring_on else ""
    force = f"Vforce VDDL 0 {vddl_force:g}\n" if vddl_force is not None else ""
    return (_head(corner, temp) + hdr_sub + ring_sub +
            f"Vdd VDD 0 {vdd:g}\nXhdr VDDL VDD 0 lhc_header\n{ring}{force}"
            f"Iload VDDL 0 {iload:g}\n.control\nop\nlet vddl = v(VDDL)\nlet ihdr = -i(Vdd)\n"
            "print vddl ihdr\n.endc\n.end\n")


def tran_deck(hdr_sub: str, ring_sub: str, corner: str, temp: float, vdd: float,
              tstop: float, wrfile: str, conv_sub: str = "", conv_vddl_node: str = "VDDL",
              vpre: float | None = None) -> str:
    """Oscillating ring fed by the header; optional converter on the ring output.

    ``vpre``: hold VDDL at this voltage through the operating point and release it at 1 ns
    (a static ring would otherwise start near VDD and take very many fast cycles to settle).
    """
    conv = ""
    if vpre is not None:
        conv += (f"Vpre PRE 0 {vpre:g}\nVsw SW 0 pwl(0 1 1n 1 1.01n 0)\n"
                 "Spre VDDL PRE SW 0 swpre\n.model swpre sw(vt=0.5 vh=0.1 ron=1k roff=1e20)\n")
    if conv_sub:
        conv = (conv_sub + f"Vddc VDDC 0 {vdd:g}\n"
                f"Xconv rout cout {conv_vddl_node} VDDC 0 lhc_lsconv\nCout cout 0 5f\n")
    vecs = "v(rout) v(VDDL) i(Vdd)" + (" v(cout) i(Vddc)" if conv_sub else "")
    return (_head(corner, temp) + hdr_sub + ring_sub +
            f"Vdd VDD 0 {vdd:g}\nXhdr VDDL VDD 0 lhc_header\n"
            "Ben EN 0 V = v(VDDL) * u(time - 1e-9)\n"  # enable follows VDDL, starts after the OP
            "Xring EN rout VDDL 0 lhc_ring7\n" + conv +
            f".control\nset wr_singlescale\nset wr_vecnames\noption interp\n"
            f"tran {tstop / 4000:g} {tstop:g}\nwrdata {wrfile} {vecs}\n.endc\n.end\n")


@dataclass
class OscResult:
    ok: bool
    freq: float = math.nan
    vddl: float = math.nan       # mean over the measured periods
    vddl_min: float = math.nan
    vddl_max: float = math.nan
    swing: float = math.nan      # ring output swing / mean VDDL
    p_hdr: float = math.nan      # W drawn from VDD by header + ring
    p_conv: float = math.nan     # W drawn by the converter
    conv_ok: bool | None = None  # converter output crosses 0.1/0.9 VDD every period
    note: str = ""

    def as_dict(self) -> dict[str, object]:
        return asdict(self)


def _crossings(t: list[float], y: list[float], ref: list[float]) -> list[float]:
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - ref[i - 1], y[i] - ref[i]
        if a < 0 <= b:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a if b != a else 1))
    return out


def analyse(cols: dict[str, list[float]], vdd: float, has_conv: bool, ncyc: int = 2) -> OscResult:
    t, v, vl = cols["time"], cols["v(rout)"], cols["v(vddl)"]
    half = [x / 2 for x in vl]
    cr = _crossings(t, v, half)
    if len(cr) < ncyc + 2:  # skip the first edge: VDDL still settles from its static value
        return OscResult(False, note=f"{len(cr)} rising edges")
    t0, t1 = cr[-ncyc - 1], cr[-1]
    idx = [i for i, x in enumerate(t) if t0 <= x <= t1]
    def avg(y: list[float]) -> float:
        s = sum((t[i + 1] - t[i]) * (y[i] + y[i + 1]) / 2 for i in idx[:-1])
        return s / (t[idx[-1]] - t[idx[0]])
    vmean = avg(vl)
    vs = [v[i] for i in idx]
    res = OscResult(True, freq=ncyc / (t1 - t0), vddl=vmean, vddl_min=min(vl[i] for i in idx),
                    vddl_max=max(vl[i] for i in idx), swing=(max(vs) - min(vs)) / vmean,
                    p_hdr=-avg(cols["i(vdd)"]) * vdd)
    if has_conv:
        res.p_conv = -avg(cols["i(vddc)"]) * vdd
        c = [cols["v(cout)"][i] for i in idx]
        up = _crossings([t[i] for i in idx], c, [0.9 * vdd] * len(idx))
        dn = _crossings([t[i] for i in idx], [-x for x in c], [-0.1 * vdd] * len(idx))
        res.conv_ok = len(up) >= ncyc - 1 and len(dn) >= ncyc - 1 and max(c) > 0.9 * vdd and min(c) < 0.1 * vdd
    return res


def osc_point(hdr_sub: str, ring_sub: str, corner: str, temp: float, vdd: float, name: str,
              f_guess: float, conv_sub: str = "", conv_vddl_node: str = "VDDL",
              tries: int = 3, vpre: float | None = None) -> OscResult:
    """Transient long enough for ~8 periods at ``f_guess``; lengthen if fewer edges seen.

    Bounded by count: ``tries`` windows, each 6x the last, step limit tstop/4000
    (tran_deck); an ngspice abort ends the point with ``note = "abort: <message>"``."""
    tstop = 8.0 / f_guess
    last = OscResult(False, note="not run")
    for _ in range(tries):
        wr = "osc.dat"
        deck = tran_deck(hdr_sub, ring_sub, corner, temp, vdd, tstop, wr, conv_sub, conv_vddl_node, vpre)
        try:
            spice.run_deck(deck, name)
        except spice.SpiceError as e:  # kept as a point: "abort: <ngspice's message>"
            return OscResult(False, note=spice.abort_note(e))
        names = ["v(rout)", "v(vddl)", "i(vdd)"] + (["v(cout)", "i(vddc)"] if conv_sub else [])
        cols = spice.read_wrdata(spice.run_dir(name) / wr, names)
        last = analyse(cols, vdd, bool(conv_sub))
        (spice.run_dir(name) / wr).unlink(missing_ok=True)  # waveforms stay out of build too
        if last.ok:
            return last
        tstop *= 6
    return last


def dc_vddl(hdr_sub: str, ring_sub: str, corner: str, temp: float, vdd: float, name: str,
            iload: float = 0.0) -> tuple[float, float]:
    """(VDDL, header current) at the DC operating point with the ring static."""
    r = spice.run_deck(static_deck(hdr_sub, ring_sub, corner, temp, vdd, iload), name)
    return r.get("vddl", math.nan), r.get("ihdr", math.nan)


def f_estimate(ihdr: float, vddl: float, r: Ring) -> float:
    """Rough upper estimate: header current charges 7 nodes through VDDL once a period."""
    return max(ihdr / (7 * (r.cnode + 1e-15) * max(vddl, 0.05)), 1e-3)


def fit_T(temps_c: list[float], freqs: list[float]) -> tuple[float, float, float, list[float]]:
    """Fit ln f = a + b / T (T in K), i.e. T = b / (ln f - a) (the documents' form with d = f).

    Returns (a, b, max |residual| in K, residuals in K).
    """
    xs = [1 / (t + 273.15) for t in temps_c]
    ys = [math.log(f) for f in freqs]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    a = my - b * mx
    res = [b / (y - a) - (t + 273.15) for t, y in zip(temps_c, ys)]
    return a, b, max(abs(r) for r in res), res


def apparent_dT(f_nom: float, f_other: float, a: float, b: float) -> float:
    """Temperature error in K that a supply-induced frequency change causes through the fit."""
    return b / (math.log(f_other) - a) - b / (math.log(f_nom) - a)


# ---------------------------------------------------------------------------------------
# Equilibrium method: the ring at a fixed supply V gives f(V) and its mean current I(V);
# the header at a forced output V gives I_hdr(V). Header-fed, the ring settles where the
# two currents meet. Ring data are reused for every header candidate and supply voltage.
# ---------------------------------------------------------------------------------------

def ring_fixed_deck(ring_sub: str, corner: str, temp: float, v: float, tstop: float,
                    wrfile: str, conv_sub: str = "", vdd: float = VDD_NOM) -> str:
    """Ring (and converter) at a fixed VDDL = v: step limit tstop/RING_STEPS, at most
    RING_POINTS time points (the run stops there and writes what it has)."""
    conv = ""
    vecs = "v(rout) v(VDDL) i(Vddl)"
    if conv_sub:
        conv = (conv_sub + f"Vddc VDDC 0 {vdd:g}\nXconv rout cout VDDL VDDC 0 lhc_lsconv\nCout cout 0 5f\n")
        vecs += " v(cout) i(Vddc)"
    return (_head(corner, temp) + ring_sub + f"Vddl VDDL 0 {v:g}\n"
            "Ben EN 0 V = v(VDDL) * u(time - 1e-9)\nXring EN rout VDDL 0 lhc_ring7\n" + conv +
            f".control\nset wr_singlescale\nset wr_vecnames\nop\nlet istat = -i(Vddl)\nprint istat\n"
            f"stop after {RING_POINTS}\ntran {tstop / RING_STEPS:g} {tstop:g}\nwrdata {wrfile} {vecs}\n.endc\n.end\n")


def ring_point(ring_sub: str, corner: str, temp: float, v: float, name: str, f_guess: float,
               conv_sub: str = "", vdd: float = VDD_NOM, tries: int = 4) -> OscResult:
    """Ring (and converter) at a fixed VDDL = v: frequency, swing, supply powers.

    Bounded by count (see RING_POINTS): ``tries`` windows, the first RING_PERIODS periods of
    ``f_guess``. An ngspice abort ends the point with ``note = "abort: <message>"``. A run
    stopped at RING_POINTS had a window far too long (and so too coarse a step limit): the
    next one is RING_PERIODS periods of the edges it saw."""
    tstop = RING_PERIODS / f_guess
    last = OscResult(False, note="not run")
    names = ["v(rout)", "v(vddl)", "i(vddl)"] + (["v(cout)", "i(vddc)"] if conv_sub else [])
    for _ in range(tries):
        try:
            spice.run_deck(ring_fixed_deck(ring_sub, corner, temp, v, tstop, "osc.dat", conv_sub, vdd), name)
        except spice.SpiceError as e:  # kept as a point: "abort: <ngspice's message>"
            return OscResult(False, note=spice.abort_note(e))
        path = spice.run_dir(name) / "osc.dat"
        cols = spice.read_wrdata(path, names)
        path.unlink(missing_ok=True)  # waveforms are not kept
        cols["i(vdd)"] = cols.pop("i(vddl)")
        t = cols["time"]
        edges = _crossings(t, cols["v(rout)"], [v / 2] * len(t))
        if STOPPED in (spice.run_dir(name) / "stdout.log").read_text():  # at RING_POINTS
            last = OscResult(False, note=f"stopped at {RING_POINTS} time points, t = {t[-1]:.3g} of {tstop:.3g} s")
            if len(edges) < 3:
                return last  # a longer window would stop at the same count
            tstop = RING_PERIODS * (edges[-1] - edges[0]) / (len(edges) - 1)
            continue
        last = analyse(cols, vdd, bool(conv_sub), ncyc=3)
        if last.ok:
            last.p_hdr = last.p_hdr / vdd * v  # power drawn from VDDL itself
            return last
        # a few edges already tell the period; none means at least 8x longer
        tstop = 1.3 * tstop * 6 / (len(edges) - 1) if len(edges) >= 3 else tstop * 8
    return last


def ring_guess(ring_sub: str, corner: str, temp: float, v: float, r: Ring, name: str) -> float:
    """Frequency guess from the static leakage and a subthreshold on/off ratio."""
    d = (_head(corner, temp) + ring_sub + f"Vddl VDDL 0 {v:g}\nXring 0 rout VDDL 0 lhc_ring7\n"
         ".control\nop\nlet istat = -i(Vddl)\nprint istat\n.endc\n.end\n")
    i = spice.run_deck(d, name).get("istat", 1e-15)
    vt = 8.617e-5 * (temp + 273.15)
    # calibrated on the hv ring at tt (27 C, 0.15 V): the raw estimate is ~1000x too high
    return max(i * math.exp(min(v / (1.5 * vt), 30)) / (14 * (r.cnode + 1e-15) * v) / 1000, 1e-4)


def header_iv(h_sub: str, corner: str, temp: float, vdd: float, vgrid: list[float],
              name: str, aborts: list[str] | None = None) -> list[float]:
    """Header output current at each forced VDDL in ``vgrid`` (one ngspice DC sweep).

    A sweep that does not converge is retried downwards from the top of the grid (the
    fA-level nodes of a faulted stack find their OP more easily there), then nan; each
    ngspice abort is appended to ``aborts`` (if given) as ``"abort: <message>"``.
    """
    step = vgrid[1] - vgrid[0]
    for lo, hi, st in ((vgrid[0], vgrid[-1] + step / 2, step), (vgrid[-1], vgrid[0] - step / 2, -step)):
        d = (_head(corner, temp) + h_sub + f"Vdd VDD 0 {vdd:g}\nXhdr VDDL VDD 0 lhc_header\n"
             f"Vf VDDL 0 {lo:g}\n.control\nset wr_singlescale\ndc Vf {lo:g} {hi:g} {st:g}\n"
             "wrdata iv.dat i(Vf)\n.endc\n.end\n")
        try:
            spice.run_deck(d, name)
        except spice.SpiceError as e:
            if aborts is not None:
                aborts.append(spice.abort_note(e))
            continue
        cols = spice.read_wrdata(spice.run_dir(name) / "iv.dat", ["i(vf)"])
        iv = cols["i(vf)"][: len(vgrid)]  # current into VDDL's forcing source
        return iv if st > 0 else iv[::-1]
    return [math.nan] * len(vgrid)


def equilibrium(vgrid: list[float], i_ring: list[float], i_hdr: list[float],
                f_ring: list[float]) -> tuple[float, float, float]:
    """(VDDL, f, I) where header and ring currents meet; nan if they do not on the grid."""
    for k in range(1, len(vgrid)):
        a0 = math.log(max(i_hdr[k - 1], 1e-30)) - math.log(max(i_ring[k - 1], 1e-30))
        a1 = math.log(max(i_hdr[k], 1e-30)) - math.log(max(i_ring[k], 1e-30))
        if a0 >= 0 > a1 and not math.isnan(f_ring[k]) and not math.isnan(f_ring[k - 1]):
            x = a0 / (a0 - a1)
            v = vgrid[k - 1] + x * (vgrid[k] - vgrid[k - 1])
            f = math.exp(math.log(f_ring[k - 1]) + x * (math.log(f_ring[k]) - math.log(f_ring[k - 1])))
            i = math.exp(math.log(i_ring[k - 1]) + x * (math.log(i_ring[k]) - math.log(i_ring[k - 1])))
            return v, f, i
    # no crossing: report which side, so a fault that pushes VDDL off the grid is visible
    ok = [k for k in range(len(vgrid)) if not math.isnan(i_ring[k])]
    if ok and all(i_hdr[k] > i_ring[k] for k in ok):
        return math.inf, math.nan, math.nan   # header outruns the ring: VDDL above the grid
    if ok and all(i_hdr[k] < i_ring[k] for k in ok):
        return 0.0, math.nan, math.nan        # header starves the ring: VDDL below the grid
    return math.nan, math.nan, math.nan
