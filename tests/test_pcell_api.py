"""The PCell API refuses bad input as the command line does (issue 23, item 4).

Each bad parameter set goes through every way in: ``klayout_lib.create`` in the venv's
klayout module, KLayout's own ``Layout.create_cell`` / ``Library.layout().create_cell`` and
the dialog's ``coerce_parameters``, a script under ``klayout -zz -r``, and the command line.
Every refusal names the parameter and its declared range (the declaration's description,
which carries the range the cell module declares); nothing is left behind: no cell from
``create``, no file from a script or the command line. A good set through each path gives a
named cell with shapes that writes and reads back.

KLayout's own ``create_cell`` cannot raise (it catches what a PCell raises and leaves the
message in the cell, on the layout's error layer) and drops names the PCell does not declare
before the PCell sees them: those paths are checked for the message (``error_of``), and
unknown names only through ``create`` and the command line.
"""
from __future__ import annotations

import dataclasses
import itertools
import re
import subprocess
import sys
from pathlib import Path
from typing import Any

import klayout.db as kdb
import pytest

from cellkit import klayout_lib, template
from cellkit.cells import REGISTRY
from cellkit.primitives import ParameterError

REPO = Path(__file__).resolve().parents[1]
LIB = template.LIBRARY_NAME


@dataclasses.dataclass(frozen=True)
class Bad:
    """A bad set: the cell type, typed values (API), text values (command line), the
    parameter it is about and a phrase its refusal must contain."""

    cell_type: str
    values: dict[str, Any]
    about: str
    phrase: str

    @property
    def texts(self) -> list[str]:
        return [f"{k}={v}" for k, v in self.values.items()]


BAD = {
    "unknown-name": Bad("inv", {"width": 0.5}, "width", "no parameter 'width'"),
    "float-for-int": Bad("inv", {"nf": 2.5}, "nf", "is not an integer"),
    "off-grid": Bad("inv", {"wn": 0.7412}, "wn", "manufacturing grid"),
    "ring-off-grid": Bad("inv", {"ring_w": 0.305}, "ring_w", "manufacturing grid"),
    "out-of-range": Bad("inv", {"nf": 99}, "nf", "outside its allowed range"),
    "below-hv-length": Bad("inv", {"flavour": "hv", "l": 0.3}, "l", "outside its allowed range"),
    "domain": Bad("inv", {"domain": "VDDX"}, "domain", "is not one of"),
    "flavour": Bad("inv", {"flavour": "xv"}, "flavour", "is not one of"),
    "domain-not-taken": Bad("aoi21", {"domain": "VDDL"}, "domain", "is not one of"),
}
# what reaches a PCell through KLayout (it drops undeclared names itself)
KLAYOUT_BAD = {k: b for k, b in BAD.items() if b.about in klayout_lib.declared(b.cell_type)}
GOOD = ("inv", {"nf": 3, "wn": 0.6, "domain": "VDD", "ring_w": 0.34, "wp": 0.9})


def names_parameter_and_range(bad: Bad, message: str) -> None:
    """The refusal names the parameter and its allowed range (or, for an unknown name,
    every name the cell takes)."""
    assert bad.phrase in message, message
    declared = klayout_lib.declared(bad.cell_type)
    if bad.about in declared:
        assert declared[bad.about].description in message, message
    else:
        assert all(name in message for name in declared), message


@pytest.fixture(scope="module")
def library() -> klayout_lib.CellLibrary:
    return klayout_lib.register()


def drawn_and_readable(layout: kdb.Layout, cell: kdb.Cell, tmp: Path) -> None:
    """A named cell with shapes that writes and reads back."""
    assert cell.name and not cell.bbox().empty() and klayout_lib.error_of(cell) is None
    top = layout.create_cell("TOP")
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    layout.write(str(tmp))
    back = kdb.Layout()
    back.read(str(tmp))
    assert back.cell(cell.name) is not None and not back.cell("TOP").bbox().empty()


# ----------------------------------------------------------------------------- the venv API

@pytest.mark.parametrize("case", sorted(BAD))
def test_create_refuses_and_leaves_no_cell(case: str) -> None:
    bad = BAD[case]
    layout = kdb.Layout()
    with pytest.raises(ParameterError) as err:
        klayout_lib.create(layout, bad.cell_type, **bad.values)
    names_parameter_and_range(bad, str(err.value))
    assert layout.cells() == 0


