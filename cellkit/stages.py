"""Multi-stage row cells: a sequence of CMOS stages in one row, with their own routing.

A cell is a list of *runs* (one continuous Activ each for the NMOS and the PMOS row); a run
is a list of *stages* that share their boundary strip. A stage names, column by column, the
gate signal of each gate (the NMOS and PMOS gate of a column always carry the same signal:
the poly of the two rows cannot cross the guard rings, so each gate column is joined by one
vertical Metal1 line) and the net of each source/drain strip in the NMOS and the PMOS row.

Routing model (all from kit rules and the Frame; nothing typed here):

* every gate group (consecutive gates of one stage with the same signal) has one poly
  contact above its NMOS gates and one below its PMOS gates, joined by a vertical Metal1
  *gate line*;
* a strip whose net is used elsewhere carries a vertical Metal1 *strip line*: full (the same
  net in both rows), or a half line from its row towards the middle of the cell;
* supply strips are tied to their rail (Frame.source_tie); strips of an internal series
  node used nowhere else get no contact;
* nets with more than one line are joined on horizontal Metal2 *tracks* in the band between
  the NMOS and the PMOS gate contacts (clear of the VDDL track), through one Via1 per line.
  Tracks are assigned by a small left-edge channel router (``assign_tracks``).

Strip widths grow where a strip line would come closer than M1.b to a neighbouring gate
line, or two gate contacts' poly closer than Gat.b.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import tech
from .frame import Frame
from .primitives import (Canvas, ParameterError, contact_strip, poly_contact, poly_pad_size,
                         via1, via1_m1_width)

R = tech.rule
SUPPLIES = {"VSS", "VDD"}


def snap_up(value: float, step: float | None = None) -> float:
    step = step or R("grid")
    return round(math.ceil(value / step - 1e-6) * step, 6)


def snap_down(value: float, step: float | None = None) -> float:
    step = step or R("grid")
    return round(math.floor(value / step + 1e-6) * step, 6)


@dataclass(frozen=True)
class Stage:
    """One logic stage: ``gates[i]`` sits between strips i and i + 1."""

    name: str
    gates: tuple[str, ...]
    n_nets: tuple[str, ...]
    p_nets: tuple[str, ...]

    def __post_init__(self) -> None:
        if not (len(self.n_nets) == len(self.p_nets) == len(self.gates) + 1):
            raise ValueError(f"stage {self.name}: one strip net per side of each gate")

    def mirrored(self) -> "Stage":
        return Stage(self.name, self.gates[::-1], self.n_nets[::-1], self.p_nets[::-1])


def inverter(name: str, a: str, y: str, nf: int = 1) -> Stage:
    """nf fingers: supply | a | y | a | supply ..."""
    strips = [("VSS", "VDD") if i % 2 == 0 else (y, y) for i in range(nf + 1)]
    return Stage(name, (a,) * nf, tuple(s[0] for s in strips), tuple(s[1] for s in strips))


def nand2(name: str, a: str, b: str, y: str, internal: str) -> Stage:
    """NMOS VSS | a | internal | b | y ; PMOS VDD | a | y | b | VDD."""
    return Stage(name, (a, b), ("VSS", internal, y), ("VDD", y, "VDD"))


# ----------------------------------------------------------------- placement model

@dataclass
class Strip:
    n: str
    p: str
    x: float = 0.0  # centre (the contact column)
    x0: float = 0.0
    x1: float = 0.0
    n_contact: bool = False
    p_contact: bool = False
    line: str = ""  # "", "full", "n", "p" or "split" (n and p halves of different nets)
    end: str = ""  # "left" / "right" for the outer strips of a run


@dataclass
class Gate:
    signal: str
    group: int
    pad: bool  # carries the group's contact and gate line
    x0: float = 0.0
    x1: float = 0.0

    @property
    def x(self) -> float:
        return round((self.x0 + self.x1) / 2, 6)


@dataclass
class Run:
    strips: list[Strip]
    gates: list[Gate]


@dataclass
class Piece:
    """A vertical Metal1 line that may take a Via1 to a Metal2 track."""

    net: str
    x: float
    kind: str  # "gate", "full", "n", "p"
    split: bool = False
    y0: float = 0.0
    y1: float = 0.0
    track: int | None = None


def build_runs(runs: list[list[Stage]]) -> list[Run]:
    """Merge the stages of each run on their shared boundary strips."""
    out: list[Run] = []
    group = 0
    for stages in runs:
        strips: list[Strip] = []
        gates: list[Gate] = []
        for stage in stages:
            first = list(zip(stage.n_nets, stage.p_nets))
            if strips:
                last = (strips[-1].n, strips[-1].p)
                if last != first[0]:
                    raise ValueError(f"stage {stage.name} does not share the strip {last}")
                first = first[1:]
            else:
                strips.append(Strip(*first[0]))
                first = first[1:]
            prev = None
            for g, (n, p) in zip(stage.gates, first):
                if g != prev:
                    group += 1
                gates.append(Gate(g, group, g != prev))
                prev = g
                strips.append(Strip(n, p))
        strips[0].end, strips[-1].end = "left", "right"
        out.append(Run(strips, gates))
    return out


def classify(runs: list[Run], pins: set[str]) -> None:
    """Decide which strips are contacted and which lines they carry."""
    uses: dict[str, int] = {}
    for run in runs:
        for s in run.strips:
            for net in (s.n, s.p):
                uses[net] = uses.get(net, 0) + 1
        for g in run.gates:
            uses[g.signal] = uses.get(g.signal, 0) + 1

    def wired(net: str) -> bool:
        return net in SUPPLIES or uses[net] > 1 or net in pins

    for run in runs:
        for s in run.strips:
            s.n_contact, s.p_contact = wired(s.n), wired(s.p)
            if s.end and not (s.n_contact and s.p_contact):
                raise ValueError(f"outer strip {s.n}/{s.p} of a run must be wired in both rows")
            n_sig = s.n_contact and s.n not in SUPPLIES
            p_sig = s.p_contact and s.p not in SUPPLIES
            if n_sig and p_sig:
                s.line = "full" if s.n == s.p else "split"
            elif n_sig:
                s.line = "n"
            elif p_sig:
                s.line = "p"


# ----------------------------------------------------------------- geometry rules

def line_width() -> float:
    return via1_m1_width()


def line_to_gate() -> float:
    """Least centre distance of a strip line from a neighbouring gate line (M1.b)."""
    return line_width() + R("M1.b")


def contact_to_gate() -> float:
    return R("Cnt.a") / 2 + R("Cnt.f")


def place(runs: list[Run], l: float, x_start: float, extra: dict[int, float] | None = None) -> float:
    """Give every strip and gate its x; returns the right edge of the last Activ.

    ``extra[k]`` widens the break before run k (room for guard-ring contacts)."""
    pad_w = max(poly_pad_size(), l)
    x = x_start
    for k, run in enumerate(runs):
        if k:
            x += R("Act.b") + (extra or {}).get(k, 0.0)
        for i, s in enumerate(run.strips):
            left = run.gates[i - 1] if i > 0 else None
            right = run.gates[i] if i < len(run.gates) else None
            half_l = _half_need(s, left, right, l, pad_w, side="left")
            half_r = _half_need(s, left, right, l, pad_w, side="right")
            if s.end == "left":
                half_l = R("Cnt.c") + R("Cnt.a") / 2
            if s.end == "right":
                half_r = R("Cnt.c") + R("Cnt.a") / 2
            if not s.end:
                half_l = half_r = max(half_l, half_r)  # contacts centred in inner strips
            s.x0 = round(x, 6)
            s.x = round(x + half_l, 6)
            s.x1 = round(s.x + half_r, 6)
            x = s.x1
            if right is not None:
                right.x0, right.x1 = round(x, 6), round(x + l, 6)
                x += l
    return round(x, 6)


def _half_need(s: Strip, left: Gate | None, right: Gate | None, l: float, pad_w: float,
               side: str) -> float:
    """Half width of a strip towards one of its gates (0 where there is none)."""
    gate = left if side == "left" else right
    if gate is None:
        return 0.0
    contacted = s.n_contact or s.p_contact
    need = contact_to_gate() if contacted else R("Gat.b") / 2
    if s.line and gate.pad:
        need = max(need, line_to_gate() - l / 2)
    if left is not None and right is not None and left.group != right.group:
        # two gate contacts (or a contact and a bar) on either side: Gat.b between poly
        need = max(need, (pad_w + R("Gat.b") - l) / 2)
    return snap_up(need, 2 * R("grid"))


# ----------------------------------------------------------------- tracks and routing

def track_ys(frame: Frame, n_contact_y: float, p_contact_y: float) -> list[float]:
    """Metal2 track centres between the two gate-contact rows.

    The lowest track keeps its Via1 pad inside the gate line and M1.b above the strap ends;
    the highest keeps the same clearance below the PMOS strips."""
    margin = R("V1.a") / 2 + R("V1.c1") - (R("Cnt.a") / 2 + R("M1.c1"))
    lo = snap_up(n_contact_y + margin + R("grid"))
    hi = snap_down(p_contact_y - margin - R("grid"))
    pitch = R("M2.a") + R("M2.b")
    n = math.floor((hi - lo) / pitch + 1e-6) + 1
    if n < 2:
        raise ParameterError("no room for Metal2 tracks between the gate contacts")
    step = snap_down((hi - lo) / (n - 1)) if n > 1 else 0.0
    return [round(lo + k * step, 6) for k in range(n)]


def via_half_x() -> float:
    return R("V1.a") / 2 + R("M2.c1")


def assign_tracks(pieces: list[Piece], n_tracks: int) -> dict[str, int]:
    """Left-edge assignment: one track per routed net, nets on one track kept M2.b apart."""
    nets: dict[str, list[Piece]] = {}
    for p in pieces:
        nets.setdefault(p.net, []).append(p)
    allowed: dict[str, set[int]] = {}
    for net, ps in nets.items():
        ok = set(range(n_tracks))
        for p in ps:
            if p.split and p.kind == "n":
                ok &= set(range(0, n_tracks // 2 - 1 + (n_tracks % 2)))
            elif p.split and p.kind == "p":
                ok &= set(range(n_tracks // 2 + 1, n_tracks))
        allowed[net] = ok
    routed = [n for n, ps in nets.items() if len(ps) > 1]
    span = {n: (min(p.x for p in nets[n]) - via_half_x(), max(p.x for p in nets[n]) + via_half_x())
            for n in routed}
    used: dict[int, list[tuple[float, float]]] = {t: [] for t in range(n_tracks)}
    result: dict[str, int] = {}
    for net in sorted(routed, key=lambda n: (len(allowed[n]), span[n][0])):
        a, b = span[net]
        for t in sorted(allowed[net]):
            if all(b + R("M2.b") <= c - 1e-9 or d + R("M2.b") <= a + 1e-9 for c, d in used[t]):
                used[t].append((a, b))
                result[net] = t
                break
        else:
            raise ParameterError(f"no free Metal2 track for net {net}")
    return result


# ----------------------------------------------------------------- drawing

@dataclass
class RowGeometry:
    n_y0: float
    n_y1: float
    p_y0: float
    p_y1: float
    n_contact_y: float
    p_contact_y: float
    tracks: list[float] = field(default_factory=list)


def row_geometry(frame: Frame, wn: float, wp: float) -> RowGeometry:
    n_y0 = frame.n_activ_y0
    p_y1 = frame.p_activ_y1
    p_y0 = round(p_y1 - wp, 6)
    nbar, pbar = frame.n_bar(n_y0 + wn), frame.p_bar(p_y0)
    g = RowGeometry(n_y0, round(n_y0 + wn, 6), p_y0, p_y1,
                    round((nbar[0] + nbar[1]) / 2, 6), round((pbar[0] + pbar[1]) / 2, 6))
    g.tracks = track_ys(frame, g.n_contact_y, g.p_contact_y)
    return g


def draw_devices(cv: Canvas, frame: Frame, runs: list[Run], g: RowGeometry) -> None:
    """Activ, gates with their bars and contacts, S/D contacts, supply ties, pSD."""
    nbar = frame.n_bar(g.n_y1)
    pbar = frame.p_bar(g.p_y0)
    for run in runs:
        x0, x1 = run.strips[0].x0, run.strips[-1].x1
        cv.box("Activ", x0, g.n_y0, x1, g.n_y1)
        cv.box("Activ", x0, g.p_y0, x1, g.p_y1)
        for gate in run.gates:
            cv.box("GatPoly", gate.x0, g.n_y0 - R("Gat.c"), gate.x1, nbar[1])
            cv.box("GatPoly", gate.x0, pbar[0], gate.x1, g.p_y1 + R("Gat.c"))
        for grp in _groups(run.gates):
            gx0, gx1 = grp[0].x0, grp[-1].x1
            cv.box("GatPoly", gx0, nbar[0], gx1, nbar[1])
            cv.box("GatPoly", gx0, pbar[0], gx1, pbar[1])
            pad = next(gt for gt in grp if gt.pad)
            poly_contact(cv, pad.x, g.n_contact_y)
            poly_contact(cv, pad.x, g.p_contact_y)
        strap_end = R("Cnt.c") - R("M1.c1")
        for s in run.strips:
            if s.n_contact:
                contact_strip(cv, s.x, g.n_y0 + R("Cnt.c"), g.n_y1 - R("Cnt.c"))
                if s.n == "VSS":
                    frame.source_tie(cv, s.x, g.n_y1 - strap_end, "n")
            if s.p_contact:
                contact_strip(cv, s.x, g.p_y0 + R("Cnt.c"), g.p_y1 - R("Cnt.c"))
                if s.p == "VDD":
                    frame.source_tie(cv, s.x, g.p_y0 + strap_end, "p", g.p_y1 - strap_end)
    px0, px1 = runs[0].strips[0].x0, runs[-1].strips[-1].x1
    cv.box("pSD", px0 - R("pSD.c"), g.p_y0 - frame.fl.psd_gate, px1 + R("pSD.c"),
           g.p_y1 + frame.fl.psd_gate)


def _groups(gates: list[Gate]) -> list[list[Gate]]:
    out: list[list[Gate]] = []
    for gt in gates:
        if out and out[-1][0].group == gt.group:
            out[-1].append(gt)
        else:
            out.append([gt])
    return out


def pieces_of(runs: list[Run], g: RowGeometry) -> list[Piece]:
    """Every vertical Metal1 line, with its fixed extent (half lines grow to their track)."""
    strap_end = R("Cnt.c") - R("M1.c1")
    pad_half = R("Cnt.a") / 2 + R("M1.c1")
    n_bot, p_top = g.n_y0 + strap_end, g.p_y1 - strap_end
    out: list[Piece] = []
    for run in runs:
        for gt in run.gates:
            if gt.pad:
                out.append(Piece(gt.signal, gt.x, "gate", False, g.n_contact_y - pad_half,
                                 g.p_contact_y + pad_half))
        for s in run.strips:
            if s.line == "full":
                out.append(Piece(s.n, s.x, "full", False, n_bot, p_top))
            if s.line in ("n", "split"):
                out.append(Piece(s.n, s.x, "n", s.line == "split", n_bot, g.n_y1 - strap_end))
            if s.line in ("p", "split"):
                out.append(Piece(s.p, s.x, "p", s.line == "split", g.p_y0 + strap_end, p_top))
    return out


def grow_to_tracks(pieces: list[Piece], g: RowGeometry) -> None:
    """Assign tracks and grow the half lines to their track's Via1."""
    tracks = assign_tracks(pieces, len(g.tracks))
    v_half_y = R("V1.a") / 2 + R("V1.c1")
    for p in pieces:
        p.track = tracks.get(p.net)
        if p.track is None:
            continue
        y = g.tracks[p.track]
        if p.kind == "n":
            p.y1 = max(p.y1, y + v_half_y)
        elif p.kind == "p":
            p.y0 = min(p.y0, y - v_half_y)


