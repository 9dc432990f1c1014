"""Tests of nattap.char.decision: decision times and the SR delay from synthetic waves, the
t0/tau fit on a known law, and the rank-1 flop's setup from synthetic captures."""
import math

import numpy as np
import pytest

from nattap.char import decision as de

VDD = 1.8


def waves(t0=80e-12, tau=20e-12, t_sr=200e-12, flip_at=None):
    """Clock, StrongARM outputs and q for the deck's sequence under t = t0 + tau ln(vref/|v|)."""
    seq = de.sequence()
    t = np.arange(0, de.edge_ns(len(seq)) * 1e-9 + 1e-9, 1e-12)
    ck = np.zeros_like(t)
    op = np.full_like(t, VDD)
    on = np.full_like(t, VDD)
    q = np.zeros_like(t)
    state = 0.0
    for k, (v, _) in enumerate(seq):
        te = de.edge_ns(k) * 1e-9
        ck[(t >= te) & (t < te + 0.5e-9)] = VDD
        td = t0 + tau * math.log(de.VREF_V / abs(v * 1e-3))
        if flip_at is not None and k == flip_at:
            v = -v
        m = (t >= te + td) & (t < te + 0.5e-9)
        (on if v > 0 else op)[m] = 0.0          # "above": outn falls
        new = VDD if v > 0 else 0.0
        q[(t >= te + td + t_sr)] = new
    return t, ck, op, on, q


def test_known_law_recovered():
    t, ck, op, on, q = waves()
    pts = de.decision_times(t, ck, op, on, q, VDD)
    assert len(pts) == 2 * len(de.OVERDRIVES_MV)
    for v, td, tsr in pts:
        assert td == pytest.approx(80e-12 + 20e-12 * math.log(0.05 / abs(v * 1e-3)), abs=2e-12)
        assert tsr == pytest.approx(200e-12, abs=2e-12)
    t0, tau, res = de.fit_decision([(v, td) for v, td, _ in pts])
    assert t0 == pytest.approx(80e-12, abs=1e-12) and tau == pytest.approx(20e-12, abs=0.5e-12)
    assert res < 2e-12


def test_wrong_decision_fails():
    t, ck, op, on, q = waves(flip_at=5)          # cycle 5 is a measured one, decided wrong
    with pytest.raises(ValueError, match="decision"):
        de.decision_times(t, ck, op, on, q, VDD)


def test_fit_range():
    # a law that holds below 8 mV and saturates above: the fit over 1..8 mV recovers it
    pts = [(v, 80e-12 + 20e-12 * math.log(0.05 / (v * 1e-3))) for v in (1, 2, 4, 8)]
    pts += [(v, 100e-12) for v in (30, 100, 300)]
    t0, tau, res = de.fit_decision(pts, max_mv=8)
    assert tau == pytest.approx(20e-12, rel=1e-6) and res < 1e-15
    assert de.fit_decision(pts)[1] < 0.8 * 20e-12          # the whole sweep would not


def test_fit_refuses():
    with pytest.raises(ValueError):
        de.fit_decision([(2, 1e-10), (-2, 1e-10), (2, 1.1e-10)])     # one overdrive only
    with pytest.raises(ValueError):
        de.fit_decision([(1, 1e-10), (10, 2e-10), (100, 3e-10)])     # slower for larger inputs


def flop_waves(setup):
    """Capture waves of the flop deck's offsets for a flop whose setup time is `setup`."""
    te = de.edge_ns(de.T_FLOP_CYC) * 1e-9
    t = np.arange(0, te + 1.2e-9, 1e-12)
    ckf = np.where((t % 1e-9) >= 0.5e-9, VDD, 0.0)
    ckf = np.where(((t - 0.5e-9) % 1e-9) < 0.5e-9, VDD, 0.0) * (t >= 0.5e-9)
    data, qs = {}, {}
    for pol, (a, b) in (("r", (0, 1)), ("f", (1, 0))):
        data[pol], qs[pol] = [], []
        for off in de.FLOP_OFFSETS_PS:
            tc = te - off * 1e-12
            d = np.where(t >= tc, b * VDD, a * VDD)
            cap = b if off * 1e-12 >= setup else a
            qv = np.where(t >= te + 0.1e-9, cap * VDD, a * VDD)
            data[pol].append(d)
            qs[pol].append(qv)
    return t, ckf, data, qs


@pytest.mark.parametrize("setup", [70e-12, 140e-12])
def test_flop_setup_known(setup):
    t, ckf, data, qs = flop_waves(setup)
    got = de.flop_setup(t, ckf, VDD, data, qs)
    # the first offset of the 15 ps grid at or above the setup time
    want = min(o for o in de.FLOP_OFFSETS_PS if o * 1e-12 >= setup) * 1e-12
    assert got == pytest.approx(want, abs=1.5e-12)


def test_flop_setup_outside_sweep_fails():
    t, ckf, data, qs = flop_waves(1e-9)
    with pytest.raises(ValueError, match="no offset"):
        de.flop_setup(t, ckf, VDD, data, qs)
    t, ckf, data, qs = flop_waves(-1e-9)
    with pytest.raises(ValueError, match="smallest offset"):
        de.flop_setup(t, ckf, VDD, data, qs)
