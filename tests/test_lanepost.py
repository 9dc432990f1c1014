"""Known answers for the lane bench's arithmetic (nattap.lanepost), review G4."""
import numpy as np
import pytest

from nattap import lanepost as lp
from nattap.decks import SUPPLIES
from nattap.prbs import prbs7

VDD = 1.8
BITRATE = 2e9


class FakeRun:
    """A run with a constant current drawn from each supply: supply k delivers (k + 1) mA."""

    def __init__(self, drop=None):
        self.t = np.linspace(0, 100e-9, 1001)
        self.i = {f"i(v{s})": -(k + 1) * 1e-3 * np.ones_like(self.t)
                  for k, s in enumerate(SUPPLIES)}
        self.i["i(vvdd_bias)"] = -0.1e-3 * np.ones_like(self.t)
        if drop:
            del self.i[drop]

    def get(self, name):
        if name not in self.i:
            raise KeyError(name)
        return self.i[name]


def test_energy_known_answer_every_supply_counted():
    r = FakeRun()
    e = lp.energy_by_block(r.get, r.t, VDD, 10e-9, 90e-9, BITRATE)
    # supply k: (k+1) mA x 1.8 V / 2 Gb/s = 0.9 (k+1) pJ/bit; bias 0.09 pJ/bit
    for k, s in enumerate(SUPPLIES):
        assert e[s]["pJ_per_bit"] == pytest.approx(0.9 * (k + 1), rel=1e-9)
    assert e["bias"]["pJ_per_bit"] == pytest.approx(0.09, rel=1e-9)
    total = 0.9 * sum(range(1, len(SUPPLIES) + 1)) + 0.09
    assert e["total"]["pJ_per_bit"] == pytest.approx(total, rel=1e-9)


def test_energy_fails_on_a_missing_supply():
    r = FakeRun(drop="i(vvdd_clk)")
    with pytest.raises(KeyError):
        lp.energy_by_block(r.get, r.t, VDD, 10e-9, 90e-9, BITRATE)


def test_h1_applied_sign_and_scale():
    assert lp.h1_applied(0.050, -0.030) == pytest.approx(0.040)
    assert lp.h1_applied(-0.030, 0.050) == pytest.approx(-0.040)


def _y(bits, h, c=0.0, n_pre=1):
    s = 2.0 * np.asarray(bits, float) - 1.0
    y = np.full(s.size, c)
    for i, hn in enumerate(h):
        n = i - n_pre
        y += hn * np.roll(s, n)
    return y


@pytest.mark.parametrize("h1", [0.060, -0.045])
def test_cursors_known_answer_both_signs(h1):
    bits = prbs7(254)
    h = [0.012, 0.200, h1, 0.020, -0.008]      # pre, h0, h1, h2, h3 (n = -1..3)
    y = _y(bits, h, c=0.003)
    c = lp.cursors_ls(y, bits, n_pre=2, n_post=8)
    assert c.h0 == pytest.approx(0.200, abs=1e-6)
    assert c.h1 == pytest.approx(h1, abs=1e-6)
    assert c.pre[0] == pytest.approx(0.012, abs=1e-6)
    assert c.post[0] == pytest.approx(0.020, abs=1e-6)
    assert c.rest_abs == pytest.approx(0.012 + 0.020 + 0.008, abs=1e-5)
    assert c.residual_rms < 1e-9


def test_cursors_garbled_inputs_fail():
    bits = prbs7(254)
    with pytest.raises(lp.LanePostError):
        lp.cursors_ls(np.zeros(10), bits)
    with pytest.raises(lp.LanePostError):
        lp.cursors_ls(np.zeros(20), np.full(20, 2))
    with pytest.raises(lp.LanePostError):
        lp.cursors_ls(np.zeros(20), prbs7(20))          # too few rows


def _dfe_case(h1=0.050, swap=False, invert_mux=False, stuck_a=False):
    """An ideal speculative DFE on y = 0.2 s_k + h1 s_{k-1}: each slicer decides against its
    threshold, the chain picks qa after a one."""
    bits = prbs7(128).astype(int)
    s = 2 * bits - 1
    y = 0.2 * s + h1 * np.roll(s, 1)
    ta, tb = (h1, -h1) if not swap else (-h1, h1)
    qa = (y > ta).astype(int)
    qb = (y > tb).astype(int)
    if stuck_a:
        qa[:] = 1
    rx = np.zeros_like(bits)
    rx[0] = bits[0]
    for k in range(1, bits.size):
        sel = rx[k - 1] if not invert_mux else 1 - rx[k - 1]
        rx[k] = qa[k] if sel else qb[k]
    ph = np.array(["e" if k % 2 == 0 else "o" for k in range(bits.size)])
    thr = {"e": (ta, tb), "o": (ta, tb)}
    return y[1:], qa[1:], qb[1:], ph[1:], rx[1:], thr


def test_dfe_check_clean_lane_is_zero():
    y, qa, qb, ph, rx, thr = _dfe_case()
    r = lp.dfe_check(y, qa, qb, ph, rx, thr, h1_meas=0.050, step=0.003)
    assert r.slicer_checked > 200 and r.slicer_mismatch == 0
    assert r.chain_checked == y.size - 1 and r.chain_mismatch == 0
    assert r.pair_mismatch == 0


def test_dfe_check_catches_an_inverted_mux_select():
    # h1 = 0.12 V against h0 = 0.2 V puts the levels +-0.08 V inside +-h1, where qa != qb;
    # with h1 = 0.05 V no level lies inside and the select cannot show (review G1)
    y, qa, qb, ph, rx, thr = _dfe_case(h1=0.12, invert_mux=True)
    r = lp.dfe_check(y, qa, qb, ph, rx, thr, h1_meas=0.12, step=0.003)
    assert r.chain_mismatch > 0
    y, qa, qb, ph, rx, thr = _dfe_case(h1=0.12)
    r = lp.dfe_check(y, qa, qb, ph, rx, thr, h1_meas=0.12, step=0.003)
    assert r.chain_mismatch == 0


def test_dfe_check_catches_swapped_thresholds_both_signs():
    for h1 in (0.050, -0.050):
        y, qa, qb, ph, rx, thr = _dfe_case(h1=h1, swap=True)
        r = lp.dfe_check(y, qa, qb, ph, rx, thr, h1_meas=h1, step=0.003)
        assert r.pair_mismatch == 2, h1
        y, qa, qb, ph, rx, thr = _dfe_case(h1=h1)
        r = lp.dfe_check(y, qa, qb, ph, rx, thr, h1_meas=h1, step=0.003)
        assert r.pair_mismatch == 0, h1


def test_dfe_check_catches_a_stuck_slicer():
    y, qa, qb, ph, rx, thr = _dfe_case(stuck_a=True)
    r = lp.dfe_check(y, qa, qb, ph, rx, thr, h1_meas=0.050, step=0.003)
    assert r.slicer_mismatch > 0


def test_dfe_check_garbled_inputs_fail():
    y, qa, qb, ph, rx, thr = _dfe_case()
    with pytest.raises(lp.LanePostError):
        lp.dfe_check(y[:-1], qa, qb, ph, rx, thr, 0.05, 0.003)
    with pytest.raises(lp.LanePostError):
        lp.dfe_check(y, qa, qb, np.array(["x"] * y.size), rx, thr, 0.05, 0.003)
    with pytest.raises(lp.LanePostError):
        lp.dfe_check(y, qa, qb, ph, rx, {"e": thr["e"]}, 0.05, 0.003)
