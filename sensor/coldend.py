"""Cold end of the slow and fast corners: ``PYTHONPATH=. python3 -m sensor.coldend``.

reports/header.md has no header-fed operating point at ss -40/27 C and ff -40..27 C. This
script measures them with the project's own netlists (bench.header_subckt / ring_subckt
with the design in sensor/design.json), by both methods:

* equilibrium: ring f(V) and mean current I(V) at fixed VDDL (bench.ring_point) against
  the header's I(V) from a DC sweep, on a grid that covers the cold point, refined to
  10 mV around the crossing (header I(V) with abstol 1e-16 A: see HIV_ABSTOL);
* header-fed transient (bench.tran_deck + bench.analyse) started at the equilibrium VDDL,
  about 8 periods, step limit period/500, gmin 1e-18 (abstol 1e-17 A after two ngspice
  aborts at the project's 1e-18 A).

No run has a wall-clock limit: ring points are bounded as bench.ring_point says (window in
periods, step limit, counted tries, bench.RING_POINTS time points a run), the header-fed
transient by TRAN_TRIES runs from TRAN_PERIODS periods (3x longer after too few edges, 10 %
after an abort) at a step limit of period/500. An ngspice abort is kept in the point's note as ``abort: <ngspice's message>``.

It also records why the study left these points blank (``study_chain`` replays its ring
sweep; ``--replay cached|none`` skips new replays). Writes build/coldend/results.json and
reports/coldend.md; every point is cached in build/coldend/points, so a rerun resumes.
The committed reports/coldend.md predates the count bounds: it was made with wall-clock
limits (1800 s a header-fed transient, 300 s a ring run) and abort notes without ngspice's
message; it has not been regenerated since.
"""
from __future__ import annotations

import argparse
import json
import math
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cellkit import kit, spice
from sensor import bench, sweep
from sensor.bench import Header, Ring

REPO = bench.REPO
OUT = REPO / "build" / "coldend"
PTS = OUT / "points"
REPORT = REPO / "reports" / "coldend.md"
DESIGN = REPO / "sensor" / "design.json"
WORKERS = 3  # ngspice processes at a time: the machine is shared
TRAN_PERIODS = 8.0  # header-fed window in periods of the equilibrium frequency
TRAN_TRIES = 4      # header-fed runs per point: aborts and too-short windows together
# (corner, temp C, VDD): the brief's points first; ss -20/0 C give a 4-point ss fit
CONDITIONS: list[tuple[str, float, float]] = [
    ("ss", -40.0, 1.2), ("ss", 27.0, 1.2), ("ff", -40.0, 1.2), ("ff", 27.0, 1.2),
    ("ss", -40.0, 1.08), ("ss", -40.0, 1.32), ("ss", -20.0, 1.2), ("ss", 0.0, 1.2)]
COARSE = sweep.vgrid(quick=False)  # the study's grid, 0.15 .. 0.60 V
HIV_GRID = [round(0.10 + 0.01 * i, 3) for i in range(56)]  # 0.10 .. 0.65 V
# The study's abstol (1e-18 A) is below what Newton reaches on the 2-stack's middle node at
# ss -40 C (I ~ 7.7 fA): its DC sweep falls back to a "transient op" at every point and
# returns values scattered over 7 fA .. 1 pA. 1e-16 A (about 1 % of that current)
# converges on every point of the ascending sweep; it is used for the header I(V) only.
HIV_ABSTOL = 1e-16


def design() -> tuple[Header, Ring]:
    d = json.loads(DESIGN.read_text())
    h, r = d["header"], d["ring"]
    hdr = Header(h["bias"], h["finger_w_um"], h["l_um"], h["fingers"], h["parallel"])
    ring = Ring(r["flavour"], r["nmos_w_um"], r["pmos_w_um"], r["l_um"], r["node_cap_f"])
    return hdr, ring


def _key(c: str, t: float, vdd: float) -> str:
    return f"{c}_{t:g}_{vdd:g}"


_locks: dict[Path, threading.Lock] = {}
_locks_guard = threading.Lock()


