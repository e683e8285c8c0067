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
                       text=True)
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


# ---------------------------------------------------------------- completeness (read as text)

def _groups(text: str, kind: str) -> dict[str, str]:
    """``kind (name) { ... }`` groups of ``text`` by name, bodies brace-matched."""
    out = {}
    for m in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]+)\"?\s*\)\s*\{{", text):
        depth, i = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        out[m.group(1)] = text[m.end():i - 1]
    return out


def _attr(body: str, name: str) -> float | None:
    m = re.search(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", body, re.M)
    return float(m.group(1)) if m else None


def _cell_problems(cell: str, body: str) -> list[str]:
    """What a tool needs of a cell with devices: its leakage (cell_leakage_power and
    per-state leakage_power), every input's capacitance (rise and fall, > 0), and internal
    power for every output and for a sequential cell's clock."""
    bad = []
    pins = _groups(body, "pin")
    if not pins:
        return bad  # fill, tap: no signal pins, no devices to leak through a signal
    if not (_attr(body, "cell_leakage_power") or 0) > 0:
        bad.append(f"{cell}: no cell_leakage_power")
    if "leakage_power" not in body.replace("cell_leakage_power", ""):
        bad.append(f"{cell}: no leakage_power groups")
    for pin, pb in pins.items():
        if re.search(r"direction\s*:\s*input", pb):
            for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if not (_attr(pb, a) or 0) > 0:
                    bad.append(f"{cell}.{pin}: {a} {_attr(pb, a)}")
            if re.search(r"\bclock\s*:\s*true", pb) and "internal_power" not in pb:
                bad.append(f"{cell}.{pin}: clock pin without internal_power")
        elif "timing" in pb and "internal_power" not in pb:  # a tie's constant output has no arc
            bad.append(f"{cell}.{pin}: output without internal_power")
    return bad


def _is_flop(body: str) -> bool:
    return re.search(r"\bff\s*\(", body) is not None


@pytest.mark.parametrize("lib", LIBS, ids=[p.stem for p in LIBS])
def test_combinational_cells_complete(lib: Path) -> None:
    cells = _groups(lib.read_text(), "cell")
    bad = [p for c, b in cells.items() if not _is_flop(b) for p in _cell_problems(c, b)]
    assert not bad, "\n".join(bad)


def test_flop_complete() -> None:
    """The flop's entries a tool reads, at every corner (issue 22): leakage, D and RESET_B
    capacitance, CLK internal power."""
    bad = []
    for lib in LIBS:
        flops = {c: b for c, b in _groups(lib.read_text(), "cell").items() if _is_flop(b)}
        assert flops, lib.name
        bad += [f"{lib.stem}: {p}" for c, b in flops.items() for p in _cell_problems(c, b)]
    assert not bad, "\n".join(bad)


def test_flop_reset_arc_types() -> None:
    """An active-low reset clears Q and presets QN: a timing arc of RESET_B to an output that
    rises on reset is typed preset (as the kit's sg13g2_dfrbp_1 types Q_N), or OpenSTA does
    not time it."""
    bad = []
    cells = {f"{lib.stem}: {c}": b for lib in LIBS for c, b in _groups(lib.read_text(), "cell").items()}
    for c, b in cells.items():
        if not _is_flop(b):
            continue
        ff = re.search(r"\bff\s*\(\s*(\w+)\s*,\s*(\w+)\s*\)\s*\{([^}]*)\}", b)
        state, inverted = ff.group(1), ff.group(2)
        reset = re.search(r"clear\s*:\s*\"!?(\w+)\"", ff.group(3)).group(1)
        for pin, pb in _groups(b, "pin").items():
            fn = re.search(r"function\s*:\s*\"([^\"]+)\"", pb)
            if not fn or fn.group(1).strip() not in (state, inverted):
                continue
            want = "clear" if fn.group(1).strip() == state else "preset"
            for tb in re.split(r"\btiming\s*\(\s*\)", pb)[1:]:
                if re.search(rf"related_pin\s*:\s*\"{reset}\"", tb):
                    got = re.search(r"timing_type\s*:\s*(\w+)", tb).group(1)
                    if got != want:
                        bad.append(f"{c}.{pin} ({fn.group(1)}): {reset} arc typed {got}, want {want}")
    assert not bad, "\n".join(bad)
