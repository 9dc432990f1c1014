"""Peak distortion of the one-tap, loop-unrolled DFE eye, for every FIR and phase at once.

For a linear pulse y(t) at the slicer input (one full symbol), sampled at the phase tau:

    p_n     = y(tau + n UI)                                   every cursor, to the pulse's end
    q_n     = c(-1) p_(n+1) + c(0) p_n + c(1) p_(n-1)         the transmitter's FIR
    h0, h1  = q_0, q_1          D = sum over n not in {0, 1} of |q_n|     (ISI beyond h1)

The CTLE compresses its output, y = f(y_lin) = ysat tanh(y_lin / ysat) (the model's equation), so
the inner edges of the eye of the slicer that follows a 1 (threshold +t) are f(h0 + h1 - D) and
-f(h0 - h1 - D), and of the slicer that follows a 0 (threshold -t) the same mirrored: both eyes
have the half height and centre

    half = (f(h0 + h1 - D) + f(h0 - h1 - D)) / 2,    t_c = (f(h0 + h1 - D) - f(h0 - h1 - D)) / 2

(linear: half = h0 - D, t_c = h1). The logic's LMS sets the threshold from the mean levels,
t = (f(h0 + h1) - f(h0 - h1)) / 2, so |t - t_c| is lost. The vertical margin is

    half - |t - t_c|                   placement of the threshold (compression)
         - step/2 + clip               the data DAC at trim +- t: half its local step, and what
                                       lies beyond its reach (from the threshold tables)
         - |t| |ratio / R - 1|         the LMS's step ratio R, one value for all corners
         - spread                      the LMS's h1 spread (the logic bench's figure)
         - offset                      the residual slicer offset after trim
         - v_late                      the overdrive whose decision comes too late
         - Q(BER) sigma_n              the noise at y

h1 may have either sign. The error slicer must reach the level f(h0 + |h1|) that the LMS tracks.
The threshold is set once, at the chosen phase: at other phases (the jitter's, the eye's width)
the margin is taken with it held (margin_fixed).
Voltages in volts, times in seconds.
"""
from dataclasses import dataclass

import numpy as np
from scipy.ndimage import minimum_filter1d

from . import BudgetError

DATA_SLICERS = (0, 1, 2, 3)          # a_e, b_e, a_o, b_o in the tables' order
A_SLICERS = (0, 2)                   # threshold trim + t (after a 1)
ERR_SLICER = 4


def compress(v, ysat):
    """The CTLE's output compression f(v) = ysat tanh(v / ysat)."""
    return ysat * np.tanh(np.asarray(v, dtype=float) / ysat)


