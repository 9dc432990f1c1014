"""Bench transmitter: a 3-tap FIR NRZ driver as PWL sources behind 2 x 50 ohm.

Each leg is an open-circuit voltage behind 50 ohm. Into a matched 100 ohm
differential load the swing is `swing_ppd` volts peak-to-peak differential, so the
open circuit swings 2 x swing_ppd: leg voltage = vcm +- (swing_ppd / 2) * x_k, where
x_k = cm1*s(k+1) + c0*s(k) + c1*s(k-1), s = 2*bit - 1, and the open-circuit
differential amplitude (peak) is swing_ppd.

Times in seconds, voltages in volts.
"""

import numpy as np


class TxError(ValueError):
    """FIR taps off the grid or range, bad bits, or a bad timing argument."""


GRID = 0.02          # tap step
CM1_RANGE = (-0.20, 0.0)
C1_RANGE = (-0.30, 0.0)
_TOL = 1e-9
RAMP_PER_2080 = 1 / 0.6   # a linear 0-100 % ramp is t_2080 / 0.6 long


def _on_grid(c):
    return abs(c / GRID - round(c / GRID)) < 1e-6


def fir_grid():
    """Every (c(-1), c(0), c(1)) on the 2 % grid with c(-1) in [-0.20, 0] and c(1) in [-0.30, 0],
    c(0) = 1 - |c(-1)| - |c(1)|: 11 x 16 = 176 settings, the least de-emphasis first."""
    out = []
    for i in range(0, 11):
        for j in range(0, 16):
            cm1, c1 = -GRID * i, -GRID * j
            c0 = 1.0 - abs(cm1) - abs(c1)
            out.append((round(cm1, 2), round(c0, 2), round(c1, 2)))
    return out


def check_fir(cm1, c0, c1):
    """Check FIR taps c(-1), c(0), c(1); return them as floats or raise TxError.

    Each on the 2 % grid, |cm1| + c0 + |c1| = 1, cm1 in [-0.20, 0], c1 in [-0.30, 0].
    """
    taps = (float(cm1), float(c0), float(c1))
    for name, c in zip(("cm1", "c0", "c1"), taps):
        if not np.isfinite(c) or not _on_grid(c):
            raise TxError(f"tap {name}={c} is not on the {GRID:.2f} grid")
    cm1, c0, c1 = taps
    if not CM1_RANGE[0] - _TOL <= cm1 <= CM1_RANGE[1] + _TOL:
        raise TxError(f"cm1={cm1} outside [{CM1_RANGE[0]}, {CM1_RANGE[1]}]")
    if not C1_RANGE[0] - _TOL <= c1 <= C1_RANGE[1] + _TOL:
        raise TxError(f"c1={c1} outside [{C1_RANGE[0]}, {C1_RANGE[1]}]")
    total = abs(cm1) + c0 + abs(c1)
    if abs(total - 1.0) > 1e-6:
        raise TxError(f"|cm1| + c0 + |c1| = {total:.6g}, must be 1")
    return taps


def fir_levels(bits, taps):
    """Return x_k = cm1*s(k+1) + c0*s(k) + c1*s(k-1) for each bit (s = 0 outside the bits)."""
    cm1, c0, c1 = taps
    s = np.concatenate(([0.0], 2.0 * bits - 1.0, [0.0]))
    return cm1 * s[2:] + c0 * s[1:-1] + c1 * s[:-2]


def tx_pwl(bits, taps, ui=500e-12, swing_ppd=1.0, t_2080=80e-12, t_start=10e-9, vcm=0.9):
    """Return (pts_p, pts_n): PWL points [(t, v), ...] of the two open-circuit legs.

    Both legs sit at vcm (zero differential) until t_start; bit k then occupies
    [t_start + k*ui, t_start + (k+1)*ui). Each change of level is a linear ramp that
    starts at the symbol boundary and lasts t_2080/0.6 (so 20-80 % takes t_2080);
    the level is then held, and the last level is held after the last bit. Bits
    before the first and after the last count as s = 0 in the FIR. The default
    t_start is 20 idle UI; a bench sets it past the operating point and one
    channel delay.
    """
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0:
        raise TxError(f"bits must be a non-empty 1-D stream, got shape {b.shape}")
    if not np.all((b == 0) | (b == 1)):
        raise TxError("bits hold a value other than 0/1")
    taps = check_fir(*taps)
    ramp = t_2080 * RAMP_PER_2080
    if not ui > 0 or not t_2080 > 0 or ramp >= ui:
        raise TxError(f"need ui > 0 and 0 < t_2080/0.6 < ui, got ui={ui}, t_2080={t_2080}")
    if t_start < 0 or not swing_ppd > 0:
        raise TxError(f"need t_start >= 0 and swing_ppd > 0, got {t_start}, {swing_ppd}")
    half = swing_ppd / 2.0
    x = fir_levels(b.astype(float), taps)
    times, levels = [0.0], [0.0]
    for k, xk in enumerate(x):
        if xk == levels[-1]:
            continue
        tb = t_start + k * ui
        if tb > times[-1]:
            times.append(tb)
            levels.append(levels[-1])
        times.append(tb + ramp)
        levels.append(xk)
    t_end = t_start + b.size * ui
    if t_end > times[-1]:
        times.append(t_end)
        levels.append(levels[-1])
    lv = np.array(levels)
    pts_p = [(float(t), float(vcm + half * v)) for t, v in zip(times, lv)]
    pts_n = [(float(t), float(vcm - half * v)) for t, v in zip(times, lv)]
    return pts_p, pts_n


def pwl_text(name, node_p, node_n, pts):
    """Return the ngspice lines of voltage source `name` from node_p to node_n with PWL `pts`."""
    if not str(name)[:1].lower() == "v":
        raise TxError(f"a voltage source's name must start with 'v', got {name!r}")
    if len(pts) == 0:
        raise TxError("no PWL points")
    t = np.array([p[0] for p in pts], dtype=float)
    if np.any(np.diff(t) <= 0):
        raise TxError("PWL times must be strictly increasing")
    pairs = [f"{tt:.12g} {vv:.9g}" for tt, vv in pts]
    lines = [f"{name} {node_p} {node_n} PWL("]
    for i in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[i:i + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"
