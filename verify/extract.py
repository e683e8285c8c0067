"""Parasitic extraction of cells with Magic and the kit's magicrc.

    python -m verify.extract [--types inv,nor2] [--jobs N]     # every library variant

Each cell is extracted in its own directory ``build/extract/<cell>/`` (``gds read``, ``load``,
``extract all``, ``ext2spice cthresh 0``), which gives a ``.subckt`` with the kit device
names as subcircuit instances (``X0 Y A VSS VSS sg13_lv_nmos w=.. l=..``) and every coupling
capacitance Magic finds (no threshold). The result loads in ngspice next to the kit models
(``cellkit.spice.corner_includes``). Magic takes well under a second a cell; cells run in
parallel processes.
"""
from __future__ import annotations

import argparse
import hashlib
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cellkit import build, cpu_count, kit

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build" / "extract"


def magicrc() -> Path:
    return kit.path(kit.MAGICRC)


@dataclass
class Subckt:
    """An extracted subcircuit: its name, ports in Magic's order, and the body lines."""

    name: str
    ports: list[str]
    devices: list[list[str]] = field(default_factory=list)  # X lines, split into tokens
    caps: list[tuple[str, str, float]] = field(default_factory=list)  # (a, b, farad)
    text: str = ""
    path: Path | None = None

    def mos(self) -> list[dict[str, str]]:
        """MOS devices as {d, g, s, b, model}; Magic writes X<name> d g s b model params."""
        out = []
        for tok in self.devices:
            model = next((t for t in tok[1:] if "=" not in t and re.match(r"sg13_(lv|hv)_[np]mos", t)), None)
            if model is None:
                continue
            i = tok.index(model)
            d, g, s, b = tok[1:i][:4]
            params = dict(t.split("=", 1) for t in tok[i + 1:] if "=" in t)
            out.append({"name": tok[0], "d": d, "g": g, "s": s, "b": b, "model": model, **params})
        return out


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def _value(text: str) -> float:
    m = re.match(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * _SI.get(m.group(2)[:1].lower(), 1.0)


def parse(path: Path) -> Subckt:
    """Read the one ``.subckt`` Magic wrote (continuation lines joined)."""
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    sub: Subckt | None = None
    for line in lines:
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            sub = Subckt(tok[1], tok[2:], text=path.read_text(), path=path)
        elif sub is None:
            continue
        elif key.startswith("x"):
            sub.devices.append(tok)
        elif key.startswith("c") and len(tok) >= 4:
            sub.caps.append((tok[1], tok[2], _value(tok[3])))
    if sub is None:
        raise RuntimeError(f"no .subckt in {path}")
    return sub


def extract(gds: Path, top: str, work: Path | None = None) -> Subckt:
    """Extract ``top`` from ``gds`` with Magic in ``work`` (default build/extract/<top>)."""
    work = work or BUILD / top
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}.spice"
    # the same GDS bytes and top cell were extracted here already (truth tables and the
    # pre/post-layout table both ask for every cell): reuse that netlist
    stamp = work / "extract.stamp"
    key = f"{top} {hashlib.sha256(Path(gds).read_bytes()).hexdigest()}"
    if out.exists() and stamp.exists() and stamp.read_text() == key:
        return parse(out)
    stamp.unlink(missing_ok=True)
    out.unlink(missing_ok=True)
    for old in work.glob("*.ext"):
        old.unlink()  # Magic reuses stale .ext files of the same name
    script = work / "extract.tcl"
    script.write_text("\n".join([
        f"gds read {Path(gds).resolve()}",
        f"load {top}",
        "extract all",
        "ext2spice format ngspice",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",  # keep every coupling capacitance
        "ext2spice",
        "quit -noprompt", ""]))
    env = kit.env()
    log = work / "magic.log"
    with log.open("w") as fh:
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                              cwd=work, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=env)
    if proc.returncode != 0 or not out.exists():
        raise RuntimeError(f"Magic extraction of {top} failed (exit {proc.returncode}); see {log}")
    stamp.write_text(key)
    return parse(out)


def library_gds(cell_type: str, p: object, name: str, work: Path | None = None) -> Path:
    """A one-cell GDS of a library variant, rebuilt from its module."""
    work = work or BUILD / name
    gds = work / f"{name}.gds"
    build.write_one(cell_type, p, gds, name)
    return gds


def extract_variant(name: str, cell_type: str, p: object) -> Subckt:
    return extract(library_gds(cell_type, p, name), name)


def extract_many(jobs: list[tuple[Path, str]], workers: int | None = None) -> dict[str, Subckt]:
    """Extract (gds, top) pairs in parallel Magic processes."""
    n = workers or cpu_count() or 2
    with ThreadPoolExecutor(max_workers=n) as pool:
        subs = list(pool.map(lambda j: extract(*j), jobs))
    return {s.name: s for s in subs}


def extract_variants(types: list[str] | None = None, workers: int | None = None) -> dict[str, Subckt]:
    from cellkit.cells import variants
    keep = [(n, t, p) for n, t, p in variants() if types is None or t in types]
    jobs = [(library_gds(t, p, n), n) for n, t, p in keep]
    return extract_many(jobs, workers)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--types", help="comma-separated cell types (default: all)")
    ap.add_argument("--jobs", type=int, default=cpu_count() or 2)
    args = ap.parse_args(argv)
    t0 = time.time()
    subs = extract_variants(args.types.split(",") if args.types else None, args.jobs)
    for name, s in sorted(subs.items()):
        ctot = sum(c for _, _, c in s.caps)
        print(f"{name:24s} {len(s.mos()):3d} MOS {len(s.caps):4d} C  {ctot * 1e15:7.2f} fF  -> {s.path}")
    print(f"extraction: {len(subs)} cells in {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
