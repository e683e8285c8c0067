"""ngspice decks for the dfrn flip-flop, built from its hand-written CDL (cdl/lhc_dfrn.cdl).

* ``function_deck``: one flop with a stimulus that checks capture on the falling edge,
  no change on the rising edge, reset held across a falling edge, release while the clock
  is low, and asynchronous reset pulses in both clock phases. ``expected_q`` is the
  reference model the waveform is compared with.
* ``counter_deck``: eight flops as a ripple counter (stage i clocked by Q of stage i-1,
  D = QN), counting two bursts of input clock edges with a pause after each.

Supplies: tt 1.20 V, ss 1.08 V, ff 1.32 V (the template's corner supplies).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from cellkit import spice
from cellkit.cells import dfrn
from verify import extract  # noqa: F401 (type of ``sub``)
from verify.schematic import render

SUPPLY = {"tt": 1.20, "ss": 1.08, "ff": 1.32}
SUBCKT = "lhc_dfrn"
SLEW = 50e-12  # input transition time (0-100 %)


def subckt(p: dfrn.DfrnParams | None = None) -> str:
    """The CDL subcircuit with its MOS lines turned into calls of the kit's model subcircuits."""
    text = render("dfrn", SUBCKT, p or dfrn.DfrnParams())
    return re.sub(r"^M(\S+)", r"XM\1", text, flags=re.MULTILINE)


def _head(corner: str, temp: float) -> str:
    return (f"* dfrn bench {corner} {temp:g} C\n{spice.corner_includes(corner)}"
            f".temp {temp:g}\n")


def _pwl(name: str, node: str, points: list[tuple[float, float]]) -> str:
    body = " ".join(f"{t:.10e} {v:g}" for t, v in points)
    return f"{name} {node} 0 PWL({body})\n"


def _steps(levels: list[tuple[float, int]], vdd: float) -> list[tuple[float, float]]:
    """PWL points for a logic signal: (time of change, new level), first entry at t = 0."""
    pts = [(0.0, levels[0][1] * vdd)]
    for t, lvl in levels[1:]:
        prev = pts[-1][1]
        pts += [(t, prev), (t + SLEW, lvl * vdd)]
    return pts


# ----------------------------------------------------------------- function bench

@dataclass(frozen=True)
class Stimulus:
    period: float = 4e-9
    clk: tuple[tuple[float, int], ...] = ()
    d: tuple[tuple[float, int], ...] = ()
    rb: tuple[tuple[float, int], ...] = ()
    stop: float = 0.0

    def level(self, sig: str, t: float) -> int:
        events = getattr(self, sig)
        lvl = events[0][1]
        for te, v in events:
            if te + SLEW / 2 <= t:
                lvl = v
        return lvl

    def falling_edges(self) -> list[float]:
        return [t + SLEW / 2 for (t, v), (_, prev) in zip(self.clk[1:], self.clk) if v == 0 and prev == 1]


def stimulus(period: float = 4e-9) -> Stimulus:
    """CLK high for the first half of each period from t = T/4; D and RESET_B around it."""
    T = period
    n = 9
    clk = [(0.0, 0)]
    for k in range(n):
        clk += [(T / 4 + k * T, 1), (T / 4 + k * T + T / 2, 0)]
    fall = [T / 4 + k * T + T / 2 for k in range(n)]  # falling edges
    # D: set a quarter period after each falling edge, so it is stable around the next one;
    # values seen at edges 0..8: 1 (reset held), 1 (release was in the low phase), 1, 0, 1, 1, 0, 1, 1
    d_vals = [1, 1, 1, 0, 1, 1, 0, 1, 1]
    d = [(0.0, d_vals[0])]
    for k in range(1, n):
        d.append((fall[k - 1] + T / 4, d_vals[k]))
    # a D pulse while CLK is low after edge 1 (master closed: must not reach Q)
    d_glitch = fall[1] + T / 16
    d = sorted(d + [(d_glitch, 0), (d_glitch + T / 8, 1)])
    # RESET_B: low over edge 0, released while CLK is low after it; a pulse while CLK is
    # high before edge 5 (Q = 1 then) and one while CLK is low after edge 7
    rb = [(0.0, 0), (fall[0] + T / 4, 1),
          (fall[5] - T / 3, 0), (fall[5] - T / 3 + T / 8, 1),
          (fall[7] + T / 8, 0), (fall[7] + T / 8 + T / 8, 1)]
    return Stimulus(T, tuple(clk), tuple(d), tuple(rb), stop=fall[-1] + T / 2)


