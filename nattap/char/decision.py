"""Decision time of the slicers against overdrive, the SR latch's delay (decision_deck), and
the setup time of deser's rank-1 flop (flop_deck: a deck of its own, 4.6 ns long, as the
flops cost more CPU a nanosecond than the slicers and need four cycles only).

Slicers (as benches/slicer_dyn.sp): one slicer_pair and one slicer_err on one input y, driven as
vcm +- vd/2 (vcm = 14/19 vdd, the CTLE's output common mode) through 400 ohm a side with 40 fF a
side for the rest of node y; thresholds held at zero by equal levels at 0.78 vdd (the DACs'
common mode); clock 1 GHz CMOS through 50 ohm, 40 ps edges. Each q drives 12 fF of wire (60 um
to deser) and a deser_ms flop, as in rx_lane. Overdrives OVERDRIVES_MV of both signs, each
measured cycle following a cycle of PRE_MV of the other sign (so every measured decision flips
the latches, after a large input: review G5). The decision time is from the clock at vdd/2 to
the StrongARM's outputs apart by vdd/2 (both outputs first droop together, so one output at
vdd/2 would time the droop); the SR latch's delay is from there to q at vdd/2.

Flops: FLOP_OFFSETS_PS data offsets, each its own deser_ms flop (the master-slave flop of
deser's rank 1) on a clock pair ck/ckb (complementary 1 GHz sources through 50 ohm, 40 ps
edges), data from a source with 50 ps edges through 1 kohm and 12 fF (an SR latch output and its
wire). Flop i sees its data change (0 to 1, and in a second set 1 to 0) OFFSET before the
clock's rising edge at T_FLOP; the setup time is the smallest offset at which both sets capture
the new value (50 % points of data and clock at the flop's pins).

t(v) = t0 + tau ln(VREF / |v|) is fitted to the data slicers' decision times at overdrives up to
FIT_MAX_MV, VREF fixed. The model uses the law only to find decisions later than t_avail, which
are those at the smallest overdrives; at the slow cold corner the times are not log-linear over
1..300 mV (the latch starts regenerating late at small inputs: 320, 255, 202, 160, 102 ps at 1,
2, 4, 8, 30 mV), and a fit over the whole sweep put t(1 mV) 39 ps early there.
"""
import numpy as np

OVERDRIVES_MV = (1, 2, 4, 8, 30, 100, 300)
PRE_MV = 100.0
VREF_V = 0.05
FIT_MAX_MV = 8.0
T_CK_NS = 1.0
T_RISE_NS = 0.5
EDGE_PS = 40.0
RS_OHM = 400.0
CY_FF = 40.0
CQ_FF = 12.0
FLOP_OFFSETS_PS = tuple(range(0, 256, 15))   # 0..255 ps: deser_ms's setup on this ideal clock pair lies inside (70.3 ps at tt)
T_FLOP_CYC = 3                  # the flops' clock edge under test: the 4th rising edge
GRID_PS = 5.0
GRID_WIN_PS = (-5.0, 120.0)
TMAX_PS = 20.0


def sequence():
    """[(vd in mV, measured)] one entry a clock cycle."""
    seq = []
    for v in OVERDRIVES_MV:
        for s in (1, -1):
            seq.append((-s * PRE_MV, False))
            seq.append((s * float(v), True))
    return seq


def edge_ns(k):
    return T_RISE_NS + k * T_CK_NS


