"""Kit LVS of a merged block against its schematic (block/netlist.py: our hand-written cell
CDL plus the block's instances). The verdict is read from the log (run_lvs.py exits 0 on a
mismatch). Deep mode keeps our cells as circuits and matches them by name with the
schematic's subckts."""
from __future__ import annotations

import subprocess
from pathlib import Path

from cellkit import tech
from verify.drc import PYTHON, kit_env


def run_block_lvs(gds: Path, top: str, netlist: Path, run_dir: Path, mode: str = "deep") -> bool:
    script = tech.klayout_tech_dir() / "lvs" / "run_lvs.py"
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "run_lvs.log"
    with log.open("w") as fh:
        subprocess.run([PYTHON, str(script), f"--layout={gds}", f"--netlist={netlist}",
                        f"--topcell={top}", f"--run_dir={run_dir}", f"--run_mode={mode}"],
                       stdout=fh, stderr=subprocess.STDOUT, env=kit_env())
    text = log.read_text(errors="replace")
    if "Congratulations! Netlists match" in text:
        return True
    if "Netlists don't match" in text:
        return False
    raise RuntimeError(f"kit LVS gave no verdict; see {log}")
