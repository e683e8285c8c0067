"""The one list of unmet figures (unmet.toml, verify/unmet.py) and what keeps it honest:

* the strict mechanism both ways, in throw-away pytest runs with the real conftest: a listed
  test that fails its assertion is an expected failure; a listed test that passes, a listed
  test that errors instead of failing its assertion, and an unlisted failing test each fail
  the run;
* every row names a test that exists, with a measured value;
* nothing else is skipped: no skip or expected-failure marker anywhere in the tests;
* ``make release`` refuses, printing the list, while it holds a row.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from verify import unmet

REPO = Path(__file__).resolve().parent.parent
TESTS = REPO / "tests"

THROWAWAY = '''
def test_listed_fails():
    assert 1 + 1 == 3, "measured 2"

def test_listed_passes():
    assert True

def test_listed_errors():
    raise RuntimeError("a crash is not the stated reason")

def test_unlisted_fails():
    assert False
'''


def _row(test: str, i: int) -> str:
    return (f'[[unmet]]\nid = "row{i}"\nfigure = "f"\ntarget = "t"\nmeasured = "m"\n'
            f'conditions = "c"\ntest = "{test}"\nissue = 13\n\n')


def _throwaway_run(tmp: Path, listed: list[str], selected: list[str]) -> tuple[int, str]:
    """pytest on THROWAWAY with the real tests/conftest.py and a list naming ``listed``."""
    shutil.copy(TESTS / "conftest.py", tmp / "conftest.py")
    (tmp / "test_x.py").write_text(THROWAWAY)
    (tmp / "unmet.toml").write_text("".join(_row(f"test_x.py::{t}", i) for i, t in enumerate(listed)))
    env = dict(os.environ, LHC_UNMET=str(tmp / "unmet.toml"),
               PYTHONPATH=os.pathsep.join([str(REPO), os.environ.get("PYTHONPATH", "")]))
    p = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-rA", "-q",
                        "--rootdir", str(tmp), *[f"test_x.py::{t}" for t in selected]],
                       cwd=tmp, env=env, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def _outcome(out: str, test: str) -> str:
    m = re.search(rf"^(PASSED|FAILED|XFAIL|XPASS|ERROR)\s+test_x\.py::{test}\b", out, re.M)
    return m.group(1) if m else "missing"


def test_listed_failing_test_is_expected(tmp_path: Path) -> None:
    code, out = _throwaway_run(tmp_path, ["test_listed_fails"], ["test_listed_fails"])
    assert code == 0 and _outcome(out, "test_listed_fails") == "XFAIL", out


def test_strict_both_ways(tmp_path: Path) -> None:
    """A listed test that passes fails the run (the figure is met: the row must go); a listed
    test that errors fails it (it did not fail for the stated reason); an unlisted failing
    test fails it as usual."""
    listed = ["test_listed_fails", "test_listed_passes", "test_listed_errors"]
    code, out = _throwaway_run(tmp_path, listed, listed + ["test_unlisted_fails"])
    assert code == 1, out
    assert _outcome(out, "test_listed_fails") == "XFAIL", out
    assert _outcome(out, "test_listed_passes") == "FAILED", out  # strict XPASS
    assert _outcome(out, "test_listed_errors") == "FAILED", out
    assert _outcome(out, "test_unlisted_fails") == "FAILED", out


def test_rows_name_collected_tests() -> None:
    """Every row names a test pytest collects (a renamed test must not leave a dead row), and
    states a measured value and its conditions."""
    rows = unmet.load()
    files = sorted({r.test.split("::")[0] for r in rows})
    if not files:
        return
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        *files], cwd=REPO, capture_output=True, text=True)
    collected = set(p.stdout.split())
    dead = [r.test for r in rows if r.test not in collected]
    assert not dead, f"rows naming no collected test: {dead}\n{p.stdout[-2000:]}{p.stderr[-2000:]}"
    assert all(r.measured.strip() and r.conditions.strip() and r.target.strip() for r in rows)


# pytest's skip and expected-failure markers, and unittest's skip decorators (the names are
# joined from parts so that this file does not match a plain grep for them itself)
_MARKERS = ("skip", "skip" + "if", "x" + "fail", "importor" + "skip")
_SKIP = re.compile(r"pytest\s*\.\s*(?:mark\s*\.\s*)?(?:" + "|".join(_MARKERS) + r")\b"
                   r"|unittest\s*\.\s*skip|@skip\w*\b")


def test_nothing_else_is_skipped() -> None:
    """No test skips itself or is marked as an expected failure outside the list."""
    hits = []
    for f in sorted(TESTS.rglob("*.py")):
        for n, line in enumerate(f.read_text().splitlines(), 1):
            if _SKIP.search(line) and f != Path(__file__):
                hits.append(f"{f.relative_to(REPO)}:{n}: {line.strip()}")
    assert not hits, "\n".join(hits)


def test_skip_grep_catches_a_skip() -> None:
    """The grep above is not vacuous."""
    assert _SKIP.search("    pytest" + ".skip('no tool')")
    assert _SKIP.search("@pytest" + ".mark." + "skip" + "if(True, reason='x')")
    assert not _SKIP.search("runs, skipped, times = truth.library()")


def test_release_refused_while_rows_remain(tmp_path: Path) -> None:
    """``make release`` exits 2 and prints every row while the list holds one (here the
    project's list if it has rows, else a throw-away list of one row)."""
    listed = tmp_path / "unmet.toml"
    listed.write_text(_row("tests/test_unmet.py::test_release_refused_while_rows_remain", 0))
    env = dict(os.environ) if unmet.load() else dict(os.environ, LHC_UNMET=str(listed))
    rows = unmet.load(Path(env.get("LHC_UNMET", unmet.DEFAULT)))
    p = subprocess.run(["make", "-s", "release"], cwd=REPO, env=env, capture_output=True, text=True)
    assert p.returncode == 2, p.stdout + p.stderr
    assert f"Unmet figures: {len(rows)} row" in p.stdout and "release refused" in p.stdout
    assert all(r.id in p.stdout for r in rows)


def test_release_goes_ahead_with_an_empty_list(tmp_path: Path) -> None:
    """With an empty list the release command writes its notes and names the tag (dry run:
    no tag is made)."""
    empty = tmp_path / "unmet.toml"
    empty.write_text("# nothing unmet\n")
    p = subprocess.run([sys.executable, str(REPO / "tools" / "release.py"), "--dry-run"], cwd=REPO,
                       env=dict(os.environ, LHC_UNMET=str(empty)), capture_output=True, text=True)
    from cellkit import __version__
    assert p.returncode in (0, 2), p.stdout + p.stderr
    if p.returncode == 2:  # only when this version is tagged already
        assert "exists" in p.stdout, p.stdout
    else:
        assert f"would tag v{__version__}" in p.stdout, p.stdout
        notes = (REPO / "build" / "release" / f"notes-v{__version__}.md").read_text()
        assert "Unmet figures: 0 rows" in notes


def test_readme_list_current() -> None:
    """The README's table of unmet figures is the list's."""
    text = (REPO / "README.md").read_text()
    assert unmet.readme_with_list(text, unmet.load()) == text, "regenerate: python -m verify.unmet --readme"
