"""Behavioural Verilog models with specify blocks whose arcs match the Liberty arcs.

Combinational outputs come from FUNCTION (Liberty syntax); the path polarity is the arc's
unateness (``+=>``, ``-=>``, ``=>``), the same one the Liberty writer uses. Sequential cells
come from ``model.sequential``. Zero delays: real timing comes from Liberty / SDF.
"""
from __future__ import annotations

from pathlib import Path
from typing import Any

from .. import template
from ..cells import variants
from . import logic, model

_POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def _header(name: str, ports: list[str], ins: list[str], outs: list[str]) -> list[str]:
    lines = ["`celldefine", f"module {name} ({', '.join(ports)});" if ports else f"module {name};"]
    if ins:
        lines.append(f"  input {', '.join(ins)};")
    if outs:
        lines.append(f"  output {', '.join(outs)};")
    return lines


def combinational(name: str, cell_type: str) -> str:
    mod = model.module(cell_type)
    ins, outs = model.inputs(cell_type), model.outputs(cell_type)
    lines = _header(name, model.signal_pins(cell_type), ins, outs)
    arcs = []
    for out in outs:
        if out not in mod.FUNCTION:
            continue
        node = logic.parse(mod.FUNCTION[out])
        lines.append(f"  assign {out} = {logic.to_verilog(node)};")
        for pin in logic.support(node):
            sense = logic.unateness(mod.FUNCTION[out], pin, ins)
            arcs.append(f"    ({pin} {_POLARITY[sense]} {out}) = (0, 0);")
    if arcs:
        lines += ["  specify"] + arcs + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def flop(name: str, s: dict[str, Any], ports: list[str] | None = None) -> str:
    """Edge-triggered D flop with asynchronous reset to 0, from a SEQUENTIAL description."""
    clk, d, rst, q, qn = s["clock"], s["data"], s["reset"], s["q"], s["qn"]
    ports = ports or [clk, d, rst, q, qn]
    edge = "negedge" if s["edge"] == "fall" else "posedge"
    r_edge = "negedge" if s["reset_active"] == 0 else "posedge"
    r_on = f"!{rst}" if s["reset_active"] == 0 else rst
    r_off = f"{rst} == 1'b{1 - s['reset_active']}"
    lines = _header(name, ports, [p for p in ports if p in (clk, d, rst)], [p for p in ports if p in (q, qn)])
    lines += [
        "  reg iq;",
        "  reg notifier;  // toggled by failing timing checks (ignored by this model)",
        f"  always @({edge} {clk} or {r_edge} {rst})",
        f"    if ({r_on}) iq <= 1'b0;",
        f"    else iq <= {d};",
        f"  assign {q} = iq;",
        f"  assign {qn} = ~iq;",
        "  specify",
        f"    ({edge} {clk} => ({q} +: {d})) = (0, 0);",
        f"    ({edge} {clk} => ({qn} -: {d})) = (0, 0);",
        f"    ({rst} +=> {q}) = (0, 0);",
        f"    ({rst} -=> {qn}) = (0, 0);",
        f"    $setup({d}, {edge} {clk} &&& ({r_off}), 0, notifier);",
        f"    $hold({edge} {clk}, {d} &&& ({r_off}), 0, notifier);",
        f"    $recovery({'posedge' if r_edge == 'negedge' else 'negedge'} {rst}, {edge} {clk}, 0, notifier);",
        f"    $width({edge} {clk}, 0, 0, notifier);",
        f"    $width({'posedge' if edge == 'negedge' else 'negedge'} {clk}, 0, 0, notifier);",
        f"    $width({r_edge} {rst}, 0, 0, notifier);",
        "  endspecify",
        "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def cell_text(name: str, cell_type: str) -> str:
    s = model.sequential(cell_type)
    if s is not None:
        return flop(name, s, model.signal_pins(cell_type))
    return combinational(name, cell_type)


def verilog_text() -> str:
    head = (f"// {template.LIBRARY_NAME}: behavioural models written by cellkit.views.verilog\n"
            "// (do not edit; regenerate with python -m cellkit.views). Supplies are implicit.\n"
            "`timescale 1ns/1ps\n\n")
    return head + "\n".join(cell_text(n, t) for n, t, _ in variants())


def write(path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog_text())