def decision_deck():
    """Body of the deck. Saves the clocks, StrongARM outputs, q and the flops' pins."""
    seq = sequence()
    n = len(seq)
    t_end = edge_ns(n) + 0.2
    # vd: each cycle's level set 0.75 ns after the previous rising edge, 50 ps ramp
    pts = [(0.0, seq[0][0])]
    for k in range(1, n):
        t = edge_ns(k - 1) + 0.75
        pts += [(t, seq[k - 1][0]), (t + 0.05, seq[k][0])]
    L = ["* decision time, SR delay and rank-1 flop setup (nattap.char.decision)",
         "vdd_slc vdd_slc 0 {vdd}", "vdd_des vdd_des 0 {vdd}",
         "vck ck_src 0 pulse(0 {vdd} %gn %gp %gp %gp %gn)"
         % (T_RISE_NS, EDGE_PS, EDGE_PS, T_CK_NS * 500 - EDGE_PS, T_CK_NS),
         "rck ck_src ck 50",
         "vth th 0 {0.78*vdd}",
         ".param vcm_y = {14/19*vdd}",
         "vvd vd 0 pwl(%s)" % " ".join("%.4fn %.6gm" % p for p in pts),
         "bsp ysp 0 v = '{vcm_y} + v(vd)/2'", "bsn ysn 0 v = '{vcm_y} - v(vd)/2'",
         "rsp ysp yp %g" % RS_OHM, "rsn ysn yn %g" % RS_OHM,
         "cyp yp 0 %gf" % CY_FF, "cyn yn 0 %gf" % CY_FF,
         "xpair yp yn th th th th ck qa qb vdd_slc 0 slicer_pair",
         "xerr yp yn th th ck qe vdd_slc 0 slicer_err",
         "* flop clock pair: complementary, 40 ps edges through 50 ohm, rising with the slicers'",
         "vckf ckf_src 0 pulse(0 {vdd} %gn %gp %gp %gp %gn)"
         % (T_RISE_NS, EDGE_PS, EDGE_PS, T_CK_NS * 500 - EDGE_PS, T_CK_NS),
         "vckfb ckfb_src 0 pulse({vdd} 0 %gn %gp %gp %gp %gn)"
         % (T_RISE_NS, EDGE_PS, EDGE_PS, T_CK_NS * 500 - EDGE_PS, T_CK_NS),
         "rckf ckf_src ckf 50", "rckfb ckfb_src ckfb 50"]
    for q in ("qa", "qb", "qe"):
        L += ["cw_%s %s 0 %gf ; wire, 60 um to deser" % (q, q, CQ_FF),
              "xld_%s %s ckf ckfb ld_%s ldn_%s vdd_des 0 deser_ms" % (q, q, q, q)]
    grid = []
    for k in range(n + 1):
        t = edge_ns(k) * 1e3 + GRID_WIN_PS[0]
        while t <= edge_ns(k) * 1e3 + GRID_WIN_PS[1] + 1e-6:
            grid.append(t)
            t += GRID_PS
    L += ["* time-step grid around each clock edge (a breakpoint each corner); drives nothing but"
          " its own resistor",
          "vgrid tgrid 0 pwl(0 0 %s)" % " ".join("%.1fp %d" % (t, j % 2) for j, t in enumerate(grid)),
          "rgrid tgrid 0 1meg"]
    saves = ["v(ck)", "v(vd)", "v(xpair.oap)", "v(xpair.oan)", "v(xpair.obp)",
             "v(xpair.obn)", "v(xerr.op)", "v(xerr.on)", "v(qa)", "v(qb)", "v(qe)"]
    L += [".save " + " ".join(saves),
          ".tran 5p %.4fn 0 %gp" % (t_end, TMAX_PS), ".end"]
    return "\n".join(L) + "\n"


def flop_deck():
    """Body of the flop deck: FLOP_OFFSETS_PS x two polarities of deser_ms on one clock pair."""
    t_end = edge_ns(T_FLOP_CYC) + 1.1
    L = ["* setup time of deser's rank-1 flop (nattap.char.decision)",
         "vdd_des vdd_des 0 {vdd}",
         "* clock pair: complementary 1 GHz, 40 ps edges through 50 ohm",
         "vckf ckf_src 0 pulse(0 {vdd} %gn %gp %gp %gp %gn)"
         % (T_RISE_NS, EDGE_PS, EDGE_PS, T_CK_NS * 500 - EDGE_PS, T_CK_NS),
         "vckfb ckfb_src 0 pulse({vdd} 0 %gn %gp %gp %gp %gn)"
         % (T_RISE_NS, EDGE_PS, EDGE_PS, T_CK_NS * 500 - EDGE_PS, T_CK_NS),
         "rckf ckf_src ckf 50", "rckfb ckfb_src ckfb 50",
         "* data: 50 ps edges through 1 kohm and 12 fF (an SR latch output and its wire)"]
    tm = edge_ns(T_FLOP_CYC) * 1e3
    tr = 50.0
    for pol, (a, b) in (("r", (0, 1)), ("f", (1, 0))):
        for i, off in enumerate(FLOP_OFFSETS_PS):
            t0 = tm - off - tr / 2
            t1 = tm + 400.0
            p = [(0.0, a), (t0, a), (t0 + tr, b), (t1, b), (t1 + tr, a)]
            L += ["vfd%s%d fds%s%d 0 pwl(%s)" % (pol, i, pol, i,
                                                 " ".join("%.1fp {%d*vdd}" % x for x in p)),
                  "rfd%s%d fds%s%d fd%s%d 1k" % ((pol, i) * 3),
                  "cfd%s%d fd%s%d 0 12f" % ((pol, i) * 2),
                  "xff%s%d fd%s%d ckf ckfb fq%s%d fqn%s%d vdd_des 0 deser_ms" % ((pol, i) * 4)]
    saves = ["v(ckf)"]
    for pol in "rf":
        for i in range(len(FLOP_OFFSETS_PS)):
            saves += ["v(fd%s%d)" % (pol, i), "v(fq%s%d)" % (pol, i)]
    L += [".save " + " ".join(saves),
          ".tran 5p %.4fn 0 10p" % t_end, ".end"]
    return "\n".join(L) + "\n"


# ---- measurements ----------------------------------------------------------------------

