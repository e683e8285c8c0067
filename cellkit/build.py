"""Build cells from parameter sets into GDS (the command line of the generator).

    python -m cellkit.build --cell inv --param nf=2 --param domain=VDD -o build/x.gds
    python -m cellkit.build --library -o build/gds/library.gds
"""
from __future__ import annotations

import argparse
import dataclasses
import sys
from pathlib import Path
from typing import Any

import klayout.db as kdb

from . import kit, klayout_lib, tech, template
from .cells import REGISTRY


def params_for(cell_type: str, overrides: dict[str, Any]) -> Any:
    """The validated PARAMS for ``overrides`` (text from the command line, or typed values):
    the same checks as the PCell library (``klayout_lib.validate``), so both refuse alike."""
    texts = {k: v for k, v in overrides.items() if isinstance(v, str)}
    values = {**overrides, **klayout_lib.from_text(cell_type, texts)}
    return klayout_lib.validate(cell_type, values)


def cell_name(cell_type: str, p: Any) -> str:
    """A name that encodes every non-default parameter, so variants never collide."""
    default = type(p)()
    parts = [template.CELL_PREFIX + cell_type]
    for f in dataclasses.fields(p):
        v = getattr(p, f.name)
        if v != getattr(default, f.name):
            parts.append(f"{f.name}{v}".replace(".", "p"))
    return "_".join(parts)


def draw(layout: kdb.Layout, cell_type: str, p: Any, name: str | None = None) -> kdb.Cell:
    mod = REGISTRY[cell_type]
    return mod.draw(layout, name or cell_name(cell_type, p), p)


def _write(layout: kdb.Layout, out: Path) -> None:
    """GDS without the writer's timestamps: the same cell gives the same bytes (so an
    unchanged cell's extraction is reused, verify.extract)."""
    opts = kdb.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), opts)


def write_one(cell_type: str, p: Any, out: Path, name: str | None = None) -> str:
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = draw(layout, cell_type, p, name)  # raises before any file is written
    _write(layout, out)
    return cell.name


def write_library(out: Path) -> list[str]:
    """Every library variant (cellkit.cells.variants) as its own top cell in one GDS."""
    from .cells import variants
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    names = [draw(layout, t, p, name).name for name, t, p in variants()]
    _write(layout, out)
    return names


def _key_values(args: list[str]) -> dict[str, str]:
    """``--param KEY=VALUE`` items; ValueError naming the malformed one."""
    out: dict[str, str] = {}
    for kv in args:
        key, eq, value = kv.partition("=")
        if not eq or not key:
            raise ValueError(f"--param {kv!r} is not KEY=VALUE (e.g. --param nf=2)")
        if key in out:
            raise ValueError(f"--param {key} is given twice")
        out[key] = value
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog=f"python -m {__spec__.name}", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", choices=sorted(REGISTRY))
    ap.add_argument("--library", action="store_true", help="every library variant into one GDS")
    ap.add_argument("--param", action="append", default=[], metavar="KEY=VALUE")
    ap.add_argument("--name", help="cell name (default: derived from the parameters)")
    ap.add_argument("-o", "--out", type=Path, required=True)
    args = ap.parse_args(argv)
    if args.library:
        names = write_library(args.out)
        print(f"{len(names)} cells -> {args.out}")
        return 0
    if not args.cell:
        ap.error("--cell or --library is required")
    try:  # one line and status 2, as argparse's own usage errors; nothing written
        p = params_for(args.cell, _key_values(args.param))
        name = write_one(args.cell, p, args.out, args.name)
    except ValueError as e:  # ParameterError is one
        print(f"{ap.prog}: error: {e}", file=sys.stderr)
        return kit.EXIT_STATUS
    print(f"{name} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
