"""Liberty per corner, written deterministically from lib/char_<corner>.json (no simulation).

Units: ns, pF, V, nW, pJ (internal power = energy per transition, pF x V^2). Thresholds are
the mission's: delays 50 %-50 %, transitions 20 %-80 % (slew_derate 1). Supplies are
pg_pins with a voltage_map per net; VDDL is the corner's header voltage stated in the JSON.
Areas come from the layout's prBoundary (cellkit.views.geometry), so they follow the cells.
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Any

from .. import template
from ..cells import variants
from ..char import results
from . import geometry, logic, model

PG_TYPE = {"VDD": "primary_power", "VDDL": "primary_power", "VSS": "primary_ground"}


def _f(v: float, scale: float = 1.0) -> str:
    x = v * scale
    if not math.isfinite(x):
        raise ValueError("non-finite value in a Liberty table")
    return f"{x:.5g}"


def _list(vs: list[float], scale: float) -> str:
    return ", ".join(_f(v, scale) for v in vs)


def _when(state: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def _table(kind: str, tmpl: str, arc: dict[str, Any], values: list[list[float]], scale: float,
           ind: str) -> list[str]:
    rows = ", \\\n".join(f'{ind}    "{_list(r, scale)}"' for r in values)
    return [f"{ind}{kind} ({tmpl}) {{",
            f'{ind}  index_1 ("{_list(arc["slew"], 1e9)}");',
            f'{ind}  index_2 ("{_list(arc["load"], 1e12)}");',
            f"{ind}  values ( \\", rows + " );", f"{ind}}}"]


def _timing_type(arc: dict[str, Any], seq: dict[str, Any] | None) -> str:
    if arc["kind"] == "edge":
        return "falling_edge" if seq and seq["edge"] == "fall" else "rising_edge"
    if arc["kind"] == "clear":
        return "clear"
    return "combinational"


def _templates(cells: dict[str, Any]) -> dict[tuple[int, int], str]:
    sizes = {(len(a["slew"]), len(a["load"])) for c in cells.values() for a in c["arcs"]}
    return {s: f"{s[0]}x{s[1]}" for s in sorted(sizes)}


def _constraint_groups(c: dict[str, Any] | None, pin: str) -> list[str]:
    """setup/hold/recovery/removal timing groups and min_pulse_width on an input ``pin``,
    from the flop's measured constraints (cellkit.char.constraints)."""
    con = (c or {}).get("constraints")
    if not con:
        return []
    L: list[str] = []
    by_type: dict[tuple[str, str], list[tuple[str, list[list[float]]]]] = {}
    for key, m in con["liberty"].items():
        if key == "min_pulse_width" or m["pin"] != pin:
            continue
        by_type.setdefault((m["related_pin"], m["timing_type"]), []).append((m["table"], con[key]))
    idx1 = _list(con["constrained_slews"], 1e9)
    idx2 = _list(con["related_slews"], 1e9)
    for (related, ttype), tables in sorted(by_type.items()):
        L += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {ttype};"]
        for table, values in sorted(tables):
            rows = ", \\\n".join(f'          "{_list(r, 1e9)}"' for r in values)
            L += [f"        {table} (ctmpl_{len(values)}x{len(values[0])}) {{", f'          index_1 ("{idx1}");',
                  f'          index_2 ("{idx2}");', "          values ( \\", rows + " );", "        }"]
        L.append("      }")
    mpw = con["min_pulse_width"]
    for key, (mpin, attr) in con["liberty"]["min_pulse_width"].items():
        if mpin == pin:  # NLDM pins take one value: the widest over the measured slews
            L.append(f"      {attr} : {_f(max(mpw[key]), 1e9)};")
    return L


def is_level_shifter(c: dict[str, Any] | None) -> bool:
    """Inputs on VDDL and outputs on VDD: the split-level converter."""
    if not c:
        return False
    ps = c.get("pin_supply", {})
    ins = {ps[p] for p in c.get("inputs", []) if p in ps}
    outs = {ps[p] for p in c.get("outputs", []) if p in ps}
    return ins == {"VDDL"} and outs == {"VDD"}


