"""Slicer threshold characterisation for the lane.

A successive-approximation loop finds each slicer's threshold.  The bench's
input differential vd moves once a clock cycle, after the decision and before
the next sampling edge, by a step against the slicer's last decision:

    vd(k+1) = vd(k) - d(k) * sign(q(k) - vdd/2),   d(k) = D0 / RADIX**k,

with RADIX < 2, so an early decision upset by a settling DAC or by kickback
is made up by the later steps.  After NSTEP steps the loop dithers across
the threshold with the last step for NDITHER cycles, and the threshold is the
mean of vd over those cycles.  vd drives the slicers as vcm +- vd/2 (vcm =
14/19 vdd, the CTLE's output common mode) through
400 ohm a side, the CTLE's output impedance, with the rest of node y as a
capacitor, so kickback and the input's own settling are part of what is
measured.  The simulation has no noise, so each decision is deterministic.

The deck holds one slicer_pair (two thdac: A, B) and one slicer_err (one
thdac).  The three slicers share the input, as in the lane; the loop follows
A, then B, then E, for each set of codes, after SETTLE_CYC cycles for the
DACs to settle on the new codes.  The caller includes the model header and
the cell netlist first; the deck uses the parameter vdd.
"""

import math
import re

D0_MV = 600.0          # first step: reach D0*RADIX/(RADIX-1) = 1457 mV
RADIX = 1.7
NSTEP = 17             # last step 600/1.7**16 = 0.12 mV
NDITHER = 8            # cycles averaged at the last step
SETTLE_CYC = 24        # DAC settling after a code change: 0.1 mV in 15 ns from full scale
T_CK_NS = 1.0          # 1 GHz slicer clock
T_RISE_NS = 0.5        # first rising clock edge
WIN_NS = (0.6, 0.8)    # step window after each rising edge (q settled, ck low)
EDGE_PS = 40.0         # clock edges, from 50 ohm
RS_OHM = 400.0         # CTLE output resistance a side
CY_FF = 40.0           # rest of node y a side: four other slicers, CTLE drains, wire
CQ_FF = 10.0           # each q: a deser flop input and about 25 um of wire
SLICERS = ("a", "b", "e")
NAMES = tuple("thr_%s_mv" % s for s in SLICERS)


def steps_mv():
    """Step of each cycle of one phase, mV."""
    d = [D0_MV / RADIX ** k for k in range(NSTEP)]
    return d + [d[-1]] * NDITHER


def phase_cyc():
    """Cycles of one slicer's search."""
    return NSTEP + NDITHER


def _as_list(x, name):
    if isinstance(x, int):
        return [x]
    xs = [int(v) for v in x]
    if not xs:
        raise ValueError("%s: no code given" % name)
    return xs


def _check_code(c):
    if not -128 <= c <= 127:
        raise ValueError("code %d outside the signed 8-bit range -128..127" % c)
    return c


def code_bits(code):
    """Two's complement bits code0..code7 (LSB first) of a signed code."""
    u = _check_code(code) & 0xFF
    return [(u >> i) & 1 for i in range(8)]


def _pwl(points):
    """A PWL string from (t_ns, value) pairs; value is an expression."""
    return " ".join("%.4fn %s" % (t, v) for t, v in points)


def _code_sources(prefix, codes, seg_ns, edge_ns=0.1):
    """PWL sources for the eight bits of one DAC, one code a segment."""
    lines = []
    for bit in range(8):
        levels = [code_bits(c)[bit] for c in codes]
        pts = [(0.0, "{%d*vdd}" % levels[0])]
        for k in range(1, len(codes)):
            if levels[k] != levels[k - 1]:
                t = k * seg_ns
                pts.append((t, "{%d*vdd}" % levels[k - 1]))
                pts.append((t + edge_ns, "{%d*vdd}" % levels[k]))
        if len(pts) == 1:
            lines.append("v%s%d %s_c%d 0 {%d*vdd}" % (prefix, bit, prefix, bit, levels[0]))
        else:
            lines.append("v%s%d %s_c%d 0 pwl(%s)" % (prefix, bit, prefix, bit, _pwl(pts)))
    return lines


