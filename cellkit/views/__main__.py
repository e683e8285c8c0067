"""Regenerate the committed views (LEF, Verilog, Liberty per corner) into a directory.

    python -m cellkit.views                 # write into lib/
    python -m cellkit.views --out build/v   # write elsewhere
    python -m cellkit.views --check         # regenerate into a temp dir, compare with lib/

Liberty is written from the committed characterisation results ``lib/char_<corner>.json``
(no simulation here; ``make characterise`` / ``python -m cellkit.char`` re-simulates).
"""
from __future__ import annotations

import argparse
import difflib
import sys
import tempfile
from pathlib import Path

from .. import template

REPO = Path(__file__).resolve().parents[2]
LIB = REPO / "lib"


def outputs(out: Path, char_dir: Path) -> list[Path]:
    """Write every view into ``out``; Liberty from the JSON results in ``char_dir``."""
    from . import lef, verilog
    written = []
    p = out / f"{template.LIBRARY_NAME}.lef"
    lef.write(p)
    written.append(p)
    p = out / f"{template.LIBRARY_NAME}.v"
    verilog.write(p)
    written.append(p)
    try:
        from . import liberty
    except ImportError:
        return written
    written += liberty.write_all(out, char_dir)
    return written


def check(ref: Path) -> int:
    bad = 0
    with tempfile.TemporaryDirectory() as tmp:
        for new in outputs(Path(tmp), ref):
            old = ref / new.name
            if not old.exists():
                print(f"MISSING {old} (not committed)")
                bad += 1
                continue
            a, b = old.read_text().splitlines(), new.read_text().splitlines()
            if a != b:
                bad += 1
                diff = list(difflib.unified_diff(a, b, str(old), "regenerated", lineterm="", n=1))
                print(f"DIFFERS {old}: {len(diff)} diff lines")
                print("\n".join(diff[:40]))
            else:
                print(f"same    {old}")
    return 1 if bad else 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=LIB)
    ap.add_argument("--char", type=Path, default=None, help="where char_<corner>.json are (default: --out)")
    ap.add_argument("--check", action="store_true", help="compare regenerated views with --out")
    args = ap.parse_args(argv)
    if args.check:
        return check(args.out)
    for p in outputs(args.out, args.char or args.out):
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
