"""The clock path: clkbuf with its real loads, as in rx_lane.

Bench: ckp and ckn, complementary 1 GHz CMOS squares through 50 ohm with 40 ps 20-80 % edges
(the lane bench's clock); clkbuf drives the even slicer_pair and the slicer_err on ck_e, the
odd slicer_pair on ck_o, and deser on ck_d; the slicers' SR outputs reach deser through 60 um of
wire (12 fF) and deser's outputs drive 5 fF each (the logic's inputs), as in rx_lane. The
slicers see a y that changes every bit (+-100 mV about 14/19 vdd behind 400 ohm a side) and
thresholds held by equal levels at 0.78 vdd, so they decide and kick as in the lane.

Figures (from the saved waves, at vdd/2, over the cycles after MEAS_FROM_NS):
  delay_s      ckp source's rising midpoint to ck_e's rising vdd/2 (the even slicers' instant)
  delay_odd_s  the same ckp edge to the next ck_o rising edge (the odd slicers' instant)
  duty_pct     ck_e's high time over its period; duty_odd_pct ck_o's
  skew_s       (ck_o rise - ck_e rise) - 500 ps
  ck_d_s       ck_o rise to the next ck_d rise (rank 1's capture of the odd bit)
"""
import numpy as np

from ..phase import crossings

T_CK = 1e-9
T2080_PS = 40.0
T_FIRST_NS = 1.0
T_END_NS = 5.6
MEAS_FROM_NS = 2.5


def clock_deck():
    tr = T2080_PS / 0.6
    pw = T_CK * 1e12 / 2 - tr
    td = T_FIRST_NS * 1e3 - tr / 2
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]
    pts = []
    for k, b in enumerate(bits):
        v = 100.0 if b else -100.0
        t = k * 500.0 + 200.0
        pts += [(t, v), (t + 50.0, v)] if k == 0 else [(t, pts[-1][1]), (t + 50.0, v)]
    pts = [(0.0, pts[0][1])] + pts
    L = ["* clock path: clkbuf with the lane's slicers and deser as its loads (nattap.char.clock)",
         "vdd_clk vdd_clk 0 {vdd}", "vdd_slc vdd_slc 0 {vdd}", "vdd_des vdd_des 0 {vdd}",
         "vckp ckps 0 pulse(0 {vdd} %.2fp %.2fp %.2fp %.2fp %gp)" % (td, tr, tr, pw, T_CK * 1e12),
         "vckn ckns 0 pulse({vdd} 0 %.2fp %.2fp %.2fp %.2fp %gp)" % (td, tr, tr, pw, T_CK * 1e12),
         "rckp ckps ckp 50", "rckn ckns ckn 50",
         "xclk ckp ckn ck_e ck_o ck_d vdd_clk 0 clkbuf",
         ".param vcm_y = {14/19*vdd}",
         "vvd vd 0 pwl(%s)" % " ".join("%.1fp %gm" % p for p in pts),
         "bsp ysp 0 v = '{vcm_y} + v(vd)/2'", "bsn ysn 0 v = '{vcm_y} - v(vd)/2'",
         "rsp ysp yp 400", "rsn ysn yn 400", "cyp yp 0 20f", "cyn yn 0 20f",
         "vth th 0 {0.78*vdd}",
         "xspe yp yn th th th th ck_e qa_e qb_e vdd_slc 0 slicer_pair",
         "xspo yp yn th th th th ck_o qa_o qb_o vdd_slc 0 slicer_pair",
         "xse yp yn th th ck_e e vdd_slc 0 slicer_err"]
    for n in ("qa_e", "qb_e", "qa_o", "qb_o", "e"):
        L.append("cw_%s %s 0 12f ; wire, 60 um" % (n, n))
    q = " ".join("q%d" % i for i in range(8))
    L.append("xdes qa_e qb_e qa_o qb_o e ck_d %s err_s clk125 vdd_des 0 deser" % q)
    for n in ["q%d" % i for i in range(8)] + ["err_s", "clk125"]:
        L.append("cl_%s %s 0 5f" % (n, n))
    L += [".save v(ckps) v(ck_e) v(ck_o) v(ck_d)",
          ".tran 5p %gn 0 10p" % T_END_NS, ".end"]
    return "\n".join(L) + "\n"


def _rising(t, x, level):
    return np.asarray(crossings(t, x, level, rising=True))


def _falling(t, x, level):
    return np.asarray(crossings(t, x, level, rising=False))


def clock_figures(t, ckps, ck_e, ck_o, ck_d, vdd, t_from=MEAS_FROM_NS * 1e-9):
    """The figures of the module's docstring (seconds, percent). Raises ValueError when an
    edge is missing or a figure makes no sense (a delay negative or over a period)."""
    t = np.asarray(t, float)
    h = vdd / 2
    src = _rising(t, np.asarray(ckps, float), h)
    src = src[src >= t_from]
    er, ef = _rising(t, ck_e, h), _falling(t, ck_e, h)
    orr, of = _rising(t, ck_o, h), _falling(t, ck_o, h)
    dr = _rising(t, ck_d, h)
    if len(src) < 2:
        raise ValueError("clock: fewer than two source edges after %.1f ns" % (t_from * 1e9))
    d_e, d_o, duty_e, duty_o, skew, d_d = [], [], [], [], [], []
    for s in src[:-1]:
        e1 = er[er > s]
        o1 = orr[orr > s]
        if len(e1) < 2 or len(o1) < 1:
            continue
        e, e_next = e1[0], e1[1]
        o = o1[0]
        d_e.append(e - s)
        d_o.append(o - s)
        skew.append((o - e) - T_CK / 2)
        fe = ef[(ef > e) & (ef < e_next)]
        if len(fe):
            duty_e.append(100 * (fe[0] - e) / (e_next - e))
        o_next = orr[orr > o]
        fo = of[of > o]
        if len(o_next) and len(fo) and fo[0] < o_next[0]:
            duty_o.append(100 * (fo[0] - o) / (o_next[0] - o))
        dd = dr[dr > o]
        if len(dd):
            d_d.append(dd[0] - o)
    if not (d_e and d_o and duty_e and duty_o and d_d):
        raise ValueError("clock: an edge of ck_e, ck_o or ck_d is missing")
    fig = {"delay_s": float(np.mean(d_e)), "delay_odd_s": float(np.mean(d_o)),
           "duty_pct": float(np.mean(duty_e)), "duty_odd_pct": float(np.mean(duty_o)),
           "skew_s": float(np.mean(skew)), "ck_d_s": float(np.mean(d_d))}
    for k in ("delay_s", "delay_odd_s", "ck_d_s"):
        if not 0 < fig[k] < T_CK:
            raise ValueError("clock: %s = %.3g s is outside one period" % (k, fig[k]))
    for k in ("duty_pct", "duty_odd_pct"):
        if not 20 < fig[k] < 80:
            raise ValueError("clock: %s = %.1f %% is no clock" % (k, fig[k]))
    return fig
