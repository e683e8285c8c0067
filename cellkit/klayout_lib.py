"""The cells as one KLayout PCell library (name: template.LIBRARY_NAME).

Loads in KLayout's own Python (``klayout -zz -r script.py`` and the GUI) and in the klayout
pip module. Every cell module in cellkit.cells becomes a PCell whose parameters are the
fields of its PARAMS dataclass; a bad parameter set raises ParameterError in produce.
"""
from __future__ import annotations

import dataclasses
from types import ModuleType

import klayout.db as kdb

from . import tech, template
from .cells import REGISTRY

_TYPES = {int: kdb.PCellParameterDeclaration.TypeInt,
          float: kdb.PCellParameterDeclaration.TypeDouble,
          str: kdb.PCellParameterDeclaration.TypeString}


class CellPCell(kdb.PCellDeclarationHelper):
    """A PCell wrapping one cell module's ``draw``."""

    def __init__(self, module: ModuleType) -> None:
        super().__init__()
        self.module = module
        self.fields = dataclasses.fields(module.PARAMS)
        default = module.PARAMS()
        for f in self.fields:
            value = getattr(default, f.name)
            self.param(f.name, _TYPES[type(value)], f.name, default=value)

    def display_text_impl(self) -> str:
        return f"{template.CELL_PREFIX}{self.module.CELL_TYPE}"

    def produce_impl(self) -> None:
        values = {f.name: type(getattr(self.module.PARAMS(), f.name))(getattr(self, f.name))
                  for f in self.fields}
        p = self.module.PARAMS(**values)
        scratch = kdb.Layout()
        scratch.dbu = tech.DBU
        drawn = self.module.draw(scratch, self.display_text_impl(), p)
        self.cell.copy_tree(drawn)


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
