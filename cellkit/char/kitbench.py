"""The nearest kit cell on our own bench: both cells stand on the same deck.

    python -m cellkit.char.kitbench [--corners C ...] [-j N]

For every characterised cell with a combinational kit counterpart (KIT_CELL in its module),
the kit's own netlist (libs.ref/sg13g2_stdcell/spice, read where it lies) is wrapped in a
subcircuit with our cell's name and ports, and simulated with our bench at the point of
cellkit.char.resim (first arc, middle slew and load, that point's slot), at our supplies: a
VDDL-domain cell's kit counterpart runs at the same VDDL. The flop is left out: the kit's
dfrbp_1 captures on the rising edge, so its comparison lives in bench/dfrn/README.md.
Writes ``lib/kitbench_<corner>.json``, read by the report and the datasheets.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import re
from pathlib import Path

from .. import kit, template
from ..views import model
from . import resim, results, simulate
from .arcs import CellInfo

# our pin -> kit pin where the names differ (the rest keep their names)
PIN_MAP = {"nand2en": {"EN": "B"}, "buf": {"Y": "X"}}


def kit_spice() -> Path:
    return kit.path(kit.STDCELL, "spice", "sg13g2_stdcell.spice")


def kit_subckt(name: str, text: str) -> tuple[list[str], str]:
    """(ports, subckt text) of kit cell ``name``."""
    m = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"{name} not in {kit_spice()}")
    return m.group(1).split(), m.group(0) + "\n"


def path(corner: str, d: Path = results.LIB) -> Path:
    return d / f"kitbench_{corner}.json"


def kit_infos() -> dict[str, tuple[str, CellInfo]]:
    """our cell -> (kit cell, CellInfo with the wrapped kit netlist)."""
    text = kit_spice().read_text()
    out = {}
    for info in simulate.infos():
        kit = model.kit_cell(info.name, info.cell_type)
        if not info.arcs or info.seq or not kit:
            continue
        kports, body = kit_subckt(kit, text)
        to_kit = {p: PIN_MAP.get(info.cell_type, {}).get(p, p) for p in info.inputs + info.outputs}
        from_kit = {v: k for k, v in to_kit.items()}
        supply = info.pin_supply[info.outputs[0]]  # VDD or VDDL: the domain the cell works in
        conns = [from_kit.get(k, {"VDD": supply, "VSS": "VSS"}.get(k, k)) for k in kports]
        missing = set(conns) - set(info.ports)
        if missing:
            raise ValueError(f"{info.name} -> {kit}: kit ports {missing} unmapped")
        wrapper = (f".subckt {info.name} {' '.join(info.ports)}\nXkit {' '.join(conns)} {kit}\n"
                   f".ends\n")
        out[info.name] = (kit, dataclasses.replace(info, netlist=body + wrapper))
    return out


def run(corner: str, workers: int | None = None) -> dict[str, dict]:
    kits = kit_infos()
    pts = resim.simulate_points(corner, list(kits), workers=workers,
                                infos={n: i for n, (_, i) in kits.items()}, tag="kit")
    return {p.cell: {"kit_cell": kits[p.cell][0], "arc": f"{p.related}->{p.pin}",
                     "slew_index": p.i, "load_index": p.k, "kit": p.measured} for p in pts}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="*", default=[c[0] for c in template.CORNERS])
    ap.add_argument("-j", "--jobs", type=int, default=None)
    args = ap.parse_args(argv)
    for c in args.corners:
        data = run(c, args.jobs)
        path(c).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        print(f"wrote {path(c)} ({len(data)} cells)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
