"""The arcs, pins and states of a library cell, derived from its module and its CDL."""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from typing import Any

from verify import schematic

from ..views import logic, model


@dataclass(frozen=True)
class Arc:
    """One timing arc. ``kind``: "comb", "edge" (clock to output), "clear" (reset to output)."""
    related: str
    pin: str
    kind: str
    sense: str  # positive_unate | negative_unate | non_unate
    when: tuple[tuple[str, int], ...] = ()  # side inputs held during the arc

    @property
    def key(self) -> str:
        return f"{self.related}->{self.pin}"


@dataclass
class CellInfo:
    name: str
    cell_type: str
    params: Any
    netlist: str
    ports: list[str]
    supplies: list[str]
    inputs: list[str]
    outputs: list[str]
    pin_supply: dict[str, str]
    arcs: list[Arc] = field(default_factory=list)
    states: list[dict[str, int]] = field(default_factory=list)  # leakage states (inputs)
    seq: dict[str, Any] | None = None


def spice_netlist(cdl: str) -> str:
    """CDL -> ngspice: the kit's MOS models are subcircuits, so M devices become X instances."""
    out = []
    for line in cdl.splitlines():
        out.append("X" + line if line[:1] in ("M", "m") else line)
    return "\n".join(out) + "\n"


def _ports(netlist: str) -> list[str]:
    for line in netlist.splitlines():
        if line.upper().startswith(".SUBCKT"):
            return line.split()[2:]
    raise ValueError("no .SUBCKT line")


def characterised(cell_type: str) -> bool:
    """Row cells; not blocks that drive a supply (the header has its own measured table)."""
    return not any(p in ("VDD", "VDDL", "VSS") for p in model.module(cell_type).PINS)


def cell_info(name: str, cell_type: str, params: Any) -> CellInfo:
    mod = model.module(cell_type)
    netlist = spice_netlist(schematic.render(cell_type, name, params))
    ports = _ports(netlist)
    supplies = [p for p in ports if p in ("VDD", "VDDL", "VSS")]
    ins, outs = model.inputs(cell_type), model.outputs(cell_type)
    # as verify.truth: the domain tag; a cell without one but with a VDDL port in its CDL is
    # the converter (inputs on VDDL, outputs on VDD)
    dom = getattr(params, "domain", None)
    pin_supply = {p: dom or ("VDDL" if d == "input" and "VDDL" in ports else "VDD")
                  for p, d in mod.PINS.items()}
    table = getattr(mod, "PIN_SUPPLY", {})
    pin_supply.update(table(params) if callable(table) else table)
    info = CellInfo(name, cell_type, params, netlist, ports, supplies, ins, outs, pin_supply)
    seq = model.sequential(cell_type)
    info.seq = seq
    if seq is not None:
        for q, sense in ((seq["q"], "positive_unate"), (seq["qn"], "negative_unate")):
            info.arcs.append(Arc(seq["clock"], q, "edge", "non_unate"))
        for q, sense in ((seq["q"], "positive_unate"), (seq["qn"], "negative_unate")):
            if q in outs:
                info.arcs.append(Arc(seq["reset"], q, "clear", sense))
        info.arcs = [a for a in info.arcs if a.pin in outs]
        return info
    for out in outs:
        fn = mod.FUNCTION.get(out)
        if not fn:
            continue
        node = logic.parse(fn)
        for pin in logic.support(node):
            conds = logic.sensitising(fn, pin, ins)
            sense = logic.unateness(fn, pin, ins)
            info.arcs.append(Arc(pin, out, "comb", sense, tuple(sorted(conds[0].items()))))
    has_devices = any(l[:1] in ("X", "x") for l in netlist.splitlines())
    if has_devices:
        info.states = [dict(zip(ins, v)) for v in itertools.product((0, 1), repeat=len(ins))]
    return info
