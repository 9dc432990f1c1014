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
thdac), clocked as in the lane: the lane's clkbuf from ckp/ckn (1 GHz CMOS
through 50 ohm, 40 ps 20-80 % edges) drives them on ck_e, with the odd pair's
clock load on ck_o and deser's on ck_d (the StrongARM's threshold depends on
its clock's edge: tt, data slicer at code 25, 82.8 mV with 40 ps 20-80 %
edges straight onto the slicers against 89.3 mV through clkbuf).  Each step falls in a window WIN_NS
after the slicers' own clock edge: the bench copies ck_e (a behavioural
source, no load on it) through two ideal delay lines and steps while the one
delayed by WIN_NS[0] is high and the one delayed by WIN_NS[1] is still low,
so the window follows clkbuf's delay (119..170 ps over the corners) in one
deck for every corner.

The three slicers share the input, as in the lane; the loop follows A, then
B, then E, for each set of codes, after SETTLE_CYC cycles for the DACs to
settle on the new codes.  The deck also prints the drift of each DAC's
outputs over the last cycles of that settling (parse_drift, check_drift): a DAC
still moving misreads the threshold.  The caller includes the model header and the
cell netlist first; the deck uses the parameter vdd.  bench_deck() is the
whole of benches/slicer_thr.sp (`python3 -m nattap.slicer_char` writes it).
"""

import math
import re

D0_MV = 600.0          # first step: reach D0*RADIX/(RADIX-1) = 1457 mV
RADIX = 1.7
NSTEP = 17             # last step 600/1.7**16 = 0.12 mV
NDITHER = 8            # cycles averaged at the last step
# DAC settling after a code change. A full-scale code step settles to 0.1 mV in 37..76 ns over
# the corners (ss_hot the slowest; nattap.char.dac.step_deck, tail time constant 8.3 ns there).
# With 24 cycles slicer A, searched first, read an 8.4 mV sign-carry step and a 10.0 mV end step
# at ss_hot (2.45 and 3.17 mV with 90): its fine steps and dither (cycles 17..25 of its search)
# ran on a DAC still 1..10 mV from its value. With 90 they start 31 ns (3.7 tail time constants)
# after the 0.1 mV point; the deck's drift figures show what is left.
SETTLE_CYC = 90
DRIFT_CYC = 4          # drift of each DAC after a code change: the mean of each output over the
                       # last 2 cycles of the settling against the mean over 2 cycles DRIFT_CYC
                       # cycles earlier (vd held; the first search starts next)
DRIFT_MAX_MV = 0.1     # at most this drift of a DAC's differential output for its thresholds to
                       # count as settled (after 90 cycles the code step's tail is 0.02 mV at
                       # ss_hot; after 24, slicer A's DAC was still several mV off). The outputs'
                       # common mode moves more with the kickback and is not what the threshold
                       # follows; the searches' own decision pattern moves the outputs by up to
                       # 0.2 mV over 4 cycles of a dither (ss_hot, E at -128) on any settling
T_CK_NS = 1.0          # 1 GHz slicer clock
T_RISE_NS = 0.5        # ckp's first rising midpoint at its source
T2080_CK_PS = 40.0     # ckp/ckn edges, 20-80 %, through 50 ohm
# Step window after each rising edge of ck_e (vdd/2): q first (ss_cold, a decision 0.05 mV from
# the threshold crosses vdd/2 up to 0.80 ns after ck_e's edge from clkbuf), then y (400 ohm and
# about 65 fF, 26 ps) has 0.08 ns before the next edge
WIN_NS = (0.82, 0.92)
STEP_RAMP_NS = 0.01    # the steps' amplitudes change between windows, this fast
CODE_AFTER_NS = 0.2    # a set's codes change this long after the last search of the set before
                       # it has been read (its threshold and its DAC's drift)
LEVEL_AT_NS = 0.6      # a cycle's step and the selectors change this long after ckp's rising
                       # midpoint: any clock delay from -0.22 to 0.68 ns keeps every window inside
RS_OHM = 400.0         # CTLE output resistance a side
CY_FF = 40.0           # rest of node y a side: the odd pair's inputs, CTLE drains, 20 fF of wire
CQ_FF = 14.0           # each q: 12 fF of wire to deser (about 60 um) and a rank-1 flop's input
C_CK_O_FF = 21.0       # ck_o: the odd pair's two clock inputs (8.0 fF each in evaluation,
                       # benches/slicer_cin.sp) and its 5 fF of wire
C_CK_D_FF = 35.0       # ck_d: deser's five rank-1 flops, its ckdb inverter and first divider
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


def _code_sources(prefix, codes, seg_ns, edge_ns=0.1, t0_ns=0.0):
    """PWL sources for the eight bits of one DAC, one code a segment; code k from
    t0_ns + k * seg_ns on (the first from the start)."""
    lines = []
    for bit in range(8):
        levels = [code_bits(c)[bit] for c in codes]
        pts = [(0.0, "{%d*vdd}" % levels[0])]
        for k in range(1, len(codes)):
            if levels[k] != levels[k - 1]:
                t = t0_ns + k * seg_ns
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
    t_end = n * seg + T_RISE_NS + LEVEL_AT_NS
    tr = T2080_CK_PS / 0.6 / 1e3                     # 0-100 % edge (ns)
    td, pw = T_RISE_NS - tr / 2, T_CK_NS / 2 - tr

    L = ["* slicer thresholds by a successive-approximation loop (nattap.slicer_char)",
         "* %d code set(s): A %s, B %s, E %s" % (n, lists[0], lists[1], lists[2]),
         "vdd_slc vdd_slc 0 {vdd}",
         "vdd_dac vdd_dac 0 {vdd}",
         "vdd_clk vdd_clk 0 {vdd}",
         "* the lane's clock path: ckp/ckn 1 GHz CMOS, %g ps 20-80 %% edges, through 50 ohm"
         " into clkbuf; ckp's first rising midpoint at %g ns" % (T2080_CK_PS, T_RISE_NS),
         "vckp ckps 0 pulse(0 {vdd} %.4fn %.4fn %.4fn %.4fn %gn)" % (td, tr, tr, pw, T_CK_NS),
         "vckn ckns 0 pulse({vdd} 0 %.4fn %.4fn %.4fn %.4fn %gn)" % (td, tr, tr, pw, T_CK_NS),
         "rckp ckps ckp 50",
         "rckn ckns ckn 50",
         "xclk ckp ckn ck_e ck_o ck_d vdd_clk 0 clkbuf",
         "cck_o ck_o 0 %gf ; the odd pair's clock inputs" % C_CK_O_FF,
         "cck_d ck_d 0 %gf ; deser's ck_d input" % C_CK_D_FF,
         "* threshold DACs, one per slicer"]
    for prefix, codes, outs in (("da", lists[0], "tap tan"),
                                ("db", lists[1], "tbp tbn"),
                                ("de", lists[2], "tep ten")):
        L += _code_sources(prefix, codes, seg, t0_ns=T_RISE_NS + LEVEL_AT_NS + CODE_AFTER_NS)
        L.append("x%s %s %s vdd_dac 0 thdac"
                 % (prefix, " ".join("%s_c%d" % (prefix, b) for b in range(8)), outs))
    L += ["* the slicers on one input y, as in the lane, on ck_e",
          "xpair yp yn tap tan tbp tbn ck_e qa qb vdd_slc 0 slicer_pair",
          "xerr yp yn tep ten ck_e e vdd_slc 0 slicer_err",
          "cqa qa 0 %gf" % CQ_FF, "cqb qb 0 %gf" % CQ_FF, "cqe e 0 %gf" % CQ_FF,
          "* input: vcm +- vd/2 through the CTLE's output resistance",
          ".param vcm_y = %s" % ("{14/19*vdd}" if vcm is None else "%g" % vcm),
          "bsp ysp 0 v = '{vcm_y} + v(vd)/2'",
          "bsn ysn 0 v = '{vcm_y} - v(vd)/2'",
          "rsp ysp yp %g" % RS_OHM, "rsn ysn yn %g" % RS_OHM,
          "cyp yp 0 %gf" % CY_FF, "cyn yn 0 %gf" % CY_FF]
    # the step gate: high from WIN_NS[0] to WIN_NS[1] after each rising edge of ck_e (at vdd/2).
    # ck_e is copied by a behavioural source (no load on it) into two matched ideal lines.
    L += ["* step gate: ck_e delayed by %g ns and by %g ns (matched ideal lines, half amplitude);"
          % WIN_NS + " open while the first is high and the second still low",
          "bgck gck 0 v = 'v(ck_e)'"]
    for i, w in enumerate(WIN_NS):
        L += ["rgs%d gck gl%d 50" % (i, i),
              "tgd%d gl%d 0 gw%d 0 z0=50 td=%gn" % (i, i, i, w),
              "rgt%d gw%d 0 50" % (i, i)]
    # the step of each cycle (mV), held over [T_RISE + c + LEVEL_AT, T_RISE + c + 1 + LEVEL_AT),
    # which holds cycle c's window for any clock delay in LEVEL_AT - WIN_NS[0] .. LEVEL_AT + 1 -
    # WIN_NS[1]; the selectors change at the same instants, between windows
    sel = {s: [(0.0, 0)] for s in SLICERS}
    step_of = {}                                     # cycle -> its step (mV)
    for k in range(n):
        for j, s in enumerate(SLICERS):
            c0 = k * (SETTLE_CYC + 3 * phase_cyc()) + SETTLE_CYC + j * phase_cyc()
            for s2 in SLICERS:
                sel[s2].append((T_RISE_NS + c0 * T_CK_NS + LEVEL_AT_NS, 1 if s2 == s else 0))
            for i, d in enumerate(steps_mv()):
                step_of[c0 + i] = d
    lev = [(0.0, 0.0)]
    for c in range(max(step_of) + 2):
        d = step_of.get(c, 0.0)
        if d != lev[-1][1]:
            tl = T_RISE_NS + c * T_CK_NS + LEVEL_AT_NS
            lev += [(tl - STEP_RAMP_NS, lev[-1][1]), (tl, d)]
    for s in SLICERS:
        pts = []
        last = None
        for t, v in sel[s]:
            if last is not None and v != last:
                pts.append((t - STEP_RAMP_NS, last))
                pts.append((t, v))
            elif last is None:
                pts.append((t, v))
            last = v
        L.append("vsel_%s sel_%s 0 pwl(%s)" % (s, s, _pwl(pts)))
    L.append("* the step of each cycle, mV")
    L.append("vstep step 0 pwl(%s)" % _pwl(lev))
    gate = ("(1+tanh(60*(v(gw0)-{vdd}/4)))*(1-tanh(60*(v(gw1)-{vdd}/4)))/4")
    L += ["* integrator: 1 pF, dvd/dt = -step / (window) * sign(q - vdd/2) of the selected slicer",
          "* while the gate is open (the gate's area is the window, %g ns)" % (WIN_NS[1] - WIN_NS[0]),
          "cint vd 0 1p",
          "bint 0 vd i = '%g*v(step)*%s*("
          "v(sel_a)*tanh(20*({vdd}/2-v(qa))) + "
          "v(sel_b)*tanh(20*({vdd}/2-v(qb))) + "
          "v(sel_e)*tanh(20*({vdd}/2-v(e))))'" % (1e-6 / (WIN_NS[1] - WIN_NS[0]), gate),
          "rint vd 0 1e12",
          ".ic v(vd)=0",
          ".tran 20p %.4fn" % t_end]
    outs = {"a": ("tap", "tan"), "b": ("tbp", "tbn"), "e": ("tep", "ten")}
    for k in range(n):
        tag = "" if n == 1 else "_%d" % k
        for j, s in enumerate(SLICERS):
            c1 = k * (SETTLE_CYC + 3 * phase_cyc()) + SETTLE_CYC + (j + 1) * phase_cyc()
            t1 = T_RISE_NS + c1 * T_CK_NS + LEVEL_AT_NS
            t0 = t1 - NDITHER * T_CK_NS
            L.append(".meas tran thr_%s_v%s avg v(vd) from=%.4fn to=%.4fn"
                     % (s, tag, t0, t1))
            L.append(".meas tran thr_%s_mv%s param='1000*thr_%s_v%s'" % (s, tag, s, tag))
        # each DAC's drift over the last cycles of the set's settling
        ts = T_RISE_NS + (k * (SETTLE_CYC + 3 * phase_cyc()) + SETTLE_CYC) * T_CK_NS + LEVEL_AT_NS
        for s in SLICERS:
            for side, node in zip("pn", outs[s]):
                for when, (ta, tb) in (("1", (ts - 2 * T_CK_NS, ts)),
                                       ("0", (ts - (2 + DRIFT_CYC) * T_CK_NS,
                                              ts - DRIFT_CYC * T_CK_NS))):
                    L.append(".meas tran dac%s%s_%s%s avg v(%s) from=%.4fn to=%.4fn"
                             % (side, when, s, tag, node, ta, tb))
                L.append(".meas tran drift%s_%s_mv%s param='1000*(dac%s1_%s%s-dac%s0_%s%s)'"
                         % (side, s, tag, side, s, tag, side, s, tag))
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


_DRIFT = re.compile(r"^\s*(drift[pn]_[abe]_mv(?:_\d+)?)\s*=\s*(\S+)", re.M)
DRIFT_NAMES = tuple("drift%s_%s_mv" % (side, s) for s in SLICERS for side in "pn")


def parse_drift(text, n=None):
    """Read the followed DACs' drifts (mV) printed by a threshold_deck run: driftp_a_mv,
    driftn_a_mv, ... (each output of the DAC of the slicer searched, over its last cycles);
    n as in parse_thresholds. A missing, garbled or non-finite figure raises ValueError."""
    found = dict(_DRIFT.findall(text))
    out = {}
    for base in DRIFT_NAMES:
        keys = [base] if n is None else ["%s_%d" % (base, k) for k in range(n)]
        vals = []
        for key in keys:
            if key not in found:
                raise ValueError("DAC drift %s missing from the ngspice output" % key)
            try:
                v = float(found[key])
            except ValueError:
                raise ValueError("DAC drift %s is not a number: %r" % (key, found[key])) from None
            if not math.isfinite(v):
                raise ValueError("DAC drift %s is not finite: %r" % (key, found[key]))
            vals.append(v)
        out[base] = vals[0] if n is None else vals
    return out


def check_drift(drift, limit_mv=DRIFT_MAX_MV):
    """Raise ValueError naming the worst DAC when the drift of any DAC's differential output
    (driftp - driftn from parse_drift) exceeds the limit: it had not settled after its code
    change when the searches started. Returns the worst drift (mV)."""
    worst, where = 0.0, None
    for s in SLICERS:
        p, n = drift["driftp_%s_mv" % s], drift["driftn_%s_mv" % s]
        single = not isinstance(p, list)
        for k, (a, b) in enumerate(zip([p] if single else p, [n] if single else n)):
            if abs(a - b) > worst or where is None:
                worst, where = abs(a - b), ("slicer %s's DAC" % s.upper()) + ("" if single else " in set %d" % k)
    if worst > limit_mv:
        raise ValueError("%s: differential drift %.3f mV over %d cycles (at most %.2f): the DAC had"
                         " not settled after its code change" % (where, worst, DRIFT_CYC, limit_mv))
    return worst


# ---- benches/slicer_thr.sp

BENCH_CODES = ([0, -1, 127, -128, 126], [0, 1, -128, 127, -127], [0, -1, 127, -128, 126])
_SUMMARY = """* summary
.meas tran off_a_mv param='thr_a_mv_0'
.meas tran off_b_mv param='thr_b_mv_0'
.meas tran off_e_mv param='thr_e_mv_0'
.meas tran step_a_mv param='(thr_a_mv_2-thr_a_mv_3)/255'
.meas tran step_b_mv param='(thr_b_mv_3-thr_b_mv_2)/255'
.meas tran step_e_mv param='(thr_e_mv_2-thr_e_mv_3)/255'
.meas tran err_step_ratio param='step_e_mv/(0.5*(step_a_mv+step_b_mv))'
.meas tran range_lo_a_mv param='thr_a_mv_3'
.meas tran range_hi_a_mv param='thr_a_mv_2'
.meas tran range_lo_b_mv param='thr_b_mv_2'
.meas tran range_hi_b_mv param='thr_b_mv_3'
.meas tran carry_step_a_mv param='thr_a_mv_0-thr_a_mv_1'
.meas tran carry_step_b_mv param='thr_b_mv_1-thr_b_mv_0'
.meas tran carry_step_e_mv param='thr_e_mv_0-thr_e_mv_1'
.meas tran end_step_a_mv param='thr_a_mv_2-thr_a_mv_4'
.meas tran end_step_b_mv param='thr_b_mv_4-thr_b_mv_2'
.meas tran range_lo_e_mv param='thr_e_mv_3'
.meas tran range_hi_e_mv param='thr_e_mv_2'
.meas tran end_step_e_mv param='thr_e_mv_2-thr_e_mv_4'
"""


def bench_deck():
    """The whole text of benches/slicer_thr.sp: threshold_deck at BENCH_CODES with summary
    figures (generated: `python3 -m nattap.slicer_char > benches/slicer_thr.sp`)."""
    a, b, e = BENCH_CODES
    head = ["* slicer_thr: threshold against DAC code for the data slicers (A, B: one",
            "* slicer_pair, each with its thdac) and the error slicer (E: slicer_err, m = 2,",
            "* with its thdac), all on one input y driven through 400 ohm a side at the CTLE's output",
            "* common mode, 14/19 vdd, clocked on ck_e by the lane's clkbuf (ckp/ckn through 50 ohm,",
            "* 40 ps 20-80 % edges), ck_o and ck_d loaded as in the lane.",
            "* Generated by nattap.slicer_char.bench_deck (`python3 -m nattap.slicer_char >",
            "* benches/slicer_thr.sp`; the loop is nattap.slicer_char.threshold_deck's); do not edit.",
            "* %d cycles of DAC settling after each code change; five code sets:" % SETTLE_CYC,
            "*   A: %s   B: %s   E: %s" % (a, b, e),
            "* Figures (mV, input differential at y): offset at code 0; effective step",
            "* (thr(127)-thr(-128) over 255 codes);",
            "* range ends; local steps at the sign carry (A: -1 -> 0, B: 0 -> 1, E: -1 -> 0)",
            "* and at the ends (A: 126 -> 127, B: -128 -> -127, E: 126 -> 127); the ratio of",
            "* the error slicer's step to the data step; the drift of each DAC's outputs over the last",
            "* %d cycles of the settling after each code change (driftp_*, driftn_*; settled when the"
            % DRIFT_CYC,
            "* two differ by at most %g mV)." % DRIFT_MAX_MV]
    body = threshold_deck(a, b, e)
    assert body.endswith(".end\n")
    return "\n".join(head) + "\n" + body[:-len(".end\n")] + _SUMMARY + ".end\n"


if __name__ == "__main__":
    import sys
    sys.stdout.write(bench_deck())
