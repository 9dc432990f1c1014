"""Slicer thresholds against the DAC's output: one search a slicer and code, in decks that run
side by side.

Each search is a group as in the lane: the slicers that decide at one clock edge on one input
y, driven through the CTLE's output resistance (400 ohm a side) with the rest of node y as a
capacitor, clocked by the lane's own clkbuf from ckp/ckn (1 GHz CMOS through 50 ohm, 40 ps
20-80 % edges, as the lane bench's clock). A group of the even phase is one slicer_pair (A, B)
and one slicer_err (E) on ck_e, with the odd pair's clock load on ck_o; a group of the odd phase
is one slicer_pair on ck_o, with the even pair's and the error slicer's clock load on ck_e. ck_d
carries deser's load; each q is loaded as by deser (rx_lane.sp: 12 fF of wire and a flop). The
StrongARM's threshold depends on its clock's edge (tt, A at code 25 with B at -26 and E at 0:
80.7 mV with 40 ps 0-100 % edges straight onto the slicers, as the searches were first clocked,
82.8 mV with the lane's 40 ps 20-80 % edges straight on, 89.3 mV through clkbuf, whose ck_e edge
is about 99 ps 20-80 %), so only the lane's clock path gives the lane's thresholds.

A group follows one of its slicers with the successive-approximation loop of
nattap.slicer_char (vd moves once a cycle, after the decision, against the slicer's last
decision, by steps D0 / RADIX**k, then dithers with the last step; the threshold is the mean of
vd over the dither). The followed slicer has its own thdac at a static code. The other slicers
of the group decide as they would in the lane, so their kickback on y is in what is measured;
their threshold inputs are held at the levels that their DACs give at their codes (the DAC's
measured static transfer), from the bench's ideal levels as in benches/slicer_dyn.sp: a thdac
instance costs about as much CPU as the three StrongARMs with their latches (its poly resistors
each expand to their own models), and a bystander's own threshold node does not reach y. The
other phase's slicers decide half a period away from the followed one, when y has settled again
(400 ohm and about 65 fF: 26 ps), so they are their input and clock capacitance: with the odd
pair as cells, A of the even phase read 87.98 mV at code 25 (tt) at either pair of full-scale odd
codes, against 88.32 mV with the capacitors (their precharge, which starts at the even phase's
sampling instant, is the 0.35 mV).

Timing. The step window and the time-step grid sit at fixed times after each sampling instant,
the followed slicer's clock edge (ck_e or ck_o at vdd/2). clkbuf's delay from ckp to ck_e
(119..170 ps over the corners) is measured first by clock_deck, a short run of clkbuf with each
phase's loads, and the searches are placed on it.

Settling. Every code sits on its DAC from the operating point, but the DACs still settle from
the operating point to their clocked state (the StrongARMs' kickback through the threshold
pair's gates charges the DAC outputs through the ladders' distributed poly). That settling
follows the ladders' slow mode, which a full-scale code step shows (nattap.char.dac.step_deck:
0.1 mV in 37..76 ns over the corners, its tail's time constant 4.0..8.3 ns), not the
outputs' -3 dB time constant (4.2 ns at ss_hot). The searches hold vd for PRE_TAU of the step's
time constants before the first step (settle_cycles); each deck measures the drift of the
followed DAC's outputs over the last of those cycles (vd held, so the kickback's pattern is
steady), and the bench refuses a threshold whose DAC's differential output was still moving
(check()). The common mode moves more (the kickback is mostly common: E at code -128, ss_hot,
0.46 and 0.60 mV on the two outputs over 4 cycles after 25 cycles, 0.13 mV apart) and the
threshold follows the difference: E's threshold was the same to 0.001 mV after 25 and after 60
cycles. The search's own pattern moves the outputs a little more once the steps start (the
coarse steps decide one way, the dither alternates; 0.24 mV differential over the dither's
last 4 cycles for that E after 25 or 60 cycles alike), so the drift is read before the steps.

search_deck takes several groups (they share nothing but ideal supplies and the clock and step
sources), but the bench gives each its own deck: ngspice's CPU grows faster than the circuit
(tt, 15 groups in one deck of the clock straight onto the slicers: 161 s of analysis and 23 s of
parsing; one group alone about 5 s then, 7..12 s through clkbuf with the settling wait), and two
decks run at once.

The characterisation (plan) searches slicer A in a group of each phase and E in the even one;
slicer B's table is A's of its phase (the pair is symmetric). measure_at_codes measures the
lane's five slicers at the codes the lane applies, each with the slicers of its own phase at
their lane codes.
"""
import math
import re
from pathlib import Path

