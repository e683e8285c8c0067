"""dfrn flip-flop: pre-layout function bench (from cdl/lhc_dfrn.cdl) at tt 27 C and ss 125 C,
and the generator's parameter checks."""
from __future__ import annotations

import os

import pytest

from cellkit import kit

os.environ["PDK"] = kit.KIT_NAME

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


# ----------------------------------------------------------------- extracted ripple counter

COUNTER_POINTS = [("ss", 125.0), ("ff", -40.0)]


@pytest.fixture(scope="module")
def counter_runs() -> dict:
    """The 8-bit ripple counter of extracted dfrn_1 flops at the ring's fastest clock, both
    corners in parallel (one ngspice each)."""
    from concurrent.futures import ThreadPoolExecutor
    sub = run.extracted()
    f = run.ring_fmax()
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda ct: run.counter_point(ct[0], ct[1], f, (130, 130), sub=sub),
                          COUNTER_POINTS))
    return {"freq": f, "sub": sub, **dict(zip(COUNTER_POINTS, res))}


@pytest.mark.parametrize("corner,temp", COUNTER_POINTS)
def test_counter_extracted(counter_runs: dict, corner: str, temp: float) -> None:
    sub = counter_runs["sub"]
    # the netlist really is the extraction: Magic's node names and parasitic capacitors
    assert len(sub.mos()) == 30 and len(sub.caps) > 20
    assert counter_runs["freq"] > 1e6  # the ring's highest frequency (MHz range)
    ok, counts = counter_runs[(corner, temp)]
    # 130 edges, then 130 more: every bit toggles and the count wraps past 255
    assert counts == [130, 4], counts
    assert ok


# ----------------------------------------------------------------- constraints

@pytest.fixture(scope="module")
def tt_constraints() -> tuple:
    from cellkit.char import arcs, constraints, corners
    info = arcs.cell_info("lhc_dfrn_1", "dfrn", dfrn.DfrnParams())
    c = corners.corner("tt_1p20V_27C")
    return info, c, constraints.constraints(info, c, [50e-12], iterations=9)


def test_constraints_sane(tt_constraints: tuple) -> None:
    _, _, r = tt_constraints
    assert r["constrained_slews"] == [50e-12] and not r["errors"], r["errors"]
    for key in ("setup_rise", "setup_fall"):
        v = r[key][0][0]
        assert 0 < v < 300e-12, (key, v)  # positive, and well below a CLK->Q delay
        ref = r["reference_clk_q"][key][0][0]
        assert 100e-12 < ref < 600e-12
    for key in ("hold_rise", "hold_fall", "recovery_rise", "removal_rise"):
        assert -300e-12 < r[key][0][0] < 300e-12, (key, r[key])
    # setup + hold of one captured value: the window in which D must not move. Each end is
    # the passing end of a bisection (step 2.5 ns / 2**9), so a window can only be known to
    # be no narrower than minus two steps; capturing a 1 it is clearly open (about 60 ps).
    step = 2.5e-9 / 2 ** 9
    assert r["setup_rise"][0][0] + r["hold_fall"][0][0] > 10 * step
    assert r["setup_fall"][0][0] + r["hold_rise"][0][0] > -2 * step
    for k in ("clock_high", "clock_low", "reset_low"):
        assert 0 < r["min_pulse_width"][k][0] < 500e-12
    assert r["liberty"]["setup_rise"]["timing_type"] == "setup_falling"


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_hold_boundary(tt_constraints: tuple, direction: str) -> None:
    """The measured hold is the boundary: D changing at the hold time passes; D changing
    well inside the setup-hold window (at the middle of it) corrupts Q (wrong final value),
    and just inside the hold time (5 ps) the criterion fails."""
    from cellkit.char import constraints
    info, c, r = tt_constraints
    key = f"hold_{direction}"
    hold = r[key][0][0]
    ref = r["reference_clk_q"][key][0][0]
    setup = r[f"setup_{direction}"][0][0]  # the same D edge, before the clock edge
    args = (info, c, "hold", direction, 50e-12, 50e-12)
    at = constraints.probe(*args, hold, ref=ref, name=f"t_hold_{direction}_at")
    inside = constraints.probe(*args, hold - 5e-12, ref=ref, name=f"t_hold_{direction}_in")
    middle = constraints.probe(*args, -setup + 0.25 * (hold + setup), ref=ref, name=f"t_hold_{direction}_mid")
    assert at["passes"]
    assert not inside["passes"]
    vdd = c.vdd
    captured_high = direction == "fall"  # hold_fall: D falls after the edge, 1 was captured
    q = middle["qend"]
    assert (q < 0.2 * vdd) if captured_high else (q > 0.8 * vdd), (q, hold, setup)
