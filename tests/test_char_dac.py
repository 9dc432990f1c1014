"""Tests of nattap.char.dac: the transfer's parser and the outputs' time constant."""
import math

import numpy as np
import pytest

from nattap.char import dac


def text(codes, skip=None, garble=None):
    out = []
    for c in codes:
        if c == skip:
            continue
        vp = 1.4 + 0.002 * (c + 0.5)
        out += ["dac_code = %d" % c, "v(outp) = %s" % ("1.4.2" if c == garble else "%.10e" % vp),
                "v(outn) = %.10e" % (2.8 - vp)]
    return "\n".join(out) + "\n"


def test_parse_known():
    tr = dac.parse_transfer(text(dac.CODES))
    vd = tr["vp"] - tr["vn"]
    assert vd[0] == pytest.approx(0.004 * -127.5)          # code -128 first
    assert vd[128] == pytest.approx(0.002)                 # code 0: +half a step
    s = dac.summary(tr)
    assert s["step_mean_mv"] == pytest.approx(4.0) and s["cm_min_v"] == pytest.approx(1.4)


def test_parse_missing_and_garbled():
    with pytest.raises(ValueError, match="code 5 missing"):
        dac.parse_transfer(text(dac.CODES, skip=5))
    with pytest.raises(ValueError, match="not a number"):
        dac.parse_transfer(text(dac.CODES, garble=-3))
    with pytest.raises(ValueError, match="twice"):
        dac.parse_transfer(text([0, 0, 1]), codes=(0, 1))


def test_time_constant_known():
    tau = 2.5e-9
    f = np.logspace(6, 11, 251)
    z = 20e3 / (1 + 2j * math.pi * f * tau)
    assert dac.time_constant(f, z) == pytest.approx(tau, rel=0.01)
    # twice the capacitance is twice the time constant, not the same
    assert dac.time_constant(f, 20e3 / (1 + 2j * math.pi * f * 2 * tau)) == pytest.approx(2 * tau, rel=0.01)


def test_time_constant_refuses_flat():
    f = np.logspace(6, 8, 20)
    with pytest.raises(ValueError):
        dac.time_constant(f, np.full(f.size, 1e3 + 0j))


def test_deck_codes_numeric():
    d = dac.dac_deck(1.71)
    assert "{vdd}" not in d.split(".control")[1]            # the .control block takes numbers
    assert d.count("\nop\n") == 256 and "alter vc7 dc = 1.71" in d


def step_wave(tau, fs=0.55, t_end=150e-9, n=3001, slow=None):
    """A full-scale step at dac.STEP_AT_NS: vd = fs (1 - exp(-(t - t0)/tau)) - fs/2 after it."""
    t = np.linspace(0, t_end, n)
    t0 = dac.STEP_AT_NS * 1e-9
    x = np.clip(t - t0, 0, None)
    vd = -fs / 2 + fs * (1 - np.exp(-x / tau))
    return t, vd, fs / 2


def test_step_time_constant_known():
    for tau in (8.3e-9, 4.0e-9):
        t, vd, fin = step_wave(tau)
        got = dac.step_time_constant(t, vd, fin)
        assert got["tau_s"] == pytest.approx(tau, rel=0.01)
        # 0.1 mV of 550 mV: tau ln(5500)
        assert got["t_settle_s"] == pytest.approx(tau * math.log(5500), rel=0.01)
    # the final value may be a wave (the DAC held at the final code)
    t, vd, fin = step_wave(8.3e-9)
    assert dac.step_time_constant(t, vd, np.full(t.size, fin))["tau_s"] == pytest.approx(8.3e-9, rel=0.01)


def test_step_time_constant_refuses():
    t, vd, fin = step_wave(30e-9)                      # still 1.6 mV off at the end
    with pytest.raises(ValueError, match="still above"):
        dac.step_time_constant(t, vd, fin)
    with pytest.raises(ValueError, match="never exceeds"):
        dac.step_time_constant(t, np.full(t.size, fin), fin)
    bad = vd.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        dac.step_time_constant(t, bad, fin)
    with pytest.raises(ValueError):
        dac.step_time_constant(t[:-1], vd, fin)


def test_step_deck():
    d = dac.step_deck()
    assert sum(ln.endswith(" thdac") for ln in d.splitlines()) == 2 and ".save v(sp) v(sn) v(rp) v(rn)" in d
    # the stepped DAC goes -128 -> 127: every bit flips at the step
    assert d.count("pwl(") == 8
