"""The cells as one KLayout PCell library (name: template.LIBRARY_NAME).

Loads in KLayout's own Python (``klayout -zz -r script.py`` and the GUI) and in the klayout
pip module. Every cell module in cellkit.cells becomes a PCell whose parameters are the
fields of its PARAMS dataclass. Each declaration carries its unit and range in its
description (the module docstring's text in the tool tip) and, for a parameter whose values
the template enumerates (domain: template.DOMAINS, flavour: template.FLAVOURS), the values
the cell accepts as a choice list.

How a bad parameter set reaches the caller, and why ``create`` exists:

* :func:`create` (and :func:`validate`, which the command line uses) raises ParameterError
  naming the parameter and its allowed range, and leaves no cell behind: an unknown name, a
  float for an integer, a value off its grid or out of its range, a choice the cell does not
  take.
* KLayout's own ``Layout.create_cell(type, lib, dict)`` and ``Library.layout().create_cell``
  cannot raise: KLayout drops unknown names before the PCell sees them, and it catches what
  ``coerce_parameters``/``produce`` raise, prints it on stderr and leaves a cell holding only
  that message on ``Layout.error_layer()`` (its name is empty: such a layout writes, and its
  GDS cannot be read back). :func:`error_of` reads the message from such a cell.
* The PCell dialog calls ``coerce_parameters``, which runs the same validation, so the dialog
  shows the message.
"""
from __future__ import annotations

import dataclasses
import functools
import itertools
import re
from types import ModuleType
from typing import Any, Mapping

import klayout.db as kdb

from . import tech, template
from .cells import REGISTRY
from .primitives import ParameterError, check_range

_TYPES = {int: kdb.PCellParameterDeclaration.TypeInt,
          float: kdb.PCellParameterDeclaration.TypeDouble,
          str: kdb.PCellParameterDeclaration.TypeString}
_KIND_NAMES = {int: "an integer", float: "a number", str: "a string"}
UNIT = "um"  # every float parameter is a length ("Parameters (um unless said)")
_RANGE_MESSAGE = re.compile(r"allowed range \[([^,\]]+), ([^\]]+)\]")  # primitives.check_range


# --------------------------------------------------------------------------- declarations

@dataclasses.dataclass(frozen=True)
class Param:
    """One declared parameter: what the PCell dialog shows and what validation checks."""

    name: str
    kind: type
    default: Any
    choices: tuple[str, ...]  # enumerated values the cell takes; empty: not enumerated
    text: str  # the module docstring's entry
    span: str  # allowed range as text, per choice where it depends on one
    low: float | None  # envelope over every choice (the dialog's min/max)
    high: float | None

    @property
    def description(self) -> str:
        if self.choices:
            return f"{self.name}: {' or '.join(self.choices)}"
        phrase = self.text if self.text.startswith('"') else re.split(r":|;|,| \(", self.text, 1)[0]
        phrase = phrase.strip().removesuffix(f" in {UNIT}")
        unit = f", {UNIT}" if self.kind is float else ""
        span = f", {self.span}" if self.span else ""
        return f"{self.name}: {phrase or self.name}{unit}{span}"


def _doc_entries(module: ModuleType) -> dict[str, str]:
    """Parameter name -> its entry in the module docstring's "Parameters" list."""
    entries: dict[str, str] = {}
    lines = (module.__doc__ or "").splitlines()
    start = next((i for i, s in enumerate(lines) if s.startswith("Parameters")), None)
    if start is None:
        return entries
    indent, names = None, []
    for line in lines[start + 1:]:
        depth = len(line) - len(line.lstrip())
        m = re.match(r"(\s+)([a-z_]\w*(?:,\s*[a-z_]\w*)*)\s{2,}(\S.*)$", line)
        if m and (indent is None or depth == indent):
            indent = depth
            names = [n.strip() for n in m.group(2).split(",")]
            for n in names:
                entries[n] = m.group(3).strip()
        elif indent is not None and line.strip() and depth > indent:
            for n in names:
                entries[n] += " " + line.strip()
        else:
            break
    return entries


def _field_of(message: str, names: list[str]) -> str | None:
    """The parameter a generator's message is about ("ring_width=..." is ring_w's)."""
    m = re.match(r"[A-Za-z_]\w*", message)
    if not m:
        return None
    word = m.group(0)
    hits = [n for n in names if word == n or word.startswith(n)]
    return max(hits, key=len) if hits else None


def _draw(module: ModuleType, p: Any) -> tuple[kdb.Layout, kdb.Cell]:
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout, module.draw(layout, template.CELL_PREFIX + module.CELL_TYPE, p)


@functools.lru_cache(maxsize=4)
def _drawn(cell_type: str, p: Any) -> tuple[kdb.Layout, kdb.Cell]:
    """The last few drawn sets: KLayout coerces (validates) and then produces the same set."""
    return _draw(REGISTRY[cell_type], p)


