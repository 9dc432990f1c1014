"""Supply power and energy per bit from ngspice source currents.

Sign convention (ngspice): i(vsrc) is positive for current flowing INTO the source's
+ terminal, through the source, out of its - terminal. A supply that delivers power
pushes current out of its + terminal, so its i(vsrc) is negative, and the power it
delivers is P = -v * i(vsrc). Time in seconds, current in amperes, voltage in volts,
power in watts (mW in the table), energy per bit in pJ.
"""

import numpy as np


class EnergyError(ValueError):
    """Empty input, a window outside the wave, or a negative total power."""


def _window(t, p, t0, t1):
    """Points of p(t) on [t0, t1], with the ends interpolated."""
    if not t0 < t1:
        raise EnergyError(f"window needs t0 < t1, got {t0}..{t1}")
    slack = 1e-9 * (t[-1] - t[0])          # rounding of the ends, not a real overrun
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise EnergyError(f"window {t0:.4g}..{t1:.4g} s outside the wave {t[0]:.4g}..{t[-1]:.4g} s")
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    pw = np.concatenate(([np.interp(t0, t, p)], p[inner], [np.interp(t1, t, p)]))
    return tw, pw


def supply_power(t, i_src, v, t0, t1):
    """Average power (W) delivered by a supply over [t0, t1] s.

    i_src: the source's current (A, ngspice sign, negative when delivering), an array
    on t or a constant; v: its voltage (V), a constant or an array on t.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise EnergyError(f"need a 1-D time axis of at least 2 points, got shape {t.shape}")
    if np.any(np.diff(t) < 0):
        raise EnergyError("time must be non-decreasing")
    i = np.real(np.asarray(i_src)).astype(float)
    u = np.asarray(v, dtype=float)
    i = np.full(t.shape, i) if i.ndim == 0 else i
    u = np.full(t.shape, u) if u.ndim == 0 else u
    if i.shape != t.shape or u.shape != t.shape:
        raise EnergyError(f"current {i.shape} and voltage {u.shape} must match time {t.shape}")
    p = -u * i
    tw, pw = _window(t, p, t0, t1)
    energy = np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw))
    return float(energy / (t1 - t0))


def energy_table(t, sources, t0, t1, bitrate):
    """Per-source power and energy per bit over [t0, t1] s at `bitrate` bit/s.

    sources: {name: (i_array_or_constant (A), volts (V))}. Returns
    {name: {'mW': ..., 'pJ_per_bit': ...}, ..., 'total': {...}}.
    """
    if not sources:
        raise EnergyError("no supply sources given")
    if not bitrate > 0:
        raise EnergyError(f"bitrate must be > 0, got {bitrate}")
    if "total" in sources:
        raise EnergyError("'total' is reserved for the sum")
    table = {}
    total = 0.0
    for name, (i_src, v) in sources.items():
        p = supply_power(t, i_src, v, t0, t1)
        total += p
        table[name] = _row(p, bitrate)
    if total < 0:
        raise EnergyError(
            f"total power {total * 1e3:.4g} mW is negative: check the current sign "
            "(ngspice: a delivering supply has negative i(vsrc))")
    table["total"] = _row(total, bitrate)
    return table


def _row(p, bitrate):
    return {"mW": p * 1e3, "pJ_per_bit": p / bitrate * 1e12}
