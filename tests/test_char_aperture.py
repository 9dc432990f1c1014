"""nattap.char.aperture: y's schedule, the deck, the decisions read from waves with known answers,
the bracket (in either order, refusing decisions that do not turn once) and the fine steps."""
import random

import numpy as np
import pytest

from nattap.char import aperture as ap

DELAYS = {"e": 0.150, "o": 0.155}
VDD = 1.8


def test_schedule_puts_the_crossing_delta_after_each_edge():
    edges = [3.15, 4.15]
    pts = ap._vd_points(edges, [-40.0, 30.0], y_delay_ps=25.0)
    # each step: its midpoint (the source's zero crossing) DELTA - y_delay after the edge
    mids = [(pts[i][0] + pts[i + 1][0]) / 2 for i in range(1, len(pts) - 1, 4)]
    assert mids == pytest.approx([3.15 + (-40 - 25) / 1e3, 4.15 + (30 - 25) / 1e3], abs=1e-9)
    assert [v for _, v in pts[1:3]] == [-ap.A_MV, ap.A_MV]
    # back to -A HOLD_PS after the edge
    assert pts[3][0] == pytest.approx(3.15 + ap.HOLD_PS / 1e3)
    with pytest.raises(ValueError, match="room"):
        ap._vd_points(edges, [0.0, 320.0], 25.0)


@pytest.mark.parametrize("phase,ck", [("e", "v(cke_0)"), ("o", "v(cko_0)")])
def test_deck_of_each_phase(phase, ck):
    body, edges = ap.deck(phase, DELAYS, ap.COARSE_PS)
    assert len(edges) == len(ap.COARSE_PS)
    assert np.allclose(np.diff(edges), 1.0)
    assert f".save v(yp_0) v(yn_0) {ck} v(qa_0)" in body
    assert ("slicer_err" in body) == (phase == "e")
    assert "vvd vd 0 pwl(" in body and ".tran 1p" in body
    with pytest.raises(ValueError):
        ap.deck("x", DELAYS, ap.COARSE_PS)
    with pytest.raises(ValueError):
        ap.deck(phase, {"e": 0.15}, ap.COARSE_PS)


def _waves(edges_ns, deltas_ps, aperture_ps):
    """A synthetic run: ck rises through vdd/2 at each edge, y crosses zero DELTA later, qa is the
    ideal decision (y crossed before the aperture) held from 200 ps after the edge."""
    t = np.arange(0, (edges_ns[-1] + 1.0) * 1e-9, 0.5e-12)
    ck = np.zeros_like(t)
    y = np.full_like(t, -0.05)
    qa = np.zeros_like(t)
    for te, d in zip(edges_ns, deltas_ps):
        te *= 1e-9
        ck += np.clip((t - te) / 40e-12 + 0.5, 0, 1) * VDD * ((t < te + 0.4e-9))
        tc = te + d * 1e-12
        on = (t >= tc - 30e-12) & (t < te + 0.3e-9)
        y[on] = np.clip((t[on] - tc) / 30e-12 * 0.05, -0.05, 0.05)
        dec = d < aperture_ps
        qa[(t >= te + 0.2e-9) & (t < te + 0.95e-9)] = VDD if dec else 0.0
    return t, y, ck, qa


def test_decisions_and_bracket_known_answer():
    edges = [3.0 + k for k in range(len(ap.COARSE_PS))]
    t, y, ck, qa = _waves(edges, ap.COARSE_PS, aperture_ps=45.0)
    pairs = ap.decisions(t, y, ck, qa, VDD, edges)
    assert [d * 1e12 for d, _ in pairs] == pytest.approx(ap.COARSE_PS, abs=0.6)
    assert [b for _, b in pairs] == [d < 45.0 for d in ap.COARSE_PS]
    lo, hi = ap.bracket(pairs)
    assert (lo * 1e12, hi * 1e12) == pytest.approx((40.0, 60.0), abs=0.6)
    # either order of the pairs gives the same bracket
    shuffled = pairs[:]
    random.Random(3).shuffle(shuffled)
    assert ap.bracket(shuffled) == (lo, hi)
    assert ap.bracket(pairs[::-1]) == (lo, hi)


def test_an_early_aperture_reads_early():
    edges = [3.0 + k for k in range(len(ap.COARSE_PS))]
    t, y, ck, qa = _waves(edges, ap.COARSE_PS, aperture_ps=-30.0)
    lo, hi = ap.bracket(ap.decisions(t, y, ck, qa, VDD, edges))
    assert (lo * 1e12, hi * 1e12) == pytest.approx((-40.0, -20.0), abs=0.6)


def test_decisions_refuse_a_missing_edge():
    edges = [3.0, 4.0]
    t, y, ck, qa = _waves(edges, [0.0, 20.0], 10.0)
    with pytest.raises(ValueError, match="clock crossings"):
        ap.decisions(t, y, ck, qa, VDD, [3.0, 4.5])
    with pytest.raises(ValueError, match="crossings of y"):
        ap.decisions(t, np.full_like(y, -0.05), ck, qa, VDD, edges)


@pytest.mark.parametrize("pairs,why", [
    ([(0.0, True), (1e-12, True)], "span"),
    ([(0.0, False), (1e-12, False)], "span"),
    ([(0.0, True), (1e-12, False), (2e-12, True), (3e-12, False)], "more than once"),
    ([(0.0, True)], "fewer"),
])
def test_bracket_refuses(pairs, why):
    with pytest.raises(ValueError, match=why):
        ap.bracket(pairs)


def test_fine_deltas():
    d = ap.fine_deltas(35.8e-12, 56.7e-12)
    assert d[0] == pytest.approx(35.8) and d[-1] == pytest.approx(56.7)
    assert max(np.diff(d)) <= ap.FINE_STEP_PS + 1e-9
    with pytest.raises(ValueError):
        ap.fine_deltas(5e-12, 5e-12)
