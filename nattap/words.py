"""What the lane bench reads at the deserialiser's outputs and at the pads.

- sample_words: q[7:0] sampled at every clk125 edge, rising and falling (the logic's gearbox
  captures on both); q0 is the word's earliest bit.
- err_check: err_s belongs to the bit on q2 of its word; it is compared with the sign of the
  slicer input at that bit's sampling instant, wherever that input is clear of the error
  threshold by a margin.
- pad_baseline: the mean pad differential over exactly one PRBS7 period (127 UI), less the
  pattern's own share (PRBS7 has one more one than zeros in a period, so its mean is the mean
  absolute swing over 127): what is left is the AC coupling's baseline (review R4).
Times in seconds, voltages in volts.
"""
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


def err_check(err_bits, first_bit, t_first, ui, t, y, threshold, margin=0.015, bit=2, sent=None):
    """Compare err_s of each word with the sign of y at its bit's sampling instant.

    err_bits[w]: err_s captured with word w; the first bit of word 0 is symbol first_bit, whose
    sampling instant is t_first + first_bit * ui (so symbol j is sampled at t_first + j ui).
    err_s of word w belongs to symbol first_bit + 8 w + bit. Returns (checked, mismatches); a
    word is checked only where |y - threshold| > margin. sent: the bits sent (symbol j is
    sent[j]); when given, a word whose bit differs from the one before it is not checked: y is
    then still moving at the sampling instant, and the StrongARM's aperture (after ck_e's
    crossing, not yet in the clock path's delay) moves the value it decides on by more than the
    margin.
    """
    yv = _wave(t, y, "y")
    checked = mism = 0
    for w, e in enumerate(np.asarray(err_bits, bool)):
        j = first_bit + 8 * w + bit
        if sent is not None:
            if j < 1 or j >= len(sent):
                raise WordsError(f"word {w}: its bit {j} is outside the bits sent")
            if sent[j] != sent[j - 1]:
                continue
        ts = t_first + j * ui
        if ts < t[0] or ts > t[-1]:
            raise WordsError(f"word {w}: its err_s bit at {ts:.4g} s is outside the wave")
        v = float(np.interp(ts, t, yv))
        if abs(v - threshold) > margin:
            checked += 1
            mism += int(bool(e) != (v > threshold))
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
