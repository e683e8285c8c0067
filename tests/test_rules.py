"""The rule values the generator reads from the kit's DRC JSON agree with PDKMaster's
independent technology description (c4m-pdk-ihpsg13g2)."""
from __future__ import annotations

import pytest

from cellkit import tech

from c4m.pdk import ihpsg13g2 as ihp  # installed by make setup

CASES = [  # (PDKMaster primitive, attribute, kit rule)
    ("Activ", "min_width", "Act.a"), ("Activ", "min_space", "Act.b"),
    ("GatPoly", "min_width", "Gat.a"), ("GatPoly", "min_space", "Gat.b"),
    ("Cont", "width", "Cnt.a"), ("Cont", "min_space", "Cnt.b"),
    ("Metal1", "min_width", "M1.a"), ("Metal1", "min_space", "M1.b"), ("Metal1", "min_area", "M1.d"),
    ("Metal2", "min_width", "M2.a"), ("Metal2", "min_space", "M2.b"),
    ("Via1", "width", "V1.a"), ("Via1", "min_space", "V1.b"),
    ("NWell", "min_width", "NW.a"), ("pSD", "min_width", "pSD.a"), ("pSD", "min_space", "pSD.b"),
]


@pytest.mark.parametrize("prim,attr,rule", CASES)
def test_rule_matches_pdkmaster(prim: str, attr: str, rule: str) -> None:
    p = ihp.tech.primitives[prim]
    assert getattr(p, attr) == pytest.approx(tech.rule(rule)), f"{prim}.{attr} vs {rule}"
