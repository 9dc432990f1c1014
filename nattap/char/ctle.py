"""The CTLE at codes 0..7 as the model needs it: .ac (a pole-zero fit a code), .noise, a DC
sweep (compression) and its offset, loaded as in the lane.

Bench (one deck, a .control block): the input at 25/36 vdd (rx_term's common mode) behind
2 x 50 ohm (the termination's Thevenin), one source whose mirror drives the other leg (so
that .noise has one input); ibias 100 uA from its own supply; the code bits and cal_en as
static levels; y loaded by the five slicers (two slicer_pair, one slicer_err) in evaluation
(clocks held high) with their thresholds at 0.78 vdd (the DACs' common mode), and 100 um of
wire a side (20 fF), as in benches/ctle_ac.sp. No `.options klu`: KLU breaks .noise.

H(f) is v(yp) - v(yn) over v(inp) - v(inn) at the CTLE's pins (the model starts there).
"""
import math
import re

import numpy as np

from .runner import echoed

CODES = tuple(range(8))
AC_DEC = 20                 # points a decade, 1 MHz .. 40 GHz
NOISE_BAND = (1e6, 20e9)    # integrated output noise at y
FIT_BAND = (1e7, 20e9)      # the pole-zero fit
ERR_BAND = (1e7, 10e9)      # its reported error
F_NOISE_IN = 1e9            # input-referred density reported here
DC_SWEEP_V = 0.6            # each leg's source from -0.6 to +0.6 V: -1.2..+1.2 V differential
DC_STEP_V = 0.01
ORDERS = ((1, 2), (2, 3), (3, 4), (4, 5))   # (zeros, poles) tried in turn
FIT_OK_DB = 0.05            # the first order whose rms error is under this (and phase under
FIT_OK_DEG = 0.5            # FIT_OK_DEG) is taken; else the best


