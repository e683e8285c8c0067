"""Cut a release: ``make release`` (``python tools/release.py [--dry-run]``).

No release is cut while the list of unmet figures (unmet.toml, verify/unmet.py) holds a row:
the list is printed and the command exits 2. Otherwise the tag ``v<version>`` (the version
lives in cellkit/__init__.py only) is made with release notes from the log since the last tag
and the (empty) list; the notes are also written to build/release/.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
from cellkit import __version__  # noqa: E402
from verify import unmet  # noqa: E402

REFUSED = 2


def _git(*args: str) -> subprocess.CompletedProcess[str]:
    return subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True)


def notes(tag: str) -> str:
    last = _git("describe", "--tags", "--abbrev=0").stdout.strip()
    span = f"{last}..HEAD" if last else "HEAD"
    log = _git("log", "--format=- %s", span).stdout.strip()
    return (f"# leakheader-cellkit {tag}\n\n## Changes since {last or 'the first commit'}\n\n{log}\n\n"
            f"## Unmet figures\n\n{unmet.table(unmet.load())}\n")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dry-run", action="store_true", help="write the notes, make no tag")
    args = ap.parse_args(argv)
    rows = unmet.load()
    if rows:
        print(unmet.table(rows))
        print(f"release refused: {len(rows)} unmet figure{'s' if len(rows) != 1 else ''} (unmet.toml)")
        return REFUSED
    tag = f"v{__version__}"
    if _git("rev-parse", "-q", "--verify", f"refs/tags/{tag}").returncode == 0:
        print(f"release refused: {tag} exists; raise __version__ in cellkit/__init__.py")
        return REFUSED
    text = notes(tag)
    out = REPO / "build" / "release" / f"notes-{tag}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if not args.dry_run:
        r = _git("tag", "-a", tag, "-F", str(out))
        if r.returncode:
            print(r.stderr.strip())
            return 1
    print(f"{'would tag' if args.dry_run else 'tagged'} {tag}; notes in {out.relative_to(REPO)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
