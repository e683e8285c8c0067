"""The one list of unmet figures (``unmet.toml`` at the repository root).

A row is a figure the project states or an issue asks for that is not met yet: what it is,
its target, the value measured today with its conditions, the pytest node id of the test that
checks it, and the issue it belongs to. The test runner marks exactly the listed tests as
strict expected failures (``mark``): a listed test that passes fails the run (a met figure
must leave the list), a listed test that fails for another reason than its assertion (an
error, a crash) fails the run, and an unlisted failing test fails the run as usual.

    python -m verify.unmet            # print the list with its row count (CI prints it last)
    python -m verify.unmet --count    # the row count only
    python -m verify.unmet --readme   # rewrite the README's table of the list

``LHC_UNMET`` names another list (the tests of the mechanism use throw-away lists).
"""
from __future__ import annotations

import argparse
import os
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path
from typing import Any, Iterable

REPO = Path(__file__).resolve().parent.parent
DEFAULT = REPO / "unmet.toml"


@dataclass(frozen=True)
class Row:
    id: str
    figure: str      # what the project states or an issue asks for
    target: str      # the figure's target value
    measured: str    # the value measured today
    conditions: str  # corner, temperature, supply, netlist (schematic or extracted)
    test: str        # pytest node id, relative to the repository root
    issue: int


def path() -> Path:
    return Path(os.environ.get("LHC_UNMET", DEFAULT))


def load(p: Path | None = None) -> list[Row]:
    """The rows of the list; a row with a missing or unknown field is an error."""
    data = tomllib.loads((p or path()).read_text())
    names = {f.name for f in fields(Row)}
    rows = []
    for i, raw in enumerate(data.get("unmet", [])):
        if set(raw) != names:
            raise ValueError(f"unmet row {i + 1}: fields {sorted(raw)}, want {sorted(names)}")
        rows.append(Row(**raw))
    ids = [r.id for r in rows]
    tests = [r.test for r in rows]
    for what, vals in (("id", ids), ("test", tests)):
        dup = {v for v in vals if vals.count(v) > 1}
        if dup:
            raise ValueError(f"unmet list: {what} listed twice: {sorted(dup)}")
    return rows


def mark(items: Iterable[Any], rows: list[Row], pytest_module: Any) -> None:
    """Mark the collected items the list names as strict expected failures. Only an
    AssertionError counts as the expected failure: the row says what is measured, so its test
    must get as far as comparing that value with the target."""
    by_test = {r.test: r for r in rows}
    for item in items:
        row = by_test.get(item.nodeid)
        if row is not None:
            item.add_marker(pytest_module.mark.xfail(
                strict=True, raises=AssertionError,
                reason=f"unmet {row.id} (issue {row.issue}): {row.figure}; target {row.target}; "
                       f"measured {row.measured}"))


def table(rows: list[Row]) -> str:
    lines = [f"Unmet figures: {len(rows)} row{'s' if len(rows) != 1 else ''} ({path().name})"]
    for r in rows:
        lines += [f"- {r.id} (issue {r.issue}): {r.figure}",
                  f"    target:   {r.target}",
                  f"    measured: {r.measured} [{r.conditions}]",
                  f"    test:     {r.test}"]
    return "\n".join(lines)


README_BEGIN = "<!-- unmet list: python -m verify.unmet --readme -->"
README_END = "<!-- end of unmet list -->"


def markdown(rows: list[Row]) -> str:
    out = [f"{len(rows)} row{'s' if len(rows) != 1 else ''} today.", "",
           "| id | issue | figure | target | measured today | test |", "|---|---:|---|---|---|---|"]
    for r in rows:
        cells = [r.id, str(r.issue), r.figure, r.target, f"{r.measured} ({r.conditions})", f"`{r.test}`"]
        out.append("| " + " | ".join(c.replace("|", "/") for c in cells) + " |")
    return "\n".join(out)


def readme_with_list(text: str, rows: list[Row]) -> str:
    """The README with the table between its markers replaced by the list's."""
    a, b = text.index(README_BEGIN) + len(README_BEGIN), text.index(README_END)
    return text[:a] + "\n" + markdown(rows) + "\n" + text[b:]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--count", action="store_true", help="print the row count only")
    ap.add_argument("--readme", action="store_true", help="rewrite the README's table of the list")
    args = ap.parse_args(argv)
    rows = load()
    if args.readme:
        readme = REPO / "README.md"
        readme.write_text(readme_with_list(readme.read_text(), rows))
        return 0
    print(len(rows) if args.count else table(rows))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