def _range_at(module: ModuleType, p: Any, name: str) -> tuple[float, float] | None:
    """The declared range of ``name`` at set ``p``: the module's ``ranges(p)``, else what its
    ``draw`` names when given a value below every range (modules without ``ranges``)."""
    try:
        if hasattr(module, "ranges"):
            r = module.ranges(p)
            if name in r:
                return r[name]
        _draw(module, dataclasses.replace(p, **{name: type(getattr(p, name))(-1)}))
    except ParameterError as e:
        names = [f.name for f in dataclasses.fields(p)]
        m = _RANGE_MESSAGE.search(str(e))
        if m and _field_of(str(e), names) == name:
            kind = type(getattr(p, name))
            return kind(float(m.group(1))), kind(float(m.group(2)))
    return None


def _num(v: float) -> str:
    return f"{v:g}"


def _span(module: ModuleType, default: Any, name: str, combos: list[dict[str, str]],
          numeric: list[str]) -> tuple[str, float | None, float | None]:
    """Range text of ``name``: per choice combination where a choice changes it, and naming
    the other numeric parameters it depends on (``1..nf``, or ``at ring_w=0.3``); and its
    envelope (lowest low, highest high) for the dialog."""
    found = {tuple(c.items()): _range_at(module, dataclasses.replace(default, **c), name)
             for c in combos}
    found = {c: r for c, r in found.items() if r is not None}
    if not found:
        return "", None, None
    keys = list(combos[0])

    def differs_in(k: str) -> bool:
        return any(found[a] != found[b] for a in found for b in found
                   if [v for o, v in a if o != k] == [v for o, v in b if o != k])
    varying = [k for k in keys if differs_in(k)]
    low, high = min(r[0] for r in found.values()), max(r[1] for r in found.values())
    upper, at = None, []
    base = _range_at(module, default, name)
    for other in numeric:
        ends = _range_at(module, default, other) if other != name else None
        if ends is None or base is None:
            continue
        kind = type(getattr(default, other))
        seen = [(kind(v), _range_at(module, dataclasses.replace(default, **{other: kind(v)}), name))
                for v in ends]
        seen = [(v, r) for v, r in seen if r is not None]
        low = min([low] + [r[0] for _, r in seen])
        high = max([high] + [r[1] for _, r in seen])
        if all(r == base for _, r in seen):
            continue
        if all(r[1] == v for v, r in seen) and base[1] == getattr(default, other):
            upper = other  # the range ends at that parameter's value
        else:
            at.append(f"{other}={_num(getattr(default, other))}")

    def text(r: tuple[float, float]) -> str:
        return f"{_num(r[0])}..{upper or _num(r[1])}"
    groups: dict[tuple[float, float], list[str]] = {}
    for combo, r in found.items():
        label = " ".join(v for k, v in combo if k in varying)
        if label not in groups.setdefault(r, []):
            groups[r].append(label)
    if len(groups) == 1:
        span = text(next(iter(groups)))
    else:
        span = " / ".join(f"{text(r)} ({', '.join(labels)})" for r, labels in groups.items())
    return span + (f" at {', '.join(at)}" if at else ""), low, high


@functools.lru_cache(maxsize=None)
def declared(cell_type: str) -> dict[str, Param]:
    """Every parameter of ``cell_type`` as the library declares it."""
    if cell_type not in REGISTRY:
        raise ParameterError(f"cell type {cell_type!r} is not one of {sorted(REGISTRY)}")
    module = REGISTRY[cell_type]
    default = module.PARAMS()
    fields = dataclasses.fields(default)
    docs = _doc_entries(module)
    examples = [default, *module.VARIANTS.values(), *module.extremes()]
    choices: dict[str, tuple[str, ...]] = {}
    for f in fields:
        values = getattr(template, f"{f.name.upper()}S", None)  # DOMAINS, FLAVOURS
        if isinstance(getattr(default, f.name), str) and isinstance(values, tuple):
            taken = {getattr(p, f.name) for p in examples}
            choices[f.name] = tuple(v for v in values if v in taken)
    combos = [dict(zip(choices, c)) for c in itertools.product(*choices.values())]
    numeric = [f.name for f in fields if type(getattr(default, f.name)) in (int, float)]
    out: dict[str, Param] = {}
    for f in fields:
        value = getattr(default, f.name)
        text = docs.get(f.name) or next(  # a parameter explained in another's entry
            (f"see {n}: {t}" for n, t in docs.items() if re.search(rf"\b{f.name}\b", t)), "")
        span, low, high = ("", None, None)
        if f.name in numeric:
            span, low, high = _span(module, default, f.name, combos or [{}], numeric)
        out[f.name] = Param(f.name, type(value), value, choices.get(f.name, ()), text, span,
                            low, high)
    return out


# --------------------------------------------------------------------------- validation

def _refuse(cell_type: str, message: str, param: Param | None) -> ParameterError:
    note = f"; {param.description}" if param else ""
    return ParameterError(f"{cell_type}: {message}{note}")


def param(cell_type: str, name: str) -> Param:
    """The declaration of ``name``; ParameterError for a name ``cell_type`` does not take."""
    params = declared(cell_type)
    if name not in params:
        raise ParameterError(f"{cell_type} has no parameter {name!r}; it takes "
                             f"{', '.join(params)}")
    return params[name]


