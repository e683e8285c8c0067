"""Truth tables of the extracted cells in ngspice, against each module's Liberty FUNCTION.

    python -m verify.truth [--types inv,aoi21] [--jobs N] [--json build/truth/truth.json]

For every library variant (``cellkit.cells.variants()``):

* a cell with a FUNCTION is extracted with Magic (``verify.extract``, parasitic capacitances
  kept) and driven through its whole truth table in one transient per corner and supply
  (inputs step every ``STEP`` s at 1.2 V, ``STEP_VDDL`` s on VDDL; 2 fF on each output); at the end of each step every output
  must be above ``HIGH`` or below ``LOW`` times its supply, as the function says. Corners:
  MOS ``tt`` and ``ss``; temperatures -40, 27, 125 C (``template.TEMPERATURES``); supply 1.2 V
  for VDD-domain cells and both ends of the stated VDDL band for VDDL-domain cells (inputs
  then swing to VDDL too, VDD stays at 1.2 V).
* a cell with outputs and no inputs (tie cells): its output level is the function's
  constant (or "1" for a ``tiehi`` type, "0" for ``tielo``), held against a 10 Mohm pull to
  the opposite level, so an undriven output fails.
* a cell with no signal pins (tap, fill): the stated DC test is that its extracted netlist
  keeps every supply as its own port (no merged, i.e. shorted, supplies) and that no supply
  source delivers more than ``SHORT_LIMIT`` at any corner and temperature.
* cells whose module declares ``SEQUENTIAL = True``, or that have inputs but no FUNCTION
  (the flop), are skipped here and listed as such: their checks belong elsewhere.
"""
from __future__ import annotations

import argparse
import itertools
import json
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path
from types import ModuleType
from typing import Any, Callable

from cellkit import cpu_count, spice, template
from cellkit.cells import REGISTRY, variants
from . import extract

REPO = Path(__file__).resolve().parent.parent
DESIGN_JSON = REPO / "sensor" / "design.json"
# Used only when sensor/design.json does not state the band; reported whenever it is used.
# Not a measured value (the low end matches cellkit/char's VDDL placeholder, 0.60 V).
FALLBACK_VDDL_BAND = (0.6, 0.9)
MOS_CORNERS = ("tt", "ss")
HIGH, LOW = 0.8, 0.2  # output level limits, fraction of the output's supply
# Time per truth-table row. The check is the function (levels after settling), not speed.
# At 1.2 V a row of 1 us is ample. On VDDL the cells run in (deep) subthreshold: the ring
# of sensor/design.json runs at about 6.5 Hz at ss, -40 C (about 11 ms a stage on average).
# Its slowest stage, the hv NAND2 start stage (2 x 0.6 um series NMOS), measured on the
# extracted cell at ss, -40 C, 0.237 V: Y reaches 0.2 VDDL after 0.2-0.3 s (the pull-down
# fights the PMOS leakage). A VDDL row lasts 0.5 s, so the check is the settled level;
# ngspice takes long steps on the flat parts.
STEP = 1e-6
STEP_VDDL = 0.5
EDGE = 1e-4  # input edge, as a fraction of the row time
C_LOAD = 2e-15
R_PULL = 10e6
SHORT_LIMIT = 1e-9  # A: any more from a supply of a device-less cell means a short


# ------------------------------------------------------------------ Liberty functions

def parse_function(text: str) -> Callable[[dict[str, int]], int]:
    """A Liberty boolean function as a callable on {pin: 0/1}.

    Operators, loosest first: ``|`` / ``+`` (or), ``^`` (xor), ``&`` / ``*`` / juxtaposition
    (and), prefix ``!`` and postfix ``'`` (not); parentheses; constants 0 and 1.
    """
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]", text)
    if "".join(tokens) != re.sub(r"\s+", "", text):
        raise ValueError(f"cannot parse function {text!r}")
    pos = 0

    def peek() -> str | None:
        return tokens[pos] if pos < len(tokens) else None

    def take() -> str:
        nonlocal pos
        if pos >= len(tokens):
            raise ValueError(f"unexpected end of function {text!r}")
        pos += 1
        return tokens[pos - 1]

    def p_or() -> Callable:
        left = p_xor()
        while peek() in ("|", "+"):
            take()
            a, b = left, p_xor()
            left = lambda v, a=a, b=b: a(v) | b(v)
        return left

    def p_xor() -> Callable:
        left = p_and()
        while peek() == "^":
            take()
            a, b = left, p_and()
            left = lambda v, a=a, b=b: a(v) ^ b(v)
        return left

    def p_and() -> Callable:
        left = p_not()
        while peek() is not None and peek() not in ("|", "+", "^", ")", "'"):
            if peek() in ("&", "*"):
                take()
            a, b = left, p_not()
            left = lambda v, a=a, b=b: a(v) & b(v)
        return left

    def p_not() -> Callable:
        if peek() == "!":
            take()
            a = p_not()
            return lambda v, a=a: 1 - a(v)
        f = p_atom()
        while peek() == "'":
            take()
            f = lambda v, a=f: 1 - a(v)
        return f

    def p_atom() -> Callable:
        t = take()
        if t == "(":
            f = p_or()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {text!r}")
            return f
        if t in ("0", "1"):
            return lambda v, c=int(t): c
        if re.match(r"[A-Za-z_]", t):
            return lambda v, n=t: int(v[n])
        raise ValueError(f"unexpected {t!r} in {text!r}")

    f = p_or()
    if pos != len(tokens):
        raise ValueError(f"trailing tokens in {text!r}")
    return f


