"""A wrong kit fails clearly (issue 13): every entry point, run with ``LHC_KIT=nokit`` from an
empty folder with a small real argument set, stops at once with one line naming the kit,
exit status 2, no traceback, and writes nothing: neither in that folder nor in the
repository (no build/ folder appears, lib/ and reports/ keep their files). Also a wrong
``PDK_ROOT``, a kit folder that lacks the files we read, ``make cells KIT=nokit`` and the
KLayout library under ``klayout -zz -r``.

Why real arguments and not ``--help``: argparse answers ``--help`` before any kit access, so
it would prove nothing about what the entry point does first. Why a copy of the repository
(PYTHONPATH points at it; its .venv is the repository's): entry points write under the
repository's build/, where other runs on the same work tree write at the same time; in a
copy without build/ every change is ours.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cellkit import kit, template

REPO = Path(__file__).resolve().parents[1]
MISSING = "nokit"
CORNER = template.CORNERS[0][0]
NOT_COPIED = (".git", ".venv", "build", "__pycache__", ".pytest_cache")
CODE = ("cellkit", "verify", "block", "sensor", "bench", "tools")  # where programs live


def commands(root: Path) -> dict[str, list[str]]:
    """Entry point (dotted path of its file) -> command after the interpreter, for the copy of
    the repository at ``root``: small real runs whose outputs, where an option allows, go to
    the empty working folder."""
    lib = root / "lib"
    lef = lib / f"{template.LIBRARY_NAME}.lef"
    return {
        "cellkit.build": ["-m", "cellkit.build", "--cell", "inv", "-o", "inv.gds"],
        "cellkit.views": ["-m", "cellkit.views", "--out", "views", "--char", str(lib)],
        "cellkit.char": ["-m", "cellkit.char", "--corners", CORNER, "--cells", "inv", "-j", "1",
                         "--out", "char", "--no-constraints"],
        "cellkit.char.prepost": ["-m", "cellkit.char.prepost", "--cells", "inv", "-j", "1"],
        "cellkit.char.kitbench": ["-m", "cellkit.char.kitbench", "--corners", CORNER, "-j", "1"],
        "cellkit.views.report": ["-m", "cellkit.views.report", "--out", "cells.md"],
        "cellkit.views.datasheet": ["-m", "cellkit.views.datasheet", "--cells", "inv"],
        "verify.library": ["-m", "verify.library", "--out", "verify", "--random", "0", "--jobs", "1",
                           "--types", "inv"],
        "verify.xor": ["-m", "verify.xor", "--report", "xor.md"],
        "verify.extract": ["-m", "verify.extract", "--types", "inv", "--jobs", "1"],
        "verify.drc": ["-m", "verify.drc", "inv.gds", "TOP", "drc"],
        "verify.lvs": ["-m", "verify.lvs", "inv.gds", "TOP", "inv.cdl", "lvs"],
        "verify.rings": ["-m", "verify.rings", "--types", "inv"],
        "verify.truth": ["-m", "verify.truth", "--types", "inv", "--jobs", "1", "--json", "truth.json"],
        "verify.lefcheck": ["-m", "verify.lefcheck", "--lef", str(lef)],
        "block.run": ["-m", "block.run", "sensor", "--no-check"],
        "block.sense": ["-m", "block.sense", "--quick", "--workers", "1"],
        "block.merge": ["-m", "block.merge", "--def", "b.def", "--tech-lef", "t.lef", "--lef", str(lef),
                        "--cells", "c.gds", "--top", "TOP", "-o", "b.gds"],
        "block.netlist": ["-m", "block.netlist", "sensor", "-o", "netlist", "--lef", str(lef)],
        "sensor.report": ["-m", "sensor.report", "--quick"],
        "sensor.coldend": ["-m", "sensor.coldend", "--replay", "none"],
        "sensor.convstudy": ["-m", "sensor.convstudy", "--quick", "--no-tran"],
        "sensor.sweep": ["-m", "sensor.sweep", "--quick"],
        "bench.dfrn.run": ["-m", "bench.dfrn.run", "function", "--corners", "tt:27"],
        "tools.area_table": [str(root / "tools" / "area_table.py")],
    }


# entry points that read no kit file, so a wrong kit is no error for them
KIT_FREE = {
    "verify.locate": "maps the markers of a finished DRC run back to cells",
    "block.lvs": "prints the mismatches of a finished LVS database",
    "verify.unmet": "prints the list of unmet figures",
    "tools.release": "tags a release from git and the unmet list",
}


@pytest.fixture(scope="module")
def clone(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """The repository's files without build/, .git and caches; .venv links to the real one."""
    root = tmp_path_factory.mktemp("kit") / "repo"
    shutil.copytree(REPO, root, ignore=shutil.ignore_patterns(*NOT_COPIED), symlinks=True)
    (root / ".venv").symlink_to(REPO / ".venv")
    return root


