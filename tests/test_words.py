"""Tests of nattap.words: word sampling on both clk125 edges, the err_s check, the pad baseline."""
import numpy as np
import pytest

from nattap.words import WordsError, err_s_chain, err_thr_check, err_thr_shift, pad_baseline, sample_words

VDD = 1.8
UI = 500e-12


def _square(t, period, t0, vdd=VDD):
    return np.where(((t - t0) % period) < period / 2, vdd, 0.0)


def _q_waves(t, words, t_launch, period=4e-9):
    """q0..q7 holding words[n] from t_launch + n*period."""
    idx = np.clip(((t - t_launch) // period).astype(int), 0, len(words) - 1)
    w = np.asarray(words)[idx]
    return [((w >> i) & 1) * VDD for i in range(8)]


def test_words_on_both_edges_in_order():
    t = np.arange(0, 40e-9, 5e-12)
    words = [0x01, 0x80, 0x5A, 0xA5, 0xFF, 0x00, 0x3C, 0xC3, 0x0F, 0xF0]
    q = _q_waves(t, words, 0.0)
    clk = _square(t, 8e-9, 2e-9)           # edges at 2, 6, 10 ... ns: 2 ns after each q change
    edges, got = sample_words(t, q, clk, VDD / 2, 1e-9, 39e-9)
    assert np.allclose(edges[:3], [2e-9, 6e-9, 10e-9], atol=10e-12)
    assert list(got) == words[: len(got)]
    assert len(got) == 10


def test_word_bit_order_q0_is_bit0():
    t = np.arange(0, 10e-9, 5e-12)
    q = _q_waves(t, [0b00000001, 0b00000001], 0.0)
    clk = _square(t, 8e-9, 2e-9)
    _, got = sample_words(t, q, clk, VDD / 2, 0, 10e-9)
    assert got[0] == 1                      # q0 high is bit 0, not bit 7


def test_words_missing_input_fails():
    t = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(WordsError):
        sample_words(t, [t * 0] * 7, t * 0, VDD / 2, 0, 10e-9)
    with pytest.raises(WordsError):
        sample_words(t, [t * 0] * 8, np.zeros(5), VDD / 2, 0, 10e-9)
    with pytest.raises(WordsError):                     # no edge in the window
        sample_words(t, [t * 0] * 8, t * 0, VDD / 2, 0, 10e-9)


def test_err_thr_check_known_answer():
    # threshold 100 mV: 97 mV decided 1 (3 mV off) and 120 mV decided 0 (20 mV off)
    y = [0.200, 0.050, 0.097, 0.120, 0.101]
    e = [1, 0, 1, 0, 1]
    got = err_thr_check(e, y, 0.100)
    assert got.decisions == 5 and got.disagreements == 2
    assert got.largest_v == pytest.approx(0.020, abs=1e-12)       # not 2x, not the 3 mV one


def test_err_thr_check_worst_in_either_order():
    y = np.array([0.080, 0.130, 0.300])          # 20 mV below, decided 1; 30 mV above, decided 0
    e = np.array([1, 0, 1])
    assert err_thr_check(e, y, 0.100).largest_v == pytest.approx(0.030)
    assert err_thr_check(e[::-1], y[::-1], 0.100).largest_v == pytest.approx(0.030)
    y2 = np.array([0.070, 0.120, 0.300])          # now 30 mV below, 20 mV above
    assert err_thr_check(e, y2, 0.100).largest_v == pytest.approx(0.030)
    assert err_thr_check(e[::-1], y2[::-1], 0.100).largest_v == pytest.approx(0.030)


def test_err_thr_check_inverted_decisions_all_disagree():
    y = np.array([0.2, -0.2, 0.3, 0.05])
    e = (y > 0.1).astype(int)
    assert err_thr_check(e, y, 0.1) == (4, 0, 0.0)
    got = err_thr_check(1 - e, y, 0.1)
    assert got.disagreements == 4 and got.largest_v == pytest.approx(0.3)


def test_err_thr_check_garbled_input_fails():
    with pytest.raises(WordsError):
        err_thr_check([1, 0], [0.1], 0.0)                 # unequal lengths
    with pytest.raises(WordsError):
        err_thr_check([], [], 0.0)                        # nothing to check
    with pytest.raises(WordsError):
        err_thr_check([1, 2], [0.1, 0.2], 0.0)            # not a decision
    with pytest.raises(WordsError):
        err_thr_check([1, 0], [0.1, float("nan")], 0.0)
    with pytest.raises(WordsError):
        err_thr_check([1, 0], [0.1, 0.2], float("nan"))


def test_err_thr_shift_finds_the_slicer_offset_and_its_sign():
    thr = 0.268
    y = thr + np.linspace(-0.05, 0.05, 41)                # 2.5 mV apart
    low = (y > thr - 0.022).astype(int)                   # decides 22 mV below its threshold
    d, n = err_thr_shift(low, y, thr)
    assert n == 0 and d == pytest.approx(-0.022, abs=1.3e-3)
    high = (y > thr + 0.022).astype(int)
    d, n = err_thr_shift(high, y, thr)
    assert n == 0 and d == pytest.approx(0.022, abs=1.3e-3)
    # one decision against the rest: still the best interval, one disagreement left
    low2 = low.copy()
    low2[0] = 1
    d, n = err_thr_shift(low2, y, thr)
    assert n == 1 and d == pytest.approx(-0.022, abs=1.3e-3)


def test_err_thr_shift_unbounded_or_garbled_fails():
    with pytest.raises(WordsError):
        err_thr_shift([1, 1, 1], [0.1, 0.2, 0.3], 0.2)    # all one way
    with pytest.raises(WordsError):
        err_thr_shift([1, 0], [0.1], 0.2)


def test_err_s_chain_known_answer_slip_and_missing_bit():
    rng = np.random.default_rng(11)
    first, n_words = 6, 12
    e_by_bit = {j: int(rng.integers(0, 2)) for j in range(first, first + 8 * n_words, 2)}
    right = [e_by_bit[first + 8 * w + 2] for w in range(n_words)]
    assert err_s_chain(right, e_by_bit, first) == (n_words, 0)
    slip = [e_by_bit[first + 8 * w + 4] for w in range(n_words)]     # the bit on q4 instead
    _, mism = err_s_chain(slip, e_by_bit, first)
    assert mism >= 2
    stuck = [0] * n_words
    assert err_s_chain(stuck, e_by_bit, first)[1] == sum(right)
    with pytest.raises(WordsError):
        err_s_chain(right, e_by_bit, first + 1)          # odd bits: E decided none of them
    with pytest.raises(WordsError):
        err_s_chain([], e_by_bit, first)


def _prbs_like_pad(t, t0, amp, base):
    from nattap.prbs import prbs7
    b = prbs7(400)
    k = np.clip(((t - t0) // UI).astype(int), 0, len(b) - 1)
    return base + amp * (2.0 * b[k] - 1.0)


def test_pad_baseline_known_answer_and_sign():
    t = np.arange(0, 200e-9, 2e-12)
    for base in (0.010, -0.004):
        pad = _prbs_like_pad(t, 0.0, 0.4, base)
        got = pad_baseline(t, pad, 20 * UI, UI)
        assert got == pytest.approx(base, abs=0.4e-3)


def test_pad_baseline_window_outside_fails():
    t = np.arange(0, 50e-9, 2e-12)
    with pytest.raises(WordsError):
        pad_baseline(t, t * 0, 0.0, UI)        # 127 UI = 63.5 ns does not fit