import numpy as np

from ..slicer_char import code_bits
from . import dac as dacmod
from .runner import number

T_CK_NS = 1.0          # 1 GHz slicer clock
T_RISE_NS = 0.5        # first rising midpoint of ckp at its source
T2080_CK_PS = 40.0     # ckp/ckn edges, 20-80 %, behind 50 ohm (the lane bench's clock)
WIN_NS = (0.82, 0.92)  # step window after each sampling instant. q first: at ss_cold a decision
                       # 0.05 mV from the threshold crosses vdd/2 up to 0.80 ns after the slicer's
                       # edge from clkbuf (a window from 0.68 ns moved a threshold by 0.27 mV there,
                       # late flips shortening the dither's steps); y (400 ohm, about 65 fF, 26 ps)
                       # comes within 5 % of a step in the 0.08 ns left, the same for either sign
RAMP_NS = 0.02
RS_OHM = 400.0         # CTLE output resistance a side
# The rest of node y a side (rx_lane.sp): 20 fF of wire, the CTLE's drains and the other phase's
# StrongARM inputs (7.6 fF each in evaluation, benches/slicer_cin.sp): two for the even phase's
# groups (the odd pair), three for the odd phase's (the even pair and the error slicer)
CY_FF = {"e": 40.0, "o": 48.0}
CQ_FF = 14.0           # each q: 12 fF of wire to deser (about 60 um) and a rank-1 flop's input
# clkbuf's loads that are not simulated as cells (benches/slicer_cin.sp: a StrongARM's clock input
# 8.0 fF in evaluation; a slicer_pair adds 5 fF of its own wire), as in nattap.dfe_bench
C_CK_O_FF = 21.0       # the odd pair on ck_o (groups of the even phase)
C_CK_E_FF = 29.0       # the even pair and the error slicer on ck_e (groups of the odd phase)
C_CK_D_FF = 35.0       # deser on ck_d: five rank-1 flops, the ckdb inverter, the first divider
RADIX = 1.75           # < 2: a wrong early decision is made up by the later steps
NSTEP = 10             # D0 / 1.75**9: 6.5e-3 D0 (0.37 mV at a data slicer's full scale, under the
                       # 0.5 mV that the simulation itself resolves there, see GRID_PS)
NDITHER = 4            # cycles averaged at the last step
# Time steps. The decision is taken within about 100 ps of the slicer's clock edge; with the
# default maximum step (20 ps) a data slicer's threshold at a full-scale code came out 17 mV
# off the value that 2.5 ps steps give (tt, code -128: -408.3 against -391.5 mV), and 10 ps
# steps 2 mV off. A breakpoint every GRID_PS over GRID_WIN_PS around each sampling instant, with
# TMAX_PS elsewhere, lands on the 2.5 ps run (tt and ss_cold, A at code 25 through clkbuf: 88.32
# and 88.43 mV, both equal to 0.01 mV) at 40 % of its CPU time. The window opens 60 ps before
# ck_e's midpoint: clkbuf's edge (99 ps 20-80 % at tt) turns the tail on before it, and a grid
# from -5 ps read 0.57 mV high at tt; a grid to +70 ps read 0.57 mV low at ss_cold. The cycles
# with vd held (the DACs settling) need no such accuracy and run without the grid (without it
# on the first three steps as well, a search went wrong by 33 mV).
GRID_PS = 5.0
GRID_WIN_PS = (-60.0, 100.0)
TMAX_PS = 50.0
DRIFT_CYC = 4          # the drift of the followed DAC: mean over the last 2 cycles before the first
                       # step against the mean over 2 cycles DRIFT_CYC cycles earlier
MIN_PRE = DRIFT_CYC + 2
SLICERS = ("a", "b", "e")
PHASES = {"e": ("a", "b", "e"), "o": ("a", "b")}     # the slicers of a group of each phase
_OUTS = {"a": ("tap", "tan"), "b": ("tbp", "tbn"), "e": ("tep", "ten")}


def reach(d0_mv):
    """How far from its start the loop can move vd: the sum of all its steps (mV)."""
    return sum(d0_mv / RADIX ** k for k in range(NSTEP))


def steps_mv(d0_mv):
    d = [d0_mv / RADIX ** k for k in range(NSTEP)]
    return d + [d[-1]] * NDITHER


def search_cycles(pre_cyc):
    return pre_cyc + NSTEP + NDITHER