@pytest.mark.parametrize("case", sorted(KLAYOUT_BAD))
def test_klayout_create_cell_holds_the_message(case: str, library: klayout_lib.CellLibrary) -> None:
    """KLayout's create_cell (into a layout, and in the library's own layout) and the dialog's
    coerce: the message names the parameter and range; no geometry is drawn."""
    bad = BAD[case]
    layout = kdb.Layout()
    for cell in (layout.create_cell(bad.cell_type, LIB, bad.values),
                 library.layout().create_cell(bad.cell_type, bad.values)):
        names_parameter_and_range(bad, klayout_lib.error_of(cell) or "")
        drawn = [li for li in cell.layout().layer_indexes() if not cell.shapes(li).is_empty()]
        assert drawn == [], drawn
    decl = library.layout().pcell_declaration(bad.cell_type)
    values = [bad.values.get(p.name, p.default) for p in decl.get_parameters()]
    with pytest.raises(ParameterError) as err:
        decl.coerce_parameters(layout, values)
    names_parameter_and_range(bad, str(err.value))


def test_good_set_through_the_api(tmp_path: Path, library: klayout_lib.CellLibrary) -> None:
    cell_type, values = GOOD
    layout = kdb.Layout()
    drawn_and_readable(layout, klayout_lib.create(layout, cell_type, **values), tmp_path / "a.gds")
    layout = kdb.Layout()
    drawn_and_readable(layout, layout.create_cell(cell_type, LIB, values), tmp_path / "b.gds")


# ----------------------------------------------------------------------------- declarations

def _choice_combos(cell_type: str) -> list[dict[str, str]]:
    choices = {p.name: p.choices for p in klayout_lib.declared(cell_type).values() if p.choices}
    return [dict(zip(choices, c)) for c in itertools.product(*choices.values())]


@pytest.mark.parametrize("cell_type", sorted(REGISTRY))
def test_declarations_give_unit_range_and_choices(cell_type: str, library: klayout_lib.CellLibrary) -> None:
    """What the dialog shows: every parameter's description names it; numbers carry their
    range (the module's own ranges() per choice, where it has one), lengths their unit;
    domain and flavour a choice list of template values the cell takes (each quoted in the
    module's docstring entry), the default among them."""
    module = REGISTRY[cell_type]
    default = module.PARAMS()
    assert klayout_lib.validate(cell_type, {}) == default  # the dialog opens on the defaults
    declared = klayout_lib.declared(cell_type)
    decls = {p.name: p for p in library.layout().pcell_declaration(cell_type).get_parameters()}
    assert list(decls) == [f.name for f in dataclasses.fields(default)]
    for name, p in declared.items():
        d = decls[name]
        assert d.description == p.description and d.description.startswith(f"{name}: ")
        value = getattr(default, name)
        if isinstance(value, (int, float)):
            assert ".." in p.description and (d.min_value, d.max_value) == (p.low, p.high)
        if isinstance(value, float):
            assert d.unit == klayout_lib.UNIT
        values = getattr(template, f"{name.upper()}S", None)
        if isinstance(value, str) and isinstance(values, tuple):
            assert p.choices and set(p.choices) <= set(values) and value in p.choices
            assert d.choice_values() == list(p.choices)
            assert all(f'"{c}"' in p.text for c in p.choices), p.text
    if hasattr(module, "ranges"):
        for combo in _choice_combos(cell_type) or [{}]:
            for name, (low, _) in module.ranges(dataclasses.replace(default, **combo)).items():
                assert f"{low:g}.." in declared[name].description, (combo, declared[name])


def test_range_that_depends_on_flavour_is_given_per_flavour() -> None:
    l = klayout_lib.declared("inv")["l"].description
    assert all(f"({flavour})" in l for flavour in template.FLAVOURS), l


# ----------------------------------------------------------------------------- klayout -zz -r

def run_klayout(script: Path, body: str, cwd: Path) -> subprocess.CompletedProcess:
    script.write_text(f"import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, {str(REPO)!r})\n"
                      "import klayout.db as db\nfrom cellkit import klayout_lib\n"
                      "klayout_lib.register()\nly = db.Layout()\n" + body)
    return subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=cwd, capture_output=True,
                          text=True)


