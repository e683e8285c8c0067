"""Build one block from source and check it: cells and views, netlist, OpenROAD, merge, DRC, LVS.

    python -m block.run everycell            # -> build/block/everycell/
    python -m block.run sensor --no-check    # place and route only

Writes build/block/<block>/summary.json (router violations, DRC per rule, LVS verdict, times).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path
from typing import Any

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from cellkit import build as cellbuild, cpu_count, kit, template  # noqa: E402
from block import netlist  # noqa: E402

os.environ["PDK"] = kit.KIT_NAME  # the kit decks need it; machines may preset sky130A

BUILD = REPO / "build" / "block"
LIBDIR = BUILD / "lib"   # cells and views regenerated from source for every run
LEF = LIBDIR / f"{template.LIBRARY_NAME}.lef"
GDS = LIBDIR / f"{template.LIBRARY_NAME}.gds"
TECH_LEF = kit.path(kit.TECH_LEF)
OPENROAD = os.environ.get("OPENROAD_EXE", "openroad")
STA = os.environ.get("STA_EXE", "sta")
KIT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")


def build_library() -> list[str]:
    """Every library cell to GDS, and the LEF (and Liberty, once its writer exists) from the
    same source, so cells that landed since lib/ was last committed take part. A cell whose
    LEF view cannot be written is left out of the LEF (returned, and reported by the blocks)."""
    from cellkit.cells import variants
    from cellkit.views import geometry, lef
    LIBDIR.mkdir(parents=True, exist_ok=True)
    cellbuild.write_library(GDS)
    geos, broken = [], []
    for name, _, _ in variants():
        try:
            geos.append(geometry.geometry(name))
        except Exception as e:  # noqa: BLE001 - a cell mid-edit elsewhere must not stop the flow
            broken.append(f"{name}: {e}")
    LEF.write_text(lef.lef_text(geos))
    from block import lefupper  # WORKAROUND: upper metals the LEF writer leaves out
    lefupper.augment(LEF, GDS)
    (LIBDIR / "lef_broken.txt").write_text("".join(f"{b}\n" for b in broken))
    try:
        from cellkit.views import liberty
    except ImportError:
        return broken
    liberty.write_all(LIBDIR, REPO / "lib")
    return broken


def _tcl_list(items: list[Any]) -> str:
    return "{" + " ".join("{" + " ".join(str(v) for v in it) + "}" if isinstance(it, (list, tuple))
                          else str(it) for it in items) + "}"


def write_config(out: Path, plan: dict[str, Any]) -> Path:
    die, core = plan["die"], plan["core"]
    pitch = 10 * template.SITE_WIDTH * 2  # 9.6 um: straps over every ~10 sites
    cfg = {
        "TECH_LEF": str(TECH_LEF), "LIB_LEF": str(LEF), "VERILOG": str(out / f"{out.name}.v"),
        "TOP": plan["block"], "SITE": template.SITE_NAME,
        "DIE": _tcl_list(die), "CORE": _tcl_list(core),
        "VDDL_ROW": _tcl_list(plan["vddl_row"]), "VDDL_PIN": int(plan["vddl_pin"]),
        "VDDL_BRIDGES": _tcl_list(plan["vddl_bridges"]), "VDDL_END": plan["vddl_end"],
        "TGO_SHADOW": _tcl_list(plan["tgo_shadow"]), "TGO_HALO": netlist.TGO_HALO,
        "VDDL_PIN_X": plan["vddl_pin_x"] if plan["vddl_pin_x"] is not None else 0,
        "VDDL_Y": template.VDDL_TRACK_Y, "VDDL_W": template.VDDL_TRACK_WIDTH,
        "SUPPLY_PINS": _tcl_list(["VDD", "VSS"] + (["VDDL"] if plan["vddl_pin"] else [])),
        "RAIL_W": template.RAIL_WIDTH, "ROW_H": template.CELL_HEIGHT, "STRAP_PITCH": pitch, "STRAP_OFFSET": pitch / 2,
        "DENSITY": 0.6, "VDD_FILL": _tcl_list(plan["vdd_fill"]), "OUT_DIR": str(out),
    }
    p = out / "config.tcl"
    p.write_text("".join(f"set {k} {v if str(v).startswith('{') else '{' + str(v) + '}'}\n"
                         for k, v in cfg.items()))
    return p


def place_and_route(out: Path, plan: dict[str, Any], cores: int) -> dict[str, Any]:
    cfg = write_config(out, plan)
    env = dict(os.environ, BLOCK_CONFIG=str(cfg))
    log = out / "openroad.log"
    t0 = time.time()
    with log.open("w") as fh:
        proc = subprocess.run([OPENROAD, "-exit", "-no_init", "-threads", str(cores),
                               str(REPO / "block" / "flow.tcl")],
                              stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=out)
    text = log.read_text(errors="replace")
    m = re.search(r"LHC_ROUTE_VIOLATIONS (\d+)", text)
    if proc.returncode != 0 or not m:
        tail = "\n".join(text.splitlines()[-25:])
        raise RuntimeError(f"OpenROAD failed (exit {proc.returncode}); {log}:\n{tail}")
    return {"route_violations": int(m.group(1)), "openroad_s": round(time.time() - t0, 1)}


def merge(out: Path, top: str) -> Path:
    gds = out / f"{out.name}.gds"
    subprocess.run([KIT_PYTHON, "-m", "block.merge", "--def", str(out / f"{top}.def"),
                    "--tech-lef", str(TECH_LEF), "--lef", str(LEF), "--cells", str(GDS),
                    "--top", top, "-o", str(gds)], check=True, cwd=REPO)
    return gds


def check(out: Path, gds: Path, top: str, cores: int) -> dict[str, Any]:
    from verify.drc import run_drc
    from block.lvs import run_block_lvs
    t0 = time.time()
    drc = run_drc(gds, top, out / "drc", cores)
    t1 = time.time()
    lvs = run_block_lvs(gds, top, out / f"{out.name}.cdl", out / "lvs")
    return {"drc": dict(drc), "drc_total": sum(drc.values()), "drc_s": round(t1 - t0, 1),
            "lvs_match": lvs, "lvs_s": round(time.time() - t1, 1)}


def liberty_files() -> list[Path]:
    """Our Liberty per corner: regenerated beside the LEF when the views write it, else lib/."""
    fresh = sorted(LIBDIR.glob(f"{template.LIBRARY_NAME}_*.lib"))
    return fresh or sorted((REPO / "lib").glob(f"{template.LIBRARY_NAME}_*.lib"))


def vddl_ports(b: netlist.Block) -> list[str]:
    """Block ports in the VDDL domain: inputs into a VDDL cell or a converter's input, outputs
    of a VDDL cell. The sensor's VDDL logic is a free-running ring with no clock of its own,
    so these ports are timed unconstrained (block/sta.tcl), not against the 1.2 V clock."""
    ports = set(b.inputs) | set(b.outputs)
    out = set()
    for i in b.insts:
        for pin, net in i.conns.items():
            if net not in ports:
                continue
            d = i.cell.pins.get(pin)
            if i.cell.domain == "VDDL" or (i.cell.domain == "SPLIT" and d == "input"):
                out.add(net)
    return sorted(out)


def timing(out: Path, b: netlist.Block) -> dict[str, Any]:
    """OpenSTA per corner on the block netlist. Instances whose cell has no Liberty cell
    (fills, taps) are left out of the timing netlist and listed. 1.2 V ports are timed
    against a 20 ns clock (wns/whs); VDDL-domain ports unconstrained, their longest path
    reported (vddl_max_ns)."""
    libs = liberty_files()
    if not libs:
        return {"sta": "skipped: no Liberty yet"}
    res: dict[str, Any] = {}
    for lib in libs:
        cells = set(re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", lib.read_text(), re.M))
        timed = netlist.Block(b.name, b.inputs, b.outputs, [i for i in b.insts if i.cell.name in cells])
        dropped = sorted({i.cell.name for i in b.insts if i.cell.name not in cells})
        v = out / f"{out.name}_sta.v"
        v.write_text(netlist.verilog(timed))
        clocks = [f"{i.name}/CLK" for i in timed.insts if "CLK" in i.conns
                  and not any(j.conns.get("Q") == i.conns["CLK"] for j in timed.insts)]
        corner = lib.stem[len(template.LIBRARY_NAME) + 1:]
        log = out / f"sta_{corner}.log"
        env = dict(os.environ, STA_LIB=str(lib), STA_VERILOG=str(v), STA_TOP=b.name,
                   STA_CLOCK_PINS=" ".join(clocks), STA_VDDL_PORTS=" ".join(vddl_ports(timed)))
        with log.open("w") as fh:
            subprocess.run([STA, "-exit", "-no_init", str(REPO / "block" / "sta.tcl")],
                           stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=out)
        text = log.read_text(errors="replace")
        wns = re.search(r"LHC_STA_WNS (\S+)", text)
        whs = re.search(r"LHC_STA_WHS (\S+)", text)
        vmax = re.search(r"LHC_STA_VDDL_MAX (\S+)", text)
        errors = re.findall(r"^Error.*$", text, re.M)
        res[corner] = {"wns_ns": float(wns.group(1)) if wns else None,
                       "whs_ns": float(whs.group(1)) if whs else None,
                       "vddl_max_ns": float(vmax.group(1)) if vmax else None,
                       "not_in_liberty": dropped, "errors": errors[:5]}
    return {"sta": res}


def run(which: str, do_check: bool = True, rebuild: bool = True, cores: int | None = None) -> dict[str, Any]:
    """Place, route, merge and (``do_check``) check one block with at most ``cores``
    threads/processes at a time (default: every CPU we may use)."""
    cores = cores or cpu_count()
    t0 = time.time()
    out = BUILD / which
    if out.exists():
        shutil.rmtree(out)
    if rebuild or not LEF.exists():
        build_library()
    b = netlist.write(which, out, LEF)
    plan = json.loads((out / f"{which}.json").read_text())
    res: dict[str, Any] = {"block": b.name, "instances": len(b.insts), "die": plan["die"],
                           "cells": plan["cells"], "notes": plan["notes"]}
    res.update(place_and_route(out, plan, cores))
    gds = merge(out, b.name)
    res["gds"] = str(gds)
    if do_check:
        res.update(check(out, gds, b.name, cores))
        res.update(timing(out, b))
    res["total_s"] = round(time.time() - t0, 1)
    (out / "summary.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("block", choices=sorted(netlist.BLOCKS))
    ap.add_argument("--no-check", action="store_true")
    ap.add_argument("--no-rebuild", action="store_true", help="reuse build/block/lib")
    args = ap.parse_args(argv)
    res = run(args.block, not args.no_check, not args.no_rebuild)
    print(json.dumps({k: v for k, v in res.items() if k != "cells"}, indent=1))
    ok = res["route_violations"] == 0 and (args.no_check or (res["drc_total"] == 0 and res["lvs_match"]))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