def first_cross(t, x, level, t_from, rising):
    """First time at or after t_from where x crosses level in the given direction (linear)."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    i0 = int(np.searchsorted(t, t_from))
    for i in range(max(i0, 1), len(t)):
        a, b = x[i - 1] - level, x[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return float(t[i - 1] + (t[i] - t[i - 1]) * (0 - a) / (b - a))
    return None


def decision_times(t, ck, op, on, q, vdd, seq=None):
    """[(vd mV, t_dec s, t_sr s)] for the measured cycles of one slicer.

    t_dec: clock rising through vdd/2 to |op - on| = vdd/2 with the sign of vd; t_sr: from
    there to q through vdd/2 (rising for vd > 0). Raises ValueError when a decision or a q edge
    is missing or goes the wrong way."""
    seq = sequence() if seq is None else seq
    od = np.asarray(op, float) - np.asarray(on, float)
    out = []
    for k, (v, meas) in enumerate(seq):
        if not meas:
            continue
        te = edge_ns(k) * 1e-9
        tck = first_cross(t, ck, vdd / 2, te - 0.1e-9, True)
        if tck is None or tck > te + 0.1e-9:
            raise ValueError("decision: no clock edge near %.2f ns" % (te * 1e9))
        pos = v > 0
        tdec = first_cross(t, od if pos else -od, vdd / 2, tck, True)
        twrong = first_cross(t, -od if pos else od, vdd / 2, tck, True)
        if tdec is None or tdec > tck + 0.5e-9:
            raise ValueError("decision: no decision within the evaluation phase at %g mV" % v)
        if twrong is not None and twrong < tdec:
            raise ValueError("decision: wrong decision at %g mV" % v)
        tq = first_cross(t, q, vdd / 2, tdec, pos)
        if tq is None or tq > tck + 1.0e-9:
            raise ValueError("decision: q did not follow the decision at %g mV" % v)
        out.append((float(v), tdec - tck, tq - tdec))
    return out


def fit_decision(points, vref=VREF_V, max_mv=None):
    """Least-squares t = t0 + tau ln(vref / |v|) over [(v mV, t s), ...], the points with
    |v| <= max_mv only when max_mv is given.

    Returns (t0, tau, worst residual s over the points fitted). Needs two overdrives or more;
    tau must come out positive (a decision that slows as the input grows is not this law)."""
    if max_mv is not None:
        points = [p for p in points if abs(p[0]) <= max_mv]
    v = np.array([p[0] for p in points], float) * 1e-3
    t = np.array([p[1] for p in points], float)
    if v.size < 3 or np.unique(np.abs(v)).size < 2:
        raise ValueError("decision fit: at least two overdrives are needed")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(t))) or np.any(v == 0):
        raise ValueError("decision fit: a point is zero or not finite")
    x = np.log(vref / np.abs(v))
    A = np.stack([np.ones_like(x), x], axis=1)
    (t0, tau), *_ = np.linalg.lstsq(A, t, rcond=None)
    if not tau > 0:
        raise ValueError("decision fit: tau %.3g s is not positive" % tau)
    res = t - (t0 + tau * x)
    return float(t0), float(tau), float(np.max(np.abs(res)))


def flop_setup(t, ckf, vdd, data, qs, offsets=FLOP_OFFSETS_PS, t_edge=None):
    """Setup time (s) of the rank-1 flop: the smallest offset at which every set captures.

    data, qs: {polarity: [wave per offset]} with polarity 'r' (0 to 1) or 'f' (1 to 0). The
    offset is measured at the pins (data's 50 % point to the clock's). Raises ValueError when
    even the largest offset fails or the smallest passes (the setup lies outside the sweep)."""
    te = edge_ns(T_FLOP_CYC) * 1e-9 if t_edge is None else t_edge
    tck = first_cross(t, ckf, vdd / 2, te - 0.1e-9, True)
    if tck is None:
        raise ValueError("flop: no clock edge")
    worst = None
    for pol, new in (("r", 1), ("f", 0)):
        ok = []
        for i in range(len(offsets)):
            d, q = data[pol][i], qs[pol][i]
            td = first_cross(t, d, vdd / 2, tck - 0.6e-9, new == 1)
            if td is None or td > tck:
                raise ValueError("flop: data edge %d (%s) not before the clock" % (i, pol))
            qv = float(np.interp(tck + 0.9e-9, t, q))
            ok.append((tck - td, (qv > vdd / 2) == (new == 1)))
        passing = [s for s, good in ok if good]
        if not passing:
            raise ValueError("flop: no offset up to %g ps captures (%s)" % (offsets[-1], pol))
        # the smallest offset from which every larger one passes
        setup = None
        for s, good in sorted(ok, reverse=True):
            if not good:
                break
            setup = s
        if setup == min(s for s, _ in ok):
            raise ValueError("flop: even the smallest offset captures (%s): widen the sweep" % pol)
        worst = setup if worst is None else max(worst, setup)
    return worst
