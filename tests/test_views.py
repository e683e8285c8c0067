"""Committed views equal the regenerated ones: LEF and Verilog are regenerated from the
cells and compared in full.

The Liberty comparison and the one-arc re-simulation come back with the first committed
characterisation results (lib/char_<corner>.json): the characteriser exists
(cellkit/char) but no run has finished yet (issue 5).
"""
from __future__ import annotations

from pathlib import Path

from cellkit import template
from cellkit.views import lef, verilog

REPO = Path(__file__).resolve().parents[1]
LIB = REPO / "lib"
NAME = template.LIBRARY_NAME


def test_lef_equal() -> None:
    assert (LIB / f"{NAME}.lef").read_text() == lef.lef_text(), "regenerate: python -m cellkit.views"


def test_verilog_equal() -> None:
    assert (LIB / f"{NAME}.v").read_text() == verilog.verilog_text()
