"""A small ngspice runner for the IHP SG13G2 kit models.

Usage::

    from cellkit import spice
    deck = spice.corner_includes("tt") + "...netlist...\\n.tran 1p 1n\\n.meas tran x ...\\n.end\\n"
    res = spice.run_deck(deck, "inv_tt")          # {"x": 1.2e-11, ...}
    many = spice.run_many([(deck1, "a"), (deck2, "b")])

* Each deck runs in its own directory ``build/spice/<name>/`` next to a copy of the kit's
  ``.spiceinit`` with ``set num_threads=1`` appended (written at run time, never committed;
  one thread per ngspice, as we run decks side by side), with ``PDK=<kit name>`` in the
  environment (``kit.env``: this machine presets ``PDK=sky130A``, which breaks the kit's
  OSDI paths).
* Results are every ``name = value`` line ngspice prints (``.meas`` results, ``print``
  and ``echo`` lines in a ``.control`` block); failed measurements come back as ``nan``.
* ``wrdata`` files written into the run directory are read with :func:`read_wrdata`.
* No run has a wall-clock limit (a result must not depend on the machine's load): a deck
  bounds itself by its simulated time and step limit (tmax), callers retry a counted number
  of times. An ngspice abort raises :class:`SpiceError` carrying ngspice's own error lines
  (``reason``); :func:`abort_note` makes the ``abort: <message>`` a result point keeps.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Sequence
from . import cpu_count, kit

CORNERS = ("tt", "ss", "ff")
REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build" / "spice"

# "name = value" as printed by .meas, meas, print and our own echo lines.
_RESULT = re.compile(r"^\s*([A-Za-z_][\w().\[\]:#]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
_FAILED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*failed", re.IGNORECASE)
# appended to every run's .spiceinit: an OpenMP build of ngspice takes its thread count from
# this variable (default 2), not from OMP_NUM_THREADS
THREADS_LINE = "set num_threads=1"
# ngspice's own lines that say why a run stopped, and its batch-mode footer after any failed
# run, which says nothing about the cause
_ABORT_LINE = re.compile(r"error|timestep too small|singular matrix|aborted|could not|"
                         r"iteration limit|no convergence|fatal", re.IGNORECASE)
_FOOTER = ("incomplete or empty netlist", 'no ".plot", ".print"', "no simulations run")
ABORT = "abort: "  # how a result point names an ngspice abort (abort_note)


class SpiceError(RuntimeError):
    """ngspice did not run the deck to its end. ``reason``: ngspice's own error lines; the
    message is ``<name>: ngspice abort (exit N): <reason>`` followed by the log's tail."""

    def __init__(self, name: str, returncode: int, reason: str, tail: str = "") -> None:
        super().__init__(f"{name}: ngspice abort (exit {returncode}): {reason}" + (f"\n{tail}" if tail else ""))
        self.name, self.returncode, self.reason = name, returncode, reason


def abort_reason(output: str, lines: int = 4) -> str:
    """ngspice's own words for why a run stopped: its last ``lines`` error lines (the cause
    comes last), whitespace folded, '; '-joined (repeats and the batch-mode footer left out)."""
    found: list[str] = []
    for ln in output.splitlines():
        s = " ".join(ln.split())
        if s and _ABORT_LINE.search(s) and not any(f in s for f in _FOOTER) and s not in found:
            found.append(s)
    return "; ".join(found[-lines:]) or "ngspice printed no error line (see stdout.log)"


def abort_note(e: SpiceError) -> str:
    """The note a result point keeps for an aborted run: ``abort: <ngspice's message>``."""
    return ABORT + e.reason


def is_abort(note: str) -> bool:
    """Whether a point's note records an ngspice abort (:func:`abort_note`)."""
    return note.startswith(ABORT)


def models_dir() -> Path:
    """Where the kit keeps its ngspice model libraries."""
    return kit.path(kit.MODELS)


def corner_includes(corner: str = "tt") -> str:
    """``.lib`` lines selecting one MOS corner (tt, ss, ff, sf, fs) for lv and hv devices."""
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown corner {corner!r}")
    m = models_dir()
    return (f".lib '{m / 'cornerMOSlv.lib'}' mos_{corner}\n"
            f".lib '{m / 'cornerMOShv.lib'}' mos_{corner}\n")


def run_dir(name: str) -> Path:
    """The directory a deck called ``name`` runs in (wrdata files land here)."""
    return BUILD / re.sub(r"[^\w.-]", "_", name)


