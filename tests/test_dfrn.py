"""dfrn flip-flop: pre-layout function bench (from cdl/lhc_dfrn.cdl) at tt 27 C and ss 125 C,
and the generator's parameter checks."""
from __future__ import annotations

import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"

from bench.dfrn import decks, run  # noqa: E402
from cellkit.cells import dfrn  # noqa: E402
from cellkit.primitives import ParameterError  # noqa: E402


@pytest.mark.parametrize("corner,temp", [("tt", 27.0), ("ss", 125.0)])
def test_function(corner: str, temp: float) -> None:
    r = run.function_point(corner, temp)
    assert r.ok, r.errors
    # every delay was measured (the edges happened) and Q is the restored output
    for v in (r.clk_q_rise_ps, r.clk_q_fall_ps, r.reset_q_ps):
        assert 0 < v < 1000


def test_reference_model() -> None:
    """The bench's own model: reset wins, capture on falling edges only."""
    st = decks.stimulus()
    edges = st.falling_edges()
    assert decks.expected_q(st, edges[0] + 1e-9) == 0  # reset held over edge 0
    assert decks.expected_q(st, edges[1] + 1e-9) == 1
    assert decks.expected_q(st, edges[3] + 1e-9) == 0
    assert decks.expected_q(st, st.rb[2][0] + 0.3e-9) == 0  # async reset while CLK high


@pytest.mark.parametrize("field,value", [("drive", 0), ("drive", 5), ("l", 0.12), ("l", 0.51),
                                         ("l", 0.135), ("ring_w", 0.52), ("domain", "VDDL"),
                                         ("flavour", "hv")])
def test_out_of_range(field: str, value: object) -> None:
    with pytest.raises(ParameterError, match=field):
        dfrn.check(dfrn.DfrnParams(**{field: value}))
