"""The Verilog models compile in Icarus and follow each cell's truth table / flop behaviour."""
from __future__ import annotations

import itertools
import subprocess
from pathlib import Path

import pytest

from cellkit.cells import variants
from cellkit.views import logic, model, verilog

def _run(tmp: Path, text: str, top: str) -> str:
    src = tmp / "tb.v"
    src.write_text(text)
    out = tmp / "tb.vvp"
    subprocess.run(["iverilog", "-gspecify", "-s", top, "-o", str(out), str(src)], check=True,
                   capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(out)], check=True, capture_output=True, text=True).stdout


def test_library_compiles(tmp_path: Path) -> None:
    src = tmp_path / "lib.v"
    src.write_text(verilog.verilog_text())
    subprocess.run(["iverilog", "-o", str(tmp_path / "lib.vvp"), str(src)], check=True)


COMB = [(n, t) for n, t, _ in variants() if model.sequential(t) is None and model.module(t).FUNCTION]


@pytest.mark.parametrize("name,cell_type", COMB, ids=[c[0] for c in COMB])
def test_truth_table(tmp_path: Path, name: str, cell_type: str) -> None:
    mod = model.module(cell_type)
    ins, outs = model.inputs(cell_type), model.outputs(cell_type)
    combos = list(itertools.product((0, 1), repeat=len(ins)))
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {i};" for i in ins] + [f"  wire {o};" for o in outs]
    tb.append(f"  {name} dut ({', '.join(f'.{p}({p})' for p in mod.PINS)});")
    tb.append("  initial begin")
    for vals in combos:
        tb.append("    " + " ".join(f"{i} = 1'b{v};" for i, v in zip(ins, vals)) + " #1;")
        tb.append(f'    $display("{" ".join("%b" for _ in outs)}", {", ".join(outs)});')
    tb += ["  end", "endmodule", ""]
    got = _run(tmp_path, verilog.cell_text(name, cell_type) + "\n".join(tb), "tb").split("\n")
    for k, vals in enumerate(combos):
        env = dict(zip(ins, vals))
        want = " ".join(str(logic.evaluate(logic.parse(mod.FUNCTION[o]), env)) for o in outs)
        assert got[k] == want, f"{name} {env}: model gives {got[k]}, FUNCTION gives {want}"


def _flops() -> list[tuple[str, list[str], dict]]:
    found = [(n, list(model.module(t).PINS), model.sequential(t)) for n, t, _ in variants()
             if model.sequential(t) is not None]
    # the model generator itself is tested even before a flop cell exists
    return found or [("lhc_dfrn_model", None, dict(model._DFRN_STANDIN))]


@pytest.mark.parametrize("name,ports,s", _flops(), ids=[f[0] for f in _flops()])
def test_flop(tmp_path: Path, name: str, ports: list[str] | None, s: dict) -> None:
    clk, d, rst, q, qn = s["clock"], s["data"], s["reset"], s["q"], s["qn"]
    active_clk = "0" if s["edge"] == "fall" else "1"
    idle_clk = "1" if active_clk == "0" else "0"
    r_on, r_off = s["reset_active"], 1 - s["reset_active"]
    ports = ports or [clk, d, rst, q, qn]
    # each step: set pins, wait, print Q QN
    steps = [(f"{rst}={r_on}; {clk}={idle_clk}; {d}=1;", "0 1"),      # reset holds Q low
             (f"{rst}={r_off};", "0 1"),                                # release: no change
             (f"{clk}={active_clk};", "1 0"),                           # active edge takes D=1
             (f"{clk}={idle_clk}; {d}=0;", "1 0"),                      # inactive edge: hold
             (f"{clk}={active_clk};", "0 1"),                           # takes D=0
             (f"{clk}={idle_clk}; {d}=1;", "0 1"),
             (f"{clk}={active_clk};", "1 0"),
             (f"{rst}={r_on};", "0 1")]                                 # async reset, no clock
    tb = ["`timescale 1ns/1ps", "module tb;", f"  reg {clk}, {d}, {rst};", f"  wire {q}, {qn};",
          f"  {name} dut ({', '.join(f'.{p}({p})' for p in ports)});", "  initial begin"]
    for action, _ in steps:
        tb += [f"    {action} #1;", f'    $display("%b %b", {q}, {qn});']
    tb += ["  end", "endmodule", ""]
    got = _run(tmp_path, verilog.flop(name, s, ports) + "\n".join(tb), "tb").split("\n")
    for k, (action, want) in enumerate(steps):
        assert got[k] == want, f"step {k} ({action}): got {got[k]}, want {want}"


def test_flop_reset_from_time_zero(tmp_path: Path) -> None:
    """A flop whose reset is tied active through the library's tie cell from time 0 (no
    clock edge, no reset edge after 0) holds its reset state, as the kit's flop does, not X
    (issue 24)."""
    bad = []
    for name, ports, s in _flops():
        clk, d, rst, q, qn = s["clock"], s["data"], s["reset"], s["q"], s["qn"]
        tie = "lhc_tielo" if s["reset_active"] == 0 else "lhc_tiehi"
        tie_pin = next(p for p in model.module(tie[len("lhc_"):]).PINS)
        tb = ["`timescale 1ns/1ps", "module tb;", f"  reg {clk} = 1'b1, {d} = 1'b1;",
              f"  wire {rst}, {q}, {qn};", f"  {tie} tie (.{tie_pin}({rst}));",
              f"  {name} dut ({', '.join(f'.{p}({p})' for p in ports)});",
              f'  initial begin #1 $display("%b %b", {q}, {qn}); end', "endmodule", ""]
        got = _run(tmp_path, verilog.verilog_text() + "\n".join(tb), "tb").strip()
        if got != "0 1":
            bad.append(f"{name}: Q QN = {got} with {rst} tied by {tie} from time 0, want 0 1")
    assert not bad, "\n".join(bad)
