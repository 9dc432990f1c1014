"""thdac alone: its static transfer at all 256 codes, and the time constant of its outputs.

One deck: the DAC from its own supply, code bits from static CMOS levels, one .op a code in a
.control loop (differential v(outp) - v(outn) and common mode), then an .ac of the outputs'
impedance at code 0 (a differential and a common-mode current), whose -3 dB point is the
outputs' time constant as a figure.

A second deck (step_deck) steps the code from -128 to 127 and follows the outputs' tail: the
ladders' distributed poly settles with a slow mode longer than the -3 dB time constant (ss_hot:
about 8.3 ns against 4.2 ns), and that slow mode is what the threshold searches wait for (the
StrongARMs' kickback through the threshold pair's gates settles on it too).
"""
import math
import re

import numpy as np

from ..slicer_char import code_bits

CODES = tuple(range(-128, 128))
AC_POINTS_DEC = 50


def dac_deck(vdd, codes=CODES, ac=True):
    """Body of the DAC deck at supply vdd (V: the .control block takes numbers). Prints, for each
    code K, `dac_code = K` then v(outp) and v(outn); with ac, writes dac_zdm.txt and dac_zcm.txt
    (the outputs' impedance at code 0)."""
    def lvl(b):
        return "%.6g" % vdd if b else "0"
    L = ["* thdac alone: static transfer at every code, output impedance (nattap.char.dac)",
         "vdd_dac vdd_dac 0 {vdd}"]
    L += ["vc%d c%d 0 0" % (i, i) for i in range(8)]
    L += ["xd c0 c1 c2 c3 c4 c5 c6 c7 outp outn vdd_dac 0 thdac",
          "* test currents for the output impedance (zero but in the .ac)",
          "iop 0 outp dc 0 ac 0", "ion 0 outn dc 0 ac 0",
          ".control"]
    last = [None] * 8
    for c in codes:
        bits = code_bits(c)
        for i, b in enumerate(bits):
            if bits[i] != last[i]:
                L.append("alter vc%d dc = %s" % (i, lvl(b)))
        last = bits
        L += ["op", "echo \"dac_code = %d\"" % c, "print v(outp) v(outn)"]
    if not ac:
        L += [".endc", ".end"]
        return "\n".join(L) + "\n"
    # back to code 0 for the output impedance
    for i, b in enumerate(code_bits(0)):
        if b != last[i]:
            L.append("alter vc%d dc = %s" % (i, lvl(b)))
    L += ["alter iop ac = 0.5", "alter ion ac = -0.5",
          "ac dec %d 1e6 100e9" % AC_POINTS_DEC,
          "let zdm = v(outp) - v(outn)",
          "wrdata dac_zdm.txt zdm",
          "alter ion ac = 0.5",
          "ac dec %d 1e6 100e9" % AC_POINTS_DEC,
          "let zcm = (v(outp) + v(outn)) / 2",
          "wrdata dac_zcm.txt zcm",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


_CODE = re.compile(r"^\s*dac_code\s*=\s*(-?\d+)\s*$")
_V = re.compile(r"^\s*v\((outp|outn)\)\s*=\s*(\S+)\s*$")


def parse_transfer(text, codes=CODES):
    """{"vp": array, "vn": array} (V) in the order of codes, from a dac_deck run's output.

    Raises ValueError when a code is missing, repeated, out of order or lacks a number.
    """
    got = {}
    cur = None
    for line in text.splitlines():
        m = _CODE.match(line)
        if m:
            cur = int(m.group(1))
            if cur in got:
                raise ValueError("DAC transfer: code %d printed twice" % cur)
            got[cur] = {}
            continue
        m = _V.match(line)
        if m and cur is not None:
            try:
                v = float(m.group(2))
            except ValueError:
                raise ValueError("DAC transfer: v(%s) at code %d is not a number: %r"
                                 % (m.group(1), cur, m.group(2))) from None
            if not math.isfinite(v):
                raise ValueError("DAC transfer: v(%s) at code %d is not finite" % (m.group(1), cur))
            got[cur][m.group(1)] = v
    vp, vn = [], []
    for c in codes:
        if c not in got or "outp" not in got[c] or "outn" not in got[c]:
            raise ValueError("DAC transfer: code %d missing from the ngspice output" % c)
        vp.append(got[c]["outp"])
        vn.append(got[c]["outn"])
    return {"vp": np.array(vp), "vn": np.array(vn)}


def read_impedance(path):
    """(f, Z) from a wrdata file of one complex vector (columns f, re, im)."""
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise ValueError("DAC impedance file %s unreadable: %s" % (path, exc)) from None
    if d.shape[1] < 3 or d.shape[0] < 10:
        raise ValueError("DAC impedance file %s holds no complex sweep" % path)
    if not np.all(np.isfinite(d[:, :3])):
        raise ValueError("DAC impedance file %s holds NaN or infinite values" % path)
    return d[:, 0], d[:, 1] + 1j * d[:, 2]


def time_constant(f, z):
    """tau = 1 / (2 pi f3) of a first-order-like impedance, f3 where |Z| = |Z(f0)| / sqrt 2.

    f must rise; the first point stands for DC (it must lie well below f3). Interpolated in
    log f. Raises ValueError when |Z| never falls by 3 dB in the sweep.
    """
    f = np.asarray(f, float)
    a = np.abs(np.asarray(z))
    if f.size < 3 or np.any(np.diff(f) <= 0):
        raise ValueError("impedance sweep: the frequencies must rise")
    lim = a[0] / math.sqrt(2)
    below = np.nonzero(a < lim)[0]
    if below.size == 0:
        raise ValueError("impedance sweep: |Z| never falls 3 dB below its low-frequency value")
    i = below[0]
    if i == 0:
        raise ValueError("impedance sweep starts above its own -3 dB point")
    x0, x1 = math.log(f[i - 1]), math.log(f[i])
    y0, y1 = a[i - 1], a[i]
    f3 = math.exp(x0 + (lim - y0) * (x1 - x0) / (y1 - y0))
    return 1.0 / (2 * math.pi * f3)


def summary(tr):
    """Figures of a transfer: differential (V) by code, common mode, steps (mV)."""
    vd = tr["vp"] - tr["vn"]
    cm = (tr["vp"] + tr["vn"]) / 2
    steps = np.diff(vd) * 1e3
    return {"vd": vd, "cm": cm, "step_mean_mv": float(np.mean(steps)),
            "step_min_mv": float(np.min(steps)), "step_max_mv": float(np.max(steps)),
            "full_scale_mv": float(np.max(np.abs(vd)) * 1e3),
            "cm_min_v": float(np.min(cm)), "cm_max_v": float(np.max(cm))}


# ---- the full-scale code step and the ladders' slow mode

STEP_AT_NS = 2.0       # the code changes from -128 to 127 here (bits 0.1 ns edges)
STEP_END_NS = 140.0    # 0.1 mV comes 37..76 ns after the step over the corners
STEP_TMAX_NS = 0.2
C_OUT_FF = 4.0         # each output: the threshold pair's gate (2 um x 0.2 um) and its wire
TAIL_MV = (1.0, 0.1)   # the tail's time constant from its last crossings of these errors


def step_deck():
    """Body of a deck: one thdac whose code steps from -128 to 127 at STEP_AT_NS, and one held
    at 127 (the value it settles to); each output loaded by C_OUT_FF. The caller saves the
    waves (raw): v(sp), v(sn) (stepped), v(rp), v(rn) (held)."""
    lo, hi = code_bits(-128), code_bits(127)
    L = ["* thdac: full-scale code step against a DAC held at the final code (nattap.char.dac)",
         "vdd_dac vdd_dac 0 {vdd}"]
    for i in range(8):
        a, b = ("{vdd}" if lo[i] else "0"), ("{vdd}" if hi[i] else "0")
        if a == b:
            L.append("vs%d s%d 0 %s" % (i, i, a))
        else:
            L.append("vs%d s%d 0 pwl(0 %s %gn %s %gn %s)" % (i, i, a, STEP_AT_NS, a,
                                                             STEP_AT_NS + 0.1, b))
        L.append("vr%d r%d 0 %s" % (i, i, "{vdd}" if hi[i] else "0"))
    L += ["xs s0 s1 s2 s3 s4 s5 s6 s7 sp sn vdd_dac 0 thdac",
          "xr r0 r1 r2 r3 r4 r5 r6 r7 rp rn vdd_dac 0 thdac"]
    L += ["c%s %s 0 %gf" % (n, n, C_OUT_FF) for n in ("sp", "sn", "rp", "rn")]
    L += [".save v(sp) v(sn) v(rp) v(rn)",
          ".tran 0.1n %gn 0 %gn" % (STEP_END_NS, STEP_TMAX_NS), ".end"]
    return "\n".join(L) + "\n"


def step_time_constant(t, vd, vd_final, t_step=STEP_AT_NS * 1e-9, errs_mv=TAIL_MV):
    """The settling of a code step: {"t_settle_s": time from the step to the last crossing of
    the smaller error, "tau_s": the tail's time constant, (t2 - t1) / ln(e1 / e2), t1 and t2 the
    last times the error |vd - vd_final| exceeds e1 and e2}.

    vd_final may be an array (a DAC held at the final code) or a number. Raises ValueError when
    the error never falls below e2 before the end, or the tail does not fall."""
    t = np.asarray(t, float)
    e = np.abs(np.asarray(vd, float) - np.asarray(vd_final, float)) * 1e3
    if t.ndim != 1 or t.shape != e.shape or t.size < 10 or not np.all(np.isfinite(e)):
        raise ValueError("code step: times and voltages must be finite 1-D arrays of one length")
    if np.any(np.diff(t) < 0):
        raise ValueError("code step: the times must not fall")
    e1, e2 = errs_mv
    after = t > t_step
    if not np.any(after) or np.max(e[after]) <= e1:
        raise ValueError("code step: the error never exceeds %g mV after the step" % e1)

    def last_above(lim):
        i = np.nonzero(after & (e > lim))[0]
        if i.size == 0 or i[-1] + 1 >= t.size:
            raise ValueError("code step: the error is still above %g mV at the run's end" % lim)
        k = i[-1]
        # linear in log(error) between the last point above and the next one
        x0, x1 = math.log(e[k]), math.log(max(e[k + 1], 1e-12))
        return t[k] + (math.log(lim) - x0) / (x1 - x0) * (t[k + 1] - t[k])

    t1, t2 = last_above(e1), last_above(e2)
    if not t2 > t1:
        raise ValueError("code step: the tail does not fall from %g to %g mV" % (e1, e2))
    return {"t_settle_s": float(t2 - t_step), "tau_s": float((t2 - t1) / math.log(e1 / e2))}


def step_time_constant_raw(rawp):
    """step_time_constant of a step_deck run's raw file, on the differential outputs."""
    from ..raw import read_raw
    w = read_raw(rawp)
    vd = w.get("v(sp)") - w.get("v(sn)")
    return step_time_constant(w.time, vd, w.get("v(rp)") - w.get("v(rn)"))
