"""The StrongARM's aperture: where in its clock edge a data slicer takes y.

A slicer does not take y at its clock's vdd/2 crossing: its tail turns on while the clock rises,
and the data pair integrates y over the first picoseconds of the evaluation. A step of y that
crosses zero before the slicer's effective instant is decided as its new value, one that crosses
after it as its old one. The aperture is that instant less the clock's crossing at the pair
(ck_e or ck_o at vdd/2); the model's sampling instant (the table's clock.delay_s and delay_odd_s)
is the crossing's delay plus it (review R3).

Bench (one group as nattap.char.thresholds builds it: the lane's clkbuf from ckp/ckn, one
slicer_pair of the phase, and on the even phase the error slicer, y through the CTLE's 400 ohm a
side with the rest of node y as a capacitor; both threshold pairs held at the DAC's 0.78 vdd, so
that the threshold is the pair's own small offset): y sits at -A and steps to +A (a 60 ps ramp at
its source) once a cycle, its zero crossing at the slicers' inputs DELTA after that cycle's
sampling edge, and back to -A 300 ps after the edge; DELTA steps from edge to edge. Slicer A's
decision on each edge (qa, read 750 ps after the edge, as the lane reads it) is 1 when y crossed
before the slicer's instant, 0 when after. The bench reads DELTA from the waves (y's own zero
crossing at the pair's inputs against the clock's crossing at the pair), not from the schedule.

Two passes a phase: a coarse one (DELTA -120..+120 ps, 20 ps apart), then a fine one over the
coarse pass's bracket (2 ps apart); the aperture is the middle of the fine bracket. The decisions
must turn once (all 1, then all 0); anything else fails the bench.
"""
import numpy as np

from ..phase import crossings
from . import thresholds as thr

A_MV = 50.0            # y's step, +-A (mV differential at the source)
RAMP_PS = 60.0         # y's source ramp, 0-100 %
HOLD_PS = 300.0        # y back to -A this long after each sampling edge
READ_NS = 0.75         # qa read this long after its edge (the lane's T_QA)
FIRST = 2              # cycles before the first measured edge (the clock and y settle)
COARSE_PS = tuple(float(d) for d in range(-120, 121, 20))
FINE_STEP_PS = 2.0
TMAX_PS = 2.0          # the transient's largest step: the aperture is read to about 1 ps


def _vd_points(edges_ns, deltas_ps, y_delay_ps):
    """PWL points (ns, mV) of vd: -A, a step to +A whose crossing at the pair's inputs falls
    DELTA after each edge (the source's crossing y_delay_ps earlier, the RC of node y), +A until
    HOLD_PS after the edge, then -A."""
    r = RAMP_PS / 2e3
    pts = [(0.0, -A_MV)]
    for te, d in zip(edges_ns, deltas_ps):
        tc = te + (d - y_delay_ps) / 1e3
        t_back = te + HOLD_PS / 1e3
        if tc - r <= pts[-1][0] or t_back <= tc + r:
            raise ValueError("aperture: DELTA %.1f ps leaves no room for y's step" % d)
        pts += [(tc - r, -A_MV), (tc + r, A_MV), (t_back, A_MV), (t_back + 2 * r, -A_MV)]
    return pts