def _cached(path: Path, fn):  # type: ignore[no-untyped-def]
    """JSON cache of one point: rerunning the script only simulates what is missing. The VDD
    conditions of one corner/temperature share ring points and run side by side: one lock a
    point, so a point is simulated once, in its own run folder, and the other waits for it."""
    with _locks_guard:
        lock = _locks.setdefault(path, threading.Lock())
    with lock:
        if path.exists():
            return json.loads(path.read_text())
        val = fn()
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(val))
        return val


def header_iv(hs: str, c: str, t: float, vdd: float) -> dict[str, object]:
    """Header output current on HIV_GRID (ascending DC sweep) and whether ngspice fell back."""
    name = f"ce_hiv_{_key(c, t, vdd)}"
    lo, hi, st = HIV_GRID[0], HIV_GRID[-1] + 0.005, 0.01
    d = (bench._head(c, t).replace("abstol=1e-18", f"abstol={HIV_ABSTOL:g}") + hs +
         f"Vdd VDD 0 {vdd:g}\nXhdr VDDL VDD 0 lhc_header\nVf VDDL 0 {lo:g}\n"
         f".control\nset wr_singlescale\ndc Vf {lo:g} {hi:g} {st:g}\nwrdata iv.dat i(Vf)\n.endc\n.end\n")
    spice.run_deck(d, name)
    iv = spice.read_wrdata(spice.run_dir(name) / "iv.dat", ["i(vf)"])["i(vf)"][: len(HIV_GRID)]
    log = (spice.run_dir(name) / "stdout.log").read_text()
    return {"v": HIV_GRID, "i": iv, "gmin_stepping_failed": "gmin stepping failed" in log}


def study_header_iv(hs: str, c: str, t: float, vdd: float) -> dict[str, list]:
    """The study's own header_iv (abstol 1e-18) on its grid, with its sweeps' ngspice aborts
    ("abort: <message>"): for the diagnosis only."""
    aborts: list[str] = []
    iv = bench.header_iv(hs, c, t, vdd, COARSE, f"ce_study_hiv_{_key(c, t, vdd)}", aborts)
    return {"i": iv, "aborts": aborts}


def ring_at(rs: str, c: str, t: float, v: float, f_guess: float) -> dict[str, object]:
    """bench.ring_point at fixed VDDL. ``f_guess`` is kept high on purpose: ring_point
    lengthens a run that shows too few edges (cheap: a static ring takes big steps),
    whereas a guess far too low makes a window of very many periods (once the study's
    wall-clock limit; now ring_point stops it at bench.RING_POINTS and sizes the next window
    from its edges). ngspice sometimes aborts ("timestep too small" on the enable or supply
    branch, abstol 1e-18 A); ring_point gives up on the first abort, so retry with another
    run length, which changes the step sequence: four lengths, each abort kept."""
    notes = []
    for scale in (1.0, 1.37, 0.61, 2.3):
        o = bench.ring_point(rs, c, t, v, f"ce_ring_{c}_{t:g}_{v:g}", f_guess * scale, tries=7)
        if o.ok or not spice.is_abort(o.note):
            return {**o.as_dict(), "aborts_before": notes}
        notes.append(o.note)
    return {**o.as_dict(), "aborts_before": notes}


def ring_curve(rs: str, c: str, t: float, volts: list[float], f_start: float,
               hiv: dict | None = None) -> dict[float, dict]:
    """Ring points ascending; with ``hiv``, stop two points after the ring's current has
    passed the header's (the points above are not needed for the crossing)."""
    out: dict[float, dict] = {}
    f_prev = f_start
    above = 0
    last_ok = True
    for v in sorted(volts):
        if above >= 2 or (above >= 1 and not last_ok):
            break
        path = PTS / f"ring_{c}_{t:g}_{v:g}.json"
        # chain the guess from the point below, 20x high (see ring_at)
        o = _cached(path, lambda: ring_at(rs, c, t, v, f_prev * 20))
        out[v] = o
        last_ok = bool(o["ok"])
        if o["ok"]:
            f_prev = o["freq"]
            if hiv is not None and o["p_hdr"] / v > _interp_log(v, hiv["v"], [abs(x) for x in hiv["i"]]):
                above += 1
    return out


