"""ngspice deck text for one arc at one input slew; every load runs in the same process.

Stimulus is a list of events on a slot grid: slot i starts at ``i * hp`` (hp: the settle
time, long enough for the slowest output at the largest load). Input ramps are linear, so
the 20-80 % slew of a ramp is 0.6 of its full length. Measurements, per load k:
    d_<tag>_<k>   delay, input 50 % to output 50 %
    t_<tag>_<k>   output transition, 20 % to 80 %
    q<net>_<tag>_<k>  charge from each supply over the edge's slot (energy = -V * q)
    l<net>_<tag>_<k>  mean supply current over the last quarter slot before the edge
    qin_<tag>_<k> charge from the related input's source over the slot
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import spice
from ..views import logic, model
from .arcs import Arc, CellInfo
from .corners import Corner

SLEW_TO_RAMP = 1 / 0.6  # full ramp length for a 20-80 % slew


@dataclass(frozen=True)
class Event:
    slot: int
    pin: str
    level: int
    slew: float  # 20-80 % slew in s


@dataclass(frozen=True)
class Edge:
    """A measured edge: ``related`` goes ``rel_dir`` in ``slot``; ``pin`` answers ``out_dir``."""
    tag: str
    slot: int
    related: str
    rel_dir: str  # "rise" | "fall"
    pin: str | None  # None: no output change (pin power only)
    out_dir: str | None


@dataclass
class Stimulus:
    initial: dict[str, int]
    events: list[Event]
    edges: list[Edge]
    slots: int


def comb_stimulus(info: CellInfo, arc: Arc, slew: float, fast: float) -> Stimulus:
    fn = model.module(info.cell_type).FUNCTION[arc.pin]
    env = dict(arc.when)
    lo = logic.evaluate(logic.parse(fn), {**env, arc.related: 0})
    hi = logic.evaluate(logic.parse(fn), {**env, arc.related: 1})
    out_r = "rise" if hi > lo else "fall"
    out_f = "fall" if out_r == "rise" else "rise"
    initial = {p: env.get(p, 0) for p in info.inputs}
    initial[arc.related] = 0
    events = [Event(1, arc.related, 1, slew), Event(2, arc.related, 0, slew)]
    edges = [Edge("r", 1, arc.related, "rise", arc.pin, out_r),
             Edge("f", 2, arc.related, "fall", arc.pin, out_f)]
    return Stimulus(initial, events, edges, 3)


def flop_stimulus(info: CellInfo, arc: Arc, slew: float, fast: float) -> Stimulus:
    s = info.seq
    assert s is not None
    clk, d, rst = s["clock"], s["data"], s["reset"]
    act_c = 0 if s["edge"] == "fall" else 1
    act_r = s["reset_active"]
    q_pos = arc.pin == s["q"]
    up, dn = ("rise", "fall") if q_pos else ("fall", "rise")
    cdir = "fall" if act_c == 0 else "rise"
    rdir = "fall" if act_r == 0 else "rise"
    if arc.kind == "edge":
        initial = {clk: 1 - act_c, d: 1, rst: act_r}
        events = [Event(1, rst, 1 - act_r, fast),
                  Event(2, clk, act_c, slew), Event(3, clk, 1 - act_c, slew),
                  Event(4, d, 0, fast), Event(5, clk, act_c, slew)]
        edges = [Edge("r", 2, clk, cdir, arc.pin, up), Edge("f", 5, clk, cdir, arc.pin, dn),
                 Edge("n", 3, clk, "rise" if cdir == "fall" else "fall", None, None)]
        return Stimulus(initial, events, edges, 6)
    # clear: load a 1, then assert the reset with the table slew
    initial = {clk: 1 - act_c, d: 1, rst: act_r}
    events = [Event(1, rst, 1 - act_r, fast), Event(2, clk, act_c, fast),
              Event(3, clk, 1 - act_c, fast), Event(4, rst, act_r, slew)]
    edges = [Edge("f", 4, rst, rdir, arc.pin, dn)]
    return Stimulus(initial, events, edges, 5)


def stimulus(info: CellInfo, arc: Arc, slew: float, fast: float) -> Stimulus:
    if arc.kind == "comb":
        return comb_stimulus(info, arc, slew, fast)
    return flop_stimulus(info, arc, slew, fast)


def _pwl(pin_initial: int, events: list[Event], hp: float, v: float, tstop: float) -> str:
    pts = [(0.0, pin_initial * v)]
    level = pin_initial
    for e in sorted(events, key=lambda e: e.slot):
        t0 = e.slot * hp
        pts.append((t0, level * v))
        pts.append((t0 + e.slew * SLEW_TO_RAMP, e.level * v))
        level = e.level
    pts.append((tstop, level * v))
    return "PWL(" + " ".join(f"{t:.6g} {y:.6g}" for t, y in pts) + ")"


def _cross(direction: str) -> str:
    return "RISE=1" if direction == "rise" else "FALL=1"


def deck_head(info: CellInfo, corner: Corner, title: str) -> list[str]:
    """Title, corner models, temperature, the cell's netlist and its supply sources."""
    lines = [f"* {info.name} {title} corner={corner.name}",
             spice.corner_includes(corner.process).rstrip(), f".temp {corner.temp:g}",
             info.netlist.rstrip()]
    return lines + [f"V{net} {net} 0 {corner.supply(net):g}" for net in info.supplies]