def deck(phase, delays, deltas_ps, y_delay_ps=25.0):
    """Body of a deck: one group of `phase` ("e" or "o") with y stepping through deltas_ps, one
    step a cycle from cycle FIRST on. delays: {"e": ns, "o": ns}, clkbuf's delays from
    thresholds.clock_deck (where the edges are placed). Saves y's nodes, the clock at the pair and
    qa."""
    thr._check_delays(delays)
    if phase not in ("e", "o"):
        raise ValueError("aperture: a phase is e or o, not %r" % (phase,))
    if len(deltas_ps) < 2:
        raise ValueError("aperture: at least two steps of y")
    off = thr.sampling_offset_ns(phase, delays)
    edges = [thr.T_RISE_NS + (FIRST + k) * thr.T_CK_NS + off for k in range(len(deltas_ps))]
    pts = _vd_points(edges, deltas_ps, y_delay_ps)
    t_end = edges[-1] + READ_NS + 0.1
    ck = "cke_0" if phase == "e" else "cko_0"
    L = ["* the StrongARM's aperture, phase %s (nattap.char.aperture)" % phase,
         "vdd_slc vdd_slc 0 {vdd}", "vdd_clk vdd_clk 0 {vdd}",
         thr._pulse_src("vckp", "ckps", True), thr._pulse_src("vckn", "ckns", False),
         "vth th 0 {%g*vdd}" % thr.CLOCK_THR_FRAC,
         ".param vcm_y = {14/19*vdd}"]
    L += thr._clock_lines(0, phase)
    for s in thr.PHASES[phase]:
        for node in thr._OUTS[s]:
            L.append("v%s_0 %s_0 th 0" % (node, node))
    L += thr._slicer_lines(0, phase)
    L.append("vvd vd 0 pwl(")
    L += ["+ %.5fn %.3fm" % p for p in pts]
    L.append("+ )")
    L += ["bsp ysp 0 v = '{vcm_y} + v(vd)/2'", "bsn ysn 0 v = '{vcm_y} - v(vd)/2'",
          "rsp ysp yp_0 %g" % thr.RS_OHM, "rsn ysn yn_0 %g" % thr.RS_OHM,
          "cyp yp_0 0 %gf" % thr.CY_FF[phase], "cyn yn_0 0 %gf" % thr.CY_FF[phase],
          ".save v(yp_0) v(yn_0) v(%s) v(qa_0)" % ck,
          ".tran 1p %.4fn 0 %gp" % (t_end, TMAX_PS), ".end"]
    return "\n".join(L) + "\n", edges


def decisions(t, y, ck, qa, vdd, edges_ns):
    """[(DELTA s, decision)] for each scheduled edge: DELTA from the clock's rising vdd/2 crossing
    nearest the edge to y's rising zero crossing nearest it (within 200 ps), the decision qa >
    vdd/2 READ_NS after the clock's crossing. Raises ValueError when an edge or a crossing is
    missing."""
    t = np.asarray(t, float)
    ckx = np.asarray(crossings(t, np.asarray(ck, float), vdd / 2, rising=True))
    yx = np.asarray(crossings(t, np.asarray(y, float), 0.0, rising=True))
    out = []
    for te in edges_ns:
        te = te * 1e-9
        c = ckx[np.abs(ckx - te) < 100e-12]
        if c.size != 1:
            raise ValueError("aperture: %d clock crossings within 100 ps of %.3f ns" % (c.size, te * 1e9))
        yy = yx[np.abs(yx - c[0]) < 200e-12]
        if yy.size != 1:
            raise ValueError("aperture: %d rising crossings of y within 200 ps of the edge at %.3f ns"
                             % (yy.size, c[0] * 1e9))
        q = float(np.interp(c[0] + READ_NS * 1e-9, t, np.asarray(qa, float)))
        out.append((float(yy[0] - c[0]), q > vdd / 2))
    return out


def bracket(pairs):
    """(lo, hi) s: the last DELTA decided 1 and the first decided 0, from (DELTA, decision) pairs in
    any order. The decisions must turn once with DELTA (1 below, 0 above) and both must occur."""
    if len(pairs) < 2:
        raise ValueError("aperture: fewer than two decisions")
    ps = sorted(pairs)
    d = [b for _, b in ps]
    if not d[0] or d[-1]:
        raise ValueError("aperture: the steps do not span the slicer's instant (first decision %s, "
                         "last %s)" % (d[0], d[-1]))
    k = d.index(False)
    if any(d[k:]) or not all(d[:k]):
        raise ValueError("aperture: the decisions turn more than once: %s"
                         % " ".join("%.1f:%d" % (x * 1e12, b) for x, b in ps))
    return ps[k - 1][0], ps[k][0]


def fine_deltas(lo_s, hi_s, step_ps=FINE_STEP_PS):
    """DELTAs (ps) from lo to hi, step_ps apart, both ends included."""
    lo, hi = lo_s * 1e12, hi_s * 1e12
    if not hi > lo:
        raise ValueError("aperture: an empty bracket %.2f..%.2f ps" % (lo, hi))
    n = max(2, int(np.ceil((hi - lo) / step_ps)) + 1)
    return tuple(float(x) for x in np.linspace(lo, hi, n))