def _interp_log(x: float, xs: list[float], ys: list[float]) -> float:
    for k in range(1, len(xs)):
        if xs[k - 1] <= x <= xs[k]:
            if ys[k - 1] <= 0 or ys[k] <= 0:
                return math.nan
            u = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return math.exp(math.log(ys[k - 1]) + u * (math.log(ys[k]) - math.log(ys[k - 1])))
    return math.nan


def equilibrium(curve: dict[float, dict], hiv: dict) -> tuple[float, float, float]:
    """(VDDL, f, I) where the ring's mean current meets the header's (bench.equilibrium)."""
    vs = sorted(curve)
    ir = [curve[v]["p_hdr"] / v if curve[v]["ok"] else math.nan for v in vs]
    fr = [curve[v]["freq"] if curve[v]["ok"] else math.nan for v in vs]
    ih = [_interp_log(v, hiv["v"], [abs(x) for x in hiv["i"]]) for v in vs]
    return bench.equilibrium(vs, ir, ih, fr)


def header_fed(hs: str, rs: str, c: str, t: float, vdd: float, vpre: float, f_eq: float) -> dict:
    """Header + ring transient from VDDL = vpre, ~8 periods (bench.tran_deck, bench.analyse).

    tran_deck's print step is tstop/4000 (= period/500 over 8 periods), which is also
    ngspice's step limit here; the run is lengthened 3x if fewer than 4 edges are seen.
    Bounded by count: TRAN_TRIES runs in all, each abort kept with ngspice's message."""
    last: dict = {"ok": False, "note": "not run"}
    name = f"ce_tran_{_key(c, t, vdd)}"
    tstop = TRAN_PERIODS / f_eq
    aborts: list[str] = []
    abstol = "1e-18"
    for _ in range(TRAN_TRIES):
        deck = bench.tran_deck(hs, rs, c, t, vdd, tstop, "osc.dat", vpre=vpre)
        deck = deck.replace("abstol=1e-18", f"abstol={abstol}")
        try:
            spice.run_deck(deck, name)
        except spice.SpiceError as e:
            # "timestep too small" (enable/supply branch): retry once as is with a 10 %
            # longer window (another step sequence), then with abstol 1e-17 A (0.1-0.2 %
            # of the fA ring and header currents)
            aborts.append(f"abstol {abstol}, tstop {tstop:.3g}: {spice.abort_note(e)}")
            last = {"ok": False, "note": spice.abort_note(e), "tstop": tstop, "abstol": abstol}
            tstop *= 1.1
            if len(aborts) >= 2:
                abstol = "1e-17"
            continue
        path = spice.run_dir(name) / "osc.dat"
        cols = spice.read_wrdata(path, ["v(rout)", "v(vddl)", "i(vdd)"])
        path.unlink(missing_ok=True)  # waveforms are not kept
        last = {**bench.analyse(cols, vdd, False).as_dict(), "tstop": tstop, "abstol": abstol,
                "aborts": aborts, "vddl_end": cols["v(vddl)"][-1] if cols["v(vddl)"] else math.nan}
        if last["ok"]:
            return last
        tstop *= 3
    # the aborts before the last run (an aborted last run is the note itself)
    last.setdefault("aborts", aborts[:-1] if spice.is_abort(last["note"]) else aborts)
    return last


def study_chain(rs: str, r: Ring, c: str, t: float) -> list[dict[str, object]]:
    """Replay the study's ring_curve (sensor/sweep.py) without its cache: ascending grid,
    first guess bench.ring_guess (floored at 1e-4 Hz), then 3x the last good frequency,
    bench.ring_point with tries=3, an ngspice abort ends the point (its note). The study ran
    with a 300 s wall-clock limit a ring run; the replay is bounded by count instead
    (bench.RING_POINTS), so a gap that limit made under load is not reproduced."""
    out = []
    f_prev = math.nan
    for v in COARSE:
        name = f"ce_study_ring_{c}_{t:g}_{v:g}"
        g = f_prev * 3 if not math.isnan(f_prev) else math.nan
        istat = math.nan
        if math.isnan(g):
            g = bench.ring_guess(rs, c, t, v, r, name + "_g")
            istat = spice.parse_output((spice.run_dir(name + "_g") / "stdout.log").read_text()).get("istat", math.nan)
        def point() -> dict[str, object]:
            o = bench.ring_point(rs, c, t, v, name, g, tries=3)
            return {"v": v, "guess_hz": g, "istat_static_A": istat, "ok": o.ok, "freq": o.freq,
                    "i": o.p_hdr / v if o.ok else math.nan, "note": o.note}
        x = _cached(PTS / f"replay_{c}_{t:g}_{v:g}.json", point)  # each point kept: resumable
        out.append(x)
        if x["ok"]:
            f_prev = x["freq"]
    return out