def route(cv: Canvas, pieces: list[Piece], g: RowGeometry, pins: set[str]) -> None:
    """Draw lines, vias, Metal2 and pins of pieces that ``grow_to_tracks`` has routed."""
    by_net: dict[str, list[Piece]] = {}
    tracks: dict[str, int] = {}
    for p in pieces:
        by_net.setdefault(p.net, []).append(p)
        if p.track is not None:
            tracks[p.net] = p.track
    half = line_width() / 2
    pinned: set[str] = set()
    for p in pieces:
        if p.net in pins and p.net not in pinned:
            cv.pin("Metal1", p.net, p.x - half, p.y0, p.x + half, p.y1)
            pinned.add(p.net)
        else:
            cv.box("Metal1", p.x - half, p.y0, p.x + half, p.y1)
    wire = R("M2.a") / 2
    for net, t in tracks.items():
        y = g.tracks[t]
        xs = [p.x for p in by_net[net]]
        for x in xs:
            via1(cv, x, y)
        cv.box("Metal2", min(xs) - via_half_x(), y - wire, max(xs) + via_half_x(), y + wire)
    missing = pins - pinned
    if missing:
        raise ValueError(f"pins without a line: {sorted(missing)}")


def crossings(pieces: list[Piece], frame: Frame) -> list[tuple[float, float]]:
    """x spans of the lines that come within M1.b of the inner ring contacts' pads."""
    half_cut = R("Cnt.a") / 2
    lo = frame.ptap_inner[1] + frame.w / 2 - half_cut - R("M1.b")
    hi = frame.ntap_inner[0] - frame.w / 2 + half_cut + R("M1.b")
    half = line_width() / 2
    return sorted((p.x - half, p.x + half) for p in pieces if p.y1 > lo and p.y0 < hi)