# ------------------------------------------------------------------ supplies

def vddl_band() -> tuple[tuple[float, float], str]:
    """The stated VDDL band (low, high) in V and where it came from.

    Read from sensor/design.json (any key ``vddl_band`` = [lo, hi], or ``vddl_min`` and
    ``vddl_max``, at any depth); else ``FALLBACK_VDDL_BAND``, and the source says so.
    """
    if DESIGN_JSON.exists():
        data = json.loads(DESIGN_JSON.read_text())
        # a band per corner: {"vddl_band": {"tt_1p20V_27C": [lo, hi], ...}}: all of them
        per = None
        if isinstance(data, dict):
            per = data.get("vddl_band", data.get("vddl_band_v"))
        if isinstance(per, dict) and isinstance(per.get("all"), (list, tuple)):
            band = _find_band({"band": per["all"]})
            if band:
                return band, f"sensor/{DESIGN_JSON.name}: vddl_band_v.all"
        if isinstance(per, dict) and not ({"min", "max", "low", "high", "lo", "hi"} & set(per)):
            bands = [b for b in (_find_band({"band": v}) for v in per.values()) if b]
            if bands:
                return ((min(b[0] for b in bands), max(b[1] for b in bands)),
                        f"sensor/{DESIGN_JSON.name} (union of the per-corner bands)")
        found = _find_band(data)
        if found:
            return found, f"sensor/{DESIGN_JSON.name}"

    return FALLBACK_VDDL_BAND, "FALLBACK_VDDL_BAND (sensor/design.json missing or without a band)"


def _find_band(node: Any) -> tuple[float, float] | None:
    if isinstance(node, dict):
        low = {k.lower(): v for k, v in node.items()}
        for key in ("vddl_band", "vddl_band_v", "band"):
            v = low.get(key)
            if isinstance(v, (list, tuple)) and len(v) == 2 and all(isinstance(x, (int, float)) for x in v):
                return (float(min(v)), float(max(v)))
            if isinstance(v, dict):
                lo = v.get("min", v.get("low", v.get("lo")))
                hi = v.get("max", v.get("high", v.get("hi")))
                if isinstance(lo, (int, float)) and isinstance(hi, (int, float)):
                    return (float(lo), float(hi))
        lo, hi = low.get("vddl_min"), low.get("vddl_max")
        if isinstance(lo, (int, float)) and isinstance(hi, (int, float)):
            return (float(lo), float(hi))
        for v in node.values():
            if (r := _find_band(v)) is not None:
                return r
    elif isinstance(node, list):
        for v in node:
            if (r := _find_band(v)) is not None:
                return r
    return None


def pin_supply(mod: ModuleType, p: Any, pin: str) -> str:
    """The supply net a pin's levels refer to.

    1. the module's ``PIN_SUPPLY`` (dict, or function of the parameters) when it has one;
    2. the cell's domain tag (``p.domain``);
    3. a cell without a domain tag is a 1.2 V cell (ties), unless its hand-written CDL has
       a VDDL port: then it is a converter, inputs on VDDL and outputs on VDD.
    """
    table = getattr(mod, "PIN_SUPPLY", None)
    if callable(table):
        table = table(p)
    if isinstance(table, dict) and pin in table:
        return table[pin]
    domain = getattr(p, "domain", None)
    if domain:
        return domain
    if mod.PINS.get(pin) == "input" and _cdl_has_vddl(mod.CELL_TYPE):
        return "VDDL"
    return "VDD"