def run_condition(hs: str, rs: str, cond: tuple[str, float, float]) -> dict:
    c, t, vdd = cond
    k = _key(c, t, vdd)
    hiv = _cached(PTS / f"hiv_{k}.json", lambda: header_iv(hs, c, t, vdd))
    study_hiv = _cached(PTS / f"study_hiv_{k}.json", lambda: study_header_iv(hs, c, t, vdd))
    # the ring does not depend on VDD: curves are shared between the VDD points (cache)
    curve = ring_curve(rs, c, t, COARSE, 1e3, hiv)
    v_eq, f_eq, i_eq = equilibrium(curve, hiv)
    fine_grid: list[float] = []
    if 0 < v_eq < math.inf:
        # refine: 10 mV points bracketing the crossing
        lo = math.floor(v_eq * 100) / 100
        fine_grid = [round(lo - 0.01, 3), round(lo, 3), round(lo + 0.01, 3), round(lo + 0.02, 3)]
        below = [v for v in curve if v <= fine_grid[0] and curve[v]["ok"]]
        f0 = curve[max(below)]["freq"] if below else 1e3
        curve.update(ring_curve(rs, c, t, [v for v in fine_grid if v not in curve], f0))
        v_eq, f_eq, i_eq = equilibrium(curve, hiv)
    res: dict = {"corner": c, "temp": t, "vdd": vdd, "key": k,
                 "equilibrium": {"vddl": v_eq, "f": f_eq, "i": i_eq,
                                 "p": i_eq * vdd if not math.isnan(i_eq) else math.nan},
                 "header_iv": hiv, "study_header_iv": {"v": COARSE, **study_hiv},
                 "ring": {f"{v:g}": curve[v] for v in sorted(curve)}}
    if 0 < v_eq < math.inf and not math.isnan(f_eq):
        res["transient"] = _cached(PTS / f"tran_{k}.json",
                                   lambda: header_fed(hs, rs, c, t, vdd, v_eq, f_eq))
    (OUT / f"cond_{k}.json").write_text(json.dumps(res, indent=1))
    return res


def conv_time(f: float, t_c: float, b: float) -> tuple[float, float]:
    """(counts N, seconds) for 1 K resolution: d ln f / dT = -b / T^2, N = 1 / that, t = N / f."""
    T = t_c + 273.15
    slope = -b / T ** 2
    n = 1.0 / slope
    return n, n / f


def _fmt(x: object, p: int = 3) -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    if isinstance(x, float):
        if x == math.inf:
            return "above grid"
        return f"{x:.{p}g}"
    return str(x)


def _note_cell(note: str) -> str:
    """A point's note in a table cell: an ngspice abort with its message, or what failed."""
    return note.replace("|", "/") or "nan"


def _tran_note(tr: dict) -> str:
    note = tr.get("note") or ("ok" if tr.get("ok") else "failed")
    if tr.get("aborts"):
        note += f"; {len(tr['aborts'])} ngspice aborts before ({' / '.join(tr['aborts'])})"
        if tr.get("abstol") and tr["abstol"] != "1e-18":
            note += f", run with abstol {tr['abstol']} A"
    return note


