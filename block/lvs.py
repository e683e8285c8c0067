"""Kit LVS of a merged block against its schematic (block/netlist.py: our hand-written cell
CDL plus the block's instances). The verdict is read from the log (run_lvs.py exits 0 on a
mismatch). Deep mode keeps our cells as circuits and matches them by name with the
schematic's subckts."""
from __future__ import annotations

import subprocess
from pathlib import Path

from cellkit import kit
from verify.drc import PYTHON


def run_block_lvs(gds: Path, top: str, netlist: Path, run_dir: Path, mode: str = "deep") -> bool:
    script = kit.path(kit.RUN_LVS)
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "run_lvs.log"
    with log.open("w") as fh:
        subprocess.run([PYTHON, str(script), f"--layout={gds}", f"--netlist={netlist}",
                        f"--topcell={top}", f"--run_dir={run_dir}", f"--run_mode={mode}"],
                       stdout=fh, stderr=subprocess.STDOUT, env=kit.env())
    text = log.read_text(errors="replace")
    if "Congratulations! Netlists match" in text:
        return True
    if "Netlists don't match" in text:
        return False
    raise RuntimeError(f"kit LVS gave no verdict; see {log}")


def mismatches(lvsdb: Path, limit: int = 30) -> list[str]:
    """Readable lines on what did not match (circuit pairs, then their unmatched nets/devices/pins)."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    out: list[str] = []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = f"{a.name if a else '-'} / {b.name if b else '-'}"
        if cp.status() == kdb.NetlistCrossReference.Match:
            continue
        out.append(f"circuit {name}: {cp.status()}")
        for kind, pairs in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                            ("pin", xref.each_pin_pair(cp)), ("subcircuit", xref.each_subcircuit_pair(cp))):
            for p in pairs:
                if p.status() != kdb.NetlistCrossReference.Match:
                    x, y = p.first(), p.second()
                    def nm(o: object) -> str:
                        if o is None:
                            return "-"
                        return getattr(o, "expanded_name", lambda: str(o))()
                    out.append(f"  {kind} {nm(x)} / {nm(y)}: {p.status()}")
    return out[:limit]


if __name__ == "__main__":
    import sys
    print("\n".join(mismatches(Path(sys.argv[1]))))