def cursor_matrix(y, i_phase, spb):
    """p[j, m] = y[i_phase[j] + (m - m0) spb] for every cursor inside y, with one zero cursor more
    at each end (so that the FIR can reach past them). Returns (p, m0): m0 is the main cursor's
    column."""
    y = np.asarray(y, dtype=float)
    i_phase = np.asarray(i_phase, dtype=int)
    if y.ndim != 1 or y.size < 4 * spb or not np.all(np.isfinite(y)):
        raise BudgetError(f"the pulse must be finite and at least 4 UI long, got {y.size} samples")
    if i_phase.min() < 0 or i_phase.max() >= y.size:
        raise BudgetError("a phase lies outside the pulse")
    n_pre = int(i_phase.min() // spb)
    n_post = int((y.size - 1 - i_phase.max()) // spb)
    n = np.arange(-n_pre - 1, n_post + 2)
    idx = i_phase[:, None] + spb * n[None, :]
    ok = (idx >= 0) & (idx < y.size)
    p = np.where(ok, y[np.clip(idx, 0, y.size - 1)], 0.0)
    return p, n_pre + 1


def shape(p, firs):
    """q[f, j, n] for the FIRs (F x 3: c(-1), c(0), c(1)) on cursor matrix p (P x (N + 2)); the
    main cursor's column moves from m0 to m0 - 1."""
    firs = np.asarray(firs, dtype=float).reshape(-1, 3)
    return (firs[:, 0, None, None] * p[None, :, 2:] + firs[:, 1, None, None] * p[None, :, 1:-1]
            + firs[:, 2, None, None] * p[None, :, :-2])


def local_step(table, index, half_span):
    """A threshold table's mean step (V a code) over index +- half_span, kept inside the table.
    Raises BudgetError when that leaves no span."""
    lo, hi = max(0, index - half_span), min(len(table) - 1, index + half_span)
    if hi <= lo:
        raise BudgetError(f"no span of the table around index {index}")
    return float((table[hi] - table[lo]) / (hi - lo))


class Dac:
    """The data slicers' thresholds against code, seen from their trim codes.

    Each data slicer is trimmed to the code whose threshold is nearest the CTLE's offset (what
    offset_cal finds with the input shorted); its threshold then moves by d(n) = thr(trim + n) -
    thr(trim). The reach is cut by `headroom` at both ends (the trim of a slicer whose own offset
    lies at the plan's edge). The slicer after a 1 needs d = +t, the slicer after a 0 d = -t."""

    def __init__(self, thr_v, ctle_offset_v=0.0, headroom_v=0.0):
        thr = np.asarray(thr_v, dtype=float)
        if thr.shape != (5, 256) or not np.all(np.isfinite(thr)) or np.any(np.diff(thr, axis=1) <= 0):
            raise BudgetError("threshold tables must be 5 x 256, finite and rising with the code")
        if not headroom_v >= 0:
            raise BudgetError(f"headroom must be >= 0, got {headroom_v}")
        self.trim = [int(np.argmin(np.abs(thr[s] - ctle_offset_v))) - 128 for s in range(5)]
        self.d = [thr[s] - thr[s, self.trim[s] + 128] for s in range(5)]
        self.up = [float(d[-1]) - headroom_v for d in self.d]
        self.down = [float(d[0]) + headroom_v for d in self.d]
        self.headroom_v = headroom_v

    def error(self, t):
        """Worst over the four data slicers of (clip beyond the reach + half the local step) for
        thresholds t (any shape) applied as trim + t (after a 1) and trim - t (after a 0)."""
        t = np.asarray(t, dtype=float)
        worst = np.zeros_like(t)
        for s in DATA_SLICERS:
            want = t if s in A_SLICERS else -t
            d = self.d[s]
            clip = np.maximum(0.0, np.maximum(want - self.up[s], self.down[s] - want))
            got = np.clip(want, self.down[s], self.up[s])
            mids = 0.5 * (d[:-1] + d[1:])
            step = np.interp(got, mids, np.diff(d))
            worst = np.maximum(worst, clip + 0.5 * step)
        return worst

    def step_at(self, t):
        """Largest local step (V) of the four data slicers at trim +- t."""
        t = np.asarray(t, dtype=float)
        out = np.zeros_like(t)
        for s in DATA_SLICERS:
            want = np.clip(t if s in A_SLICERS else -t, self.down[s], self.up[s])
            d = self.d[s]
            out = np.maximum(out, np.interp(want, 0.5 * (d[:-1] + d[1:]), np.diff(d)))
        return out

    @property
    def err_up(self):
        """The error slicer's reach above its trim (less the headroom)."""
        return self.up[ERR_SLICER]

    def err_step(self, half_span=8):
        """The error slicer's mean step (V a code) over its trim +- half_span codes."""
        return local_step(self.d[ERR_SLICER], self.trim[ERR_SLICER] + 128, half_span)

    @property
    def data_reach(self):
        """(lowest, highest) t that every data slicer reaches (t after a 1, -t after a 0)."""
        lo = max(max(self.down[s] for s in A_SLICERS), max(-self.up[s] for s in (1, 3)))
        hi = min(min(self.up[s] for s in A_SLICERS), min(-self.down[s] for s in (1, 3)))
        return lo, hi


@dataclass
class Terms:
    """The budget's voltage terms that do not come from the pulse (volts, except q_ber, ratio_err)."""
    ysat_v: float
    noise_v: float          # sigma at y of the CTLE code
    q_ber: float            # Q(BER) of the target error rate
    offset_v: float         # residual slicer offset after trim
    lms_spread_v: float     # the LMS's h1 spread
    ratio_err: float        # |ratio_corner / R - 1|
    late_v: float           # overdrive below which a decision is late

    def check(self):
        for k, v in self.__dict__.items():
            if not np.isfinite(v) or v < 0:
                raise BudgetError(f"term {k} must be finite and >= 0, got {v!r}")
        if self.ysat_v <= 0:
            raise BudgetError("ysat_v must be positive")


def late_overdrive(t0_s, tau_s, vref_v, t_avail_s):
    """The overdrive v at which the decision time t0 + tau ln(vref / v) equals t_avail."""
    for name, v in (("t0_s", t0_s), ("tau_s", tau_s), ("vref_v", vref_v), ("t_avail_s", t_avail_s)):
        if not (np.isfinite(v) and v > 0):
            raise BudgetError(f"decision: {name} must be positive, got {v!r}")
    return float(vref_v * np.exp(-(t_avail_s - t0_s) / tau_s))


def eye(q, m0, dac, terms):
    """The peak-distortion eye of shaped cursors q (..., N), main cursor at column m0.

    Returns a dict of arrays over q's leading axes: h0, h1 (linear), isi (D), half, t (the LMS's
    threshold), and the terms place, dac, ratio (V), margin_det (without the noise) and margin
    (with Q sigma_n), and err_level = f(h0 + |h1|)."""
    terms.check()
    q = np.asarray(q, dtype=float)
    if q.shape[-1] < m0 + 2 or m0 < 0:
        raise BudgetError("the cursors do not hold the main cursor and h1")
    h0 = q[..., m0]
    h1 = q[..., m0 + 1]
    isi = np.abs(q).sum(axis=-1) - np.abs(h0) - np.abs(h1)
    ys = terms.ysat_v
    hi = compress(h0 + h1 - isi, ys)
    lo = compress(h0 - h1 - isi, ys)
    half = 0.5 * (hi + lo)
    t_c = 0.5 * (hi - lo)
    t = 0.5 * (compress(h0 + h1, ys) - compress(h0 - h1, ys))
    place = np.abs(t - t_c)
    e_dac = dac.error(t)
    ratio = np.abs(t) * terms.ratio_err
    margin_det = (half - place - e_dac - ratio - terms.lms_spread_v - terms.offset_v - terms.late_v)
    return {"h0": h0, "h1": h1, "isi": isi, "half": half, "t": t, "t_c": t_c, "place": place,
            "dac": e_dac, "ratio": ratio, "margin_det": margin_det,
            "margin": margin_det - terms.q_ber * terms.noise_v,
            "err_level": compress(h0 + np.abs(h1), ys)}


def margin_fixed(e, t_fixed, dac, terms):
    """The deterministic margin over the phases of eye e (arrays F x P) with each row's threshold
    held at t_fixed[f] (the LMS's value at the chosen phase): away from that phase the pulse's own
    h1 moves and the held threshold no longer sits at the eye's centre."""
    t_fixed = np.asarray(t_fixed, dtype=float)
    return (e["half"] - np.abs(t_fixed[:, None] - e["t_c"]) - dac.error(t_fixed)[:, None]
            - np.abs(t_fixed)[:, None] * terms.ratio_err - terms.lms_spread_v - terms.offset_v
            - terms.late_v)


def window_min(m, k):
    """min of m over +-k samples along the last axis (the edge values repeat beyond the ends)."""
    k = int(k)
    if k < 0:
        raise BudgetError("the jitter window must not be negative")
    if k == 0:
        return np.asarray(m, dtype=float)
    return minimum_filter1d(np.asarray(m, dtype=float), size=2 * k + 1, axis=-1, mode="nearest")


def widest_run(m):
    """The widest run of m > 0 along a 1-D phase axis: (width, centre) in samples, the edges
    found where m, linear between samples, crosses zero (or the ends of the axis). No open sample:
    (0.0, index of the largest m)."""
    m = np.asarray(m, dtype=float)
    if m.ndim != 1 or m.size < 2 or not np.all(np.isfinite(m)):
        raise BudgetError("the margin against phase must be a finite 1-D array")
    pos = m > 0
    if not pos.any():
        return 0.0, float(np.argmax(m))
    edges = np.diff(np.concatenate(([0], pos.astype(int), [0])))
    starts = np.nonzero(edges == 1)[0]
    ends = np.nonzero(edges == -1)[0] - 1
    best = None
    for a, b in zip(starts, ends):
        left = float(a) if a == 0 else a - 1 + m[a - 1] / (m[a - 1] - m[a])
        right = float(b) if b == m.size - 1 else b + m[b] / (m[b] - m[b + 1])
        if best is None or right - left > best[0] + 1e-9:
            best = (right - left, 0.5 * (left + right))
    return best
