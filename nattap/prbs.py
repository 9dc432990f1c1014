"""PRBS7 generation and bit-for-bit comparison of a received stream.

PRBS7 is the maximal-length sequence of x^7 + x^6 + 1 (period 127, 64 ones and
63 zeros): each new bit is b[n] = b[n-6] xor b[n-7]. Bits are uint8 0/1 in time order.
"""

from collections import namedtuple

import numpy as np


class PrbsError(ValueError):
    """A bad seed, a stream too short to compare, or values other than 0/1."""


Compare = namedtuple("Compare", "errors bits lag")
Compare.__doc__ = """errors: bits that differ; bits: bits compared (all of `received`);
lag: index into `sent` of the first compared bit."""


def prbs7(n, seed=0x7F):
    """Return n bits of PRBS7 (x^7 + x^6 + 1) from the 7-bit register `seed`.

    The register holds the last seven bits, the newest in bit 0; each step shifts
    in and returns (bit 6 xor bit 5), i.e. b[n-7] xor b[n-6].
    """
    seed = int(seed)
    if not 0 < seed <= 0x7F:
        raise PrbsError(f"PRBS7 seed must be 1..127 (0 locks the register), got {seed}")
    n = int(n)
    if n < 0:
        raise PrbsError(f"bit count must be >= 0, got {n}")
    state = seed
    out = np.empty(n, dtype=np.uint8)
    for k in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[k] = bit
    return out


def _bits(x, what):
    arr = np.asarray(x)
    if arr.ndim != 1:
        raise PrbsError(f"{what} must be a 1-D bit stream, got shape {arr.shape}")
    if arr.size and not np.all((arr == 0) | (arr == 1)):
        bad = arr[(arr != 0) & (arr != 1)][0]
        raise PrbsError(f"{what} holds a value other than 0/1 ({bad!r})")
    return arr.astype(np.int64)


def compare(sent, received, min_bits=127, max_lag=None):
    """Compare `received` bit for bit with sent[lag : lag + len(received)].

    Every lag in 0..max_lag (default: as far as `sent` allows) is tried and the one
    with the fewest errors kept (ties: the smallest lag). No inversion is tried.

    This alignment cannot hide errors: every received bit is compared with a sent
    bit, whatever the lag; only the single offset between the two streams is chosen,
    so a wrong bit always counts, and a stream that matches no offset of the sent
    pattern (inverted, shifted in part, or noise) shows as about half its bits wrong.
    """
    s = _bits(sent, "sent")
    r = _bits(received, "received")
    n = r.size
    if n == 0 or n < min_bits:
        raise PrbsError(f"received stream has {n} bits, fewer than min_bits={min_bits}")
    room = s.size - n
    if max_lag is not None:
        if int(max_lag) < 0:
            raise PrbsError(f"max_lag must be >= 0, got {max_lag}")
        room = min(room, int(max_lag))
    if room < 0:
        raise PrbsError(
            f"no lag leaves room: {n} received bits against {s.size} sent")
    # errors(lag) = sum s_win + sum r - 2 * sum(s_win * r), exact in integers
    window = np.convolve(s, np.ones(n, dtype=np.int64), mode="valid")[: room + 1]
    agree = np.correlate(s, r, mode="valid")[: room + 1]
    errors = window + r.sum() - 2 * agree
    lag = int(np.argmin(errors))  # argmin returns the first, i.e. smallest, lag
    return Compare(int(errors[lag]), n, lag)


def words_to_bits(words, width=8):
    """Unpack words into a bit stream; bit 0 of each word is the earliest bit (q0 first)."""
    width = int(width)
    if not 1 <= width <= 62:
        raise PrbsError(f"word width must be 1..62, got {width}")
    w = np.asarray(words)
    if w.ndim != 1:
        raise PrbsError(f"words must be 1-D, got shape {w.shape}")
    if w.size == 0:
        return np.zeros(0, dtype=np.uint8)
    if not np.issubdtype(w.dtype, np.integer):
        raise PrbsError(f"words must be integers, got {w.dtype}")
    w = w.astype(np.int64)
    if w.min() < 0 or w.max() >= (1 << width):
        raise PrbsError(f"a word is outside 0..{(1 << width) - 1} for width {width}")
    shifts = np.arange(width, dtype=np.int64)
    return ((w[:, None] >> shifts) & 1).astype(np.uint8).ravel()
