"""OpenSTA reads every committed Liberty file without warnings about our cells, and times a
small netlist of our cells (a chain of every 1.2 V combinational cell into the flop)."""
from __future__ import annotations

import json
import re

import subprocess
from pathlib import Path

import pytest

from cellkit import template

REPO = Path(__file__).resolve().parents[1]
LIB = REPO / "lib"
LIBS = sorted(LIB.glob(f"{template.LIBRARY_NAME}_*.lib"))




def _sta(tmp: Path, script: str) -> str:
    f = tmp / "run.tcl"
    f.write_text(script + "\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(f)], capture_output=True,
                       text=True, timeout=120)
    return p.stdout + p.stderr


def test_libs_exist() -> None:
    assert LIBS, "no committed Liberty files in lib/"


@pytest.mark.parametrize("lib", LIBS, ids=[p.stem for p in LIBS])
def test_reads_without_warnings(tmp_path: Path, lib: Path) -> None:
    out = _sta(tmp_path, f"read_liberty {lib}")
    bad = [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)]
    assert not bad, "\n".join(bad)


def chain_netlist(char: dict) -> tuple[str, list[str]]:
    """Verilog: every VDD-domain combinational cell in a chain, ending in a flop's D."""
    cells = char["cells"]
    comb = [(n, c) for n, c in sorted(cells.items())
            if not c.get("seq") and c["arcs"] and len(c["outputs"]) == 1
            and set(c["pin_supply"].values()) == {"VDD"}]
    flop = next(((n, c) for n, c in sorted(cells.items()) if c.get("seq")), None)
    ports, body, prev, k = ["clk"], [], "in0", 0
    wires = []
    for n, c in comb:
        conns = []
        first = c["arcs"][0]["related"]
        for p in c["inputs"]:
            if p == first:
                conns.append(f".{p}({prev})")
            else:  # side inputs at their sensitising value, from primary inputs
                k += 1
                ports.append(f"side{k}")
                conns.append(f".{p}(side{k})")
        out = f"n{len(body)}"
        wires.append(out)
        conns.append(f".{c['outputs'][0]}({out})")
        body.append(f"  {n} u{len(body)} ({', '.join(conns)});")
        prev = out
    if flop:
        n, c = flop
        s = c["seq"]
        body.append(f"  {n} uff (.{s['clock']}(clk), .{s['data']}({prev}), .{s['reset']}(rstb), "
                    f".{s['q']}(q), .{s['qn']}(qn));")
        ports += ["rstb", "q", "qn"]
    else:
        ports.append("q")
        body.append(f"  assign q = {prev};")
    ports.insert(0, "in0")
    outs = {"q", "qn"}
    decl = [f"  input {p};" for p in ports if p not in outs] + [f"  output {p};" for p in ports if p in outs]
    text = ("module top (" + ", ".join(ports) + ");\n" + "\n".join(decl) + "\n"
            + "".join(f"  wire {w};\n" for w in wires) + "\n".join(body) + "\nendmodule\n")
    return text, [n for n, _ in comb]


@pytest.mark.parametrize("corner", [c[0] for c in template.CORNERS])
def test_times_netlist(tmp_path: Path, corner: str) -> None:
    """Every 1.2 V combinational cell in a chain into the flop's D, timed against the flop's
    falling-edge setup check from our Liberty at every corner."""
    lib = LIB / f"{template.LIBRARY_NAME}_{corner}.lib"
    char = json.loads((LIB / f"char_{corner}.json").read_text())
    text, used = chain_netlist(char)
    assert used, "no combinational VDD cell characterised"
    (tmp_path / "top.v").write_text(text)
    out = _sta(tmp_path, f"""read_liberty {lib}
read_verilog {tmp_path / 'top.v'}
link_design top
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 0.1 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.1 -clock clk [all_outputs]
set_load 0.004 [all_outputs]
report_checks -path_delay max -digits 4
report_checks -path_delay max -from [get_ports in0] -to [get_pins uff/D] -digits 4""")
    bad = [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)]
    assert not bad, "\n".join(bad)
    chain = out[out.rindex("Startpoint: in0"):]
    assert "library setup time" in chain and "slack (MET)" in chain, chain
    # the chain really is timed through every cell
    for k in range(len(used)):
        assert f"u{k}/" in chain, f"cell u{k} ({used[k]}) not on the timed path:\n{chain}"