def typed(cell_type: str, name: str, value: Any) -> Any:
    """``value`` as the declared type of ``name``: an int stays an int (2.5 or 2.0 is no
    finger count), an int is taken for a float, a string is a string; else ParameterError."""
    p = param(cell_type, name)
    ok = {int: (int,), float: (int, float), str: (str,)}[p.kind]
    if isinstance(value, bool) or not isinstance(value, ok):
        raise _refuse(cell_type, f"{name}={value!r} is not {_KIND_NAMES[p.kind]}", p)
    if p.choices and value not in p.choices:
        raise _refuse(cell_type, f"{name}={value!r} is not one of {p.choices}", p)
    return p.kind(value)


def from_text(cell_type: str, texts: Mapping[str, str]) -> dict[str, Any]:
    """Command-line values (text) converted to the declared types (ParameterError if not)."""
    values: dict[str, Any] = {}
    for name, text in texts.items():
        p = param(cell_type, name)
        try:
            values[name] = p.kind(text)
        except ValueError:
            raise _refuse(cell_type, f"{name}={text!r} is not {_KIND_NAMES[p.kind]}", p) from None
    return values


def validate(cell_type: str, values: Mapping[str, Any]) -> Any:
    """The PARAMS of ``cell_type`` for ``values`` (missing names take their defaults), or
    ParameterError naming the parameter and its allowed range: names, types and choices
    here, ranges and grids by the module's own ``draw`` and ``ranges``."""
    params = declared(cell_type)
    p = REGISTRY[cell_type].PARAMS(**{n: typed(cell_type, n, v) for n, v in values.items()})
    try:
        _drawn(cell_type, p)
        if hasattr(REGISTRY[cell_type], "ranges"):
            for name, (low, high) in REGISTRY[cell_type].ranges(p).items():
                check_range(name, getattr(p, name), low, high)
    except ParameterError as e:
        raise _refuse(cell_type, str(e), params.get(_field_of(str(e), list(params)) or "")) \
            from None
    return p


def error_of(cell: kdb.Cell) -> str | None:
    """The message KLayout left in a PCell variant whose coerce/produce raised, else None."""
    texts = [s.text_string for s in cell.shapes(cell.layout().error_layer()).each()
             if s.is_text()]
    return texts[0].splitlines()[0] if texts else None


def create(layout: kdb.Layout, cell_type: str, **values: Any) -> kdb.Cell:
    """A library cell of ``cell_type`` in ``layout`` (a proxy of the PCell variant), or
    ParameterError and no new cell: KLayout's own create_cell ignores unknown names and
    cannot raise, so check first and look at what it made."""
    p = validate(cell_type, values)
    if kdb.Library.library_by_name(template.LIBRARY_NAME) is None:
        register()
    full = {f.name: getattr(p, f.name) for f in dataclasses.fields(p)}
    cell = layout.create_cell(cell_type, template.LIBRARY_NAME, full)
    problem = error_of(cell)
    if problem:
        layout.delete_cell(cell.cell_index())
        raise ParameterError(problem)
    return cell


# --------------------------------------------------------------------------- library

class CellPCell(kdb.PCellDeclarationHelper):
    """A PCell wrapping one cell module's ``draw``."""

    def __init__(self, module: ModuleType) -> None:
        super().__init__()
        self.module = module
        self.declared = declared(module.CELL_TYPE)
        for p in self.declared.values():
            self.param(p.name, _TYPES[p.kind], p.description, default=p.default,
                       unit=UNIT if p.kind is float else None,
                       choices=[[c, c] for c in p.choices] or None,
                       min_value=p.low, max_value=p.high, tooltip=p.text or None)

    def _values(self) -> dict[str, Any]:
        return {name: getattr(self, name) for name in self.declared}

    def display_text_impl(self) -> str:
        return f"{template.CELL_PREFIX}{self.module.CELL_TYPE}"

    def coerce_parameters_impl(self) -> None:
        """Refuse, not repair: the dialog shows the message; KLayout's create_cell leaves it
        on the error layer (see the module text)."""
        validate(self.module.CELL_TYPE, self._values())

    def produce_impl(self) -> None:
        p = validate(self.module.CELL_TYPE, self._values())
        self.cell.copy_tree(_drawn(self.module.CELL_TYPE, p)[1])


class CellLibrary(kdb.Library):
    def __init__(self) -> None:
        super().__init__()
        self.description = "leakheader-cellkit: IHP SG13G2 cells for leakage-header temperature sensors"
        for cell_type, module in REGISTRY.items():
            # one subclass per cell type: the helper keeps its parameter accessors on the class
            decl = type(f"PCell_{cell_type}", (CellPCell,), {})(module)
            self.layout().register_pcell(cell_type, decl)
        self.register(template.LIBRARY_NAME)


def register() -> CellLibrary:
    """Register (or re-register) the library; returns it."""
    return CellLibrary()
