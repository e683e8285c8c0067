"""The kit's name and place, in one spot, and one clear line when it is not there.

The kit lives in ``$PDK_ROOT/$LHC_KIT`` (defaults ``/opt/pdk`` and ``ihp-sg13g2``). Why
``LHC_KIT`` and not the kit scripts' own ``PDK``: machines preset ``PDK`` for other work
(``sky130A`` here) and the library must find its own kit anyway; every kit subprocess
(run_drc.py, run_lvs.py, ngspice's ``.spiceinit``, Magic's rc) gets ``PDK=<kit name>``
from :func:`env`.

:func:`require` runs before the first kit file is read (``tech.rules()``/``tech.layers()``
at import of ``cellkit.template``, every :func:`path`), so with a wrong kit name or root an
entry point stops with one line on stderr and exit status 2, before it writes anything.
"""
from __future__ import annotations

import os
import sys
import threading
from pathlib import Path

KIT_NAME = os.environ.get("LHC_KIT", "ihp-sg13g2")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_DIR = PDK_ROOT / KIT_NAME
EXIT_STATUS = 2  # as a bad parameter set: the caller asked for something that is not there

# the kit files the project reads, relative to the kit directory
KLAYOUT_TECH = Path("libs.tech", "klayout", "tech")
RULES = KLAYOUT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"
LAYER_PROPS = KLAYOUT_TECH / "sg13g2.lyp"
LAYER_MAP = KLAYOUT_TECH / "sg13g2.map"
RUN_DRC = KLAYOUT_TECH / "drc" / "run_drc.py"
RUN_LVS = KLAYOUT_TECH / "lvs" / "run_lvs.py"
NGSPICE = Path("libs.tech", "ngspice")
SPICEINIT = NGSPICE / ".spiceinit"
MODELS = NGSPICE / "models"
MAGICRC = Path("libs.tech", "magic", f"{KIT_NAME}.magicrc")  # the kit names its rc after itself
STDCELL = Path("libs.ref", "sg13g2_stdcell")
TECH_LEF = STDCELL / "lef" / "sg13g2_tech.lef"
REQUIRED = (RULES, LAYER_PROPS, SPICEINIT, RUN_DRC, RUN_LVS)


class KitMissing(SystemExit):
    """The kit is not where LHC_KIT / PDK_ROOT say: a SystemExit, so no traceback, status 2."""

    def __init__(self, line: str) -> None:
        super().__init__(EXIT_STATUS)  # no __str__ of our own: KLayout reads the status from it
        self.line = line


_ok = False
_told = False
_lock = threading.Lock()  # worker threads may all hit a missing kit: one line only


def problem() -> str | None:
    """What is missing (``None``: the kit is there), as the one line :func:`require` prints."""
    hint = "(set PDK_ROOT / LHC_KIT)"
    if not KIT_DIR.is_dir():
        return f"leakheader-cellkit: kit {KIT_NAME!r} not found at {KIT_DIR} {hint}"
    missing = [str(p) for p in REQUIRED if not (KIT_DIR / p).is_file()]
    if missing:
        return f"leakheader-cellkit: kit {KIT_NAME!r} at {KIT_DIR} lacks {', '.join(missing)} {hint}"
    return None


def require() -> Path:
    """The kit directory; raises :class:`KitMissing` after one line on stderr if it is not there."""
    global _ok, _told
    if _ok:
        return KIT_DIR
    line = problem()
    if line is None:
        _ok = True
        return KIT_DIR
    with _lock:
        if not _told:
            _told = True
            print(line, file=sys.stderr, flush=True)
    raise KitMissing(line)


def path(*parts: str | Path) -> Path:
    """A file of the kit (``path(RULES)``), after :func:`require`."""
    return require().joinpath(*parts)


def env(base: dict[str, str] | None = None) -> dict[str, str]:
    """The environment for a kit subprocess: its scripts find the kit by ``PDK_ROOT``/``PDK``."""
    out = dict(os.environ if base is None else base)
    out["PDK_ROOT"] = str(require().parent)
    out["PDK"] = KIT_NAME
    return out
