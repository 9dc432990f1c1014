"""The lane bench's arithmetic on its PRBS run, as functions with known-answer tests (review G4).

- energy_by_block: energy per bit of every supply of the lane and of the bias, and their sum;
- h1_applied: the unrolled threshold's h1 from the two data slicers' measured thresholds;
- cursors_ls: the main cursor, h1 and the rest at the sampling instants, by least squares on the
  bits sent (what the transistors' own y holds, whatever the budget predicted);
- dfe_check: each data slicer's decision against y and its own threshold, q against the slicer
  the previous bit selects, and the threshold pair against the measured h1 (reviews G1, W9).
Times in seconds, voltages in volts unless a name says mV.
"""
from collections import namedtuple

import numpy as np

from .decks import SUPPLIES
from .energy import energy_table


class LanePostError(ValueError):
    """Missing, mismatched or too short inputs."""


BLOCKS = tuple(SUPPLIES) + ("bias",)


def energy_by_block(get, t, vdd, t0, t1, bitrate):
    """{block: {'mW', 'pJ_per_bit'}, 'total': ...} over [t0, t1] for every supply and the bias.

    get(name) returns a vector of the run (nattap.raw.Raw.get); the supplies are the sources
    v<supply> of nattap.decks.bench and the bias supply vvdd_bias, all at vdd.
    """
    sources = {s: (get(f"i(v{s})"), vdd) for s in SUPPLIES}
    sources["bias"] = (get("i(vvdd_bias)"), vdd)
    table = energy_table(t, sources, t0, t1, bitrate)
    missing = [b for b in BLOCKS if b not in table]
    if missing:
        raise LanePostError(f"energy table lacks {missing}")
    return table


def h1_applied(thr_a, thr_b):
    """h1 (same unit) that a pair of speculative slicers applies: half their threshold difference."""
    return (float(thr_a) - float(thr_b)) / 2.0


Cursors = namedtuple("Cursors", "h0 h1 pre post rest_abs residual_rms")
Cursors.__doc__ = """h0, h1 (V); pre: cursors before the main one (nearest first); post: after h1;
rest_abs: sum of |cursor| over all but h0 and h1; residual_rms: rms misfit of the model (V)."""


def cursors_ls(y_samples, bits, n_pre=2, n_post=12):
    """Least-squares cursors of y_k = c + sum_n h_n s_{k-n}, s = 2 bit - 1, n = -n_pre..n_post.

    y_samples[k] is y at the sampling instant of bits[k]; rows whose window leaves the bits
    are dropped. Needs at least four times as many rows as unknowns.
    """
    y = np.asarray(y_samples, float)
    b = np.asarray(bits)
    if y.ndim != 1 or b.ndim != 1 or y.size != b.size:
        raise LanePostError(f"y and bits must be 1-D of one length, got {y.shape} and {b.shape}")
    if not np.all((b == 0) | (b == 1)) or not np.all(np.isfinite(y)):
        raise LanePostError("bits must be 0/1 and y finite")
    s = 2.0 * b - 1.0
    lags = np.arange(-n_pre, n_post + 1)
    rows = np.arange(n_post, y.size - n_pre)
    nun = lags.size + 1
    if rows.size < 4 * nun:
        raise LanePostError(f"{rows.size} usable samples for {nun} unknowns: too few")
    a = np.column_stack([s[rows - n] for n in lags] + [np.ones(rows.size)])
    coef, *_ = np.linalg.lstsq(a, y[rows], rcond=None)
    res = y[rows] - a @ coef
    h = coef[:-1]
    i0 = n_pre
    return Cursors(float(h[i0]), float(h[i0 + 1]), h[:i0][::-1].copy(), h[i0 + 2:].copy(),
                   float(np.abs(h).sum() - abs(h[i0]) - abs(h[i0 + 1])),
                   float(np.sqrt(np.mean(res ** 2))))


DfeCheck = namedtuple("DfeCheck", "slicer_checked slicer_mismatch chain_checked chain_mismatch "
                                  "pair_mismatch")


def dfe_check(y_at, qa_at, qb_at, phase, rx_bits, thr, h1_meas, step, guard=0.010):
    """Check the speculative DFE at work, bit by bit.

    For each compared bit k (arrays of one length):
      y_at[k]   y at bit k's sampling instant;
      qa_at[k], qb_at[k]  the SR outputs (0/1) of that phase's A and B slicers for that decision;
      phase[k]  'e' or 'o';
      rx_bits[k] the lane's output bit (bit k-1 is the previous one).
    thr: {'e': (thr_a, thr_b), 'o': (thr_a, thr_b)} each slicer's measured threshold (V);
    h1_meas: the h1 of the transistors' y (V), step: the data DAC's step at the slicers (V).
    Counts:
      slicer: qa (qb) against y > thr_a (thr_b) wherever y is more than `guard` from it;
      chain: rx_bits[k] against qa_at[k] if rx_bits[k-1] else qb_at[k], from the second bit;
      pair: for each phase, thr_a - thr_b must carry the sign of h1_meas (when |h1_meas| is
      over two steps) and equal 2 h1_meas within two steps plus 20 % (the training's own
      error: the step ratio it assumes, review W3, and the LMS spread, W4); one count a phase
      that fails.
    """
    y = np.asarray(y_at, float)
    qa = np.asarray(qa_at).astype(int)
    qb = np.asarray(qb_at).astype(int)
    ph = np.asarray(phase)
    rx = np.asarray(rx_bits).astype(int)
    n = y.size
    if not (qa.size == qb.size == ph.size == rx.size == n) or n < 2:
        raise LanePostError("dfe_check: inputs of unequal length or fewer than 2 bits")
    if not set(np.unique(ph)) <= {"e", "o"}:
        raise LanePostError(f"dfe_check: phases must be 'e' or 'o', got {set(np.unique(ph))}")
    for p in ("e", "o"):
        if p not in thr or len(thr[p]) != 2:
            raise LanePostError(f"dfe_check: no threshold pair for phase {p!r}")
    if not step > 0:
        raise LanePostError(f"dfe_check: step must be > 0, got {step}")
    ta = np.array([thr[p][0] for p in ph])
    tb = np.array([thr[p][1] for p in ph])
    checked = mism = 0
    for q, t_ in ((qa, ta), (qb, tb)):
        clear = np.abs(y - t_) > guard
        checked += int(clear.sum())
        mism += int(np.sum(clear & (q != (y > t_))))
    want = np.where(rx[:-1] == 1, qa[1:], qb[1:])
    chain_mism = int(np.sum(rx[1:] != want))
    pair = 0
    for p in ("e", "o"):
        d = thr[p][0] - thr[p][1]
        if abs(h1_meas) > 2 * step and np.sign(d) != np.sign(h1_meas):
            pair += 1
        elif abs(d - 2 * h1_meas) > 2 * step + 0.2 * abs(2 * h1_meas):
            pair += 1
    return DfeCheck(checked, mism, n - 1, chain_mism, pair)
