"""Tests of nattap.pulse on a single RC low pass, whose pulse response is analytic."""

import numpy as np
import pytest

from nattap.pulse import bit_spectrum, compare_pulse, pulse_response

TAU = 100e-12          # RC time constant
UI = 500e-12
EDGE = 80e-12          # 20-80 %
T_BIT = 1e-9
T_R = EDGE / 0.6       # 0-100 % of a linear edge
TOL = 0.005            # share of the peak: the FFT must match the analytic pulse this well


def rc_s21(f):
    return 1.0 / (1.0 + 2j * np.pi * f * TAU)


def rc_pulse(t, t_bit=T_BIT, ui=UI, t_r=T_R, tau=TAU):
    """Trapezoid bit through RC: sum of ramp responses g(x) = x - tau (1 - exp(-x / tau))."""
    def g(x):
        xp = np.clip(x, 0.0, None)
        return np.where(x > 0, xp - tau * (1.0 - np.exp(-xp / tau)), 0.0)
    return (g(t - t_bit) - g(t - t_bit - t_r) - g(t - t_bit - ui) + g(t - t_bit - ui - t_r)) / t_r


@pytest.fixture(scope="module")
def fft_pulse():
    f = np.linspace(0.0, 200e9, 20001)
    return pulse_response(f, rc_s21(f), UI, EDGE, t_bit=T_BIT, window=20e-9)


def test_rc_pulse_matches_analytic(fft_pulse):
    t, v = fft_pulse
    ref = rc_pulse(t)
    assert compare_pulse(t, ref, t, v) < TOL
    assert v.max() == pytest.approx(ref.max(), rel=1e-3)
    assert t[np.argmax(v)] == pytest.approx(t[np.argmax(ref)], abs=2e-12)


def test_grid_without_dc_and_uneven():
    f = np.concatenate([np.linspace(1e6, 1e9, 200), np.linspace(1.01e9, 200e9, 15000)])
    t, v = pulse_response(f, rc_s21(f), UI, EDGE, t_bit=T_BIT, window=20e-9)
    assert compare_pulse(t, rc_pulse(t), t, v) < TOL


def test_area_is_dc_gain_times_ui(fft_pulse):
    t, v = fft_pulse
    assert np.sum(v) * (t[1] - t[0]) == pytest.approx(UI, rel=1e-4)


def test_amplitude_scales():
    f = np.linspace(0.0, 200e9, 20001)
    t, v = pulse_response(f, rc_s21(f), UI, EDGE, t_bit=T_BIT, window=20e-9, amplitude=0.5)
    assert compare_pulse(t, 0.5 * rc_pulse(t), t, v) < TOL


@pytest.mark.parametrize("name, wrong", [
    ("factor of 2", lambda t: 2.0 * rc_pulse(t)),
    ("half", lambda t: 0.5 * rc_pulse(t)),
    ("sign", lambda t: -rc_pulse(t)),
    ("shifted 20 ps", lambda t: rc_pulse(t, t_bit=T_BIT + 20e-12)),
    ("edges swapped: falling first", lambda t: -rc_pulse(t)),
    ("20-80 % edge taken as 0-100 %", lambda t: rc_pulse(t, t_r=EDGE)),
    ("bit of one and a half UI", lambda t: rc_pulse(t, ui=1.5 * UI)),
    ("tau doubled", lambda t: rc_pulse(t, tau=2 * TAU)),
])
def test_wrong_answers_are_caught(fft_pulse, name, wrong):
    t, v = fft_pulse
    assert compare_pulse(t, wrong(t), t, v) > 10 * TOL, name


def test_compare_finds_the_worst_in_either_order(fft_pulse):
    t, v = fft_pulse
    ref = rc_pulse(t)
    early = ref.copy()
    early[(t > 1.2e-9) & (t < 1.25e-9)] += 0.30        # large difference early
    early[(t > 5e-9) & (t < 5.05e-9)] += 0.10          # small one late
    late = ref.copy()
    late[(t > 1.2e-9) & (t < 1.25e-9)] += 0.10         # small one early
    late[(t > 5e-9) & (t < 5.05e-9)] += 0.30           # large one late
    peak = ref.max()
    assert compare_pulse(t, ref, t, early) == pytest.approx(0.30 / peak, rel=0.02)
    assert compare_pulse(t, ref, t, late) == pytest.approx(0.30 / peak, rel=0.02)


