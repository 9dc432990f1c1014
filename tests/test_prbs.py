"""PRBS7 generation, stream comparison and word unpacking."""

import numpy as np
import pytest

from nattap.prbs import PrbsError, compare, prbs7, words_to_bits


def test_prbs7_is_x7_x6_1():
    b = prbs7(400).astype(int)
    assert b.dtype == np.int64 and prbs7(5).dtype == np.uint8
    n = np.arange(7, b.size)
    np.testing.assert_array_equal(b[n], b[n - 6] ^ b[n - 7])
    # from the all-ones register the first six outputs are 1 xor 1 = 0, then a 1
    np.testing.assert_array_equal(b[:8], [0, 0, 0, 0, 0, 0, 1, 0])


def test_prbs7_period_and_balance():
    b = prbs7(254)
    np.testing.assert_array_equal(b[:127], b[127:])
    assert b[:127].sum() == 64
    # maximal length: all 127 non-zero 7-bit windows occur once in a period
    ext = np.concatenate((b, b[:6]))[:133]
    words = {tuple(ext[k:k + 7]) for k in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words


def test_prbs7_seed():
    np.testing.assert_array_equal(prbs7(50, seed=0x35), prbs7(50, seed=0x35))
    a, c = prbs7(254), prbs7(127, seed=0x35)
    assert not np.array_equal(a[:127], c)
    assert compare(a, c).errors == 0          # another seed is a shift of one cycle
    for bad in (0, 128, -1):
        with pytest.raises(PrbsError, match="seed"):
            prbs7(10, seed=bad)


def test_compare_finds_lag_and_counts_every_bit():
    sent = prbs7(300)
    rx = sent[37:37 + 127].copy()
    assert compare(sent, rx) == (0, 127, 37)
    rx[[0, 60, 126]] ^= 1                      # first, middle and last bits wrong
    assert compare(sent, rx) == (3, 127, 37)


def test_compare_inverted_shows_errors():
    sent = prbs7(300)
    res = compare(sent, 1 - sent[10:137])
    assert res.errors >= 60 and res.bits == 127


def test_compare_tie_takes_smallest_lag():
    sent = prbs7(127 * 3)
    assert compare(sent, sent[5:132]).lag == 5


@pytest.mark.parametrize("first_worse", [True, False])
def test_compare_picks_fewer_errors_either_order(first_worse):
    rng = np.random.default_rng(1)
    pat = prbs7(127, seed=0x21)
    two, one = pat.copy(), pat.copy()
    two[[3, 90]] ^= 1
    one[[50]] ^= 1
    a, b = (two, one) if first_worse else (one, two)
    sent = np.concatenate((rng.integers(0, 2, 10), a, rng.integers(0, 2, 40), b,
                           rng.integers(0, 2, 5))).astype(np.uint8)
    res = compare(sent, pat)
    assert res.errors == 1
    assert res.lag == (10 + 127 + 40 if first_worse else 10)


def test_compare_max_lag_limits_search():
    sent = prbs7(300)
    assert compare(sent, sent[20:147], max_lag=20).errors == 0
    assert compare(sent, sent[20:147], max_lag=19).errors > 40


def test_compare_bad_inputs():
    sent = prbs7(300)
    with pytest.raises(PrbsError, match="fewer than min_bits"):
        compare(sent, sent[:126])
    with pytest.raises(PrbsError, match="fewer than min_bits"):
        compare(sent, [], min_bits=0)
    with pytest.raises(PrbsError, match="no lag leaves room"):
        compare(sent[:130], sent[:131])
    with pytest.raises(PrbsError, match="other than 0/1"):
        compare(sent, np.where(np.arange(127) == 4, 2, sent[:127]))
    with pytest.raises(PrbsError, match="other than 0/1"):
        compare(sent * 3, sent[:127])
    with pytest.raises(PrbsError, match="max_lag"):
        compare(sent, sent[:127], max_lag=-1)


def test_words_to_bits_q0_first():
    np.testing.assert_array_equal(words_to_bits([0x01]), [1, 0, 0, 0, 0, 0, 0, 0])
    np.testing.assert_array_equal(words_to_bits([0x80, 0x03]),
                                  [0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0])
    bits = prbs7(160)
    words = [int(sum(int(b) << j for j, b in enumerate(bits[i:i + 16])))
             for i in range(0, 160, 16)]
    np.testing.assert_array_equal(words_to_bits(words, width=16), bits)


def test_words_to_bits_bad():
    with pytest.raises(PrbsError, match="outside 0..255"):
        words_to_bits([256])
    with pytest.raises(PrbsError, match="outside"):
        words_to_bits([-1])
    with pytest.raises(PrbsError, match="integers"):
        words_to_bits([1.5])
    with pytest.raises(PrbsError, match="width"):
        words_to_bits([1], width=0)
