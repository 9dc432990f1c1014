"""What the lane bench reads at the deserialiser's outputs and at the pads.

- sample_words: q[7:0] sampled at every clk125 edge, rising and falling (the logic's gearbox
  captures on both); q0 is the word's earliest bit.
- err_thr_check: the error slicer's own decision (its SR latch's output) on every bit it decides,
  against y at that bit's sampling instant and E's measured threshold; the largest |y - threshold|
  among the decisions that disagree (review H17);
- err_thr_shift: the one offset of that threshold that leaves the fewest disagreements (the centre
  of the best interval): how far the lane's E decides from its measured threshold;
- err_s_chain: err_s of each word against E's own decision on the bit on q2 of that word (the
  deserialiser's path of the error bit).
- pad_baseline: the mean pad differential over exactly one PRBS7 period (127 UI), less the
  pattern's own share (PRBS7 has one more one than zeros in a period, so its mean is the mean
  absolute swing over 127): what is left is the AC coupling's baseline (review R4).
Times in seconds, voltages in volts.
"""
from collections import namedtuple

import numpy as np

from .phase import crossings


class WordsError(ValueError):
    """Missing, mismatched or too short waves, or no clock edge in the window."""


def _wave(t, v, what):
    t = np.asarray(t, float)
    v = np.real(np.asarray(v)).astype(float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WordsError(f"{what}: wave of shape {v.shape} against time {t.shape}")
    return v


def sample_words(t, qs, clk, level, t0, t1):
    """Words (ints, bit i = q_i) sampled at every clk edge (both senses) inside [t0, t1].

    qs: the eight waves q0..q7 on t; clk: clk125 on t; level: the logic threshold (V).
    Returns (edge_times, words).
    """
    if len(qs) != 8:
        raise WordsError(f"need eight q waves, got {len(qs)}")
    c = _wave(t, clk, "clk125")
    qv = [_wave(t, q, f"q{i}") for i, q in enumerate(qs)]
    edges = np.sort(np.concatenate([crossings(t, c, level, True), crossings(t, c, level, False)]))
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size == 0:
        raise WordsError(f"no clk125 edge between {t0:.4g} and {t1:.4g} s")
    bits = np.array([np.interp(edges, t, q) > level for q in qv])
    words = (bits * (1 << np.arange(8))[:, None]).sum(axis=0).astype(np.int64)
    return edges, words


ErrThr = namedtuple("ErrThr", "decisions disagreements largest_v")
ErrThr.__doc__ = """decisions: bits compared; disagreements: decisions that differ from y > threshold;
largest_v: the largest |y - threshold| (V) among those (0.0 when none)."""


def _decisions(e_dec, y_at):
    e = np.asarray(e_dec)
    y = np.asarray(y_at, float)
    if e.ndim != 1 or y.ndim != 1 or e.size != y.size or e.size == 0:
        raise WordsError(f"decisions and y must be 1-D of one non-zero length, got {e.shape} and {y.shape}")
    if not np.all((e == 0) | (e == 1)):
        raise WordsError("decisions must be 0/1 (or bool)")
    if not np.all(np.isfinite(y)):
        raise WordsError("y holds a value that is not finite")
    return e.astype(bool), y


def err_thr_check(e_dec, y_at, threshold):
    """E's decisions e_dec[k] (0/1) against y_at[k] > threshold, on every bit given.

    Returns ErrThr; every bit counts, however near the threshold (no margin, no pattern filter).
    """
    e, y = _decisions(e_dec, y_at)
    if not np.isfinite(threshold):
        raise WordsError(f"threshold {threshold!r} is not finite")
    off = e != (y > threshold)
    largest = float(np.max(np.abs(y[off] - threshold))) if off.any() else 0.0
    return ErrThr(int(e.size), int(off.sum()), largest)


def err_thr_shift(e_dec, y_at, threshold):
    """(shift_v, disagreements): the offset d for which e_dec against y_at > threshold + d leaves
    the fewest disagreements, and that number. d is the centre of the best interval between two
    neighbouring values of y - threshold; ties between intervals go to the one nearest d = 0.
    A set of decisions all one way has no interval that bounds d and raises WordsError.
    """
    e, y = _decisions(e_dec, y_at)
    if e.all() or not e.any():
        raise WordsError("every decision is the same: the threshold's shift is not bounded")
    v = np.sort(np.unique(y - threshold))
    cuts = (v[:-1] + v[1:]) / 2 if v.size > 1 else v.copy()
    best = None
    for c in cuts:
        n = int(np.sum(e != (y - threshold > c)))
        key = (n, abs(c))
        if best is None or key < best[0]:
            best = (key, float(c))
    return best[1], best[0][0]


def err_s_chain(err_bits, e_by_bit, first_bit, bit=2):
    """err_s of each word against E's own decision on its bit.

    err_bits[w]: err_s captured with word w, whose first bit is symbol first_bit + 8 w; its error
    bit is symbol first_bit + 8 w + bit. e_by_bit: {symbol: E's decision (0/1)} for the symbols
    E decided. Returns (checked, mismatches); a word whose bit E has no decision for raises.
    """
    checked = mism = 0
    for w, got in enumerate(np.asarray(err_bits, bool)):
        j = first_bit + 8 * w + bit
        if j not in e_by_bit:
            raise WordsError(f"word {w}: E has no decision for its bit {j}")
        checked += 1
        mism += int(bool(got) != bool(e_by_bit[j]))
    if checked == 0:
        raise WordsError("no word to check")
    return checked, mism


def pad_baseline(t, pad, t_from, ui):
    """Baseline (V) of the pad differential over the PRBS7 period [t_from, t_from + 127 ui]."""
    v = _wave(t, pad, "pad")
    t_to = t_from + 127 * ui
    if t_from < t[0] or t_to > t[-1]:
        raise WordsError(f"pad window {t_from:.4g}..{t_to:.4g} s outside the wave")
    tw = np.concatenate(([t_from], t[(t > t_from) & (t < t_to)], [t_to]))
    vw = np.interp(tw, t, v)
    span = t_to - t_from
    mean = float(np.trapezoid(vw, tw) / span)
    swing = float(np.trapezoid(np.abs(vw - mean), tw) / span)
    return mean - swing / 127
