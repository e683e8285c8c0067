"""Block netlists written from the library's cell list (never hand-edited).

Two blocks:

* ``sensor``: the temperature sensor. A 7-stage ring (NAND2-with-enable start stage plus six
  low-supply inverters) on the header's VDDL line, the split-level converter, and two 8-bit
  ripple counters of the falling-edge flop: one clocked by the converted ring, one by the
  reference clock input REFCLK. Inputs EN (ring enable) and RESET_B; outputs RCNT[7:0] and
  FCNT[7:0].
* ``everycell``: every row cell of the library at least once (VDDL cells in the VDDL row, VDD
  cells placed by OpenROAD); unused inputs come from block inputs, every output is a pin.

Each block is written as:
    <name>.v      structural Verilog for OpenROAD (supplies implicit: global_connect)
    <name>.cdl    the LVS schematic: the same instances with our hand-written CDL subckts
                  (verify.schematic.render at each variant's parameters)
    <name>.json   the plan for the Tcl: the VDDL row (left to right), VDD fill cells, pins
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from cellkit import template  # noqa: E402
from cellkit.cells import REGISTRY, variants  # noqa: E402
from verify import schematic  # noqa: E402

SUPPLIES = ("VDD", "VDDL", "VSS")
RING_STAGES = 7
COUNTER_BITS = 8


@dataclass(frozen=True)
class LibCell:
    name: str          # library cell name, lhc_<variant>
    cell_type: str
    params: Any
    pins: dict[str, str]  # signal pins: direction

    @property
    def domain(self) -> str:
        """VDDL, VDD, or SPLIT for a converter (VDDL frame on its left, VDD frame on its right:
        it ends the VDDL row segment)."""
        if self.cell_type == "lsconv":
            return "SPLIT"
        return str(getattr(self.params, "domain", "VDD"))

    @property
    def flavour(self) -> str:
        return str(getattr(self.params, "flavour", "lv"))

    @property
    def row_cell(self) -> bool:
        """Row cells are everything but the header (a block of its own height)."""
        return self.cell_type != "header"


def library(available: set[str] | None = None) -> dict[str, LibCell]:
    """Library cells (only those in ``available``, the LEF's macros, when given)."""
    out: dict[str, LibCell] = {}
    for name, ctype, p in variants():
        if available is None or name in available:
            out[name] = LibCell(name, ctype, p, dict(getattr(REGISTRY[ctype], "PINS", {})))
    return out


def pick(lib: dict[str, LibCell], cell_type: str, domain: str | None = None,
         flavour: str | None = None) -> LibCell:
    """The first library variant of a type (in the module's VARIANTS order) in a domain
    (and device flavour, lv/hv, if given)."""
    for c in lib.values():
        if c.cell_type == cell_type and (domain is None or c.domain == domain) \
                and (flavour is None or c.flavour == flavour):
            return c
    raise LookupError(f"no library variant of {cell_type!r}" + (f" in domain {domain}" if domain else "")
                      + (f" ({flavour})" if flavour else ""))


def _ring_flavour() -> str | None:
    """Device flavour of the ring in the header design (sensor/design.json), if recorded."""
    p = REPO / "sensor" / "design.json"
    try:
        return json.loads(p.read_text())["ring"]["flavour"]
    except (OSError, KeyError, ValueError):
        return None


@dataclass
class Inst:
    name: str
    cell: LibCell
    conns: dict[str, str]  # signal pin -> net


@dataclass
class Block:
    name: str
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    insts: list[Inst] = field(default_factory=list)
    vddl_row: list[str] = field(default_factory=list)  # instance names, left to right
    vddl_pin: bool = False  # VDDL comes from a block pin (no header in the block)
    vdd_fill: list[str] = field(default_factory=list)  # filler masters for filler_placement
    notes: list[str] = field(default_factory=list)

    def add(self, name: str, cell: LibCell, **conns: str) -> Inst:
        unknown = set(conns) - set(cell.pins)
        if unknown:
            raise ValueError(f"{cell.name} has no pins {sorted(unknown)} (pins {cell.pins})")
        inst = Inst(name, cell, conns)
        self.insts.append(inst)
        return inst


def _enable_pin(cell: LibCell) -> str:
    ins = [p for p, d in cell.pins.items() if d == "input"]
    for p in ins:
        if "EN" in p.upper():
            return p
    return ins[-1]


def _single(cell: LibCell, direction: str, avoid: tuple[str, ...] = ()) -> str:
    pins = [p for p, d in cell.pins.items() if d == direction and p not in avoid]
    if not pins:
        raise LookupError(f"{cell.name} has no {direction} pin")
    return pins[0]


def _counter(b: Block, lib: dict[str, LibCell], prefix: str, clock: str, out_bus: str) -> None:
    """Ripple counter of falling-edge flops: each stage toggles (D = QN) and clocks the next
    one on its Q (a falling Q is a carry for a falling-edge flop)."""
    ff = pick(lib, "dfrn", "VDD")
    clk = clock
    for i in range(COUNTER_BITS):
        q, qn = f"{out_bus}[{i}]", f"{prefix}_qn{i}"
        b.add(f"{prefix}_ff{i}", ff, CLK=clk, D=qn, RESET_B="RESET_B", Q=q, QN=qn)
        clk = q


def sensor(lib: dict[str, LibCell]) -> Block:
    b = Block("lhc_sensor")
    b.inputs = ["EN", "RESET_B", "REFCLK"]
    b.outputs = [f"RCNT[{i}]" for i in range(COUNTER_BITS)] + [f"FCNT[{i}]" for i in range(COUNTER_BITS)]
    # the ring the header was designed for (sensor/design.json: hv devices, L = 0.45 um);
    # an lv ring would draw far more leakage and move VDDL off the designed band
    flavour = _ring_flavour()
    start = pick(lib, "nand2en", "VDDL", flavour)
    inv = pick(lib, "inv", "VDDL", flavour)
    en = _enable_pin(start)
    a = _single(start, "input", avoid=(en,))
    nodes = [f"ring{i}" for i in range(RING_STAGES)]
    b.add("ring_s0", start, **{a: nodes[-1], en: "EN", _single(start, "output"): nodes[0]})
    for i in range(1, RING_STAGES):
        b.add(f"ring_s{i}", inv, A=nodes[i - 1], Y=nodes[i])
    row = [f"ring_s{i}" for i in range(RING_STAGES)]
    try:
        header = pick(lib, "header")
    except LookupError:
        # STAND-IN until the header cell lands: VDDL enters on a block pin
        header = None
        b.vddl_pin = True
        b.notes.append("STAND-IN: no header cell yet; VDDL is a block pin on the Metal2 line")
    if header is not None:
        b.add("header", header, **{p: "EN" for p, d in header.pins.items() if d == "input"})
    try:
        conv = pick(lib, "lsconv")
    except LookupError:
        # STAND-IN until the converter lands: a 1.2 V inverter (same A -> Y shape, no level shift)
        conv = pick(lib, "inv", "VDD")
        b.notes.append(f"STAND-IN: no lsconv cell yet; {conv.name} in its place")
    # the converter's output edge is leakage-limited (hundreds of ns after extraction,
    # reports/prepost.md): two 1.2 V buffers sharpen it before the toggle flops, for which a
    # slow clock ramp is a race-through risk (they did not remove the spurious counts of the
    # extracted block, reports/block.md)
    b.add("conv", conv, A=nodes[-1], Y="convout")
    buf = pick(lib, "buf", "VDD")
    b.add("ckbuf0", buf, A="convout", Y="ckbuf")
    b.add("ckbuf1", buf, A="ckbuf", Y="ringclk")
    # the ring and the header (and the converter, which carries the VDDL line in) share the row
    if conv.domain == "SPLIT":
        row.append("conv")
    if header is not None:
        row.append("header")
    b.vddl_row = row
    _counter(b, lib, "rcnt", "ringclk", "RCNT")
    _counter(b, lib, "fcnt", "REFCLK", "FCNT")
    b.vdd_fill = [c.name for c in lib.values() if c.cell_type == "fill" and c.domain == "VDD"]
    return b


def everycell(lib: dict[str, LibCell]) -> Block:
    """Every row cell once. Logic cells form two chains (VDDL row into the converter, and the
    VDD area) so each output drives something; leftover inputs are block inputs, every
    output is also a pin."""
    b = Block("lhc_everycell", vddl_pin=True)
    n_in = 0

    def new_input() -> str:
        nonlocal n_in
        n_in += 1
        name = f"I{n_in - 1}"
        b.inputs.append(name)
        return name

    unready = sorted({c.cell_type for c in lib.values()
                      if not (schematic.CDL_DIR / f"lhc_{c.cell_type}.cdl").exists()})
    if unready:  # a cell module landed without its schematic yet: say so, do not guess
        b.notes.append(f"left out (no hand-written CDL yet): {', '.join(unready)}")
    vddl_out: str | None = None
    prev: str | None = None  # the chain runs through the VDDL cells, the converters, then VDD
    for domain in ("VDDL", "SPLIT", "VDD"):
        for c in lib.values():
            if not c.row_cell or c.domain != domain or c.cell_type in unready:
                continue
            if c.cell_type == "fill" and domain == "VDD":
                continue  # VDD fills come from filler_placement
            iname = f"u_{c.name[len(template.CELL_PREFIX):]}"
            conns: dict[str, str] = {}
            for p, d in c.pins.items():
                if d == "input":
                    # the chain enters a flop on its clock, any other cell on its first input;
                    # a converter always takes a VDDL-domain signal
                    if domain == "SPLIT" and vddl_out:
                        conns[p] = vddl_out
                    elif prev is not None and (c.cell_type != "dfrn" or p == "CLK"):
                        conns[p], prev = prev, None
                    else:
                        conns[p] = new_input()
            outs = [p for p, d in c.pins.items() if d == "output"]
            for p in outs:
                net = f"O_{iname[2:]}_{p}"
                conns[p] = net
                b.outputs.append(net)
            if outs:
                prev = conns[outs[0]]
            b.add(iname, c, **conns)
            if domain != "VDD":
                b.vddl_row.append(iname)
        if domain == "VDDL":
            vddl_out, prev = prev, None
        elif domain == "SPLIT":
            # the converter's output is a pin of its own: at -40 C its edge takes 40-200 ns
            # (leakage-limited, lib/char_*), far beyond the 1.2 V cells' slew tables, and
            # OpenSTA would carry that extrapolated slew into every 1.2 V path after it
            prev = None
    b.vdd_fill = [c.name for c in lib.values() if c.cell_type == "fill" and c.domain == "VDD"]
    return b


# ---------------------------------------------------------------- writers

def _vname(net: str) -> str:
    """Verilog identifier for a net (bus bits stay bus bits)."""
    return net


def _bus_decls(names: list[str]) -> dict[str, int]:
    buses: dict[str, int] = {}
    for n in names:
        m = re.fullmatch(r"(\w+)\[(\d+)\]", n)
        if m:
            buses[m.group(1)] = max(buses.get(m.group(1), 0), int(m.group(2)))
    return buses


def verilog(b: Block) -> str:
    ports: list[str] = []
    decl: list[str] = []
    for direction, names in (("input", b.inputs), ("output", b.outputs)):
        buses = _bus_decls(names)
        for bus, hi in buses.items():
            ports.append(bus)
            decl.append(f"  {direction} [{hi}:0] {bus};")
        for n in names:
            if "[" not in n:
                ports.append(n)
                decl.append(f"  {direction} {n};")
    io = set(b.inputs) | set(b.outputs)
    wires = sorted({n for i in b.insts for n in i.conns.values()} - io)
    lines = ["// written by block/netlist.py from the cell list (do not edit)",
             f"module {b.name} ({', '.join(ports)});"] + decl
    lines += [f"  wire {w};" for w in wires]
    for i in b.insts:
        conns = ", ".join(f".{p}({_vname(n)})" for p, n in i.conns.items())
        lines.append(f"  {i.cell.name} {i.name} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _spice_net(net: str) -> str:
    return net  # KLayout's SPICE reader takes A[0] as a net name, as the DEF reader labels it


def _subckt_ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .SUBCKT {name} in its rendered CDL")
    return m.group(1).split()


def cdl(b: Block) -> str:
    """The LVS schematic: our hand-written cell CDL at the variants' parameters, and the
    block's instances. Block supplies are VDD, VSS (and VDDL when it is a block pin)."""
    used = {i.cell.name: i.cell for i in b.insts}
    parts = ["* written by block/netlist.py: hand-written cell CDL (verify.schematic) + block instances"]
    ports_of: dict[str, list[str]] = {}
    for name, c in sorted(used.items()):
        text = schematic.render(c.cell_type, name, c.params)
        ports_of[name] = _subckt_ports(text, name)
        parts.append(text.strip())
    supplies = ["VDD", "VSS"] + (["VDDL"] if b.vddl_pin else [])
    parts.append(f".SUBCKT {b.name} {' '.join(_spice_net(n) for n in b.inputs + b.outputs + supplies)}")
    for i in b.insts:
        nets = [_spice_net(i.conns[p]) if p in i.conns else p for p in ports_of[i.cell.name]]
        missing = [p for p in ports_of[i.cell.name] if p not in i.conns and p not in SUPPLIES]
        if missing:
            raise ValueError(f"{i.name}: CDL ports {missing} are not connected")
        parts.append(f"X{i.name} {' '.join(nets)} {i.cell.name}")
    parts.append(".ENDS")
    return "\n".join(parts) + "\n"


# ---------------------------------------------------------------- floorplan

SITE = template.SITE_WIDTH
ROW = template.CELL_HEIGHT
MARGIN_X = 12 * SITE  # room for the pins and the power straps between die and core
MARGIN_Y = 2 * ROW
TGO_HALO = 1.0        # um: hv ThickGateOx past a cell or block edge, kept free of lv gates (block/flow.tcl too)
FLAVOUR_GAP = 4       # empty sites between lv and hv cells in the VDDL row (NW.b: lv NWell
                      # reaches 0.39 um, hv 0.77 um past the cell edge)
UTILISATION = 0.40    # of the VDD rows: low, so global routing of a small block is easy


def lef_macros(lef: Path) -> dict[str, tuple[float, float, str]]:
    """{macro: (width, height, class)} from a LEF."""
    out: dict[str, tuple[float, float, str]] = {}
    for m in re.finditer(r"^MACRO (\S+)\s*\n(.*?)^END \1", lef.read_text(), re.M | re.S):
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", m.group(2))
        cls = re.search(r"CLASS ([^;]+);", m.group(2))
        if size:
            out[m.group(1)] = (float(size.group(1)), float(size.group(2)),
                               cls.group(1).strip() if cls else "CORE")
    return out


def _sites(w: float) -> int:
    return int(round(w / SITE))


def floorplan(b: Block, macros: dict[str, tuple[float, float, str]]) -> dict[str, Any]:
    """Rows: an odd count of VDD rows plus the VDDL row on top, unflipped (R0, NWell on top),
    so the row below shares only its VSS rail with it; rows above it (where a two-row header
    rises) are removed, so no VDD cell shares the VDDL NWell.

    The VDDL row, left to right:
      converters of the hv flavour, mirrored (their VDDL frame faces right) | the header and
      hv VDDL cells | FLAVOUR_GAP empty sites (lv and hv frames do not abut: their well edges
      differ; the Metal2 line crosses on a special wire) | lv VDDL cells | lv converters.
    After an lv converter (its VDD frame faces right) the row is free for VDD cells; without
    one, the row is padded to the core edge with VDDL fills."""
    by_name = {i.name: i for i in b.insts}
    for i in b.insts:
        if i.cell.name not in macros:
            raise LookupError(f"{i.cell.name} is not in the LEF")

    def width(n: str) -> int:
        return _sites(macros[by_name[n].cell.name][0])

    split = [n for n in b.vddl_row if by_name[n].cell.domain == "SPLIT"]
    left_exit = [n for n in split if by_name[n].cell.flavour != "lv"]
    right_exit = [n for n in split if by_name[n].cell.flavour == "lv"]
    if len(left_exit) > 1 or len(right_exit) > 1:
        raise ValueError(f"one converter per flavour in the VDDL row, got {split}")
    body = [n for n in b.vddl_row if n not in split]
    hv = sorted((n for n in body if by_name[n].cell.flavour != "lv"),
                key=lambda n: by_name[n].cell.row_cell)  # the header first
    lv = [n for n in body if by_name[n].cell.flavour == "lv"]
    gap_sites = FLAVOUR_GAP if (lv or right_exit) and (hv or left_exit) else 0
    # a row cell right of the header would sit in cut_rows' halo around it: the same gap
    after_block = next((n for k, n in enumerate(hv[:-1]) if not by_name[n].cell.row_cell
                        and by_name[hv[k + 1]].cell.row_cell), None)
    block_gap = FLAVOUR_GAP if after_block else 0
    extra_rows = max((int(round(macros[by_name[n].cell.name][1] / ROW)) - 1 for n in b.vddl_row), default=0)
    row_w = sum(width(n) for n in b.vddl_row) + gap_sites + block_gap
    # VDD cells: their area sets the rows; the top row right of an lv converter holds some too
    vdd_area = sum(macros[i.cell.name][0] * ROW for i in b.insts if i.name not in b.vddl_row)
    best: tuple[float, int, int] | None = None
    for nrows in range(2, 40, 2):  # an even count of VDD rows: the VDDL row is then R0
        w_sites = max(row_w, int(-(-vdd_area / (UTILISATION * nrows * ROW) // SITE)))
        h = (nrows + 1 + extra_rows) * ROW
        score = max(w_sites * SITE / h, h / (w_sites * SITE))
        if best is None or score < best[0]:
            best = (score, nrows, w_sites)
    assert best is not None
    _, nrows, w_sites = best
    if not right_exit:
        fills = sorted(((_sites(macros[c.name][0]), c) for c in library().values()
                        if c.cell_type == "fill" and c.domain == "VDDL" and c.flavour == "lv"),
                       key=lambda t: -t[0])
        rest, k = w_sites - row_w, 0
        for n, c in fills:
            while rest >= n:
                name = f"pad_vddl{k}"
                b.add(name, c)
                lv.append(name)
                rest, k = rest - n, k + 1
        if rest:
            raise ValueError(f"cannot pad the VDDL row by {rest} sites")
    order = left_exit + hv + lv + right_exit
    b.vddl_row = order
    core = (MARGIN_X, MARGIN_Y, MARGIN_X + w_sites * SITE, MARGIN_Y + (nrows + 1 + extra_rows) * ROW)
    die = (0.0, 0.0, core[2] + MARGIN_X, core[3] + MARGIN_Y)
    by_name = {i.name: i for i in b.insts}  # now with the pads
    x, y = core[0], round(core[1] + nrows * ROW, 3)
    row: list[tuple[str, str, float, float, str]] = []
    bridges: list[tuple[float, float]] = []
    first_lv = (lv + right_exit)[0] if (lv or right_exit) else None
    for n in order:
        if n == first_lv and gap_sites:
            bridges.append((round(x, 3), round(x + gap_sites * SITE, 3)))
            x += gap_sites * SITE
        master = by_name[n].cell.name
        orient = "MY" if n in left_exit else "R0"
        row.append((n, master, round(x, 3), y, orient))
        x += width(n) * SITE
        if n == after_block:
            bridges.append((round(x, 3), round(x + block_gap * SITE, 3)))
            x += block_gap * SITE
    # a VDDL block pin comes down from the top die edge on Metal2 onto the line of a VDDL
    # fill (nothing else on Metal2 there)
    pin_x = None
    if b.vddl_pin:
        fill = next((e for e in row if by_name[e[0]].cell.cell_type == "fill"), None)
        if fill is None:
            raise ValueError("a VDDL block pin needs a VDDL fill cell in the row")
        pin_x = round(fill[2] + _sites(macros[fill[1]][0]) * SITE / 2, 3)
    # hv row cells' ThickGateOx reaches over the shared VSS rail into the row below (TGO.b,
    # TGO.d against lv gates): no VDD logic under them, TGO_HALO to either side
    shadow = [(round(e[2] - TGO_HALO, 3), round(e[2] + width(e[0]) * SITE + TGO_HALO, 3)) for e in row
              if by_name[e[0]].cell.flavour != "lv" and by_name[e[0]].cell.row_cell]
    return {"die": [round(v, 3) for v in die], "core": [round(v, 3) for v in core],
            "rows": nrows + 1, "vddl_row": row, "vddl_bridges": bridges, "tgo_shadow": shadow,
            "rows_removed_above": extra_rows, "vddl_end": round(x, 3), "vddl_pin_x": pin_x}


def plan(b: Block, fp: dict[str, Any]) -> dict[str, Any]:
    return {"block": b.name, "inputs": b.inputs, "outputs": b.outputs, **fp,
            "vddl_pin": b.vddl_pin, "vdd_fill": b.vdd_fill, "notes": b.notes,
            "cells": sorted({i.cell.name for i in b.insts} | set(b.vdd_fill))}


BLOCKS = {"sensor": sensor, "everycell": everycell}


def write(which: str, out: Path, lef: Path) -> Block:
    macros = lef_macros(lef)
    b = BLOCKS[which](library(set(macros)))
    absent = sorted(n for n, _, _ in variants() if n not in macros)
    if absent:
        b.notes.append(f"left out (no LEF view could be written): {', '.join(absent)}")
    fp = floorplan(b, macros)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{which}.v").write_text(verilog(b))
    (out / f"{which}.cdl").write_text(cdl(b))
    (out / f"{which}.json").write_text(json.dumps(plan(b, fp), indent=1) + "\n")
    return b


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("block", choices=sorted(BLOCKS))
    ap.add_argument("-o", "--out", type=Path, required=True)
    ap.add_argument("--lef", type=Path, required=True, help="library LEF (cell sizes)")
    args = ap.parse_args(argv)
    b = write(args.block, args.out, args.lef)
    print(f"{b.name}: {len(b.insts)} instances -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