def write_report(results: list[dict], fits: dict) -> str:
    L: list[str] = []
    w = L.append
    w("# Cold end at the slow and fast corners (schematic level, ngspice)\n")
    w("Generated by `PYTHONPATH=. python3 -m sensor.coldend` (numbers: build/coldend/results.json). "
      "Header and ring from `sensor/bench.py` (`header_subckt`, `ring_subckt`) with the design in "
      "`sensor/design.json`; kit PSP models, gmin = 1e-18.\n")
    w("Methods: **eq** = the study's equilibrium (ring f and mean current at fixed VDDL, "
      "interpolated on a 10 mV grid around the crossing with the header's I(V) from a DC sweep); "
      "**tran** = header + ring transient started at the equilibrium VDDL, about 8 periods, "
      "mean VDDL and power over the last 2 periods (step limit period/500). No wall-clock "
      f"limit: ring runs are bounded by their window, step limit, tries and {bench.RING_POINTS} "
      f"time points a run; a transient by {TRAN_TRIES} runs of {TRAN_PERIODS:g} periods or more. "
      "An ngspice abort is shown as 'abort: <ngspice's message>'.\n")
    w("| corner | T (C) | VDD (V) | method | VDDL (V) | f (Hz) | power (W) | note |")
    w("|---|---|---|---|---|---|---|---|")
    for r in results:
        e = r["equilibrium"]
        w(f"| {r['corner']} | {r['temp']:g} | {r['vdd']:g} | eq | {_fmt(e['vddl'])} | {_fmt(e['f'])} | "
          f"{_fmt(e['p'])} | |")
        tr = r.get("transient")
        if tr is not None:
            vr = (f"{_fmt(tr.get('vddl'))} ({_fmt(tr.get('vddl_min'))}-{_fmt(tr.get('vddl_max'))})"
                  if tr.get("ok") else "-")
            w(f"| {r['corner']} | {r['temp']:g} | {r['vdd']:g} | tran | {vr} | {_fmt(tr.get('freq'))} | "
              f"{_fmt(tr.get('p_hdr'))} | {_tran_note(tr)} |")
    w("")
    cold = next((r for r in results if r["key"] == "ss_-40_1.2"), None)
    if cold is not None:
        f = cold["equilibrium"]["f"]
        tr = cold.get("transient") or {}
        w("## Conversion time for 1 K at ss -40 C, VDD 1.2 V\n")
        w("ln f = a + b/T, d(ln f)/dT = -b/T^2, N >= 1/(d ln f/dT) counts, time = N/f.\n")
        for src, fit in fits.items():
            for lab, fv in (("eq", f), ("tran", tr.get("freq", math.nan))):
                if isinstance(fv, float) and not math.isnan(fv):
                    n, s = conv_time(fv, -40.0, fit["b"])
                    extra = (f" over {', '.join(f'{x:g}' for x in fit['temps'])} C, residual "
                             f"{fit['resid_K']:.2f} K" if "temps" in fit else "")
                    w(f"- {src} fit (b = {fit['b']:.0f} K{extra}), f = {fv:.3g} Hz ({lab}): "
                      f"d ln f/dT = {-fit['b'] / 233.15 ** 2:.4f} /K, N = {n:.2f} counts, "
                      f"time = {s:.3g} s")
        w(f"\nNot within a second: at ss -40 C the ring runs at {f:.2g} Hz, and 1 K needs "
          f"about {conv_time(f, -40.0, fits['tt (design.json)']['b'])[1]:.2g} s of counting.\n")
    w("## Why the study left these blank\n")
    w(WHY)
    w("\n## Replay of the study's ring sweep (VDD 1.2 V points; its grid, guesses and tries, bounded by count)\n")
    w("Per grid point: the frequency, or why the point is nan. 'eq' = the study's equilibrium from "
      "these ring points and the study's own header I(V) (abstol 1e-18).\n")
    w("| condition | " + " | ".join(f"{v:g} V" for v in COARSE) + " | eq VDDL, f |")
    w("|---" * (len(COARSE) + 2) + "|")
    for r in results:
        rp = r.get("study_replay")
        if not rp:
            continue
        cells = []
        for x in rp:
            if x["ok"]:
                cells.append(_fmt(x["freq"]))
            else:
                cells.append(_note_cell(x["note"]))
        e = r["study_replay_equilibrium"]
        w(f"| {r['key']} | " + " | ".join(cells) + f" | {_fmt(e[0])}, {_fmt(e[1])} |")
    w("\n## Header I(V) at the study's grid: study's sweep (abstol 1e-18) against this one (abstol 1e-16)\n")
    w("| condition | " + " | ".join(f"{v:g}" for v in COARSE) + " |")
    w("|---" * (len(COARSE) + 1) + "|")
    for r in results:
        h = r["header_iv"]
        mine = [h["i"][h["v"].index(v)] if v in h["v"] else math.nan for v in COARSE]
        w(f"| {r['key']} study | " + " | ".join(_fmt(abs(x) if isinstance(x, float) else x, 3)
                                               for x in r["study_header_iv"]["i"]) + " |")
        w(f"| {r['key']} here | " + " | ".join(_fmt(abs(x), 3) for x in mine) + " |")
    aborted = [(r["key"], a) for r in results for a in r["study_header_iv"].get("aborts", [])]
    if aborted:
        w("\nThe study's sweeps that ngspice aborted (each direction is one run):\n")
        w("\n".join(f"- {k}: {a}" for k, a in aborted))
    return "\n".join(L) + "\n"