def test_compare_sees_a_spike_between_reference_points():
    t_ref = np.linspace(0, 10e-9, 11)
    v_ref = np.ones(11)
    t_test = np.array([0, 4.9e-9, 5.0e-9, 5.1e-9, 10e-9])
    v_test = np.array([1, 1, 1.5, 1, 1])
    assert compare_pulse(t_ref, v_ref, t_test, v_test) == pytest.approx(0.5)


def test_compare_window():
    t = np.linspace(0, 10e-9, 1001)
    ref = np.ones_like(t)
    test = ref.copy()
    test[t > 8e-9] = 3.0
    assert compare_pulse(t, ref, t, test, t_to=7e-9) == pytest.approx(0.0)
    assert compare_pulse(t, ref, t, test, t_from=1e-9) == pytest.approx(2.0)


def test_bit_spectrum_dc_is_area():
    assert bit_spectrum(np.array([0.0]), UI, EDGE)[0] == pytest.approx(UI)


F = np.linspace(0.0, 50e9, 5001)
S = rc_s21(F)


@pytest.mark.parametrize("args, message", [
    ((np.array([]), np.array([]), UI, EDGE), "empty"),
    ((F, S[:-1], UI, EDGE), "differ in length"),
    ((np.where(F == F[10], np.nan, F), S, UI, EDGE), "NaN"),
    ((F, np.where(F == F[10], np.nan, S), UI, EDGE), "NaN"),
    ((F[::-1], S[::-1], UI, EDGE), "increasing"),
    ((F - 1e9, S, UI, EDGE), "non-negative"),
    ((None, S, UI, EDGE), "missing"),
    ((F, None, UI, EDGE), "missing"),
    ((F, S, 0.0, EDGE), "ui"),
    ((F, S, UI, -EDGE), "t_edge_2080"),
    ((F, S, UI, 400e-12), "do not fit"),
    ((np.array(["a", "b"]), S[:2], UI, EDGE), "numeric"),
])
def test_bad_input_to_pulse_response(args, message):
    with pytest.raises(ValueError, match=message):
        pulse_response(*args)


def test_coarse_grid_is_refused():
    f = np.linspace(0.0, 20e9, 41)                     # 500 MHz steps
    s = np.exp(-2j * np.pi * f * 9.4e-9)               # 4.7 turns a step: 0.3 turn seen
    with pytest.raises(ValueError, match="too coarse"):
        pulse_response(f, s, UI, EDGE)


@pytest.mark.parametrize("args, message", [
    ((np.array([]), np.array([]), np.array([0, 1.0]), np.array([0, 1.0])), "empty"),
    ((np.array([0, 1.0]), np.array([0, 1.0, 2]), np.array([0, 1.0]), np.array([0, 1.0])),
     "differ in length"),
    ((np.array([0, 1.0]), np.array([0, np.nan]), np.array([0, 1.0]), np.array([0, 1.0])), "NaN"),
    ((np.array([0, 1.0]), np.array([0, 1.0]), np.array([0, 1.0]), np.array([np.inf, 1.0])),
     "NaN"),
    ((np.array([0, 1.0]), np.array([0, 0.0]), np.array([0, 1.0]), np.array([0, 1.0])), "zero"),
    ((np.array([0, 1.0]), np.array([0, 1.0]), np.array([2.0, 3.0]), np.array([0, 1.0])),
     "no time span"),
    ((np.array([1.0, 0]), np.array([0, 1.0]), np.array([0, 1.0]), np.array([0, 1.0])),
     "non-decreasing"),
    ((None, np.array([0, 1.0]), np.array([0, 1.0]), np.array([0, 1.0])), "missing"),
])
def test_bad_input_to_compare(args, message):
    with pytest.raises(ValueError, match=message):
        compare_pulse(*args)
