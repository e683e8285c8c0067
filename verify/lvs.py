"""Run the kit's LVS deck (run_lvs.py) against a hand-written schematic; read its verdict.

run_lvs.py exits 0 on a mismatch, so the verdict is read from its log.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from cellkit import kit
from .drc import PYTHON


def run_lvs(gds: Path, top: str, netlist: Path, run_dir: Path) -> bool:
    """True when the kit's LVS reports that the netlists match."""
    script = kit.path(kit.RUN_LVS)
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "run_lvs.log"
    with log.open("w") as fh:
        subprocess.run([PYTHON, str(script), f"--layout={gds}", f"--netlist={netlist}",
                        f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=flat"],
                       stdout=fh, stderr=subprocess.STDOUT, env=kit.env())
    text = log.read_text(errors="replace")
    if "Congratulations! Netlists match" in text:
        return True
    if "ERROR : Netlists don't match" in text or "Netlists don't match" in text:
        return False
    raise RuntimeError(f"kit LVS gave no verdict; see {log}")


if __name__ == "__main__":
    print("match" if run_lvs(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), Path(sys.argv[4])) else "MISMATCH")
