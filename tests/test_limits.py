"""Limits by count, not by seconds (issue 13): no project code gives up on a run after a
wall-clock time (a result must not depend on how loaded the machine is); every ngspice run
has one thread and its own folder; an ngspice abort comes back with ngspice's own message."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from cellkit import spice

REPO = Path(__file__).resolve().parents[1]
CODE = ("cellkit", "verify", "block", "sensor", "bench", "tools", "tests")
SKIP = {".venv", "build", ".git", "__pycache__"}
# the brackets keep this file from matching its own patterns
FORBIDDEN = re.compile(r"\btime[o]ut\s*=|Time[o]utExpired|signal\.al[a]rm|--time[o]ut")


def project_py() -> list[Path]:
    """Every .py file of the project (the CODE folders and any other), .venv and build left out."""
    return sorted(p for p in REPO.rglob("*.py") if not SKIP & set(p.relative_to(REPO).parts))


def test_no_wall_clock_limits() -> None:
    files = project_py()
    assert {p.relative_to(REPO).parts[0] for p in files} >= set(CODE)
    hits = [f"{p.relative_to(REPO)}:{n}: {line.strip()}"
            for p in files for n, line in enumerate(p.read_text().splitlines(), 1)
            if FORBIDDEN.search(line)]
    assert not hits, "wall-clock limits (bound runs by count instead):\n" + "\n".join(hits)


def test_run_has_one_thread_and_its_own_folder() -> None:
    deck = ("* divider\nV1 top 0 1.2\nR1 top mid 1k\nR2 mid 0 2k\n"
            ".control\nop\nprint v(mid)\necho threads = $num_threads\n.endc\n.end\n")
    res = spice.run_deck(deck, "limits_divider")
    d = spice.run_dir("limits_divider")
    assert (d / "deck.sp").read_text() == deck
    assert (d / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    assert res["threads"] == 1  # what ngspice itself read from the .spiceinit
    assert math.isclose(res["v(mid)"], 0.8, rel_tol=1e-9)
    assert spice._env()["OMP_NUM_THREADS"] == "1"


# (deck, a line ngspice prints when it stops on it)
ABORTS = {
    "limits_no_model": ("* undefined model\nV1 a 0 1\nM1 a a 0 0 nosuchmodel w=1u l=1u\n.op\n.end\n",
                        "could not find a valid modelname"),
    # two sources forcing one node: the transient cannot even take its first step
    "limits_no_step": ("* voltage loop\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n"
                       ".control\ntran 1p 1n\nprint v(a)[0]\n.endc\n.end\n", "Timestep too small"),
}


@pytest.mark.parametrize("name", sorted(ABORTS))
def test_abort_carries_ngspice_message(name: str) -> None:
    deck, said = ABORTS[name]
    with pytest.raises(spice.SpiceError) as e:
        spice.run_deck(deck, name)
    assert said in e.value.reason and said in str(e.value)
    assert said in (spice.run_dir(name) / "stdout.log").read_text()
    [r] = spice.run_many([(deck, name)], workers=1, strict=False)
    assert math.isnan(r["error"])
    assert said in r["_message"]  # type: ignore[operator]
    assert r["_abort"] == spice.abort_note(e.value) and spice.is_abort(r["_abort"])  # type: ignore[arg-type]
    assert r["_abort"].startswith("abort: ") and said in r["_abort"]  # type: ignore[union-attr]
