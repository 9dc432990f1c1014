"""DFE-corrected eye at the slicer input.

For a one-tap DFE with tap h1 (volts), the slicer sees y(t) less the feedback of the
previous decision: e_k(tau) = y(t0 + k*ui + tau) - h1 * (2*bits[k-1] - 1). The eye
height at phase tau is the lowest corrected one less the highest corrected zero;
the width is the run of phases with an open eye around the best phase.
Times in seconds, voltages in volts.
"""

from collections import namedtuple

import numpy as np


class EyeError(ValueError):
    """Mismatched or too short inputs, a window outside the wave, or a one-sided pattern."""


Eye = namedtuple("Eye", "height width_ui centre_s heights")
Eye.__doc__ = """height: best eye height (V); width_ui: width of the open run around it (UI);
centre_s: middle of that run, offset from the nominal centres (s); heights: height (V) at
each phase of linspace(-ui/2, ui/2, n_phase)."""


def _check(t, y, bits, ui, n_phase):
    t = np.asarray(t, dtype=float)
    y = np.real(np.asarray(y)).astype(float)
    b = np.asarray(bits)
    if t.ndim != 1 or t.shape != y.shape:
        raise EyeError(f"t and y must be 1-D of one length, got {t.shape} and {y.shape}")
    if t.size < 2 or np.any(np.diff(t) < 0) or not np.all(np.isfinite(y)):
        raise EyeError("t must be non-decreasing with at least 2 points, y finite")
    if b.ndim != 1 or b.size < 8:
        raise EyeError(f"need at least 8 bits, got {b.size}")
    if not np.all((b == 0) | (b == 1)):
        raise EyeError("bits hold a value other than 0/1")
    if not ui > 0 or int(n_phase) < 3:
        raise EyeError(f"need ui > 0 and n_phase >= 3, got {ui}, {n_phase}")
    return t, y, b.astype(int)


def dfe_eye(t, y, t0, ui, bits, h1, n_phase=101):
    """Measure the DFE-corrected eye of y(t) (V) against the true bits.

    bits[k] is centred nominally at t0 + k*ui; bits from k = 1 are measured, each
    corrected by h1 times the sign of bits[k-1]. y is interpolated linearly at the
    sampling times. The width's edges are where the height, linear between two
    phases, crosses zero (or the ends of [-ui/2, ui/2] if it stays open there).
    """
    t, y, b = _check(t, y, bits, ui, n_phase)
    taus = np.linspace(-ui / 2, ui / 2, int(n_phase))
    k = np.arange(1, b.size)
    ones, zeros = b[k] == 1, b[k] == 0
    if not ones.any() or not zeros.any():
        raise EyeError("the measured bits (k >= 1) need both ones and zeros")
    ts = t0 + k[:, None] * ui + taus[None, :]
    slack = 1e-9 * (t[-1] - t[0])          # rounding of the ends, not a real overrun
    if ts.min() < t[0] - slack or ts.max() > t[-1] + slack:
        raise EyeError(
            f"sampling window {ts.min():.4g}..{ts.max():.4g} s outside the wave "
            f"{t[0]:.4g}..{t[-1]:.4g} s")
    e = np.interp(ts, t, y) - h1 * (2.0 * b[k - 1] - 1.0)[:, None]
    heights = e[ones].min(axis=0) - e[zeros].max(axis=0)
    best = int(np.argmax(heights))
    width, centre = _open_run(taus, heights, best)
    return Eye(float(heights[best]), width / ui, centre, heights)


def _open_run(taus, h, best):
    """Width (s) and middle (s) of the run of h > 0 that holds index `best`."""
    if h[best] <= 0:
        return 0.0, float(taus[best])
    lo = best
    while lo > 0 and h[lo - 1] > 0:
        lo -= 1
    hi = best
    while hi < h.size - 1 and h[hi + 1] > 0:
        hi += 1
    left = taus[lo] if lo == 0 else _zero(taus[lo - 1], h[lo - 1], taus[lo], h[lo])
    right = taus[hi] if hi == h.size - 1 else _zero(taus[hi], h[hi], taus[hi + 1], h[hi + 1])
    return float(right - left), float((left + right) / 2)


def _zero(ta, ha, tb, hb):
    """Phase where the height, linear between two phases, crosses zero."""
    return ta + (tb - ta) * ha / (ha - hb)


def height_at(eye, tau_s, ui):
    """The eye's height (V) at phase tau_s from the nominal centres, linear between the phases of
    eye.heights (linspace(-ui/2, ui/2, n)). Raises EyeError outside that span."""
    h = np.asarray(eye.heights, dtype=float)
    taus = np.linspace(-ui / 2, ui / 2, h.size)
    if not (np.isfinite(tau_s) and taus[0] <= tau_s <= taus[-1]):
        raise EyeError(f"phase {tau_s!r} s is outside the eye's span of +-{ui / 2:.4g} s")
    return float(np.interp(tau_s, taus, h))


def dfe_gain(height_dfe, height_nodfe, h1, least_h1=5e-3):
    """The share of the first post-cursor's ISI that the DFE removes from the eye:

        gain = (H_dfe - H_nodfe) / (2 |h1|)

    H_dfe and H_nodfe: eye heights (V) of the same bits with and without the DFE (dfe_eye with the
    applied h1 and with 0), both at one phase (the lane takes the slicers' sampling instant:
    height_at); h1: the first post-cursor (V). 1 when the applied tap equals h1 on a
    wave whose only ISI is h1, 0 when the DFE does nothing, negative when it works the wrong way.
    Raises EyeError for a non-finite input or |h1| below least_h1 (no ISI to remove: the share
    means nothing)."""
    vals = (height_dfe, height_nodfe, h1)
    if not all(isinstance(v, (int, float, np.floating)) and np.isfinite(v) for v in vals):
        raise EyeError(f"eye heights and h1 must be finite numbers, got {vals!r}")
    if abs(h1) < least_h1:
        raise EyeError(f"|h1| = {abs(h1) * 1e3:.2f} mV is under {least_h1 * 1e3:g} mV: "
                       "no first post-cursor to remove")
    return float((height_dfe - height_nodfe) / (2 * abs(h1)))
