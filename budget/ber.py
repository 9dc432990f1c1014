"""The error-rate estimate of the budget, and its bathtub against the sampling phase.

An estimate, with these assumptions, each stated where it is printed:
- the worst pattern of the peak distortion at every bit (an upper estimate for a real pattern);
- Gaussian noise at y of sigma = the CTLE code's integrated output noise;
- the sampling instant moves by dual-Dirac DJ (two equal impulses at +-DJ/2) and Gaussian RJ;
- the residual offset, the DFE's terms and the late-decision overdrive as fixed voltage losses
  (already in the deterministic margin m(tau) that the budget passes in).

    BER(tau) = 1/2 sum over +-  E_RJ[ Qf(m(tau +- DJ/2 + RJ) / sigma_n) ],  Qf(x) = erfc(x / sqrt 2) / 2

capped at 1/2 where the eye is shut.
"""
import numpy as np
from scipy.special import erfc, erfcinv, log_ndtr, logsumexp

from . import BudgetError


def q_of_ber(ber):
    """Q with Qf(Q) = ber (7.034 at 1e-12)."""
    ber = float(ber)
    if not 0 < ber < 0.5:
        raise BudgetError(f"a target error rate must lie in (0, 0.5), got {ber}")
    return float(np.sqrt(2.0) * erfcinv(2.0 * ber))


def qf(x):
    """The Gaussian tail 1/2 erfc(x / sqrt 2)."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / np.sqrt(2.0))


def bathtub(m_det, dt, noise_v, rj_s, dj_s, fine=10):
    """log10 of the BER estimate at each phase of m_det (the deterministic margin, V, at phases
    dt apart), worked in logarithms so that rates far below 1e-300 keep their value.

    m_det is resampled `fine` times finer (linear) so that an RJ of about one sample is resolved;
    beyond the ends the end values repeat. noise_v must be positive."""
    m = np.asarray(m_det, dtype=float)
    if m.ndim != 1 or m.size < 3 or not np.all(np.isfinite(m)):
        raise BudgetError("the margin against phase must be a finite 1-D array of 3 or more")
    for name, v in (("dt", dt), ("noise_v", noise_v), ("rj_s", rj_s), ("dj_s", dj_s)):
        if not (np.isfinite(v) and v >= 0):
            raise BudgetError(f"{name} must be finite and >= 0, got {v!r}")
    if dt <= 0 or noise_v <= 0:
        raise BudgetError("dt and noise_v must be positive")
    d = dt / fine
    x = np.arange(m.size) * dt
    kr = int(np.ceil(8 * rj_s / d))
    sh = int(round(dj_s / 2 / d))
    pad = kr + sh + 1
    xf = np.arange(-pad, (m.size - 1) * fine + pad + 1) * d
    lp = np.minimum(log_ndtr(-np.interp(xf, x, m) / noise_v), np.log(0.5))   # ln P(error)
    idx = pad + np.arange(m.size) * fine
    if rj_s > 0:
        k = np.arange(-kr, kr + 1)
        w = np.exp(-0.5 * (k * d / rj_s) ** 2)
        w /= w.sum()
    else:
        k, w = np.array([0]), np.array([1.0])
    out = []
    for s in (-sh, sh):                                     # the two Diracs at -+ DJ/2
        j = idx[:, None] + s + k[None, :]
        out.append(logsumexp(lp[j], b=w[None, :], axis=1))
    ln_ber = np.minimum(logsumexp(np.stack(out), axis=0) + np.log(0.5), np.log(0.5))
    return ln_ber / np.log(10.0)