def ctle_deck(vdd, codes=CODES):
    """Body of the CTLE deck at supply vdd (V; the .control block takes numbers).

    Prints ctle_offset_v (cal_en high), ctle_ocm_v, and for each code K `ctle_code = K` with
    the integrated output noise; writes ctle_ac_K.txt (f, re, im of y and of the pins'
    differential) and ctle_noise_K.txt (f, output density), and ctle_dc.txt (sweep).
    """
    hi = "%.6g" % vdd
    L = ["* ctle at codes 0..7 into its five slicers in evaluation (nattap.char.ctle)",
         "vddc vdd_ctle 0 {vdd}", "vdds vdd_slc 0 {vdd}", "vddb vdd_bias 0 {vdd}",
         "ibias vdd_bias ibias 100u",
         "vc0 c0 0 0", "vc1 c1 0 0", "vc2 c2 0 0", "vcal cal 0 0",
         "* input: 25/36 vdd behind 2 x 50 ohm; the n leg mirrors the p leg about vcm",
         "vcm vcm 0 {vdd*25/36}",
         "vip sp vcm dc 0 ac 0.5",
         "ein sn vcm sp vcm -1",
         "rtp sp inp 50", "rtn sn inn 50",
         "xdut inp inn yp yn c0 c1 c2 cal ibias vdd_ctle 0 ctle",
         "* the five slicers in evaluation: clocks high, thresholds at 0.78 vdd",
         "vth th 0 {0.78*vdd}", "vck ck 0 {vdd}",
         "xse yp yn th th th th ck qa_e qb_e vdd_slc 0 slicer_pair",
         "xso yp yn th th th th ck qa_o qb_o vdd_slc 0 slicer_pair",
         "xer yp yn th th ck qe vdd_slc 0 slicer_err",
         "cw_yp yp 0 20f ; wire, 100 um (ctle to the five slicers)",
         "cw_yn yn 0 20f ; wire, 100 um",
         ".control",
         "alter vcal dc = %s" % hi, "op",
         "let off = v(yp) - v(yn)", "echo \"ctle_offset_v = $&off\"",
         "alter vcal dc = 0", "op",
         "let ocm = (v(yp) + v(yn)) / 2", "echo \"ctle_ocm_v = $&ocm\""]
    for c in codes:
        for i in range(3):
            L.append("alter vc%d dc = %s" % (i, hi if (c >> i) & 1 else "0"))
        L += ["ac dec %d 1e6 40e9" % AC_DEC,
              "let hy = v(yp) - v(yn)", "let hx = v(inp) - v(inn)",
              "wrdata ctle_ac_%d.txt hy hx" % c,
              "noise v(yp,yn) vip dec %d %g %g" % (AC_DEC, NOISE_BAND[0], NOISE_BAND[1]),
              "echo \"ctle_code = %d\"" % c,
              "print onoise_total",
              "setplot previous",
              "wrdata ctle_noise_%d.txt onoise_spectrum" % c]
    L += ["alter vc0 dc = 0", "alter vc1 dc = 0", "alter vc2 dc = 0",
          "dc vip %g %g %g" % (-DC_SWEEP_V, DC_SWEEP_V, DC_STEP_V),
          "let dx = v(inp) - v(inn)", "let dy = v(yp) - v(yn)",
          "wrdata ctle_dc.txt dx dy",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def _num(text, name):
    return echoed(text, name, "CTLE")


def parse_ctle(text, codes=CODES):
    """{"offset_v", "ocm_v", "noise_out_vrms": {code: V}} from the deck's printed lines."""
    out = {"offset_v": _num(text, "ctle_offset_v"), "ocm_v": _num(text, "ctle_ocm_v"),
           "noise_out_vrms": {}}
    blocks = re.split(r"^\s*ctle_code\s*=\s*", text, flags=re.M)[1:]
    seen = {}
    for b in blocks:
        m = re.match(r"(\d+)\s*$", b.splitlines()[0] if b else "")
        if not m:
            raise ValueError("CTLE: a garbled code line")
        c = int(m.group(1))
        seen[c] = _num(b, "onoise_total")
    for c in codes:
        if c not in seen:
            raise ValueError("CTLE: the noise of code %d is missing from the ngspice output" % c)
        if not seen[c] > 0:
            raise ValueError("CTLE: the noise of code %d is not positive" % c)
        out["noise_out_vrms"][c] = seen[c]
    return out


def read_columns(path, ncol):
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise ValueError("CTLE: %s unreadable: %s" % (path, exc)) from None
    if d.shape[0] < 5 or d.shape[1] < ncol:
        raise ValueError("CTLE: %s holds %s, not %d columns" % (path, d.shape, ncol))
    if not np.all(np.isfinite(d[:, :ncol])):
        raise ValueError("CTLE: %s holds NaN or infinite values" % path)
    return d


def read_ac(path):
    """(f, H) with H = y over the pins' differential, from a wrdata file of hy and hx.

    wrdata writes each complex vector as (scale, re, im): columns 0,1,2 then 3,4,5."""
    d = read_columns(path, 6)
    f = d[:, 0]
    hy = d[:, 1] + 1j * d[:, 2]
    hx = d[:, 4] + 1j * d[:, 5]
    if np.any(np.abs(hx) == 0):
        raise ValueError("CTLE: %s: no input at the pins" % path)
    return f, hy / hx


def read_noise(path):
    d = read_columns(path, 2)
    return d[:, 0], d[:, 1]


def read_dc(path):
    """(x, y): the pins' differential and y over the DC sweep (wrdata: x, dx, x, dy)."""
    d = read_columns(path, 4)
    return d[:, 1], d[:, 3]


# ---- pole-zero fit -------------------------------------------------------------------------

W0 = 2 * math.pi * 3e9      # frequency scale of the fit's polynomials


def _evalpoly(c, x):
    """c[0] + c[1] x + ... (ascending)."""
    return np.polynomial.polynomial.polyval(x, c)


def _sk_fit(f, h, nz, npole, iters=40):
    """Sanathanan-Koerner iteration: N(x)/D(x), x = j 2 pi f / W0, D(0) = 1, relative error."""
    x = 2j * math.pi * f / W0
    wd = np.ones_like(f)
    d = np.zeros(npole + 1)
    d[0] = 1.0
    for _ in range(iters):
        w = wd / np.abs(h)
        # unknowns n0..n_nz, d1..d_np: N(x) - h D'(x) = h  (D = 1 + D')
        A = np.zeros((len(f), nz + 1 + npole), complex)
        for i in range(nz + 1):
            A[:, i] = x ** i
        for i in range(1, npole + 1):
            A[:, nz + i] = -h * x ** i
        b = h
        Aw, bw = A * w[:, None], b * w
        M = np.vstack([Aw.real, Aw.imag])
        r = np.concatenate([bw.real, bw.imag])
        sol, *_ = np.linalg.lstsq(M, r, rcond=None)
        n = sol[:nz + 1]
        d = np.concatenate([[1.0], sol[nz + 1:]])
        wd = 1.0 / np.abs(_evalpoly(d, x))
    return n, d


def _refit_numerator(f, h, d, nz):
    x = 2j * math.pi * f / W0
    dx = _evalpoly(d, x)
    w = 1.0 / np.abs(h)
    A = np.stack([x ** i / dx for i in range(nz + 1)], axis=1) * w[:, None]
    b = h * w
    M = np.vstack([A.real, A.imag])
    r = np.concatenate([b.real, b.imag])
    n, *_ = np.linalg.lstsq(M, r, rcond=None)
    return n


def _refit_denominator(f, h, n, npole):
    """D (ascending, D(0) = 1) for a fixed numerator: least squares of N - H D over |H D|."""
    x = 2j * math.pi * f / W0
    nx = _evalpoly(n, x)
    w = 1.0 / np.abs(h)
    # N - h (1 + sum d_i x^i) = 0  ->  sum d_i (h x^i) = N - h
    A = np.stack([h * x ** i for i in range(1, npole + 1)], axis=1) * w[:, None]
    b = (nx - h) * w
    M = np.vstack([A.real, A.imag])
    r = np.concatenate([b.real, b.imag])
    d, *_ = np.linalg.lstsq(M, r, rcond=None)
    return np.concatenate([[1.0], d])


def _mirror(roots):
    r = np.asarray(roots, complex)
    return np.where(r.real > 0, -r.real + 1j * r.imag, r)


def _poly_from_roots(roots, c0):
    """Ascending real coefficients of c0 prod(1 - x / r) (roots in the x domain)."""
    p = np.real(np.poly(roots))[::-1]            # ascending, leading 1 on the highest power
    return p * (c0 / p[0])


def response(k, zeros, poles, f):
    """H(j 2 pi f) = k prod(1 - s/z) / prod(1 - s/p), roots in rad/s."""
    s = 2j * math.pi * np.asarray(f, float)
    h = np.full(s.shape, complex(k))
    for z in zeros:
        h = h * (1 - s / z)
    for p in poles:
        h = h / (1 - s / p)
    return h


def errors(f, h, k, zeros, poles, band):
    """(rms dB error, rms phase error in degrees) of a fit over band."""
    m = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(m) < 3:
        raise ValueError("fit: fewer than three points in the band %s" % (band,))
    g = response(k, zeros, poles, f[m])
    db = 20 * np.log10(np.abs(g) / np.abs(h[m]))
    ph = np.degrees(np.angle(g / h[m]))
    return float(np.sqrt(np.mean(db ** 2))), float(np.sqrt(np.mean(ph ** 2)))


def fit_pz(f, h, orders=ORDERS, band=FIT_BAND, err_band=ERR_BAND):
    """Pole-zero fit of a measured response: {"k", "zeros", "poles" (complex, rad/s),
    "fit_rms_db", "fit_rms_deg", "order"}. Poles are kept in the left half plane (an unstable
    root is mirrored, then the numerator refitted). Raises ValueError on bad input."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    if f.shape != h.shape or f.ndim != 1 or f.size < 10:
        raise ValueError("fit: frequencies and response must be equal-length arrays of 10 or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or np.any(np.diff(f) <= 0):
        raise ValueError("fit: the sweep must be finite with rising frequencies")
    if np.any(np.abs(h) == 0):
        raise ValueError("fit: the response is zero somewhere")
    m = (f >= band[0]) & (f <= band[1])
    fb, hb = f[m], h[m]
    if fb.size < 10:
        raise ValueError("fit: fewer than ten points in the band %s" % (band,))
    best = None
    for nz, npole in orders:
        n, d = _sk_fit(fb, hb, nz, npole)
        pr = np.roots(d[::-1]) * W0
        if np.any(pr.real >= 0):
            pr = np.where(pr.real >= 0, -np.abs(pr.real) + 1j * pr.imag, pr)
            pr = np.where(pr.real == 0, pr - 1e-3 * np.abs(pr), pr)
            dn = np.real(np.poly(pr / W0))[::-1]
            d = dn / dn[0]
            n = _refit_numerator(fb, hb, d, nz)
        # left-half-plane zeros only (the model's tables hold minimum-phase sections): a zero in
        # the right half plane (the pair's Cgd feeding forward, far above the band) is mirrored,
        # which keeps |H|; the poles are then refitted to the phase, and the numerator to both,
        # a few times over
        for _ in range(6):
            zr = np.roots(n[::-1]) if nz > 0 else np.array([])
            if not np.any(zr.real > 0):
                break
            n = _poly_from_roots(_mirror(zr), n[0]) if nz > 0 else n
            d = _refit_denominator(fb, hb, n, npole)
            pr = np.roots(d[::-1])
            if np.any(pr.real >= 0):
                d = _poly_from_roots(_mirror(pr) - 1e-9 * (pr.real == 0), 1.0)
            n = _refit_numerator(fb, hb, d, nz)
        zr = np.roots(n[::-1]) if nz > 0 else np.array([])
        if np.any(zr.real > 0):
            n = _poly_from_roots(_mirror(zr), n[0])
        poles = np.roots(d[::-1]) * W0
        zeros = np.roots(n[::-1]) * W0 if nz > 0 else np.array([])
        k = float(n[0])
        if np.any(poles.real >= 0) or np.any(zeros.real > 0):
            continue
        e_db, e_deg = errors(f, h, k, zeros, poles, band)
        cand = {"k": k, "zeros": zeros, "poles": poles, "order": (nz, npole),
                "fit_rms_db": errors(f, h, k, zeros, poles, err_band)[0], "band_db": e_db,
                "band_deg": e_deg}
        if best is None or e_db + e_deg / 10 < best["band_db"] + best["band_deg"] / 10:
            best = cand
        if e_db < FIT_OK_DB and e_deg < FIT_OK_DEG:
            best = cand
            break
    if best is None:
        raise ValueError("fit: no order gave a stable, minimum-phase fit")
    best["fit_rms_deg"] = errors(f, h, best["k"], best["zeros"], best["poles"], err_band)[1]
    best.pop("band_deg")
    return best


def roots_json(r):
    """Roots as [[re, im], ...] with conjugates both listed, in a stable order."""
    r = sorted(np.asarray(r, complex), key=lambda z: (abs(z), z.imag))
    return [[float(z.real), float(z.imag)] for z in r]


# ---- compression -------------------------------------------------------------------------

def fit_ysat(x, y, g0):
    """ysat of y = ysat tanh(x g0 / ysat), least squares over the sweep (y less its value at
    x = 0). Returns (ysat, worst residual). Raises ValueError on a sweep that does not pass
    through zero or that shows no compression worth a fit (ysat above 10 V)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.size < 10 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("ysat: the sweep must be two equal finite arrays of ten or more points")
    if not (x.min() < 0 < x.max()):
        raise ValueError("ysat: the sweep must pass through zero")
    if not g0 > 0:
        raise ValueError("ysat: the small-signal gain must be positive")
    o = np.argsort(x)
    x, y = x[o], y[o]
    y = y - np.interp(0.0, x, y)

    def cost(ly):
        ys = math.exp(ly)
        return float(np.sum((ys * np.tanh(x * g0 / ys) - y) ** 2))
    # golden-section search over log(ysat) in [log 0.01, log 10]: the cost is unimodal there
    a, b = math.log(0.01), math.log(10.0)
    gr = (math.sqrt(5) - 1) / 2
    c, d = b - gr * (b - a), a + gr * (b - a)
    fc, fd = cost(c), cost(d)
    while b - a > 1e-7:
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - gr * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + gr * (b - a)
            fd = cost(d)
    ys = math.exp((a + b) / 2)
    if ys > 9.9:
        raise ValueError("ysat: no compression in the sweep (ysat at the 10 V bound)")
    return ys, float(np.max(np.abs(ys * np.tanh(x * g0 / ys) - y)))


def noise_in_density(f_noise, onoise, f_ac, h, f0=F_NOISE_IN):
    """Output density over |H| at f0 (V/rtHz at the pins)."""
    on = np.interp(math.log(f0), np.log(f_noise), onoise)
    g = np.interp(math.log(f0), np.log(f_ac), np.abs(h))
    if not (on > 0 and g > 0):
        raise ValueError("input noise: no output noise or no gain at %g Hz" % f0)
    return on / g