def _cdl_has_vddl(cell_type: str) -> bool:
    path = REPO / "cdl" / f"lhc_{cell_type}.cdl"
    if not path.exists():
        return False
    body = "\n".join(l for l in path.read_text().splitlines() if not l.startswith("*"))
    return re.search(r"\bVDDL\b", body) is not None


# ------------------------------------------------------------------ checks

@dataclass
class Run:
    """One transient (or DC check): a cell at one MOS corner and one supply point, all
    temperatures."""

    cell: str
    kind: str  # "truth" | "tie" | "dc"
    corner: str
    vddl: float | None
    ok: bool = False
    failures: list[str] = field(default_factory=list)
    seconds: float = 0.0


def kind_of(mod: ModuleType) -> str:
    """truth | tie | dc | skip, from the module's PINS / FUNCTION / SEQUENTIAL."""
    if getattr(mod, "SEQUENTIAL", False):
        return "skip"
    ins = [p for p, d in mod.PINS.items() if d == "input"]
    outs = [p for p, d in mod.PINS.items() if d == "output"]
    if mod.FUNCTION:
        return "truth"
    if not mod.PINS:
        return "dc"
    if outs and not ins and _tie_value(mod, outs[0]) is not None:
        return "tie"
    return "skip"


def _tie_value(mod: ModuleType, pin: str) -> int | None:
    f = mod.FUNCTION.get(pin)
    if f is not None and f.strip() in ("0", "1"):
        return int(f.strip())
    t = mod.CELL_TYPE.lower()
    return 1 if "tiehi" in t else 0 if "tielo" in t else None


def supplies(sub: extract.Subckt, vddl: float | None) -> dict[str, float]:
    vals = {"VSS": 0.0, "VDD": template.VDD_NOMINAL}
    if vddl is not None:
        vals["VDDL"] = vddl
    return {n: v for n, v in vals.items() if n in sub.ports}


def truth_rows(mod: ModuleType) -> tuple[list[str], list[str], list[dict[str, int]]]:
    ins = [p for p, d in mod.PINS.items() if d == "input"]
    outs = [p for p in mod.PINS if mod.PINS[p] == "output"]
    funcs = {o: parse_function(mod.FUNCTION[o]) if o in mod.FUNCTION else None for o in outs}
    if kind_of(mod) == "tie":
        funcs = {o: (lambda v, c=_tie_value(mod, o): c) for o in outs}
    rows = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, bits))
        for o, f in funcs.items():
            if f is not None:
                v[o] = f(v)
        rows.append(v)
    return ins, [o for o in outs if funcs[o] is not None], rows


def _node(n: str) -> str:
    return n.lower()


def deck(sub: extract.Subckt, mod: ModuleType, p: Any, corner: str, vddl: float | None,
         temps: tuple[float, ...]) -> tuple[str, list[tuple[str, float, float, str]]]:
    """The ngspice deck and its checks: (measure name, limit, supply, 'hi'|'lo'|'short')."""
    sup = supplies(sub, vddl)
    lines = [f"* {sub.name} {corner} vddl={vddl}", spice.corner_includes(corner).rstrip(),
             f".include '{sub.path}'", ".option gmin=1e-15"]
    for n, v in sup.items():
        lines.append(f"V{n} {n} 0 {v}")
    lines.append(f"Xdut {' '.join(sub.ports)} {sub.name}")
    checks: list[tuple[str, float, float, str]] = []
    kind = kind_of(mod)
    control = [".control"]
    if kind == "dc":
        for k, t in enumerate(temps):
            control += [f"option temp={t}", "op"]
            for n in sup:
                name = f"i_{n.lower()}_t{k}"
                control.append(f"let {name} = abs(i(v{n.lower()}))")
                control.append(f"echo {name} = $&{name}")
                checks.append((name, SHORT_LIMIT, 0.0, "short"))
    else:
        step = STEP_VDDL if vddl is not None else STEP
        ins, outs, rows = truth_rows(mod)
        for pin in ins:
            level = sup[pin_supply(mod, p, pin)]
            pts = []
            for r, row in enumerate(rows):
                v = level * row[pin]
                if r == 0:
                    pts.append(f"0 {v}")
                else:
                    pts += [f"{r * step:.9g} {level * rows[r - 1][pin]}", f"{r * step * (1 + EDGE):.9g} {v}"]
            lines.append(f"V{pin} {pin} 0 PWL({' '.join(pts)})")
        for o in outs:
            lines.append(f"Cl{o} {o} 0 {C_LOAD}")
            if kind == "tie":  # pull to the opposite level: an undriven output fails
                target = "0" if rows[0][o] else pin_supply(mod, p, o)
                lines.append(f"Rpull{o} {o} {target} {R_PULL}")
        tstop = len(rows) * step
        for k, t in enumerate(temps):
            control += [f"option temp={t}", f"tran {step / 500:.4g} {tstop:.4g}"]
            for r, row in enumerate(rows):
                at = (r + 1) * step - step / 50
                for o in outs:
                    name = f"v_{o.lower()}_t{k}_r{r}"
                    control.append(f"meas tran {name} find v({_node(o)}) at={at:.6g}")
                    s = sup[pin_supply(mod, p, o)]
                    checks.append((name, s * (HIGH if row[o] else LOW), s, "hi" if row[o] else "lo"))
    control += [".endc"]
    return "\n".join(lines + control + [".end", ""]), checks