def _pulse_src(name, node, rising, vdd="{vdd}"):
    """ckp (rising first) or ckn: 1 GHz CMOS, 20-80 % edges of T2080_CK_PS, ckp's first rising
    midpoint at T_RISE_NS."""
    tr = T2080_CK_PS / 0.6 / 1e3                       # 0-100 % (ns)
    td = T_RISE_NS - tr / 2
    pw = T_CK_NS / 2 - tr
    lo, hi = ("0", vdd) if rising else (vdd, "0")
    return ("%s %s 0 pulse(%s %s %.4fn %.4fn %.4fn %.4fn %gn)"
            % (name, node, lo, hi, td, tr, tr, pw, T_CK_NS))


def _check_delays(delays):
    for p in PHASES:
        d = delays.get(p) if isinstance(delays, dict) else None
        if d is None or not (0 < d < 0.5 * T_CK_NS and math.isfinite(d)):
            raise ValueError("the clock delay of phase %s must be in 0..%g ns, got %r"
                             % (p, 0.5 * T_CK_NS, d))


def sampling_offset_ns(phase, delays):
    """Time from ckp's rising midpoint at its source to the sampling instant of `phase`'s
    slicers in the same cycle: ck_e's rising edge, or ck_o's (after ckn's rising midpoint, half
    a period later)."""
    if phase == "e":
        return delays["e"]
    if phase == "o":
        return 0.5 * T_CK_NS + delays["o"]
    raise ValueError("a group's phase is e or o, not %r" % (phase,))


def _check_group(g):
    ph = g.get("phase", "e")
    if ph not in PHASES:
        raise ValueError("a group's phase is e or o, not %r" % (ph,))
    if g["follow"] not in PHASES[ph]:
        raise ValueError("a group of phase %s follows slicer %s, not %r"
                         % (ph, " or ".join(PHASES[ph]), g["follow"]))
    c = int(g["code"])
    if not -128 <= c <= 127:
        raise ValueError("code %d outside the signed 8-bit range -128..127" % c)
    for s in PHASES[ph]:
        if s != g["follow"]:
            if s not in g["levels"]:
                raise ValueError("bystander %s of a group needs its threshold levels" % s)
            vp, vn = g["levels"][s]
            if not (math.isfinite(vp) and math.isfinite(vn)):
                raise ValueError("bystander %s of a group needs finite threshold levels" % s)
    if not (g["d0_mv"] > 0 and math.isfinite(g["d0_mv"]) and math.isfinite(g["start_mv"])):
        raise ValueError("a group needs a finite start and a positive first step")


def _clock_lines(k, phase):
    """Group k's clkbuf from the shared sources and its loads that are not cells."""
    L = ["rckp_%d ckps ckp_%d 50" % (k, k), "rckn_%d ckns ckn_%d 50" % (k, k),
         "xclk_%d ckp_%d ckn_%d cke_%d cko_%d ckd_%d vdd_clk 0 clkbuf" % ((k,) * 6),
         "cckd_%d ckd_%d 0 %gf ; deser's ck_d input" % (k, k, C_CK_D_FF)]
    if phase == "e":
        L.append("ccko_%d cko_%d 0 %gf ; the odd pair's clock input" % (k, k, C_CK_O_FF))
    else:
        L.append("ccke_%d cke_%d 0 %gf ; the even pair's and the error slicer's clock inputs"
                 % (k, k, C_CK_E_FF))
    return L


def _slicer_lines(k, phase):
    ck = "cke_%d" % k if phase == "e" else "cko_%d" % k
    L = ["xpair_%d yp_%d yn_%d tap_%d tan_%d tbp_%d tbn_%d %s qa_%d qb_%d vdd_slc 0 slicer_pair"
         % (k, k, k, k, k, k, k, ck, k, k),
         "cqa_%d qa_%d 0 %gf" % (k, k, CQ_FF), "cqb_%d qb_%d 0 %gf" % (k, k, CQ_FF)]
    if phase == "e":
        L += ["xerr_%d yp_%d yn_%d tep_%d ten_%d %s qe_%d vdd_slc 0 slicer_err" % (k, k, k, k, k, ck, k),
              "cqe_%d qe_%d 0 %gf" % (k, k, CQ_FF)]
    return L