def _env() -> dict[str, str]:
    env = kit.env()  # the kit's .spiceinit builds its OSDI paths from $PDK_ROOT/$PDK
    env["OMP_NUM_THREADS"] = "1"  # we parallelise over decks, not inside one
    return env


def parse_output(text: str) -> dict[str, float]:
    """Collect ``name = value`` lines; ``name = failed`` becomes nan. Names are lower-case."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        if (m := _FAILED.match(line)):
            out[m.group(1).lower()] = math.nan
        elif (m := _RESULT.match(line)):
            out[m.group(1).lower()] = float(m.group(2))
    return out


_folders: dict[Path, threading.Lock] = {}
_folders_lock = threading.Lock()


def _folder(d: Path) -> threading.Lock:
    """One lock per run directory: two threads given the same name take turns, never share it."""
    with _folders_lock:
        return _folders.setdefault(d, threading.Lock())


def run_deck(text: str, name: str) -> dict[str, float]:
    """Run one deck with ``ngspice -b`` in ``build/spice/<name>/``; return its results.

    Raises :class:`SpiceError` (with ngspice's own error lines) if ngspice exits non-zero or
    reports an aborted analysis. There is no wall-clock limit: the deck's simulated time and
    step limit bound the run.
    """
    spiceinit = kit.path(kit.SPICEINIT)  # before the run directory: a wrong kit writes nothing
    d = run_dir(name)
    with _folder(d):
        return _run_in(d, text, name, spiceinit)


def _run_in(d: Path, text: str, name: str, spiceinit: Path) -> dict[str, float]:
    d.mkdir(parents=True, exist_ok=True)
    log = d / "stdout.log"
    if (os.environ.get("LHC_SPICE_REUSE") == "1" and log.exists() and (d / "deck.sp").exists()
            and (d / "deck.sp").read_text() == text and log.stat().st_mtime >= (d / "deck.sp").stat().st_mtime):
        # the same deck already ran to its end here (stdout.log is written only after ngspice
        # exits): reuse its output, e.g. to collect an interrupted characterisation
        out = log.read_text().split("\n--- stderr ---\n")[0]
        if "simulation(s) aborted" not in out:
            return parse_output(out)
    (d / ".spiceinit").write_text(spiceinit.read_text().rstrip("\n") + f"\n\n{THREADS_LINE}\n")
    (d / "deck.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=_env(), capture_output=True, text=True)
    (d / "stdout.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or "simulation(s) aborted" in p.stdout:
        out = p.stdout + p.stderr
        raise SpiceError(name, p.returncode, abort_reason(out), "\n".join(out.splitlines()[-15:]))
    return parse_output(p.stdout)


def _safe(item: tuple[str, str]) -> dict[str, float]:
    try:
        return run_deck(item[0], item[1])
    except SpiceError as e:
        return {"error": math.nan, "_message": str(e), "_abort": abort_note(e)}  # type: ignore[dict-item]


def run_many(decks: Sequence[tuple[str, str]], workers: int | None = None,
             strict: bool = False) -> list[dict[str, float]]:
    """Run ``(text, name)`` decks in parallel ngspice processes, results in input order.

    ``workers`` defaults to ``cellkit.cpu_count()``. With ``strict=False`` a failing deck gives
    ``{"error": nan, "_message": <SpiceError text>, "_abort": "abort: <ngspice's message>"}``
    instead of raising, so one bad point does not lose a whole sweep.
    """
    n = workers or cpu_count() or 1
    with ThreadPoolExecutor(max_workers=n) as ex:  # each worker waits on its own ngspice process
        if strict:
            return list(ex.map(lambda it: run_deck(it[0], it[1]), decks))
        return list(ex.map(_safe, decks))


def read_wrdata(path: Path | str, names: Sequence[str]) -> dict[str, list[float]]:
    """Read an ngspice ``wrdata`` file written for vectors ``names`` (in that order).

    Handles both layouts: (x, y) column pairs per vector (the default) and one shared
    x column (``set wr_singlescale``), with or without a ``set wr_vecnames`` header line.
    The x column comes back as ``"time"`` (or the sweep variable), each y under its name.
    """
    cols: dict[str, list[float]] = {"time": [], **{n: [] for n in names}}
    with open(path) as f:
        for line in f:
            parts = line.split()
            try:
                vals = [float(v) for v in parts]
            except ValueError:
                continue  # the wr_vecnames header line
            if len(vals) == len(names) + 1:      # single scale
                ys = vals[1:]
            elif len(vals) == 2 * len(names):    # x, y pairs
                ys = vals[1::2]
            else:
                continue
            cols["time"].append(vals[0])
            for n, y in zip(names, ys):
                cols[n].append(y)
    return cols