def expected_q(st: Stimulus, t: float) -> int:
    """Reference model: Q at time t (reset low -> 0; else D at the last falling edge, unless
    the reset was low at or after that edge)."""
    q = 0
    events = sorted([(te, "fall") for te in st.falling_edges()] +
                    [(te + SLEW / 2, "rb") for te, _ in st.rb])
    for te, kind in events:
        if te > t:
            break
        if kind == "fall":
            q = st.level("d", te) if st.level("rb", te) else 0
        elif not st.level("rb", te + SLEW):
            q = 0
    return 0 if not st.level("rb", t) else q


def check_times(st: Stimulus) -> list[float]:
    """Times well clear of every event (Q settled): quarter and three-quarter phases."""
    out = []
    t = st.period / 8
    while t < st.stop:
        out.append(t)
        t += st.period / 8
    events = [te for te, _ in st.clk + st.d + st.rb]
    settle = st.period / 4  # 1 ns at 4 ns: clock-to-Q is about 0.5 ns at ss/125 C
    return [t for t in out if all(not (0 <= t - te < settle) for te in events)]


def function_deck(corner: str, temp: float, load: float = 5e-15,
                  st: Stimulus | None = None, p: dfrn.DfrnParams | None = None) -> str:
    st = st or stimulus()
    vdd = SUPPLY[corner]
    return (_head(corner, temp) + subckt(p) +
            f"Vdd VDD 0 {vdd:g}\nVss VSS 0 0\n" +
            _pwl("Vclk", "CLK", _steps(list(st.clk), vdd)) +
            _pwl("Vd", "D", _steps(list(st.d), vdd)) +
            _pwl("Vrb", "RB", _steps(list(st.rb), vdd)) +
            f"X1 CLK D RB Q QN VDD VSS {SUBCKT}\n"
            f"CQ Q 0 {load:g}\nCQN QN 0 {load:g}\n"
            f".control\ntran 10p {st.stop:.4e}\n"
            "wrdata wave.txt v(CLK) v(D) v(RB) v(Q) v(QN)\n.endc\n.end\n")


# ----------------------------------------------------------------- ripple counter