def search_deck(groups, pre_cyc, delays):
    """Body of a deck that searches one threshold a group.

    groups: list of dicts {"follow": "a"|"b"|"e", "phase": "e" (default) or "o", "code": the
    followed slicer's DAC code, "levels": {each other slicer of the phase: (v(tp), v(tn)) in V},
    "start_mv": predicted threshold, "d0_mv": first step}. pre_cyc: clock cycles with vd held
    at the start before the first step (the DACs settle to their clocked state). delays:
    {"e": ns, "o": ns} from clock_deck: ckp's (ckn's) rising midpoint to ck_e's (ck_o's) rising
    vdd/2.
    Prints thr_gK_mv (mV of v(inp)-v(inn) at the source) and driftp_gK_mv, driftn_gK_mv (mV,
    each output of the followed DAC over the last cycles before the first step) for each group
    K.
    """
    if not groups:
        raise ValueError("no search given")
    for g in groups:
        _check_group(g)
    _check_delays(delays)
    if int(pre_cyc) < MIN_PRE:
        raise ValueError("at least %d cycles with vd held, got %r" % (MIN_PRE, pre_cyc))
    n_cyc = search_cycles(pre_cyc)
    offs = [sampling_offset_ns(g.get("phase", "e"), delays) for g in groups]
    # the sampling instant that follows the last dither cycle, and a little room after it
    t_end = T_RISE_NS + n_cyc * T_CK_NS + max(offs) + 0.05
    L = ["* slicer threshold searches side by side (nattap.char.thresholds), %d group(s)" % len(groups),
         "vdd_slc vdd_slc 0 {vdd}",
         "vdd_dac vdd_dac 0 {vdd}",
         "vdd_clk vdd_clk 0 {vdd}",
         "* code bits: static register levels",
         "vhi bit_hi 0 {vdd}",
         "vlo bit_lo 0 0",
         "* ckp/ckn: 1 GHz CMOS, %g ps 20-80 %% edges, through 50 ohm into each group's clkbuf;"
         " ckp's first rising midpoint at %g ns" % (T2080_CK_PS, T_RISE_NS),
         _pulse_src("vckp", "ckps", True), _pulse_src("vckn", "ckns", False),
         ".param vcm_y = {14/19*vdd}"]
    ics = []
    grid = set()
    w0, w1 = WIN_NS
    for k, g in enumerate(groups):
        f, ph = g["follow"], g.get("phase", "e")
        L.append("* group %d: phase %s, follows %s at code %d; start %.2f mV, first step %.3f mV;"
                 " sampling %.1f ps after ckp's edge"
                 % (k, ph, f.upper(), int(g["code"]), g["start_mv"], g["d0_mv"], offs[k] * 1e3))
        L += _clock_lines(k, ph)
        for s in PHASES[ph]:
            p, n = _OUTS[s]
            if s == f:
                bits = " ".join("bit_hi" if b else "bit_lo" for b in code_bits(int(g["code"])))
                L.append("xd%s_%d %s %s_%d %s_%d vdd_dac 0 thdac" % (s, k, bits, p, k, n, k))
            else:
                vp, vn = g["levels"][s]
                L.append("v%s_%d %s_%d 0 %.6f" % (p, k, p, k, vp))
                L.append("v%s_%d %s_%d 0 %.6f" % (n, k, n, k, vn))
        L += _slicer_lines(k, ph)
        L += ["bsp_%d ysp_%d 0 v = '{vcm_y} + v(vd_%d)/2'" % (k, k, k),
              "bsn_%d ysn_%d 0 v = '{vcm_y} - v(vd_%d)/2'" % (k, k, k),
              "rsp_%d ysp_%d yp_%d %g" % (k, k, k, RS_OHM), "rsn_%d ysn_%d yn_%d %g" % (k, k, k, RS_OHM),
              "cyp_%d yp_%d 0 %gf" % (k, k, CY_FF[ph]), "cyn_%d yn_%d 0 %gf" % (k, k, CY_FF[ph])]
        # step schedule of this group, after each of its sampling instants
        rate = [(0.0, 0.0)]
        for i, d in enumerate(steps_mv(g["d0_mv"])):
            ts = T_RISE_NS + (pre_cyc + i) * T_CK_NS + offs[k]
            r = d / (w1 - w0 - RAMP_NS)
            rate += [(ts + w0, 0.0), (ts + w0 + RAMP_NS, r), (ts + w1 - RAMP_NS, r), (ts + w1, 0.0)]
            t = ts * 1e3 + GRID_WIN_PS[0]
            while t <= ts * 1e3 + GRID_WIN_PS[1] + 1e-6:
                grid.add(round(t, 1))
                t += GRID_PS
        L.append("* step rate in mV/ns (= 1e6 V/s), the trapezoids' areas the steps")
        L.append("vrate_%d rate_%d 0 pwl(%s)" % (k, k, " ".join("%.4fn %.6g" % p for p in rate)))
        L += ["* integrator: dvd/dt = -rate * sign(q - vdd/2) of the followed slicer",
              "cint_%d vd_%d 0 1p" % (k, k),
              "bint_%d 0 vd_%d i = '1e-6*v(rate_%d)*tanh(20*({vdd}/2-v(q%s_%d)))'" % (k, k, k, f, k),
              "rint_%d vd_%d 0 1e12" % (k, k)]
        ics.append("v(vd_%d)=%.6g" % (k, g["start_mv"] / 1e3))
    L.append(".ic " + " ".join(ics))
    L.append("* time-step grid around each sampling instant of the searches (a breakpoint each"
             " corner); it drives nothing but its own resistor")
    L.append("vgrid tgrid 0 pwl(0 0 %s)"
             % " ".join("%.1fp %d" % (t, j % 2) for j, t in enumerate(sorted(grid))))
    L.append("rgrid tgrid 0 1meg")
    L.append(".tran 10p %.4fn 0 %gp" % (t_end, TMAX_PS))
    for k, g in enumerate(groups):
        p, n = _OUTS[g["follow"]]
        t1 = T_RISE_NS + n_cyc * T_CK_NS + offs[k]
        t0 = t1 - NDITHER * T_CK_NS
        L.append(".meas tran thr_g%d_v avg v(vd_%d) from=%.4fn to=%.4fn" % (k, k, t0, t1))
        L.append(".meas tran thr_g%d_mv param='1000*thr_g%d_v'" % (k, k))
        tp = T_RISE_NS + pre_cyc * T_CK_NS + offs[k]   # the first step's sampling instant
        for tag, (ta, tb) in (("1", (tp - 2 * T_CK_NS, tp)),
                              ("0", (tp - (2 + DRIFT_CYC) * T_CK_NS, tp - DRIFT_CYC * T_CK_NS))):
            for node, side in ((p, "p"), (n, "n")):
                L.append(".meas tran dac%s%s_g%d avg v(%s_%d) from=%.4fn to=%.4fn"
                         % (side, tag, k, node, k, ta, tb))
        for side in "pn":
            L.append(".meas tran drift%s_g%d_mv param='1000*(dac%s1_g%d-dac%s0_g%d)'"
                     % (side, k, side, k, side, k))
    L.append(".end")
    return "\n".join(L) + "\n"