WHY = "(filled in by main from the measured diagnosis)"


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--replay", choices=("run", "cached", "none"), default="run",
                    help="replay the study's ring sweep (slow: its own guesses), only report "
                         "replays already cached, or skip it")
    args = ap.parse_args()
    kit.require()  # before build/coldend: a wrong kit writes nothing
    OUT.mkdir(parents=True, exist_ok=True)
    hdr, ring = design()
    hs, rs = bench.header_subckt(hdr), bench.ring_subckt(ring)
    # the VDD points of one corner/temperature share the ring curve: run 1.2 V first
    first = [cd for cd in CONDITIONS if cd[2] == 1.2]
    rest = [cd for cd in CONDITIONS if cd[2] != 1.2]
    with ThreadPoolExecutor(WORKERS) as ex:
        res = list(ex.map(lambda cd: run_condition(hs, rs, cd), first))
    with ThreadPoolExecutor(WORKERS) as ex:
        res += list(ex.map(lambda cd: run_condition(hs, rs, cd), rest))
    order = {cd: i for i, cd in enumerate(CONDITIONS)}
    res.sort(key=lambda r: order[(r["corner"], r["temp"], r["vdd"])])
    d = json.loads(DESIGN.read_text())
    fits: dict = {"tt (design.json)": d["fits"]["tt"]}
    ss = [(r["temp"], r["equilibrium"]["f"]) for r in res
          if r["corner"] == "ss" and r["vdd"] == 1.2 and not math.isnan(r["equilibrium"]["f"])]
    if len(ss) >= 3:
        a, b, worst, _ = bench.fit_T([x[0] for x in ss], [x[1] for x in ss])
        fits[f"ss ({len(ss)} points here)"] = {"a": a, "b": b, "resid_K": worst,
                                              "temps": [x[0] for x in ss]}
    def save() -> str:
        global WHY
        WHY = why_text(res)
        text = write_report(res, fits)
        (OUT / "results.json").write_text(json.dumps({"conditions": res, "fits": fits}, indent=1))
        REPORT.write_text(text)
        return text
    save()  # the measured points first; the replay of the study's sweep can take long
    def replay(r: dict) -> None:
        c, t = r["corner"], r["temp"]
        path = PTS / f"replay_{c}_{t:g}.json"
        if args.replay == "none" or (args.replay == "cached" and not path.exists()):
            return
        r["study_replay"] = _cached(path, lambda: study_chain(rs, ring, c, t))
        rp = r["study_replay"]
        r["study_replay_equilibrium"] = bench.equilibrium(
            COARSE, [x["i"] for x in rp], r["study_header_iv"]["i"], [x["freq"] for x in rp])
    with ThreadPoolExecutor(WORKERS) as ex:
        list(ex.map(replay, [r for r in res if r["vdd"] == 1.2 and r["temp"] in (-40.0, 27.0)]))
    print(save())


