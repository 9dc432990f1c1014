"""Edge times and sampling-phase error. Times in seconds, voltages in volts."""

import numpy as np


class PhaseError(ValueError):
    """Mismatched or too short waves, a time axis that goes back, or a bad UI."""


def crossings(t, v, level, rising=True):
    """Times (s) where v(t) crosses `level` (V), interpolated linearly between samples.

    A rising crossing is a step from below the level to at-or-above it; a falling
    one from at-or-above to below. Returns an empty array when there is none.
    """
    t = np.asarray(t, dtype=float)
    v = np.real(np.asarray(v)).astype(float)
    if t.ndim != 1 or t.shape != v.shape:
        raise PhaseError(f"t and v must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise PhaseError(f"need at least 2 points, got {t.size}")
    if np.any(np.diff(t) < 0) or not np.all(np.isfinite(v)):
        raise PhaseError("t must be non-decreasing and v finite")
    above = v >= level
    step = above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]
    i = np.nonzero(step)[0]
    v0, v1 = v[i], v[i + 1]
    return t[i] + (level - v0) * (t[i + 1] - t[i]) / (v1 - v0)


def phase_error_ui(t_sample, t_centre, ui):
    """(t_sample - t_centre) / ui wrapped into [-0.5, 0.5): positive is a late sample."""
    if not ui > 0:
        raise PhaseError(f"ui must be > 0 s, got {ui}")
    x = (np.asarray(t_sample, dtype=float) - np.asarray(t_centre, dtype=float)) / ui
    w = x - np.floor(x + 0.5)
    w = np.where(w >= 0.5, w - 1.0, np.where(w < -0.5, w + 1.0, w))
    return float(w) if w.ndim == 0 else w
