"""Tests of nattap.char.clock on synthetic clock waves with known delays, duty and skew."""
import numpy as np
import pytest

from nattap.char import clock

VDD = 1.8


def square(t, t_rise, high, period=1e-9, edge=20e-12):
    ph = (t - t_rise) % period
    up = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - high) / edge, 0, 1)
    return VDD * (up - down)


def test_known_figures():
    t = np.arange(0, 5.6e-9, 1e-12)
    src = square(t, 1e-9 - 10e-12, 0.5e-9)                 # midpoint of its rise at 1.000 ns
    e = square(t, 1e-9 + 140e-12 - 10e-12, 0.51e-9)        # 140 ps later, 51 % duty
    o = square(t, 1e-9 + 643e-12 - 10e-12, 0.49e-9)        # 643 ps: skew +3 ps, duty 49 %
    d = square(t, 1e-9 + 643e-12 + 610e-12 - 10e-12, 0.5e-9)
    fig = clock.clock_figures(t, src, e, o, d, VDD)
    assert fig["delay_s"] == pytest.approx(140e-12, abs=0.5e-12)
    assert fig["delay_odd_s"] == pytest.approx(643e-12, abs=0.5e-12)
    assert fig["skew_s"] == pytest.approx(3e-12, abs=0.5e-12)
    assert fig["duty_pct"] == pytest.approx(51.0, abs=0.1)
    assert fig["duty_odd_pct"] == pytest.approx(49.0, abs=0.1)
    assert fig["ck_d_s"] == pytest.approx(610e-12, abs=0.5e-12)


def test_swapped_phases_give_other_figures():
    t = np.arange(0, 5.6e-9, 1e-12)
    src = square(t, 1e-9 - 10e-12, 0.5e-9)
    e = square(t, 1e-9 + 140e-12 - 10e-12, 0.5e-9)
    o = square(t, 1e-9 + 643e-12 - 10e-12, 0.5e-9)
    d = square(t, 1e-9 + 1253e-12 - 10e-12, 0.5e-9)
    fig = clock.clock_figures(t, src, o, e, d, VDD)        # ck_e and ck_o swapped
    assert fig["delay_s"] == pytest.approx(643e-12, abs=1e-12)      # not 140 ps
    assert fig["skew_s"] == pytest.approx(140e-12 - 643e-12 - 500e-12, abs=1e-12)   # not +3 ps


def test_missing_clock_fails():
    t = np.arange(0, 5.6e-9, 1e-12)
    src = square(t, 1e-9 - 10e-12, 0.5e-9)
    flat = np.zeros_like(t)
    with pytest.raises(ValueError):
        clock.clock_figures(t, src, flat, src, src, VDD)