def why_text(res: list[dict]) -> str:
    """The reasons, from what this run measured (numbers filled in, not assumed)."""
    by = {r["key"]: r for r in res}
    out = []
    s40 = by.get("ss_-40_1.2")
    if s40:
        st = [x for x in s40["study_header_iv"]["i"] if isinstance(x, float) and not math.isnan(x)]
        if st:
            out.append(f"- **ss -40 C: the header I(V) does not converge.** With abstol = 1e-18 A the "
                       "2-stack's DC sweep fails gmin and source stepping and ngspice falls back to a "
                       "'transient op'; the study's header_iv returns values scattered between "
                       f"{min(abs(x) for x in st):.2g} and {max(abs(x) for x in st):.2g} A at VDD 1.2 V "
                       "(this run; the committed report's load table shows '-' for ss/-40/1.08 and "
                       "1.2, i.e. both sweep directions failed there), against a smooth "
                       f"{_fmt(abs(s40['header_iv']['i'][s40['header_iv']['v'].index(0.3)]))} A at 0.30 V "
                       "with abstol = 1e-16 A (table below). Even with the ring points at 0.25 and "
                       "0.30 V measured, the scattered header current (~1e-12 A there) never meets "
                       "the ring's (5-21 fA): no operating point.")
    for k in ("ss_-40_1.2", "ss_27_1.2", "ff_-40_1.2", "ff_27_1.2"):
        r = by.get(k)
        rp = r.get("study_replay") if r else None
        if rp:
            bad = [f"{x['v']:g} V ({_note_cell(x['note'])})" for x in rp if not x["ok"]]
            e = r["study_replay_equilibrium"]
            out.append(f"- **{k.replace('_', ' ')} V, study's ring sweep replayed:** first guess "
                       f"{_fmt(rp[0]['guess_hz'])} Hz (static current {_fmt(rp[0]['istat_static_A'])} A); "
                       f"nan points: {', '.join(bad) or 'none'}; its equilibrium: VDDL {_fmt(e[0])}, f {_fmt(e[1])}.")
    out.append("- The committed reports/header.md comes from commit 853cd60 ('some ss/ff cold ring "
               "points timed out under load: gaps marked -'; the same ring sweep as now, 8 "
               "parallel ngspice, then with a 300 s wall-clock limit a ring run). Where the "
               "replay above succeeds (a point the study left blank), that gap was the "
               "load-dependent limit, which runs bounded by count (as this replay) no longer "
               "have; where the replay fails too, the cause is deterministic (its note).")
    s27 = by.get("ss_27_1.2")
    ex = ""
    if s27 and s27.get("study_replay"):
        v = s27["equilibrium"]["vddl"]
        pts = {x["v"]: x for x in s27["study_replay"]}
        lo = max([u for u in COARSE if u <= v], default=math.nan)
        hi = min([u for u in COARSE if u > v], default=math.nan)
        st = lambda u: "aborted" if u in pts and not pts[u]["ok"] else "measured"  # noqa: E731
        ex = (f" (ss 27 C: the crossing at {v:.3f} V lies between the {st(lo)} {lo:g} V point "
              f"and the {st(hi)} {hi:g} V point)")
    # own ring points that aborted at every run length (none of them is next to a crossing)
    still = ", ".join(sorted({f"{r['corner']} {r['temp']:g} C {v} V" for r in res
                              for v, o in r["ring"].items() if not o["ok"] and spice.is_abort(o["note"])}))
    out.append("- Mechanism in bench.py: `ring_point` ends the point (no frequency, note 'abort: "
               "<ngspice's message>') on the first SpiceError without a retry. Apart from 'no "
               "rising edge' at the lowest grid point, the nan ring points in the replays are "
               "ngspice aborts ('timestep too small' on the enable B-source "
               "or VDDL source branch, abstol 1e-18 A); here `ring_at` retries with other run "
               f"lengths, which got all but these: {still or 'none'}. A nan ring point at either end of the crossing's "
               f"interval blanks the equilibrium{ex}; when only points above the crossing survive, "
               "`equilibrium` reports 0 ('header starves the ring'), the form of the ff '0' rows.")
    dev = []
    for r in res:
        tr = r.get("transient") or {}
        if r["corner"] == "ss" and r["temp"] == -40.0 and tr.get("ok"):
            d = tr["freq"] / r["equilibrium"]["f"] - 1
            dev.append(f"{r['vdd']:g} V: {100 * d:+.1f} % in f"
                       + (f", abstol {tr['abstol']} A after {len(tr['aborts'])} aborts" if tr.get("aborts") else ""))
    if dev:
        out.append("- Header-fed transients at ss -40 C against the equilibrium: " + "; ".join(dev) + ".")
    return "\n".join(out)


if __name__ == "__main__":
    main()
