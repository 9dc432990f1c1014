"""The receiver's analog front for the .ibs: C_comp, the leg resistance and the common mode.

Bench: rx_pad and rx_term from their supply, nothing else on the pads (the die's pin as the
.ibs sees it). .op with the pads open (through 100 nF to the sources, as the lane's coupling)
gives vcm; a differential DC current of I_DC_A into padp and out of padn gives the leg
resistance from pad to vcm, r_leg = (v(padp) - v(padn)) / (2 I); an .ac with a differential
source through the coupling capacitors (vcm then a virtual ground) gives each leg's admittance
Y = I / V at the pad, and C_comp = Im(Y) / (2 pi f), fitted over C_BAND.

compare() holds a shipped .ibs against these: C_comp within 10 % and the termination
([Rgnd] parallel [Rpower], its Thevenin to the rails) within 5 %, in the column of this corner.
"""
import math
import re

import numpy as np

from .runner import echoed

I_DC_A = 100e-6
C_BAND = (1e8, 5e9)
IBS_COLUMN = {"tt": "typ", "ss_hot": "min", "ff_cold": "max"}   # typ/min/max from tt, ss_hot, ff_cold
C_TOL_PCT = 10.0
R_TOL_PCT = 5.0


def ibs_deck(vdd):
    hi = "%.6g" % I_DC_A
    return "\n".join([
        "* rx_pad and rx_term: common mode, leg resistance, capacitance (nattap.char.ibs)",
        "vdd_pad vdd_pad 0 {vdd}",
        "xpad padp padn inp inn vdd_pad 0 rx_pad",
        "xterm inp inn vcm vdd_pad 0 rx_term",
        "* AC drive through the lane's 100 nF coupling (no DC path)",
        "vsp sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac 0.5 180",
        "ccp sp padp 100n", "ccn sn padn 100n",
        "* differential DC test current (zero at the first .op)",
        "idc padn padp dc 0",
        ".control",
        "op",
        "let vcm0 = v(vcm)",
        "echo \"ibs_vcm_v = $&vcm0\"",
        "alter idc dc = %s" % hi,
        "op",
        "let rl = (v(padp) - v(padn)) / (2 * %s)" % hi,
        "print rl",
        "alter idc dc = 0",
        "ac dec 20 1e7 2e10",
        "let yp = -i(vsp) / v(padp)",
        "wrdata ibs_y.txt yp",
        ".endc", ".end"]) + "\n"


def _num(text, name):
    return echoed(text, name, "ibs")


def parse_ibs(text):
    out = {"vcm_v": _num(text, "ibs_vcm_v"), "r_leg_ohm": _num(text, "rl")}
    if not out["r_leg_ohm"] > 0:
        raise ValueError("ibs: the leg resistance is not positive")
    return out


def c_comp(f, y, band=C_BAND):
    """Capacitance (F) from a leg's admittance: least squares Im(Y) = 2 pi f C over band."""
    f, y = np.asarray(f, float), np.asarray(y, complex)
    m = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(m) < 3:
        raise ValueError("ibs: fewer than three points in %s" % (band,))
    w = 2 * math.pi * f[m]
    c = float(np.sum(w * y[m].imag) / np.sum(w * w))
    if not c > 0:
        raise ValueError("ibs: the pad's capacitance is not positive")
    return c


_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _val(tok):
    """One IBIS number (with an optional scale letter and unit), or None for NA."""
    if tok.upper() == "NA":
        return None
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", tok)
    if not m:
        raise ValueError("ibs file: unreadable value %r" % tok)
    pre = m.group(2)[:1]
    scale = 1e6 if pre == "M" else _SCALE.get(pre, 1.0)
    return float(m.group(1)) * scale


def _vals(line):
    """typ, min, max of an IBIS line (NA allowed), as floats or None."""
    toks = line.split()[1:4]
    if len(toks) != 3:
        raise ValueError("ibs file: a line with fewer than three values: %r" % line)
    return [_val(t) for t in toks]