def evaluate(res: dict[str, float], checks: list[tuple[str, float, float, str]],
             mod: ModuleType, temps: tuple[float, ...]) -> list[str]:
    fails = []
    if "_message" in res:
        return [f"ngspice failed: {res['_message']}"]  # type: ignore[index]
    rows = truth_rows(mod)[2] if kind_of(mod) != "dc" else []
    for name, limit, s, how in checks:
        v = res.get(name)
        bad = (v is None or v != v or (how == "hi" and v < limit) or (how == "lo" and v > limit)
               or (how == "short" and v > limit))
        if bad:
            m = re.match(r"[vi]_(\w+?)_t(\d+)(?:_r(\d+))?$", name)
            where = f"T={temps[int(m.group(2))]:g}C" if m else name
            if m and m.group(3) is not None:
                row = rows[int(m.group(3))]
                ins = {k: row[k] for k in mod.PINS if mod.PINS[k] == "input"}
                where += f" inputs {ins}"
            want = {"hi": f">= {limit:.3g} V", "lo": f"<= {limit:.3g} V", "short": f"<= {limit:.3g} A"}[how]
            fails.append(f"{name} ({where}) = {v} (want {want})")
    return fails


def supply_points(p: Any, mod: ModuleType, band: tuple[float, float]) -> list[float | None]:
    """VDDL values to check: both band ends when any pin refers to VDDL, else none."""
    domains = {getattr(p, "domain", "VDD")} | {pin_supply(mod, p, pin) for pin in mod.PINS}
    return list(band) if "VDDL" in domains else [None]


def check_cell(sub: extract.Subckt, mod: ModuleType, p: Any, band: tuple[float, float] | None = None,
               corners: tuple[str, ...] = MOS_CORNERS, temps: tuple[float, ...] = template.TEMPERATURES,
               workers: int | None = None, tag: str = "") -> list[Run]:
    """Every corner x supply point of one extracted cell."""
    band = band or vddl_band()[0]
    jobs = [(c, v) for c in corners for v in supply_points(p, mod, band)]
    return run_jobs([(sub, mod, p, c, v, temps, tag) for c, v in jobs], workers)


def run_jobs(jobs: list[tuple], workers: int | None = None) -> list[Run]:
    decks, meta = [], []
    for sub, mod, p, corner, v, temps, tag in jobs:
        text, checks = deck(sub, mod, p, corner, v, temps)
        name = f"truth_{tag}{sub.name}_{corner}_{'vdd' if v is None else f'{v:.3f}'}"
        decks.append((text, name))
        meta.append((sub, mod, corner, v, temps, checks))
    def timed(item: tuple[str, str]) -> tuple[dict, float]:
        t = time.time()
        try:
            res = spice.run_deck(*item)
        except spice.SpiceError as e:
            res = {"_message": str(e)}
        return res, time.time() - t

    n = workers or int(os.environ.get("LHC_JOBS", cpu_count() or 2))
    with ThreadPoolExecutor(max_workers=n) as pool:
        results = list(pool.map(timed, decks))
    runs = []
    for (sub, mod, corner, v, temps, checks), (res, dt) in zip(meta, results):
        fails = evaluate(res, checks, mod, temps)
        if kind_of(mod) == "dc":
            fails += dc_netlist_failures(sub, v)
        runs.append(Run(sub.name, kind_of(mod), corner, v, not fails, fails, round(dt, 2)))
    return runs


def dc_netlist_failures(sub: extract.Subckt, vddl: float | None) -> list[str]:
    """Supplies merged in the extraction are shorted in the layout."""
    want = ["VSS", "VDD"] + (["VDDL"] if vddl is not None else [])
    return [f"supply {n} is not a port of its own in the extracted netlist (merged: short)"
            for n in want if n not in sub.ports]