_LINE = re.compile(r"^\s*((?:thr|driftp|driftn)_g\d+_mv)\s*=\s*(\S+)", re.M)


def _number(found, name, what):
    return number(found.get(name), name, what)


def parse_search(text, n):
    """{"thr_mv": [n floats], "driftp_mv": [...], "driftn_mv": [...]} from a search_deck run.

    driftp/driftn: the followed DAC's outp and outn, mean over the last two cycles before the
    first step less the mean over two cycles DRIFT_CYC cycles earlier (mV).

    Raises ValueError naming the figure when one is missing, not a number or not finite.
    """
    found = dict(_LINE.findall(text))
    out = {"thr_mv": [], "driftp_mv": [], "driftn_mv": []}
    for k in range(n):
        for key in out:
            out[key].append(_number(found, "%s_g%d_mv" % (key[:-3], k), "threshold search"))
    return out


# ---- the clock path's delay, on which the searches are placed

CLOCK_END_NS = 4.6     # four rising edges of ckp; the last two measured
CLOCK_Y_MV = 50.0      # y held at +50 mV in the clock run, so every slicer decides at once
CLOCK_THR_FRAC = 0.78  # the threshold pairs' gates at the DAC's output common mode, 0.78 vdd


def clock_deck():
    """Body of a deck: two clkbufs from the searches' ckp/ckn sources, one loaded as a group of
    each phase (the cells in the group, the rest as capacitors), the slicers deciding on a held
    y. Prints delay_e_ns (ckp's rising midpoint at its source to ck_e's rising vdd/2) and
    delay_o_ns (ckn's to ck_o's), each the mean over ckp's third and fourth cycles."""
    L = ["* clkbuf's delay to the sampling instants with each phase's loads (nattap.char.thresholds)",
         "vdd_slc vdd_slc 0 {vdd}", "vdd_clk vdd_clk 0 {vdd}",
         _pulse_src("vckp", "ckps", True), _pulse_src("vckn", "ckns", False),
         "vth th 0 {%g*vdd}" % CLOCK_THR_FRAC,
         ".param vcm_y = {14/19*vdd}"]
    for k, ph in enumerate(("e", "o")):
        L.append("* clkbuf %d loaded as a group of phase %s" % (k, ph))
        L += _clock_lines(k, ph)
        for s in PHASES[ph]:
            for node in _OUTS[s]:
                L.append("v%s_%d %s_%d th 0" % (node, k, node, k))
        L += _slicer_lines(k, ph)
        L += ["vyp_%d yp_%d 0 {vcm_y + %g}" % (k, k, CLOCK_Y_MV / 2e3),
              "vyn_%d yn_%d 0 {vcm_y - %g}" % (k, k, CLOCK_Y_MV / 2e3)]
    vh = "{vdd/2}"
    for tag, src, node, edges in (("e", "ckps", "cke_0", (3, 4)), ("o", "ckns", "cko_1", (3, 4))):
        for j in edges:
            L.append(".meas tran d%s%d trig v(%s) val=%s rise=%d targ v(%s) val=%s rise=%d"
                     % (tag, j, src, vh, j, node, vh, j))
        L.append(".meas tran delay_%s_ns param='1e9*(d%s%d+d%s%d)/2'" % (tag, tag, edges[0], tag, edges[1]))
    L += [".tran 5p %gn 0 10p" % CLOCK_END_NS, ".end"]
    return "\n".join(L) + "\n"