def counter_deck(corner: str, temp: float, freq: float, bursts: tuple[int, ...] = (130, 130),
                 load: float = 2e-15, p: dfrn.DfrnParams | None = None,
                 sub: "extract.Subckt | None" = None, slew: float = SLEW
                 ) -> tuple[str, list[float]]:
    """Eight flops as a ripple counter; returns the deck and the sample times (one per
    burst, after its pause) at which the count must equal the edges counted so far.

    ``sub``: an extracted subcircuit (``verify.extract``) used instead of the CDL; its
    ports are connected by name (Magic orders them its own way). ``slew``: input clock
    transition (0-100 %), capped at a fifth of the period."""
    vdd = SUPPLY[corner]
    T = 1.0 / freq
    pause = 8e-9  # eight ripple stages settle well within this at every corner
    rst_end = 2e-9
    clk = [(0.0, 1)]
    t = rst_end + 1e-9
    samples = []
    for n in bursts:
        for _ in range(n):
            clk += [(t, 0), (t + T / 2, 1)]
            t += T
        t += pause
        samples.append(t - 1e-9)
    slew = min(slew, T / 5)
    pts = [(0.0, vdd)]
    for te, lvl in clk[1:]:
        pts += [(te, pts[-1][1]), (te + slew, lvl * vdd)]
    if sub is None:
        body, name, order = subckt(p), SUBCKT, ["CLK", "D", "RESET_B", "Q", "QN", "VDD", "VSS"]
    else:
        body, name, order = f".include '{sub.path}'\n", sub.name, list(sub.ports)
    lines = [_head(corner, temp), body, f"Vdd VDD 0 {vdd:g}\nVss VSS 0 0\n",
             _pwl("Vclk", "C0", pts),
             _pwl("Vrb", "RB", [(0.0, 0.0), (rst_end, 0.0), (rst_end + SLEW, vdd)])]
    for i in range(8):
        nets = {"CLK": f"C{i}", "D": f"QN{i}", "RESET_B": "RB", "Q": f"C{i + 1}",
                "QN": f"QN{i}", "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"X{i} {' '.join(nets[n] for n in order)} {name}\n")
        lines.append(f"CL{i} C{i + 1} 0 {load:g}\n")
    probes = " ".join(f"v(C{i + 1})" for i in range(8))
    # the largest time step follows the clock period (a slow clock is mostly idle time);
    # the edges themselves are resolved by ngspice's truncation-error control and the
    # PWL breakpoints
    tmax = max(20e-12, T / 8)
    lines.append(f".option method=gear\n.control\ntran 20p {t:.4e} 0 {tmax:.4g}\nwrdata wave.txt {probes}\n.endc\n.end\n")
    return "".join(lines), samples


# ----------------------------------------------------------------- power

def power_deck(corner: str, temp: float, load: float = 0.0, period: float = 2e-9,
               cycles: int = 4, p: dfrn.DfrnParams | None = None) -> str:
    """Supply energy per clock cycle, D = QN (Q toggles every cycle, as a counter stage) and
    D = 1 (Q idle at 1), plus the DC leakage at the t = 0 state (CLK high, RESET_B low, Q = 0). Prints e_toggle, e_idle
    (J per cycle, cycles 2..cycles averaged) and i_leak (A)."""
    vdd = SUPPLY[corner]
    t0 = 2e-9
    clk = [(0.0, 1)] + [x for k in range(cycles) for x in ((t0 + k * period, 0),
                                                          (t0 + k * period + period / 2, 1))]
    lines = [_head(corner, temp), subckt(p)]
    for tag, dnet in (("t", "QNt"), ("i", "VDDi")):
        lines.append(f"Vdd{tag} VDD{tag} 0 {vdd:g}\n")
        lines.append(f"X{tag} CLK{tag} {dnet} RB Q{tag} QN{tag} VDD{tag} 0 {SUBCKT}\n")
        lines.append(f"CQ{tag} Q{tag} 0 {load:g}\nCQN{tag} QN{tag} 0 {load:g}\n")
        lines.append(_pwl(f"Vclk{tag}", f"CLK{tag}", _steps(clk, vdd)))
    lines.append(_pwl("Vrb", "RB", [(0.0, 0.0), (1e-9, 0.0), (1e-9 + SLEW, vdd)]))
    a, b = t0 + period - period / 4, t0 + (cycles - 1) * period + 3 * period / 4
    n = cycles - 2
    lines.append(f".control\ntran 2p {t0 + cycles * period:.6g} 0 10p\n"
                 f"meas tran qt INTEG i(Vddt) FROM={a:.6g} TO={b:.6g}\n"
                 f"meas tran qi INTEG i(Vddi) FROM={a:.6g} TO={b:.6g}\n"
                 f"let e_toggle = -qt * {vdd:g} / {n}\nlet e_idle = -qi * {vdd:g} / {n}\n"
                 "echo e_toggle = $&e_toggle\necho e_idle = $&e_idle\n"
                 "op\nlet i_leak = -i(Vddi)\necho i_leak = $&i_leak\n.endc\n.end\n")
    return "".join(lines)
