"""Tests of nattap.words: word sampling on both clk125 edges, the err_s check, the pad baseline."""
import numpy as np
import pytest

from nattap.words import WordsError, err_check, pad_baseline, sample_words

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


def _y_of_symbols(sym, t_first, t):
    """A slicer input holding sym[j] volts around t_first + j*UI."""
    j = np.clip(np.round((t - t_first) / UI).astype(int), 0, len(sym) - 1)
    return np.asarray(sym, float)[j]


def test_err_check_known_answer_and_slip():
    rng = np.random.default_rng(7)
    sym = rng.choice([-0.2, -0.1, 0.1, 0.25], size=200)
    t = np.arange(0, 110e-9, 5e-12)
    t_first = 1e-9
    y = _y_of_symbols(sym, t_first, t)
    thr = 0.15
    first = 5
    n_words = 20
    right = np.array([sym[first + 8 * w + 2] > thr for w in range(n_words)])
    checked, mism = err_check(right, first, t_first, UI, t, y, thr)
    assert checked == n_words and mism == 0
    # err_s taken from the q3 bit (a one-bit slip) must show mismatches
    slip = np.array([sym[first + 8 * w + 3] > thr for w in range(n_words)])
    _, mism2 = err_check(slip, first, t_first, UI, t, y, thr)
    assert mism2 >= 3
    # an err_s stuck at 0 must show mismatches where y is above the threshold
    _, mism3 = err_check(np.zeros(n_words, bool), first, t_first, UI, t, y, thr)
    assert mism3 == int(right.sum()) and mism3 > 0


def test_err_check_steady_bits_only():
    # sent 0 1 1 0 0 ...: with sent given, only bits equal to the one before are checked
    t = np.arange(0, 20e-9, 5e-12)
    sent = np.array([0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 1])
    y = _y_of_symbols(0.3 * (2.0 * sent - 1.0), 1e-9, t)
    err = [sent[8 * w + 2] == 1 for w in range(2)]          # bits 2 and 10: both 1 after a 1
    assert err_check(err, 0, 1e-9, UI, t, y, 0.0, sent=sent) == (2, 0)
    sent2 = sent.copy()
    sent2[1] = 0                                            # bit 2 now follows a 0: skipped
    assert err_check(err, 0, 1e-9, UI, t, y, 0.0, sent=sent2) == (1, 0)
    with pytest.raises(WordsError):
        err_check(err, 0, 1e-9, UI, t, y, 0.0, sent=sent[:5])


def test_err_check_margin_skips_unclear_bits():
    t = np.arange(0, 20e-9, 5e-12)
    y = np.full_like(t, 0.155)                  # 5 mV above a 150 mV threshold: inside the margin
    checked, mism = err_check([True, False], 0, 1e-9, UI, t, y, 0.15)
    assert checked == 0 and mism == 0


def test_err_check_outside_wave_fails():
    t = np.arange(0, 5e-9, 5e-12)
    with pytest.raises(WordsError):
        err_check([True] * 4, 0, 1e-9, UI, t, t * 0, 0.1)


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