# ----------------------------------------------------------------- guard-ring contacts

def ring_pad_gap() -> float:
    """Free span between lines the Frame needs for one inner-ring contact (M1.d pad, M1.b)."""
    cut = R("Cnt.a")
    pad = math.ceil(R("M1.d") / cut / (2 * R("grid")) - 1e-6) * 2 * R("grid")
    return pad + 2 * R("M1.b")


def tie_gaps(spans: list[tuple[float, float]], width: float) -> list[float]:
    """Centres of the gaps between crossing lines wide enough for an inner-ring contact."""
    edge = via1_m1_width() / 2
    blocked = sorted(list(spans) + [(-edge, edge), (width - edge, width + edge)])
    out, free_from = [], blocked[0][1]
    for a, b in blocked[1:]:
        if a - free_from >= ring_pad_gap() - 1e-9:
            out.append(round((a + free_from) / 2, 6))
        free_from = max(free_from, b)
    return out


def break_to_widen(runs: list[Run], gaps: list[float], width: float, edge_reach: float,
                   spacing: float) -> int | None:
    """The break (run index) to widen so that inner-ring contacts are at most ``spacing``
    apart (LU.d / LU.d1); the cell edges count as contacts ``edge_reach`` outside. None when
    the contacts already suffice."""
    stops = [-edge_reach] + gaps + [width + edge_reach]
    for a, b in zip(stops, stops[1:]):
        if b - a <= spacing:
            continue
        candidates = [k for k in range(1, len(runs))
                      if a < runs[k].strips[0].x0 <= a + spacing]
        if not candidates:
            raise ParameterError("no run break where an inner guard-ring contact could go")
        return candidates[-1]
    return None


def break_for_tie(runs: list[Run], k: int) -> float:
    """Extra break width before run k that leaves a ring-contact gap between the end strips'
    lines (or more, where an end strip carries no line)."""
    left, right = runs[k - 1].strips[-1], runs[k].strips[0]
    reach = (left.x1 - left.x) + (right.x - right.x0)  # end-strip contacts from the Activ edges
    need = ring_pad_gap() + via1_m1_width() - reach - R("Act.b")
    return snap_up(max(need, 0.0) + R("grid"), 2 * R("grid"))