_CLK = re.compile(r"^\s*(delay_[eo]_ns)\s*=\s*(\S+)", re.M)


def parse_clock(text):
    """{"e": ns, "o": ns} from a clock_deck run; a missing, garbled or implausible delay fails."""
    found = dict(_CLK.findall(text))
    out = {p: _number(found, "delay_%s_ns" % p, "clock delay") for p in PHASES}
    _check_delays(out)
    return out


# ---- the bench's use: which searches, how long, and the fit of threshold against DAC output

# Codes searched for each table, and the polynomial of the DAC's output through them. The
# thresholds bend towards the ends (the StrongARM's gain ratio rises; E's input reaches
# +-0.83 V and compresses): at ss_cold a cubic through five codes (-128, -64, 0, 64, 127) missed
# slicer A at +-96 by 7 mV and E at +-96 by 38 mV; through these nine a degree-7 polynomial
# leaves 0.09 mV (A) and 0.43 mV (E), a degree-6 one 0.8 and 4.7 mV.
SEARCH_CODES = (-128, -96, -64, -32, 0, 32, 64, 96, 127)
# Where each search starts: the threshold predicted from the DAC's output v (V). Data slicers:
# G_DATA v (measured through clkbuf: 0.83..0.96 over the codes and corners). The error slicer's
# gain falls with |v| (its input reaches +-0.9 V): E_G0 v / (1 + |v| / E_V1), fitted to ss_cold
# (2.38, 2.06 and 1.58 at 0.13, 0.27 and 0.53 V) and within 7 % of tt and ff_cold (a fixed 1.8
# left E at -32, ff_cold, 95 mV from its start). The loop reaches 25 % of the prediction plus
# 30 mV either side, and a threshold found outside 95 % of that fails.
G_DATA = 0.85
E_G0, E_V1 = 2.9, 0.64
PRE_TAU = 3.0          # cycles with vd held, in time constants of the DAC's slow mode (a full-scale
                       # code step's, nattap.char.dac.step_time_constant): the coarse steps then run
                       # on a DAC within 5 % of its kicked state, and the fine steps and the dither
                       # (NSTEP + NDITHER cycles later) on a settled one
DRIFT_MAX_MV = 0.5     # largest drift of the followed DAC's differential output over the
                       # DRIFT_CYC cycles before the first step for a threshold to count as
                       # settled. Measured after 3 slow time constants: ss_hot A at -128 0.06 mV,
                       # E at -128 0.13 mV; ff_cold E at -128 0.40 mV after 12 cycles and 0.10 mV
                       # after 30, its threshold the same to 0.001 mV (the kickback of E's wide
                       # threshold pair settles more slowly than a code step); ss_hot A at -128
                       # after 13 cycles 0.30 mV, its threshold 0.24 mV off the 25-cycle one
FIT_DEGREE = 7


def bystander_codes(follow, code):
    """The other two slicers' codes in a search of `follow` at `code`, as in the lane:
    a data slicer's partner at the mirror code (trim - h1 against trim + h1, trim near 0), the
    error slicer at code 0; in a search of E, the data pair at +40 / -41 (h1 about a third of
    their range)."""
    if follow == "a":
        return {"b": -1 - code, "e": 0}
    if follow == "b":
        return {"a": -1 - code, "e": 0}
    if follow == "e":
        return {"a": 40, "b": -41}
    raise ValueError("no slicer %r" % (follow,))