def threshold_deck(codes_a, codes_b, code_e, vcm=None):
    """Body of an ngspice deck measuring the three slicers' thresholds.

    codes_a, codes_b, code_e: signed DAC codes (-128..127), each an int or a
    sequence; ints are repeated, sequences must have one common length n.
    vcm: input common mode in V; None (default) follows the CTLE's output
    common mode, 14/19 of vdd (doc/notes/ctle.md: 1.26 V at 1.71 V, 1.33 V at
    1.8 V, 1.39 V at 1.89 V).
    With n = 1 the deck prints thr_a_mv, thr_b_mv, thr_e_mv; with n > 1 it
    prints thr_a_mv_K ... for K = 0..n-1.  All in mV of v(inp)-v(inn) at the
    source (before the 400 ohm).
    """
    lists = [_as_list(codes_a, "codes_a"), _as_list(codes_b, "codes_b"),
             _as_list(code_e, "code_e")]
    n = max(len(x) for x in lists)
    for i, x in enumerate(lists):
        if len(x) == 1:
            lists[i] = x * n
        elif len(x) != n:
            raise ValueError("code lists of different lengths: %s"
                             % [len(y) for y in lists])
        for c in lists[i]:
            _check_code(c)
    ph = phase_cyc() * T_CK_NS
    seg = SETTLE_CYC * T_CK_NS + 3 * ph
    t_end = n * seg + T_RISE_NS

    L = ["* slicer thresholds by a successive-approximation loop (nattap.slicer_char)",
         "* %d code set(s): A %s, B %s, E %s" % (n, lists[0], lists[1], lists[2]),
         "vdd_slc vdd_slc 0 {vdd}",
         "vdd_dac vdd_dac 0 {vdd}",
         "* 1 GHz CMOS clock through 50 ohm, %g ps edges; first rise at 0.5 ns" % EDGE_PS,
         "vck ck_src 0 pulse(0 {vdd} 0.5n %gp %gp %gp %gn)"
         % (EDGE_PS, EDGE_PS, T_CK_NS * 500 - EDGE_PS, T_CK_NS),
         "rck ck_src ck 50",
         "* threshold DACs, one per slicer"]
    for prefix, codes, outs in (("da", lists[0], "tap tan"),
                                ("db", lists[1], "tbp tbn"),
                                ("de", lists[2], "tep ten")):
        L += _code_sources(prefix, codes, seg)
        L.append("x%s %s %s vdd_dac 0 thdac"
                 % (prefix, " ".join("%s_c%d" % (prefix, b) for b in range(8)), outs))
    L += ["* the slicers on one input y, as in the lane",
          "xpair yp yn tap tan tbp tbn ck qa qb vdd_slc 0 slicer_pair",
          "xerr yp yn tep ten ck e vdd_slc 0 slicer_err",
          "cqa qa 0 %gf" % CQ_FF, "cqb qb 0 %gf" % CQ_FF, "cqe e 0 %gf" % CQ_FF,
          "* input: vcm +- vd/2 through the CTLE's output resistance",
          ".param vcm_y = %s" % ("{14/19*vdd}" if vcm is None else "%g" % vcm),
          "bsp ysp 0 v = '{vcm_y} + v(vd)/2'",
          "bsn ysn 0 v = '{vcm_y} - v(vd)/2'",
          "rsp ysp yp %g" % RS_OHM, "rsn ysn yn %g" % RS_OHM,
          "cyp yp 0 %gf" % CY_FF, "cyn yn 0 %gf" % CY_FF]
    # phase selectors and the step schedule: in cycle i (rising edge at
    # T_RISE_NS + i) the step d moves vd during WIN_NS after the edge
    sel = {s: [(0.0, 0)] for s in SLICERS}
    rate = [(0.0, 0.0)]
    w0, w1 = WIN_NS
    ramp = 0.02
    for k in range(n):
        for j, s in enumerate(SLICERS):
            c0 = k * (SETTLE_CYC + 3 * phase_cyc()) + SETTLE_CYC + j * phase_cyc()
            t0 = c0 * T_CK_NS
            for s2 in SLICERS:
                sel[s2].append((t0 + 0.2, 1 if s2 == s else 0))
            for i, d in enumerate(steps_mv()):
                te = T_RISE_NS + (c0 + i) * T_CK_NS
                r = d / (w1 - w0 - ramp)          # mV/ns, trapezoid of area d
                rate += [(te + w0, 0.0), (te + w0 + ramp, r),
                         (te + w1 - ramp, r), (te + w1, 0.0)]
    for s in SLICERS:
        pts = []
        last = None
        for t, v in sel[s]:
            if last is not None and v != last:
                pts.append((t - 0.01, last))
                pts.append((t, v))
            elif last is None:
                pts.append((t, v))
            last = v
        L.append("vsel_%s sel_%s 0 pwl(%s)" % (s, s, _pwl(pts)))
    L.append("* step rate in mV/ns (= 1e6 V/s)")
    L.append("vrate rate 0 pwl(%s)" % _pwl(rate))
    L += ["* integrator: 1 pF, dvd/dt = -rate * sign(q - vdd/2) of the selected slicer",
          "cint vd 0 1p",
          "bint 0 vd i = '1e-6*v(rate)*("
          "v(sel_a)*tanh(20*({vdd}/2-v(qa))) + "
          "v(sel_b)*tanh(20*({vdd}/2-v(qb))) + "
          "v(sel_e)*tanh(20*({vdd}/2-v(e))))'",
          "rint vd 0 1e12",
          ".ic v(vd)=0",
          ".tran 20p %.4fn" % t_end]
    for k in range(n):
        for j, s in enumerate(SLICERS):
            c1 = k * (SETTLE_CYC + 3 * phase_cyc()) + SETTLE_CYC + (j + 1) * phase_cyc()
            t1 = T_RISE_NS + c1 * T_CK_NS
            t0 = t1 - NDITHER * T_CK_NS
            tag = "" if n == 1 else "_%d" % k
            L.append(".meas tran thr_%s_v%s avg v(vd) from=%.4fn to=%.4fn"
                     % (s, tag, t0, t1))
            L.append(".meas tran thr_%s_mv%s param='1000*thr_%s_v%s'" % (s, tag, s, tag))
    L.append(".end")
    return "\n".join(L) + "\n"


_LINE = re.compile(r"^\s*(thr_[abe]_mv(?:_\d+)?)\s*=\s*(\S+)", re.M)


def parse_thresholds(text, n=None):
    """Read the thresholds (mV) printed by a threshold_deck run.

    n=None: one set; returns {"thr_a_mv": x, "thr_b_mv": y, "thr_e_mv": z}.
    n=K: K sets; returns the same keys, each a list of K floats.
    Raises ValueError naming the figure when a line is missing or its value
    is not a finite number.
    """
    found = {}
    for name, val in _LINE.findall(text):
        found[name] = val
    out = {}
    for base in NAMES:
        keys = [base] if n is None else ["%s_%d" % (base, k) for k in range(n)]
        vals = []
        for key in keys:
            if key not in found:
                raise ValueError("slicer threshold %s missing from the ngspice output" % key)
            try:
                v = float(found[key])
            except ValueError:
                raise ValueError("slicer threshold %s is not a number: %r"
                                 % (key, found[key])) from None
            if not math.isfinite(v):
                raise ValueError("slicer threshold %s is not finite: %r" % (key, found[key]))
            vals.append(v)
        out[base] = vals[0] if n is None else vals
    return out