def domain_failures(sub: extract.Subckt, mod: ModuleType, p: Any) -> list[str]:
    """Domain connectivity of the extracted netlist: every PMOS whose gate is an input pin
    must reach that pin's supply through PMOS channels, and never another supply. (For the
    split-level converter: its input stage runs from VDDL, not from the 1.2 V rail.)"""
    rails = {"VDD", "VDDL"}
    pm = [d for d in sub.mos() if "pmos" in d["model"]]
    fails = []
    for pin, direction in mod.PINS.items():
        if direction != "input":
            continue
        want = pin_supply(mod, p, pin)
        for d in pm:
            if d["g"] != pin:
                continue
            reached = _pmos_reach(pm, {d["s"], d["d"]}) & rails
            if reached != {want}:
                fails.append(f"{sub.name}: PMOS {d['name']} with gate {pin} reaches {sorted(reached)}, "
                             f"expected only {want}")
    return fails


def _pmos_reach(pm: list[dict[str, str]], start: set[str]) -> set[str]:
    """Nets reached from ``start`` through PMOS channels, stopping at rails."""
    rails = {"VDD", "VDDL", "VSS"}
    seen, todo = set(start), [n for n in start if n not in rails]
    while todo:
        n = todo.pop()
        for d in pm:
            for a, b in ((d["s"], d["d"]), (d["d"], d["s"])):
                if a == n and b not in seen:
                    seen.add(b)
                    if b not in rails:
                        todo.append(b)
    return seen


# ------------------------------------------------------------------ library run

def library(types: list[str] | None = None, workers: int | None = None
            ) -> tuple[list[Run], dict[str, str], dict[str, float]]:
    """Extract and check every library variant. Returns runs, skipped cells, stage times."""
    t0 = time.time()
    band, _ = vddl_band()
    todo, skipped = [], {}
    for name, t, p in variants():
        if types and t not in types:
            continue
        mod = REGISTRY[t]
        if kind_of(mod) == "skip":
            skipped[name] = "sequential or no logic function: checked elsewhere"
            continue
        todo.append((name, t, p))
    subs = extract.extract_many([(extract.library_gds(t, p, n), n) for n, t, p in todo], workers)
    t1 = time.time()
    jobs = []
    for name, t, p in todo:
        mod = REGISTRY[t]
        for c in MOS_CORNERS:
            for v in supply_points(p, mod, band):
                jobs.append((subs[name], mod, p, c, v, template.TEMPERATURES, ""))
    runs = run_jobs(jobs, workers)
    t2 = time.time()
    return runs, skipped, {"extract": round(t1 - t0, 1), "simulate": round(t2 - t1, 1)}


def table(runs: list[Run]) -> str:
    cols = sorted({(r.corner, r.vddl) for r in runs}, key=lambda k: (k[0], k[1] or 9))
    head = ["cell", "kind"] + [f"{c} {'1.2V' if v is None else f'VDDL {v:g}V'}" for c, v in cols]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for cell in sorted({r.cell for r in runs}):
        mine = {(r.corner, r.vddl): r for r in runs if r.cell == cell}
        kind = next(iter(mine.values())).kind
        out.append("| " + " | ".join([cell, kind] + [
            ("pass" if mine[k].ok else "FAIL") if k in mine else "-" for k in cols]) + " |")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--types", help="comma-separated cell types (default: all)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("LHC_JOBS", cpu_count() or 2)))
    ap.add_argument("--json", type=Path, default=REPO / "build" / "truth" / "truth.json")
    args = ap.parse_args(argv)
    band, source = vddl_band()
    print(f"VDDL band {band[0]:g}..{band[1]:g} V from {source}")
    runs, skipped, times = library(args.types.split(",") if args.types else None, args.jobs)
    print(table(runs))
    for name, why in skipped.items():
        print(f"skipped {name}: {why}")
    for r in runs:
        for f in r.failures[:6]:
            print(f"FAIL {r.cell} {r.corner} vddl={r.vddl}: {f}")
    slow = sorted(runs, key=lambda r: -r.seconds)[:5]
    print("slowest decks: " + ", ".join(f"{r.cell} {r.corner} {r.vddl}: {r.seconds:.1f} s" for r in slow))
    print(f"stage times: extract {times['extract']} s, simulate {times['simulate']} s "
          f"({len(runs)} decks, {args.jobs} jobs)")
    args.json.parent.mkdir(parents=True, exist_ok=True)
    args.json.write_text(json.dumps({"band": band, "band_source": source, "times": times,
                                     "skipped": skipped, "runs": [asdict(r) for r in runs]}, indent=1))
    return 0 if all(r.ok for r in runs) else 1


if __name__ == "__main__":
    raise SystemExit(main())