def settle_cycles(tau_s, t_ck_s=T_CK_NS * 1e-9):
    """Cycles with vd held before the first step, from the time constant of the DAC's slow mode
    (dac.step_time_constant)."""
    if not (tau_s > 0 and math.isfinite(tau_s)):
        raise ValueError("the DAC's time constant must be positive, got %r" % (tau_s,))
    return max(MIN_PRE, int(math.ceil(PRE_TAU * tau_s / t_ck_s)))


def predicted_mv(follow, vd_v):
    """The threshold (mV) a search of `follow` starts from, at the DAC's output vd_v (V)."""
    if follow == "e":
        return 1e3 * E_G0 * vd_v / (1 + abs(vd_v) / E_V1)
    if follow in ("a", "b"):
        return 1e3 * G_DATA * vd_v
    raise ValueError("no slicer %r" % (follow,))


def _start(follow, vd_v):
    start = predicted_mv(follow, vd_v)
    return float(start), float((0.25 * abs(start) + 30.0) / reach(1.0))


# the searched slicers: (followed slicer, phase). Slicer B of a pair needs no search of its own:
# the pair is symmetric, and B at code c with A at -1 - c mirrors A at c with B at -1 - c, so B's
# table is A's of the same phase (the bystander codes of bystander_codes)
PLAN = (("a", "e"), ("a", "o"), ("e", "e"))


def plan(dac_vp, dac_vn, codes=SEARCH_CODES):
    """One search group a slicer, phase and code (PLAN): slicer A in the even and in the odd
    phase, E in the even. dac_vp, dac_vn: the DAC's outputs (V) at codes -128..127 in order.
    Returns the list of groups for search_deck."""
    vp, vn = np.asarray(dac_vp, float), np.asarray(dac_vn, float)
    if vp.shape != (256,) or vn.shape != (256,):
        raise ValueError("the DAC transfer must hold 256 codes")
    groups = []
    for s, ph in PLAN:
        for c in codes:
            start, d0 = _start(s, vp[c + 128] - vn[c + 128])
            levels = {o: (float(vp[oc + 128]), float(vn[oc + 128]))
                      for o, oc in bystander_codes(s, c).items() if o in PHASES[ph]}
            groups.append({"follow": s, "phase": ph, "code": int(c), "levels": levels,
                           "start_mv": start, "d0_mv": d0})
    return groups


def check(group, res):
    """Raise ValueError when a search did not bracket its threshold or its DAC still moved.

    res: {"thr_mv": x, "driftp_mv": p, "driftn_mv": n} of that group."""
    lim = 0.95 * reach(group["d0_mv"])
    off = res["thr_mv"] - group["start_mv"]
    tag = "slicer %s%s at code %d" % (group["follow"].upper(),
                                     "_o" if group.get("phase", "e") == "o" else "", group["code"])
    if abs(off) >= lim:
        raise ValueError("%s: threshold %.2f mV is %.1f mV from the search's start, at the edge "
                         "of its reach (%.1f mV): not bracketed" % (tag, res["thr_mv"], off, lim))
    drift = res["driftp_mv"] - res["driftn_mv"]
    if abs(drift) > DRIFT_MAX_MV:
        raise ValueError("%s: the DAC's differential output still moved %.3f mV over the %d cycles"
                         " before the first step (at most %.2f mV): not settled"
                         % (tag, drift, DRIFT_CYC, DRIFT_MAX_MV))