def entry_points() -> set[str]:
    """Dotted paths of every file that runs as a program (``__main__``) in the code folders."""
    found = set()
    for top in CODE:
        for f in (REPO / top).rglob("*.py"):
            if f.name == "__main__.py" or re.search(r"""__name__\s*==\s*["']__main__["']""", f.read_text()):
                parts = f.relative_to(REPO).with_suffix("").parts
                found.add(".".join(parts[:-1] if f.name == "__main__.py" else parts))
    return found


def snapshot(root: Path) -> dict[str, tuple[int, int]]:
    """Every file and folder under ``root`` (the .venv link not followed), mtime and size."""
    return {str(p): (p.lstat().st_mtime_ns, p.lstat().st_size) for p in [root, *root.rglob("*")]}


def changed(before: dict[str, tuple[int, int]], after: dict[str, tuple[int, int]]) -> list[str]:
    return sorted(k for k in before.keys() | after.keys() if before.get(k) != after.get(k))


def env(root: Path, **extra: str) -> dict[str, str]:
    e = {k: v for k, v in os.environ.items() if k not in ("LHC_KIT", "PDK_ROOT")}
    e.update(PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1", **extra)
    return e


def run_stopped(cmd: list[str], cwd: Path, root: Path, e: dict[str, str], names: str,
                ours_last: bool = True) -> subprocess.CompletedProcess[str]:
    """Run ``cmd`` and check the clear stop: status 2, our one line naming ``names`` (the last
    one on stderr unless a wrapper such as make adds its own), no traceback, nothing written
    in ``cwd`` or in the copy of the repository at ``root``."""
    before = snapshot(root)
    # no wall-clock limit (a verdict must not depend on the machine's load): with the kit
    # missing, every kit read goes through kit.require, so a command stops there or fails
    p = subprocess.run(cmd, cwd=cwd, env=e, capture_output=True, text=True)
    written = changed(before, snapshot(root)) + sorted(str(f) for f in cwd.iterdir())
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    ours = [ln for ln in lines if ln.startswith("leakheader-cellkit: kit ")]
    assert p.returncode == kit.EXIT_STATUS, (p.returncode, p.stderr[-2000:])
    assert "Traceback" not in p.stderr, p.stderr[-2000:]
    assert len(ours) == 1 and names in ours[0], p.stderr[-2000:]
    assert not ours_last or lines[-1] == ours[0], p.stderr[-2000:]
    assert not written, f"written with a missing kit: {written[:10]}"
    return p


def test_every_entry_point_is_covered() -> None:
    listed = commands(REPO).keys()
    assert entry_points() - listed - KIT_FREE.keys() == set()
    assert listed <= entry_points()


@pytest.mark.parametrize("name", sorted(commands(REPO)))
def test_wrong_kit_name(name: str, clone: Path, tmp_path: Path) -> None:
    run_stopped([sys.executable, *commands(clone)[name]], tmp_path, clone,
                env(clone, LHC_KIT=MISSING), repr(MISSING))


def test_wrong_pdk_root(clone: Path, tmp_path: Path) -> None:
    where = Path("/nonexistent")
    run_stopped([sys.executable, *commands(clone)["cellkit.build"]], tmp_path, clone,
                env(clone, PDK_ROOT=str(where)), str(where / kit.KIT_NAME))


def test_kit_folder_lacking_files(clone: Path, tmp_path: Path) -> None:
    """A folder of that name that is no kit (a partial copy): the line names what is missing."""
    pdk_root = tmp_path / "pdk"
    (pdk_root / MISSING).mkdir(parents=True)
    work = tmp_path / "work"
    work.mkdir()
    p = run_stopped([sys.executable, *commands(clone)["cellkit.build"]], work, clone,
                    env(clone, LHC_KIT=MISSING, PDK_ROOT=str(pdk_root)), repr(MISSING))
    assert str(kit.RULES) in p.stderr


def test_make_cells(clone: Path, tmp_path: Path) -> None:
    """``make cells KIT=nokit``: make stops with status 2 too, our line before its own.
    ``-o`` keeps make from refreshing the venv: this test must not install anything."""
    run_stopped(["make", "-s", "-C", str(clone), "-o", ".venv/.done", "cells", f"KIT={MISSING}"],
                tmp_path, clone, env(clone), repr(MISSING), ours_last=False)


def test_klayout_library(clone: Path, tmp_path: Path) -> None:
    """``cellkit.klayout_lib.register()`` in KLayout's own Python stops with the one line."""
    script = tmp_path / "register.py"
    script.write_text(f"import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, {str(clone)!r})\n"
                      "from cellkit import klayout_lib\nklayout_lib.register()\n")
    work = tmp_path / "work"
    work.mkdir()
    run_stopped(["klayout", "-zz", "-r", str(script)], work, clone, env(clone, LHC_KIT=MISSING),
                repr(MISSING))


def test_right_kit_passes() -> None:
    """The check passes for the kit the suite runs with, and the kit's scripts get its name."""
    assert kit.problem() is None
    assert kit.require() == kit.PDK_ROOT / kit.KIT_NAME
    assert kit.env({})["PDK"] == kit.KIT_NAME