def _section_rows(lines, start):
    """Numeric rows (voltage, typ, min, max) of an I-V table from lines[start + 1] on."""
    rows = []
    for line in lines[start + 1:]:
        t = line.split("|")[0].strip()
        if not t:
            continue
        if t.startswith("["):
            break
        toks = t.split()
        if len(toks) < 4:
            raise ValueError("ibs file: an I-V row with fewer than four values: %r" % t)
        rows.append([_val(x) for x in toks[:4]])
    if len(rows) < 2:
        raise ValueError("ibs file: an I-V table with fewer than two rows")
    return rows


def _conductances(rows):
    """Slope dI/dV of each column (typ, min, max) of a linear I-V table, by least squares."""
    v = np.array([r[0] for r in rows], float)
    out = []
    for col in (1, 2, 3):
        if any(r[col] is None for r in rows):
            out.append(None)
            continue
        i = np.array([r[col] for r in rows], float)
        g = np.polyfit(v, i, 1)[0]
        out.append(float(abs(g)))
    return out


def read_ibs(text):
    """{"c_comp": [typ, min, max] F, "r_term": [typ, min, max] ohm} from an .ibs text.

    The termination is the Thevenin of its two resistors to the rails, read from [Rgnd] and
    [Rpower] or, in an Input model, from the linear [GND Clamp] and [POWER Clamp] tables (the
    slope of each column). Raises ValueError when C_comp or the termination is missing or
    garbled."""
    lines = text.splitlines()
    c = rg = rp = None
    gg = gp = None
    for n, line in enumerate(lines):
        s = line.split("|")[0].strip()
        if not s:
            continue
        low = s.lower()
        if low.startswith("c_comp") and c is None:
            c = _vals(s)
        elif low.startswith("[rgnd]") and rg is None:
            rg = _vals(s.replace("]", "] ", 1))
        elif low.startswith("[rpower]") and rp is None:
            rp = _vals(s.replace("]", "] ", 1))
        elif low.startswith("[gnd clamp]") and gg is None:
            gg = _conductances(_section_rows(lines, n))
        elif low.startswith("[power clamp]") and gp is None:
            gp = _conductances(_section_rows(lines, n))
    if c is None:
        raise ValueError("ibs file: C_comp missing")
    rt = []
    if rg is not None and rp is not None:
        for a, b in zip(rg, rp):
            rt.append(None if a is None or b is None else a * b / (a + b))
    elif gg is not None and gp is not None:
        for a, b in zip(gg, gp):
            rt.append(None if a is None or b is None or a + b <= 0 else 1.0 / (a + b))
    else:
        raise ValueError("ibs file: no termination ([Rgnd] and [Rpower], or [GND Clamp] and"
                         " [POWER Clamp])")
    return {"c_comp": c, "r_term": rt}


def compare(shipped, corner, c_f, r_ohm):
    """Errors (%) of the shipped .ibs against the fresh figures at this corner.

    Returns {"column", "c_err_pct", "r_err_pct"}. The termination's columns are typ tt, min
    ss_hot (the slow case) and max ff_cold; C_comp's min and max are the smaller and larger of
    ss_hot's and ff_cold's, so at those corners C is held to the nearer of the two. At a corner
    with no column of its own (ss_cold), the error is the distance outside the [min, max] span
    of the three columns (0 inside it). Raises ValueError when a value needed is NA."""
    col = IBS_COLUMN.get(corner)
    idx = {"typ": 0, "min": 1, "max": 2}
    out = {"column": col or "span"}
    for key, fresh, name in (("c_comp", c_f, "c_err_pct"), ("r_term", r_ohm, "r_err_pct")):
        vals = shipped[key]
        if key == "c_comp" and col in ("min", "max"):
            vs = [v for v in vals[1:] if v is not None]
            if not vs:
                raise ValueError("ibs file: C_comp has no min or max value")
            out[name] = min(100 * abs(v - fresh) / fresh for v in vs)
        elif col is not None:
            v = vals[idx[col]]
            if v is None:
                raise ValueError("ibs file: %s has no %s value" % (key, col))
            out[name] = 100 * abs(v - fresh) / fresh
        else:
            vs = [v for v in vals if v is not None]
            if not vs:
                raise ValueError("ibs file: %s has no values" % key)
            lo, hi = min(vs), max(vs)
            out[name] = 0.0 if lo <= fresh <= hi else 100 * min(abs(fresh - lo), abs(fresh - hi)) / fresh
    return out
