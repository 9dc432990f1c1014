"""First-cut choice of the lane's settings from its own pulse responses at one corner.

This stands in for the real logic trained on the AMI model until those land: from the transistor
front end's pulse response at each CTLE code it picks the code, the transmitter FIR on the 2 % grid,
the sampling phase and h1, by a peak-distortion estimate of the one-tap-DFE eye:

    q_n      = c(-1) p(t + (n+1) T) + c(0) p(t + n T) + c(1) p(t + (n-1) T)      (FIR-shaped cursors)
    h0 = q_0,  h1 = q_1
    half eye = h0 - sum over n not in {0, 1} of |q_n|        (h1 cancelled by the unrolled DFE)

subject to 0 <= h1 <= 0.85 h0 (the unrolled threshold's range) and h0 <= H0MAX. The score is the
smallest half eye over the phases t - 0.1 UI, t, t + 0.1 UI, so that a wide eye wins over a sharp one.
"""
from dataclasses import dataclass

import numpy as np

H0MAX = 0.264          # V: the largest main cursor the threshold DAC is sized for (architecture.md)
H1_RATIO_MAX = 0.85    # the unrolled threshold covers h1 up to 0.85 h0
GRID = 0.02            # transmitter FIR grid


class FirstCutError(ValueError):
    """The pulse responses cannot give a setting (too short, no eye)."""


@dataclass
class Choice:
    code: int          # CTLE code
    taps: tuple        # (c(-1), c(0), c(1))
    t_main: float      # s: time of the main cursor in the pulse deck's time base
    h0: float          # V
    h1: float          # V
    half_eye: float    # V, peak distortion estimate at t_main
    cursors: np.ndarray  # q_n for n = -2 .. 8 at t_main


def fir_grid():
    """Every (c(-1), c(0), c(1)) on the 2 % grid with c(-1) in [-0.20, 0] and c(1) in [-0.30, 0]."""
    out = []
    for i in range(0, 11):
        for j in range(0, 16):
            cm1, c1 = -GRID * i, -GRID * j
            c0 = 1.0 - abs(cm1) - abs(c1)
            out.append((round(cm1, 2), round(c0, 2), round(c1, 2)))
    return out


def cursors(t, p, t_main, ui, n_pre=2, n_post=8):
    """Samples p(t_main + n ui) for n = -n_pre-1 .. n_post+1 (one more each side for the FIR)."""
    n = np.arange(-n_pre - 1, n_post + 2)
    ts = t_main + n * ui
    if ts[0] < t[0] or ts[-1] > t[-1]:
        raise FirstCutError("pulse response too short for the cursor window")
    return np.interp(ts, t, p)


def _score(cur, taps, n_pre=2):
    """Half eye and (h0, h1, shaped cursors n = -n_pre..n_post) for one FIR on raw cursors cur."""
    cm1, c0, c1 = taps
    # cur index i <-> n = i - n_pre - 1 ; shaped q_n = cm1 p_{n+1} + c0 p_n + c1 p_{n-1}
    q = cm1 * cur[2:] + c0 * cur[1:-1] + c1 * cur[:-2]
    i0 = n_pre
    h0, h1 = q[i0], q[i0 + 1]
    rest = np.abs(np.delete(q, [i0, i0 + 1])).sum()
    return h0 - rest, h0, h1, q


def choose(pulses, ui, t_search, step=None):
    """pulses: {code: (t, p)} differential pulse responses at the slicer input for a +1 symbol.

    t_search: (t_lo, t_hi) window for the main cursor. Returns the best Choice.
    """
    if not pulses:
        raise FirstCutError("no pulse responses")
    step = step or ui / 50
    best = None
    grid = fir_grid()
    for code, (t, p) in sorted(pulses.items()):
        t = np.asarray(t, float)
        p = np.asarray(p, float)
        if len(t) < 10 or len(t) != len(p):
            raise FirstCutError(f"code {code}: pulse response empty or of mismatched length")
        for tm in np.arange(t_search[0], t_search[1], step):
            cs = [cursors(t, p, tm + d, ui) for d in (-0.1 * ui, 0.0, 0.1 * ui)]
            if cs[1][3] <= 0:          # main cursor must be positive
                continue
            for taps in grid:
                s = [_score(c, taps) for c in cs]
                half, h0, h1, q = s[1]
                if h1 < 0 or h1 > H1_RATIO_MAX * h0 or h0 > H0MAX:
                    continue
                score = min(x[0] for x in s)
                if best is None or score > best[0]:
                    best = (score, Choice(code, taps, float(tm), float(h0), float(h1), float(half), q))
    if best is None or best[0] <= 0:
        raise FirstCutError("no setting gives an open eye by the peak-distortion estimate")
    return best[1]