def fit(v_dac, thr, degree=FIT_DEGREE):
    """Polynomial thr = f(v_dac) (both in V) through the searched points (least squares, in
    v_dac scaled to its largest magnitude so that the degree-7 fit is well conditioned).

    Returns (coefficients, highest first, and the worst residual in V). Needs more points than
    coefficients, so that the residual says something."""
    x, y = np.asarray(v_dac, float), np.asarray(thr, float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("fit: DAC voltages and thresholds must be equal-length 1-D arrays")
    if x.size <= degree + 1:
        raise ValueError("fit: %d points do not over-determine a degree-%d polynomial"
                         % (x.size, degree))
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("fit: a point is not finite")
    if np.any(np.diff(np.sort(x)) <= 0):
        raise ValueError("fit: two points at one DAC voltage")
    scale = float(np.max(np.abs(x)))
    if not scale > 0:
        raise ValueError("fit: the DAC voltages are all zero")
    q = np.polyfit(x / scale, y, degree)
    p = q / scale ** np.arange(degree, -1, -1)           # back to coefficients of v_dac
    res = y - np.polyval(p, x)
    return p, float(np.max(np.abs(res)))


def table(p, v_dac_all):
    """Threshold (V) at every code from the fit p and the DAC's differential output (V)."""
    return np.polyval(p, np.asarray(v_dac_all, float))


# ---- the lane's five slicers at the codes it applies

LANE_CODES = ("cae", "cbe", "cao", "cbo", "ce")
# slicer -> (phase, followed slicer of the group, its code, {the phase's other slicers: code})
_LANE = {"a_e": ("e", "a", "cae", {"b": "cbe", "e": "ce"}),
         "b_e": ("e", "b", "cbe", {"a": "cae", "e": "ce"}),
         "e": ("e", "e", "ce", {"a": "cae", "b": "cbe"}),
         "a_o": ("o", "a", "cao", {"b": "cbo"}),
         "b_o": ("o", "b", "cbo", {"a": "cao"})}


def lane_groups(codes, levels):
    """The five search groups at the lane's codes.

    codes: {"cae", "cbe", "cao", "cbo", "ce": signed code}; levels: {code: (v(outp), v(outn))}
    of the DAC at each of them (V). Returns {slicer name: group}."""
    if not isinstance(codes, dict):
        raise ValueError("codes must be a dict of %s" % ", ".join(LANE_CODES))
    missing = [k for k in LANE_CODES if k not in codes]
    if missing:
        raise ValueError("codes: %s missing" % ", ".join(missing))
    cs = {}
    for k in LANE_CODES:
        c = codes[k]
        if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not -128 <= c <= 127:
            raise ValueError("code %s = %r is not a signed 8-bit code" % (k, c))
        cs[k] = int(c)
    out = {}
    for name, (ph, f, ck, others) in _LANE.items():
        vp, vn = levels[cs[ck]]
        start, d0 = _start(f, vp - vn)
        out[name] = {"follow": f, "phase": ph, "code": cs[ck],
                     "levels": {s: tuple(levels[cs[oc]]) for s, oc in others.items()},
                     "start_mv": start, "d0_mv": d0}
    return out


def measure_at_codes(header, netlist, workdir, vdd, codes, jobs=2):
    """Thresholds (V) of the lane's five slicers at the lane's codes, through clkbuf.

    header, netlist: the corner's model header and the cells' netlist (the sign-off tool's);
    workdir: where the decks run; vdd: the corner's supply (V); codes: {"cae", "cbe", "cao",
    "cbo", "ce": signed code}. Each slicer is searched with the slicers of its own phase at
    their lane codes (their kickback on y moves its threshold, by up to 13 mV at ff_cold and
    full scale). Steps: the DAC's static transfer at the five codes and its code step (for the
    settling wait), and clkbuf's delays, side by side; then the five searches, `jobs` at a time.
    Returns {"a_e", "b_e", "a_o", "b_o", "e": threshold in V}. A failed run, a missing or
    garbled figure, an unbracketed search or a DAC still moving raises (ValueError or
    nattap.spice.SpiceError)."""
    from .runner import Runner
    if not (vdd > 0 and math.isfinite(vdd)):
        raise ValueError("vdd must be a positive voltage, got %r" % (vdd,))
    cset = sorted({int(codes[k]) for k in LANE_CODES} if isinstance(codes, dict)
                  and all(k in codes for k in LANE_CODES) else [])
    lane_groups(codes, {c: (0.0, 0.0) for c in cset})           # refuses bad codes before any run
    r = Runner(header, netlist, Path(workdir), jobs=jobs)

    def run_dac():
        text, _ = r.run(dacmod.dac_deck(vdd, codes=cset, ac=False), "thr_dac",
                        "nattap: thdac at the lane's codes")
        return dacmod.parse_transfer(text, codes=cset)

    def run_step():
        _, rawp = r.run(dacmod.step_deck(), "thr_dacstep", "nattap: thdac full-scale code step",
                        raw=True)
        return dacmod.step_time_constant_raw(rawp)

    def run_clock():
        text, _ = r.run(clock_deck(), "thr_clock", "nattap: clkbuf's delay to the slicers")
        return parse_clock(text)

    first = r.run_all({"dac": run_dac, "step": run_step, "clock": run_clock})
    tr = first["dac"]
    levels = {c: (float(tr["vp"][i]), float(tr["vn"][i])) for i, c in enumerate(cset)}
    groups = lane_groups(codes, levels)
    pre = settle_cycles(first["step"]["tau_s"])
    delays = first["clock"]

    def search(name):
        g = groups[name]
        text, _ = r.run(search_deck([g], pre, delays), "thr_%s" % name,
                        "nattap: threshold of %s at code %d" % (name, g["code"]))
        res = {key: v[0] for key, v in parse_search(text, 1).items()}
        check(g, res)
        return res["thr_mv"] * 1e-3

    return r.run_all({name: (lambda name=name: search(name)) for name in _LANE})
