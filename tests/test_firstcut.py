"""Tests of nattap.firstcut: cursor sampling, FIR shaping, and the choice between codes."""
import numpy as np
import pytest

from nattap.firstcut import FirstCutError, H0MAX, choose, cursors, fir_grid

UI = 500e-12


def _pulse(t, cur, t_main):
    """A pulse response that is piecewise linear through cursors cur[n] at t_main + n UI, n = -2..."""
    n = np.arange(-2, len(cur) - 2)
    return np.interp(t, t_main + n * UI, cur, left=0.0, right=0.0)


def test_fir_grid_bounds():
    g = fir_grid()
    assert len(g) == 11 * 16
    for cm1, c0, c1 in g:
        assert -0.20 - 1e-9 <= cm1 <= 0 and -0.30 - 1e-9 <= c1 <= 0
        assert abs(abs(cm1) + c0 + abs(c1) - 1) < 1e-9


def test_cursors_known_samples():
    t = np.arange(0, 20e-9, 5e-12)
    cur = [0.0, 0.01, 0.20, 0.08, 0.03, 0.01, 0, 0, 0, 0, 0, 0, 0]
    p = _pulse(t, cur, 5e-9)
    c = cursors(t, p, 5e-9, UI)
    # n = -3 .. 9: the main cursor sits at index 3
    assert c[3] == pytest.approx(0.20, abs=1e-6)
    assert c[4] == pytest.approx(0.08, abs=1e-6)
    assert c[2] == pytest.approx(0.01, abs=1e-6)


def test_choose_prefers_the_open_eye_and_sets_h1():
    t = np.arange(0, 20e-9, 5e-12)
    good = _pulse(t, [0.0, 0.0, 0.20, 0.10, 0.0, 0, 0, 0, 0, 0, 0, 0, 0], 5e-9)
    bad = _pulse(t, [0.0, 0.0, 0.20, 0.10, 0.06, 0.05, 0, 0, 0, 0, 0, 0, 0], 5e-9)
    for pulses in ({3: bad, 6: good}, {3: good, 6: bad}):       # both orders
        ch = choose({c: (t, p) for c, p in pulses.items()}, UI, (4e-9, 6e-9))
        best = [c for c, p in pulses.items() if p is good][0]
        assert ch.code == best
        assert ch.h1 == pytest.approx(0.10, rel=0.15)
        assert abs(ch.t_main - 5e-9) < 0.15 * UI


def test_choose_uses_postcursor_tap_to_bring_h1_into_range():
    t = np.arange(0, 20e-9, 5e-12)
    # h1 = 0.95 h0: beyond the unrolled threshold's 0.85 h0 without the transmitter's c(1)
    p = _pulse(t, [0.0, 0.0, 0.20, 0.19, 0.0, 0, 0, 0, 0, 0, 0, 0, 0], 5e-9)
    ch = choose({0: (t, p)}, UI, (5e-9 - 1e-12, 5e-9 + 1e-12))     # the phase held
    assert ch.taps[2] < 0
    assert 0 <= ch.h1 <= 0.85 * ch.h0 + 1e-12


def test_choose_respects_h0max():
    t = np.arange(0, 20e-9, 5e-12)
    p = _pulse(t, [0.0, 0.0, 4 * H0MAX, 0.05, 0.0, 0, 0, 0, 0, 0, 0, 0, 0], 5e-9)
    with pytest.raises(FirstCutError):
        choose({0: (t, p)}, UI, (4.9e-9, 5.1e-9))


def test_choose_garbled_input_fails():
    with pytest.raises(FirstCutError):
        choose({}, UI, (0, 1e-9))
    with pytest.raises(FirstCutError):
        choose({0: (np.arange(5), np.arange(4))}, UI, (0, 1e-9))