def cell_text(name: str, cell_type: str, c: dict[str, Any] | None, geo: geometry.CellGeometry,
              sizes: dict[tuple[int, int], str]) -> list[str]:
    mod = model.module(cell_type)
    L = [f"  cell ({name}) {{", f"    area : {_f(geo.area)};"]
    if cell_type in ("fill",) or "SPACER" in str(getattr(mod, "LEF_CLASS", "")):
        L.append("    dont_touch : true;")
    ls = is_level_shifter(c)
    if ls:
        L += ["    is_level_shifter : true;", "    level_shifter_type : LH;",
              '    input_voltage_range (0, 1.5);', '    output_voltage_range (0, 1.5);']
    if geo.cell_type in ("header",) or any(p in geometry.SUPPLIES for p in mod.PINS):
        L.append("    is_macro_cell : true;")
    seq = c.get("seq") if c else model.sequential(cell_type)
    leak = c.get("leakage", []) if c else []
    if leak:
        L.append(f"    cell_leakage_power : {_f(sum(x['power'] for x in leak) / len(leak), 1e9)};")
        for x in leak:
            L.append("    leakage_power () {")
            if x["when"]:
                L.append(f'      when : "{_when(x["when"])}";')
            L += [f"      value : {_f(x['power'], 1e9)};", "    }"]
    supplies = [n for n in ("VDD", "VDDL", "VSS") if n in geo.pins]
    for net in supplies:
        L += [f"    pg_pin ({net}) {{", f"      voltage_name : {net};", f"      pg_type : {PG_TYPE[net]};"]
        if net == "VDD" and ls:
            L.append("      std_cell_main_rail : true;")
        L.append("    }")
    if seq:
        clocked = f'!{seq["clock"]}' if seq["edge"] == "fall" else seq["clock"]
        clear = f'!{seq["reset"]}' if seq["reset_active"] == 0 else seq["reset"]
        L += ["    ff (IQ, IQN) {", f'      next_state : "{seq["data"]}";', f'      clocked_on : "{clocked}";',
              f'      clear : "{clear}";', "    }"]
    ground = "VSS"
    pin_supply = (c or {}).get("pin_supply") or {p: model.domain(geo.params) for p in mod.PINS}
    for pin, direction in mod.PINS.items():
        if pin in geometry.SUPPLIES:
            continue  # a supply the block drives (the header's VDDL): a pg_pin above
        L += [f"    pin ({pin}) {{", f"      direction : {direction};",
              f"      related_power_pin : {pin_supply.get(pin, 'VDD')};",
              f"      related_ground_pin : {ground};"]
        if direction == "input":
            caps = (c or {}).get("pins", {}).get(pin, {})
            if caps:
                rc, fc = caps.get("rise_capacitance", 0.0), caps.get("fall_capacitance", 0.0)
                L += [f"      capacitance : {_f(max(rc, fc), 1e12)};",
                      f"      rise_capacitance : {_f(rc, 1e12)};", f"      fall_capacitance : {_f(fc, 1e12)};"]
            if seq and pin == seq["clock"]:
                L.append("      clock : true;")
            L += _constraint_groups(c, pin)
            if ls:
                L.append("      level_shifter_data_pin : true;")
        else:
            fn = mod.FUNCTION.get(pin)
            if seq and pin in (seq["q"], seq["qn"]):
                fn = "IQ" if pin == seq["q"] else "IQN"
            if fn:
                L.append(f'      function : "{fn}";')
            arcs = [a for a in (c or {}).get("arcs", []) if a["pin"] == pin]
            if arcs:
                L.append(f"      max_capacitance : {_f(max(arcs[0]['load']), 1e12)};")
            for a in arcs:
                tm = "tmpl_" + sizes[(len(a["slew"]), len(a["load"]))]
                L += ["      timing () {", f'        related_pin : "{a["related"]}";',
                      f"        timing_sense : {a['sense']};",
                      f"        timing_type : {_timing_type(a, seq)};"]
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    if kind in a:
                        L += _table(kind, tm, a, a[kind], 1e9, "        ")
                L.append("      }")
            for a in arcs:
                pt = "ptmpl_" + sizes[(len(a["slew"]), len(a["load"]))]
                if "rise_energy" not in a and "fall_energy" not in a:
                    continue
                L += ["      internal_power () {", f'        related_pin : "{a["related"]}";',
                      f"        related_pg_pin : {pin_supply.get(pin, 'VDD')};"]
                for kind in ("rise", "fall"):
                    if f"{kind}_energy" in a:
                        L += _table(f"{kind}_power", pt, a, a[f"{kind}_energy"], 1e12, "        ")
                L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def liberty_text(data: dict[str, Any]) -> str:
    cn = data["corner"]
    cells = data["cells"]
    sizes = _templates(cells)
    lib = f"{template.LIBRARY_NAME}_{cn['name']}"
    L = [f"/* {lib}: written by cellkit.views.liberty from lib/char_{cn['name']}.json",
         f"   (ngspice, kit models mos_{cn['process']}, pre-layout CDL). VDDL = {cn['vddl']:g} V from",
         f"   {cn['vddl_source']}. Do not edit; regenerate with python -m cellkit.views. */",
         f"library ({lib}) {{",
         "  delay_model : table_lookup;", "  technology (cmos);",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
         "  capacitive_load_unit (1, pf);",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
         "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1;",
         "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.001;", "  default_input_pin_cap : 0.001;",
         "  default_output_pin_cap : 0;", "  default_leakage_power_density : 0;",
         "  default_max_transition : 10;",
         "  nom_process : 1;", f"  nom_voltage : {cn['vdd']:g};", f"  nom_temperature : {cn['temp']:g};",
         f"  operating_conditions ({cn['name']}) {{",
         f"    process : 1;", f"    voltage : {cn['vdd']:g};", f"    temperature : {cn['temp']:g};", "  }",
         f"  default_operating_conditions : {cn['name']};",
         f"  voltage_map (VDD, {cn['vdd']:g});", f"  voltage_map (VDDL, {cn['vddl']:g});",
         "  voltage_map (VSS, 0);"]
    for n1, n2 in sorted({(len(v), len(v[0])) for c in cells.values() if c.get("constraints")
                          for k, v in c["constraints"].items() if k in c["constraints"]["liberty"]
                          and k != "min_pulse_width"}):
        L += [f"  lu_table_template (ctmpl_{n1}x{n2}) {{", "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;",
              f'    index_1 ("{", ".join(str(i + 1) for i in range(n1))}");',
              f'    index_2 ("{", ".join(str(i + 1) for i in range(n2))}");', "  }"]
    for (n1, n2), s in sizes.items():
        L += [f"  lu_table_template (tmpl_{s}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{", ".join(str(i + 1) for i in range(n1))}");',
              f'    index_2 ("{", ".join(str(i + 1) for i in range(n2))}");', "  }",
              f"  power_lut_template (ptmpl_{s}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{", ".join(str(i + 1) for i in range(n1))}");',
              f'    index_2 ("{", ".join(str(i + 1) for i in range(n2))}");', "  }"]
    for name, cell_type, _ in variants():
        c = cells.get(name)
        if c is None and any(p not in geometry.SUPPLIES for p in model.module(cell_type).PINS):
            continue  # not characterised yet: left out rather than written without timing
        L += cell_text(name, cell_type, c, geometry.geometry(name), sizes)
    L.append("}")
    return "\n".join(L) + "\n"


def path(out: Path, corner: str) -> Path:
    return out / f"{template.LIBRARY_NAME}_{corner}.lib"


def write_all(out: Path, char_dir: Path) -> list[Path]:
    written = []
    for name, *_ in template.CORNERS:
        src = results.path(name, char_dir)
        if not src.exists():
            continue
        p = path(out, name)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(liberty_text(results.load(name, char_dir)))
        written.append(p)
    return written
