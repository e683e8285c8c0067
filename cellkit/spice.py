"""A small ngspice runner for the IHP SG13G2 kit models.

Usage::

    from cellkit import spice
    deck = spice.corner_includes("tt") + "...netlist...\\n.tran 1p 1n\\n.meas tran x ...\\n.end\\n"
    res = spice.run_deck(deck, "inv_tt")          # {"x": 1.2e-11, ...}
    many = spice.run_many([(deck1, "a"), (deck2, "b")])

* Each deck runs in its own directory ``build/spice/<name>/`` next to a copy of the kit's
  ``.spiceinit`` (copied at run time, never committed), with ``PDK=<kit name>`` in the
  environment (``kit.env``: this machine presets ``PDK=sky130A``, which breaks the kit's
  OSDI paths).
* Results are every ``name = value`` line ngspice prints (``.meas`` results, ``print``
  and ``echo`` lines in a ``.control`` block); failed measurements come back as ``nan``.
* ``wrdata`` files written into the run directory are read with :func:`read_wrdata`.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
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


class SpiceError(RuntimeError):
    """ngspice did not run the deck to its end (stderr/log tail in the message)."""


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


def run_deck(text: str, name: str, timeout: float = 600.0) -> dict[str, float]:
    """Run one deck with ``ngspice -b`` in ``build/spice/<name>/``; return its results.

    Raises :class:`SpiceError` if ngspice exits non-zero or times out.
    """
    spiceinit = kit.path(kit.SPICEINIT)  # before the run directory: a wrong kit writes nothing
    d = run_dir(name)
    d.mkdir(parents=True, exist_ok=True)
    log = d / "stdout.log"
    if (os.environ.get("LHC_SPICE_REUSE") == "1" and log.exists() and (d / "deck.sp").exists()
            and (d / "deck.sp").read_text() == text and log.stat().st_mtime >= (d / "deck.sp").stat().st_mtime):
        # the same deck already ran to its end here (stdout.log is written only after ngspice
        # exits): reuse its output, e.g. to collect an interrupted characterisation
        out = log.read_text().split("\n--- stderr ---\n")[0]
        if "simulation(s) aborted" not in out:
            return parse_output(out)
    shutil.copyfile(spiceinit, d / ".spiceinit")
    (d / "deck.sp").write_text(text)
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=_env(), capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise SpiceError(f"{name}: ngspice timed out after {timeout} s") from e
    (d / "stdout.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or "simulation(s) aborted" in p.stdout:
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-15:])
        raise SpiceError(f"{name}: ngspice exit {p.returncode}\n{tail}")
    return parse_output(p.stdout)


def _safe(item: tuple[str, str], timeout: float) -> dict[str, float]:
    try:
        return run_deck(item[0], item[1], timeout)
    except SpiceError as e:
        return {"error": math.nan, "_message": str(e)}  # type: ignore[dict-item]


def run_many(decks: Sequence[tuple[str, str]], workers: int | None = None,
             timeout: float = 600.0, strict: bool = False) -> list[dict[str, float]]:
    """Run ``(text, name)`` decks in parallel ngspice processes, results in input order.

    ``workers`` defaults to ``cellkit.cpu_count()``. With ``strict=False`` a failing deck gives
    ``{"error": nan, "_message": ...}`` instead of raising, so one bad point does not
    lose a whole sweep.
    """
    n = workers or cpu_count() or 1
    with ThreadPoolExecutor(max_workers=n) as ex:  # each worker waits on its own ngspice process
        if strict:
            return list(ex.map(lambda it: run_deck(it[0], it[1], timeout), decks))
        return list(ex.map(lambda it: _safe(it, timeout), decks))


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