def deck(info: CellInfo, arc: Arc, corner: Corner, slew: float, loads: list[float],
         hp: float, fast: float, tmax: list[float] | None = None) -> str:
    """``tmax``: largest time step per load; a fraction of the fastest edge, since .meas interpolates
    linearly between time points (coarser steps made 20-80 % times up to 25 % long)."""
    st = stimulus(info, arc, slew, fast)
    tstop = st.slots * hp
    lines = deck_head(info, corner, f"{arc.key} slew={slew:.4g}")
    for pin in info.inputs:
        v = corner.supply(info.pin_supply[pin])
        evs = [e for e in st.events if e.pin == pin]
        lines.append(f"Vin_{pin} {pin} 0 {_pwl(st.initial.get(pin, 0), evs, hp, v, tstop)}")
    lines.append(f"X0 {' '.join(info.ports)} {info.name}")
    lines.append(f"Cload {arc.pin} 0 {loads[0]:g}")
    # the other outputs see a fixed middle load, as they would in a netlist
    for out in info.outputs:
        if out != arc.pin:
            lines.append(f"Cother_{out} {out} 0 {loads[len(loads) // 2]:g}")
    lines.append(".control")
    for k, c in enumerate(loads):
        step = min(hp / 200, tmax[k] if tmax else hp)
        lines.append(f"alter cload = {c:g}")
        lines.append(f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}")
        for e in st.edges:
            t0 = e.slot * hp
            vin = corner.supply(info.pin_supply[e.related])
            td = f"TD={t0 - hp * 0.01:.6g}"
            win = f"FROM={t0:.6g} TO={t0 + hp:.6g}"
            if e.pin is not None:
                vout = corner.supply(info.pin_supply[e.pin])
                lines.append(f"meas tran d_{e.tag}_{k} TRIG v({e.related}) VAL={vin / 2:g} {td} "
                             f"{_cross(e.rel_dir)} TARG v({e.pin}) VAL={vout / 2:g} {td} {_cross(e.out_dir)}")
                a, b = (0.2, 0.8) if e.out_dir == "rise" else (0.8, 0.2)
                lines.append(f"meas tran t_{e.tag}_{k} TRIG v({e.pin}) VAL={a * vout:g} {td} "
                             f"{_cross(e.out_dir)} TARG v({e.pin}) VAL={b * vout:g} {td} {_cross(e.out_dir)}")
            for net in info.supplies:
                if net == "VSS":
                    continue
                lines.append(f"meas tran q{net.lower()}_{e.tag}_{k} INTEG i(V{net}) {win}")
                lines.append(f"meas tran l{net.lower()}_{e.tag}_{k} AVG i(V{net}) "
                             f"FROM={t0 - hp / 4:.6g} TO={t0:.6g}")
            lines.append(f"meas tran qin_{e.tag}_{k} INTEG i(Vin_{e.related}) {win}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(info: CellInfo, corner: Corner) -> str:
    """DC operating point per input state; prints the current of every supply."""
    lines = [f"* {info.name} leakage corner={corner.name}",
             spice.corner_includes(corner.process).rstrip(), f".temp {corner.temp:g}",
             ".option gmin=1e-18", info.netlist.rstrip()]
    for net in info.supplies:
        lines.append(f"V{net} {net} 0 {corner.supply(net):g}")
    for pin in info.inputs:
        lines.append(f"Vin_{pin} {pin} 0 0")
    lines.append(f"X0 {' '.join(info.ports)} {info.name}")
    lines.append(".control")
    for s, state in enumerate(info.states):
        for pin, val in state.items():
            lines.append(f"alter vin_{pin} dc = {val * corner.supply(info.pin_supply[pin]):g}")
        lines.append("op")
        for net in info.supplies:
            if net != "VSS":
                lines.append(f"let i{net.lower()}_{s} = i(V{net})")
                lines.append(f"print i{net.lower()}_{s}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