@pytest.mark.parametrize("case", sorted(BAD))
def test_klayout_script_refuses_and_writes_nothing(case: str, tmp_path: Path) -> None:
    """Under ``klayout -zz -r``: KLayout's create_cell reports the message (stderr, and in the
    cell), ``create`` stops the script before it writes."""
    bad = BAD[case]
    out = tmp_path / "bad.gds"
    body = ""
    if case in KLAYOUT_BAD:
        body += (f"raw = ly.create_cell({bad.cell_type!r}, {LIB!r}, {bad.values!r})\n"
                 "print('RAW:', klayout_lib.error_of(raw))\n"
                 "ly = db.Layout()\n")
    body += (f"cell = klayout_lib.create(ly, {bad.cell_type!r}, **{bad.values!r})\n"
             f"ly.write({str(out)!r})\n")
    proc = run_klayout(tmp_path / "bad.py", body, tmp_path)
    said = proc.stdout + proc.stderr
    assert proc.returncode != 0 and "ParameterError" in said, said
    names_parameter_and_range(bad, said.split("ParameterError: ")[-1])
    if case in KLAYOUT_BAD:
        names_parameter_and_range(bad, said.split("RAW: ")[1].splitlines()[0])
    assert not out.exists()


def test_klayout_script_good_set(tmp_path: Path) -> None:
    cell_type, values = GOOD
    out = tmp_path / "good.gds"
    body = (f"top = ly.create_cell('TOP')\ncell = klayout_lib.create(ly, {cell_type!r}, **{values!r})\n"
            "top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))\n"
            f"print('NAME:', cell.name)\nly.write({str(out)!r})\n")
    proc = run_klayout(tmp_path / "good.py", body, tmp_path)
    assert proc.returncode == 0 and "ERROR" not in proc.stdout + proc.stderr, proc.stdout + proc.stderr
    name = re.search(r"NAME: (\S+)", proc.stdout).group(1)
    back = kdb.Layout()
    back.read(str(out))
    assert not back.cell(name).bbox().empty()


# ----------------------------------------------------------------------------- command line

def run_cli(cell_type: str, params: list[str], out: Path) -> subprocess.CompletedProcess:
    args = [a for kv in params for a in ("--param", kv)]
    return subprocess.run([sys.executable, "-m", "cellkit.build", "--cell", cell_type, *args,
                           "-o", str(out)], cwd=REPO, capture_output=True, text=True)


def one_line_refusal(proc: subprocess.CompletedProcess, out: Path) -> str:
    assert proc.returncode == 2 and proc.stdout == "", (proc.returncode, proc.stdout)
    assert proc.stderr.count("\n") == 1 and "Traceback" not in proc.stderr, proc.stderr
    assert not out.exists()
    return proc.stderr


@pytest.mark.parametrize("case", sorted(BAD))
def test_cli_refuses_bad_set(case: str, tmp_path: Path) -> None:
    bad = BAD[case]
    out = tmp_path / "bad.gds"
    names_parameter_and_range(bad, one_line_refusal(run_cli(bad.cell_type, bad.texts, out), out))


@pytest.mark.parametrize("param, phrase", [
    ("nf", "is not KEY=VALUE"),  # no '='
    ("=2", "is not KEY=VALUE"),  # no name
    ("nf=two", "is not an integer"),
    ("wn=wide", "is not a number"),
])
def test_cli_malformed_param(param: str, phrase: str, tmp_path: Path) -> None:
    out = tmp_path / "bad.gds"
    said = one_line_refusal(run_cli("inv", [param], out), out)
    assert phrase in said, said
    key, eq, _ = param.partition("=")
    if eq and key:
        assert klayout_lib.declared("inv")[key].description in said, said
    else:
        assert repr(param) in said, said


def test_cli_good_set(tmp_path: Path) -> None:
    cell_type, values = GOOD
    out = tmp_path / "good.gds"
    proc = run_cli(cell_type, [f"{k}={v}" for k, v in values.items()], out)
    assert proc.returncode == 0, proc.stderr
    name = proc.stdout.split(" -> ")[0]
    back = kdb.Layout()
    back.read(str(out))
    assert name and not back.cell(name).bbox().empty()
