"""Bench dfe: the half-rate, one-tap, loop-unrolled DFE at work in transistors.

Run by the sign-off tool as a command bench at one corner (it sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD), or by hand:
    python3 -m nattap.dfe_bench --header H --netlist N --dir D --vdd 1.8
The circuit: both slicer_pair cells (even on ck_e, odd on ck_o) with their four thdac, clkbuf and
deser, loaded as in spice/rx_lane.sp (y wire 20 fF a side, SR outputs 12 fF, q, err_s and clk125
5 fF each). The error slicer is its measured capacitance (benches/slicer_cin.sp, evaluation, tt):
7.6 fF a side on y and 8.0 fF on ck_e, and deser's error input is held low: a slicer_err with its
thdac cost 25 % more CPU (10 ns at tt, twice each: 29.1 and 33.2 s against 23.0 and 26.6 s), and
this bench checks no error decision.
The stimulus: ckp/ckn 1 GHz CMOS through 50 ohm with 40 ps (20-80 %) edges; y a differential PWL
of a seeded PRBS7 convolved with the pulse CURSORS_MV (one level a UI, 80 ps 20-80 % edges), at
the CTLE's output common mode (14/19 vdd) behind 400 ohm a side (the CTLE's output resistance).
The pulse has h1 = 0.5 h0 and a tail h2..h6 that closes the eye without the DFE (peak-distortion
height -80 mV) while the one-tap-DFE eye is 100 mV high; the tail ends 5 UI after h1, so one
PRBS7 period holds every pattern that sets either height. y starts in the pattern's steady state
(the ISI of the bits before the first one is in the first levels).
Steps, all at the corner given:
 1. the DAC's static transfer (one thdac, one .op a code);
 2. the data codes: trim +- h1, with h1 the pulse's h1 (90 mV). A first threshold search
    (search_deck: the successive approximation of nattap.slicer_char, on one slicer_pair with
    its two thdac, clocked by ck_e from clkbuf and loaded as this bench's even phase) at the
    codes that the DAC's transfer gives with a guessed gain G measures slicers A and B; G and
    each slicer's residual from it move the codes, and a second search measures the
    thresholds at the moved codes (when they moved). The thresholds used below are always the
    ones measured at the applied codes. The odd pair gets the same codes as the even pair
    (the same cells, nominal devices);
 3. the PRBS run: words on both clk125 edges from T_W0 on, N_WORDS of them, compared with the
    bits sent (nattap.prbs.compare: the word alignment is arbitrary); y at each bit's sampling
    instant (the ck_e or ck_o rising edge measured in the run).
Figures (`name = value`; the tool prefixes dfe.):
  errors, bits       bits compared and those wrong
  eye_dfe_mv         DFE-corrected eye height of the run's own y at the slicers' sampling instant,
                     at the slicers' thresholds measured at the applied codes
                     (nattap.eye.dfe_eye with h1 = (thr_a - thr_b)/2, y less (thr_a + thr_b)/2)
  eye_nodfe_mv       the same eye with h1 = 0, the best over every phase of the UI
  nodfe_wrong        compared bits whose y at the sampling instant lies on the wrong side of zero
  h1_ratio           h1/h0 of the pulse, fitted to y at the sampling instants (least squares over
                     the compared bits, cursors h0..h8 and an offset)
  h0_mv, h1_mv, tail_mv (sum of |h2..h8|), offset_mv (the fit's), thr_a_mv, thr_b_mv, code_a,
  code_b, threshold_runs (searches made: 1 or 2), clock_delay_ps (ckp to ck_e and ck_o, the mean
  over the compared bits), cpu_s (getrusage of this process and its finished children)
Any failed simulation or measurement exits non-zero.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import decks, slicer_char, spice
from .cpu import cpu_seconds
from .eye import dfe_eye
from .phase import crossings
from .prbs import compare, prbs7, words_to_bits
from .raw import read_raw
from .words import sample_words

UI = 500e-12
TCK = 2 * UI
# The pulse at the source, mV: h0, h1 = 0.5 h0, h2..h6. Peak distortion: 2 (h0 - |h1| - sum|h2..|)
# = -80 mV without the DFE, 2 (h0 - sum|h2..|) = +100 mV with it; 12 of the 127 PRBS7 windows
# are wrong without the DFE (at least 5 are required, review W8).
CURSORS_MV = (180.0, 90.0, 70.0, 35.0, 15.0, 7.0, 3.0)
T2080_Y = 80e-12          # y's edges, as the bench transmitter's
T2080_CK = 40e-12         # ckp/ckn edges
RS_OHM = 400.0            # the CTLE's output resistance a side
C_WIRE_Y = "20f"          # y runs about 100 um past the five slicers (rx_lane.sp)
C_WIRE_SR = "12f"         # SR outputs to deser, about 60 um each (rx_lane.sp)
C_LOGIC = "5f"            # q, err_s, clk125: a logic input and its wire
T_CK0 = 0.5e-9            # first rising midpoint of ckp
# The symbols are centred on ckp's edges plus this estimate of the clock path (ckp -> ck_e is
# 113..167 ps over the corners, doc/notes/clkbuf.md); y is flat for 367 ps of each UI, and the
# run measures the real sampling instants.
D_CK_EST = 140e-12
SEED = 0x35               # PRBS7 register seed (fixed)
N_HIST = 8                # bits sent before the first symbol: their ISI is in the first levels
N_FIT = 9                 # cursors fitted to y: h0..h8 (the pulse ends at h6)
T_W0 = 10e-9              # first word edge compared: its q0 was decided about 8.5 ns earlier
                          # (latency 6.5 ns at the slow corners, clk125 2 ns after q), after the
                          # first decisions
N_WORDS = 16              # 128 bits: one PRBS7 period and one bit
G_GUESS = 0.82            # threshold gain guessed for the first search (0.72..0.81 measured by
                          # it on ck_e from clkbuf; the second search corrects the codes)
# Threshold search (search_deck): slicers A then B of one slicer_pair, each from a start near its
# expected threshold, by the successive approximation of nattap.slicer_char on a narrower span:
# steps 12/1.7**k mV (reach 29 mV either side of the start, last step 0.035 mV), then dithering at
# the last step, averaged. 37 ns in all, against 99 ns for slicer_char's deck (A, B and E).
SEARCH_D0_MV = 12.0
SEARCH_RADIX = 1.7
SEARCH_NSTEP = 12
SEARCH_NDITHER = 6
SEARCH_WIN_NS = (0.75, 0.93)  # step window after each rising ckp edge: ck_e is 120..173 ps later
                              # and the SR output follows it by 0.49..0.51 ns at ss_cold (later
                              # only near the threshold, in the dither); y settles in 0.16 ns
C_CK_O = "21f"               # ck_o's load in the search: the odd pair's two clock inputs and wire
C_CK_D = "35f"               # ck_d's: deser's five rank-1 flops, ckdb inverter and first divider
C_Y_REST = "35f"             # the rest of node y in the search: wire 20 fF, the odd pair's inputs
C_SR_LOAD = "14f"            # an SR output: 12 fF of wire and a deser flop's input
C_ERR_IN = "7.6f"            # the error slicer's input a side, evaluation (slicer_cin, tt 7.58 fF)
C_ERR_CK = "8f"              # the error slicer's clock input, evaluation (slicer_cin, tt 8.04 fF)
N_PHASE = 101             # phases of the eye over one UI (odd: the middle one is the instant)
SUPPLIES = ("vdd_clk", "vdd_slc", "vdd_dac", "vdd_des")
# Largest time step, as the lane's: y at the sampling instants within 1.5 mV (0.7 mV rms) of a
# 10 ps run at tt; 40 ps saves 11 % of the iterations but moves y there by up to 4.1 mV, as the
# sampling instant falls in the slicers' kickback (doc/notes/dfe.md)
TMAX_PS = 20


class DfeError(RuntimeError):
    """A measurement of the bench that can't be made (missing edges, words or figures)."""


def log(msg):
    print(f"# {msg}", flush=True)


def figure(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


# ---- the stimulus -----------------------------------------------------------------------------
def symbol_levels(bits, cursors, first):
    """Levels of symbols first.. of bits (0/1) convolved with cursors: sum_i c[i] (2 b[j-i] - 1)."""
    b = np.asarray(bits)
    c = np.asarray(cursors, dtype=float)
    if b.ndim != 1 or not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be a 1-D stream of 0/1")
    if c.ndim != 1 or c.size < 1:
        raise ValueError("need at least one cursor")
    if not c.size - 1 <= first < b.size:
        raise ValueError(f"first symbol {first} needs {c.size - 1} bits of history in {b.size}")
    s = 2.0 * b - 1.0
    return np.array([float(np.dot(c, s[j - np.arange(c.size)])) for j in range(first, b.size)])


def peak_distortion_eye(cursors, dfe):
    """Peak-distortion eye height of a pulse (cursors from h0); the one-tap DFE removes h1."""
    c = np.abs(np.asarray(cursors, dtype=float))
    if c.size < 2:
        raise ValueError("need h0 and h1 at least")
    return 2.0 * (c[0] - c[2 if dfe else 1:].sum())


def staircase_pwl(levels, t_first, ui, t2080):
    """PWL points (t, v) of one level a UI, symbol j centred at t_first + j ui, linear edges of
    20-80 % time t2080 centred on the boundaries; flat at the first level from t = 0."""
    lv = np.asarray(levels, dtype=float)
    tr = t2080 / 0.6
    if lv.size < 1 or not tr < ui or t_first - ui / 2 - tr / 2 < 0:
        raise ValueError("need levels, edges shorter than a UI and room before the first symbol")
    pts = [(0.0, lv[0])]
    for j in range(lv.size - 1):
        tb = t_first + (j + 0.5) * ui
        pts += [(tb - tr / 2, lv[j]), (tb + tr / 2, lv[j + 1])]
    return pts


# ---- measurements -----------------------------------------------------------------------------
def sampling_instants(t_nominal, edges_even, edges_odd, ui):
    """The sampling instant of each symbol: symbol j (even j on ck_e, odd j on ck_o) takes the
    rising edge of its phase nearest its nominal centre t_nominal[j]; none within ui/2 fails."""
    tn = np.asarray(t_nominal, dtype=float)
    out = np.empty(tn.size)
    for j, t in enumerate(tn):
        e = np.asarray(edges_even if j % 2 == 0 else edges_odd, dtype=float)
        if e.size == 0:
            raise DfeError(f"no {'ck_e' if j % 2 == 0 else 'ck_o'} edge at all")
        k = int(np.argmin(np.abs(e - t)))
        if abs(e[k] - t) > ui / 2:
            raise DfeError(f"symbol {j}: no {'ck_e' if j % 2 == 0 else 'ck_o'} rising edge within "
                           f"half a UI of {t:.4g} s (nearest {e[k]:.4g} s)")
        out[j] = e[k]
    return out


def fit_cursors(ys, bits, first, n):
    """Least-squares pulse cursors h0..h(n-1) and an offset from samples ys of symbols first..:
    ys[k] = off + sum_i h[i] (2 bits[first + k - i] - 1). Returns (h, off)."""
    y = np.asarray(ys, dtype=float)
    b = np.asarray(bits)
    if y.ndim != 1 or not np.all(np.isfinite(y)):
        raise ValueError("samples must be a finite 1-D array")
    if b.ndim != 1 or not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be a 1-D stream of 0/1")
    if first < n - 1 or first + y.size > b.size:
        raise ValueError(f"samples {first}..{first + y.size - 1} need bits {first - n + 1}.. "
                         f"of {b.size}")
    if y.size < 4 * (n + 1):
        raise ValueError(f"{y.size} samples are too few to fit {n} cursors")
    s = 2.0 * b - 1.0
    j = first + np.arange(y.size)
    a = np.column_stack([s[j - i] for i in range(n)] + [np.ones(y.size)])
    if np.linalg.matrix_rank(a) < n + 1:
        raise ValueError("the bits do not separate the cursors (rank-deficient pattern)")
    sol = np.linalg.lstsq(a, y, rcond=None)[0]
    return sol[:n], float(sol[n])


def nodfe_wrong(ys, bits):
    """Symbols whose sample lies on the wrong side of zero (a slicer at 0 with no DFE)."""
    y = np.asarray(ys, dtype=float)
    b = np.asarray(bits)
    if y.shape != b.shape or y.ndim != 1 or not np.all((b == 0) | (b == 1)):
        raise ValueError("samples and bits must be 1-D of one length, bits 0/1")
    return int(np.sum((y > 0) != (b == 1)))


def eyes(t, y, t0, bits, thr_a, thr_b, ui=UI, n_phase=N_PHASE):
    """(eye_dfe, eye_nodfe), V. bits[k] is sampled at t0 + k ui, from k = 1 (bits[0] is the
    previous bit). eye_dfe: at tau = 0, the slicers' thresholds thr_a (previous bit 1) and thr_b
    (previous bit 0); eye_nodfe: h1 = 0, the best phase."""
    if n_phase % 2 != 1:
        raise ValueError("n_phase must be odd (its middle phase is the sampling instant)")
    centre, h1 = (thr_a + thr_b) / 2, (thr_a - thr_b) / 2
    yv = np.real(np.asarray(y)).astype(float)
    dfe = dfe_eye(t, yv - centre, t0, ui, bits, h1, n_phase)
    nod = dfe_eye(t, yv, t0, ui, bits, 0.0, n_phase)
    return float(dfe.heights[n_phase // 2]), float(nod.height)


def choose_code(vdac_mv, gain, resid_mv, target_mv):
    """The code (-128..127) whose threshold gain * vdac + resid lies nearest target (ties: the
    lower code). vdac_mv[u] is the DAC's differential output at code u - 128."""
    v = np.asarray(vdac_mv, dtype=float)
    if v.shape != (256,) or not np.all(np.isfinite(v)):
        raise ValueError("need the DAC's output at all 256 codes")
    if not gain > 0:
        raise ValueError(f"threshold gain must be > 0, got {gain}")
    return int(np.argmin(np.abs(gain * v + resid_mv - target_mv))) - 128


def gain_and_residuals(thr_a, thr_b, v_a, v_b):
    """Threshold gain G and each slicer's residual from one search: slicer A at DAC output v_a,
    B at v_b (mV), thresholds thr_a, thr_b (mV); G = (thr_a - thr_b)/(v_a - v_b)."""
    if not abs(v_a - v_b) > 1.0:
        raise ValueError("the two DAC outputs must differ by more than 1 mV")
    g = (thr_a - thr_b) / (v_a - v_b)
    if not g > 0:
        raise DfeError(f"threshold gain {g:.3g}: thresholds do not follow the DAC")
    return g, thr_a - g * v_a, thr_b - g * v_b


# ---- decks ------------------------------------------------------------------------------------
def search_steps_mv():
    """Step of each cycle of one slicer's search, mV: the halvings, then the dither."""
    d = [SEARCH_D0_MV / SEARCH_RADIX ** k for k in range(SEARCH_NSTEP)]
    return d + [d[-1]] * SEARCH_NDITHER


def search_deck(code_a, code_b, start_a_mv, start_b_mv):
    """Body of a deck that measures the thresholds of slicers A (code_a) and B (code_b) of one
    slicer_pair, on one input y and on ck_e from clkbuf, with the loads of the bench's even phase
    (the error slicer as its measured capacitance).

    Each slicer has its own integrator vda, vdb (1 pF, started at start_a_mv, start_b_mv); y is
    vcm +- v/2 of the selected one, through 400 ohm, vcm = 14/19 vdd. After each rising edge of
    ckp the integrator moves by the cycle's step against the slicer's decision:
    v(k+1) = v(k) - d(k) sign(q(k) - vdd/2). The threshold is the mean of v over the dither
    cycles. Prints thr_a_mv and thr_b_mv (mV of v(yp) - v(yn) at the source)."""
    for c in (code_a, code_b):
        slicer_char.code_bits(c)                      # range check
    steps = search_steps_mv()
    ncyc = len(steps)
    t_rise = 0.5                                      # ns, first rising midpoint of ckp
    tr = T2080_CK / 0.6 * 1e9
    pw = TCK * 1e9 / 2 - tr
    L = ["* slicer thresholds A and B by successive approximation (nattap.dfe_bench)",
         "vdd_slc vdd_slc 0 {vdd}", "vdd_dac vdd_dac 0 {vdd}", "vdd_clk vdd_clk 0 {vdd}",
         "vhi hi 0 {vdd}",
         "* the slicers' clock as in the lane: ckp/ckn 1 GHz CMOS through 50 ohm, 40 ps 20-80 %",
         "* edges, into clkbuf (the StrongARM's threshold moves with its clock's edge: 3 mV at",
         "* 90 mV between 40 ps and 67 ps 0-100 % edges driven straight onto the slicers)",
         f"vckp ckps 0 pulse(0 {{vdd}} {t_rise - tr / 2:.4f}n {tr:.4f}n {tr:.4f}n {pw:.4f}n 1n)",
         f"vckn ckns 0 pulse({{vdd}} 0 {t_rise - tr / 2:.4f}n {tr:.4f}n {tr:.4f}n {pw:.4f}n 1n)",
         "rckp ckps ckp 50", "rckn ckns ckn 50",
         "xclk ckp ckn ck cko ckd vdd_clk 0 clkbuf",
         f"ccko cko 0 {C_CK_O}", f"cckd ckd 0 {C_CK_D}"]
    for name, code, outs in (("da", code_a, "tap tan"), ("db", code_b, "tbp tbn")):
        bits = " ".join("hi" if b else "0" for b in slicer_char.code_bits(code))
        L.append(f"x{name} {bits} {outs} vdd_dac 0 thdac")
    L += ["xpair yp yn tap tan tbp tbn ck qa qb vdd_slc 0 slicer_pair",
          f"cqa qa 0 {C_SR_LOAD}", f"cqb qb 0 {C_SR_LOAD}",
          "* the error slicer's inputs",
          f"cerp yp 0 {C_ERR_IN}", f"cern yn 0 {C_ERR_IN}", f"cerk ck 0 {C_ERR_CK}",
          "* y: vcm +- v/2 of the selected integrator, through the CTLE's output resistance",
          "bsp ysp 0 v = '{14/19*vdd} + (v(sela)*v(vda) + v(selb)*v(vdb))/2'",
          "bsn ysn 0 v = '{14/19*vdd} - (v(sela)*v(vda) + v(selb)*v(vdb))/2'",
          f"rsp ysp yp {RS_OHM:g}", f"rsn ysn yn {RS_OHM:g}",
          f"cyp yp 0 {C_Y_REST}", f"cyn yn 0 {C_Y_REST}"]
    # B takes over after A's last step window closes, 0.16 ns before B's first sampling edge
    t_sw = t_rise + ncyc - 0.05
    L.append(f"vsela sela 0 pwl(0 1 {t_sw:.4f}n 1 {t_sw + 0.01:.4f}n 0)")
    L.append(f"vselb selb 0 pwl(0 0 {t_sw:.4f}n 0 {t_sw + 0.01:.4f}n 1)")
    w0, w1 = SEARCH_WIN_NS
    ramp = 0.02
    rate = [(0.0, 0.0)]
    for phase in range(2):
        for i, d in enumerate(steps):
            te = t_rise + phase * ncyc + i
            r = d / (w1 - w0 - ramp)                  # mV/ns: a trapezoid of area d
            rate += [(te + w0, 0.0), (te + w0 + ramp, r), (te + w1 - ramp, r), (te + w1, 0.0)]
    L.append("* step rate in mV/ns (= 1e6 V/s)")
    pts = " ".join(f"{t:.4f}n {v:.6g}" for t, v in rate)
    L.append(f"vrate rate 0 pwl({pts})")
    L += ["* integrators: 1 pF each, dv/dt = -rate * sign(q - vdd/2) while selected",
          "cia vda 0 1p", "cib vdb 0 1p",
          "bia 0 vda i = '1e-6*v(rate)*v(sela)*tanh(20*({vdd}/2-v(qa)))'",
          "bib 0 vdb i = '1e-6*v(rate)*v(selb)*tanh(20*({vdd}/2-v(qb)))'",
          "ria vda 0 1e12", "rib vdb 0 1e12",
          f".ic v(vda)={start_a_mv * 1e-3:.6g} v(vdb)={start_b_mv * 1e-3:.6g}",
          f".tran 20p {t_rise + 2 * ncyc + 0.5:.4f}n"]
    for phase, s in enumerate("ab"):
        t1 = t_rise + (phase + 1) * ncyc
        t0 = t1 - SEARCH_NDITHER
        L.append(f".meas tran thr_{s}_v avg v(vd{s}) from={t0:.4f}n to={t1:.4f}n")
        L.append(f".meas tran thr_{s}_mv param='1000*thr_{s}_v'")
    L.append(".end")
    return "\n".join(L) + "\n"


def parse_search(text):
    """(thr_a_mv, thr_b_mv) from a search_deck run's log; a missing or garbled figure fails."""
    got = {}
    for name in ("thr_a_mv", "thr_b_mv"):
        m = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if not m:
            raise DfeError(f"slicer threshold {name} missing from the ngspice output")
        try:
            v = float(m.group(1))
        except ValueError:
            raise DfeError(f"slicer threshold {name} is not a number: {m.group(1)!r}") from None
        if not np.isfinite(v):
            raise DfeError(f"slicer threshold {name} is not finite: {m.group(1)!r}")
        got[name] = v
    return got["thr_a_mv"], got["thr_b_mv"]


def dac_deck(vdd):
    """Body of a deck: one thdac, its code bits stepped through all 256 codes by alter, one .op
    a code (a deck with 256 instances took 10 CPU minutes to solve); prints dac_mv_uUUU, the
    differential output in mV at code u - 128."""
    L = ["* thdac's static transfer: code bits from DC sources at CMOS levels",
         "vdd_dac vdd_dac 0 {vdd}"]
    L += [f"vc{b} c{b} 0 dc 0" for b in range(8)]
    L += ["xd " + " ".join(f"c{b}" for b in range(8)) + " p n vdd_dac 0 thdac",
          ".control"]
    for u in range(256):
        for b, bit in enumerate(slicer_char.code_bits(u - 128)):
            L.append(f"alter vc{b} dc = {vdd if bit else 0:g}")
        L += ["op", "let d = 1000*(v(p)-v(n))", f'echo "dac_mv_u{u:03d} = $&d"']
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


_DAC = re.compile(r"^\s*dac_mv_u(\d{3})\s*=\s*(\S+)\s*$", re.M)


def parse_dac(text):
    """The DAC's differential output (mV) at codes -128..127 from a dac_deck run's log."""
    got = {}
    for u, val in _DAC.findall(text):
        try:
            got[int(u)] = float(val)
        except ValueError:
            raise DfeError(f"DAC output at code {int(u) - 128} is not a number: {val!r}") from None
    missing = [u - 128 for u in range(256) if u not in got]
    if missing:
        raise DfeError(f"DAC output missing at {len(missing)} codes (first {missing[0]})")
    v = np.array([got[u] for u in range(256)])
    if not np.all(np.isfinite(v)):
        raise DfeError("DAC output is not finite at some code")
    return v


def main_deck(pts, code_a, code_b, tstop):
    """Body of the PRBS deck (the caller puts the model header and the cells first)."""
    tr = T2080_CK / 0.6
    td = T_CK0 - tr / 2
    pw = TCK / 2 - tr
    L = ["* supplies, one a block", *[f"v{s} {s} 0 dc {{vdd}}" for s in SUPPLIES],
         "vhi hi 0 dc {vdd}",
         "* clock: 1 GHz complementary CMOS through 50 ohm, 40 ps 20-80 % edges",
         f"vckp ckps 0 pulse(0 {{vdd}} {td:.6e} {tr:.4e} {tr:.4e} {pw:.4e} {TCK:.4e})",
         f"vckn ckns 0 pulse({{vdd}} 0 {td:.6e} {tr:.4e} {tr:.4e} {pw:.4e} {TCK:.4e})",
         "rckp ckps ckp 50", "rckn ckns ckn 50",
         "xclk ckp ckn ck_e ck_o ck_d vdd_clk 0 clkbuf",
         "* y: PRBS7 convolved with the pulse, at the CTLE's output common mode behind its output",
         "* resistance a side",
         "vycm ycm 0 dc {14/19*vdd}",
         decks.pwl_source("vyp", "ysp", pts, "ycm", 0.5e-3, digits=7),
         decks.pwl_source("vyn", "ysn", pts, "ycm", -0.5e-3, digits=7),
         f"ryp ysp yp {RS_OHM:g}", f"ryn ysn yn {RS_OHM:g}",
         f"cw_yp yp 0 {C_WIRE_Y} ; wire, 100 um past the five slicers",
         f"cw_yn yn 0 {C_WIRE_Y} ; wire, 100 um past the five slicers",
         "* threshold DACs: data codes trim +- h1 (A = +h1, B = -h1, both phases)"]
    for name, code, outs in (("dae", code_a, "tap_e tan_e"), ("dbe", code_b, "tbp_e tbn_e"),
                             ("dao", code_a, "tap_o tan_o"), ("dbo", code_b, "tbp_o tbn_o")):
        bits = " ".join("hi" if b else "0" for b in slicer_char.code_bits(code))
        L.append(f"x{name} {bits} {outs} vdd_dac 0 thdac")
    L += ["xspe yp yn tap_e tan_e tbp_e tbn_e ck_e qa_e qb_e vdd_slc 0 slicer_pair",
          "xspo yp yn tap_o tan_o tbp_o tbn_o ck_o qa_o qb_o vdd_slc 0 slicer_pair",
          "* the error slicer: its input and clock capacitance; deser's error input held low",
          f"cerp yp 0 {C_ERR_IN}", f"cern yn 0 {C_ERR_IN}", f"cerk ck_e 0 {C_ERR_CK}",
          "* SR outputs to the deserialiser, about 60 um each"]
    L += [f"cw_{n} {n} 0 {C_WIRE_SR}" for n in ("qa_e", "qb_e", "qa_o", "qb_o")]
    q = " ".join(f"q{i}" for i in range(8))
    L += [f"xdes qa_e qb_e qa_o qb_o 0 ck_d {q} err_s clk125 vdd_des 0 deser",
          "* the logic's inputs"]
    L += [f"cl_{n} {n} 0 {C_LOGIC}" for n in [f"q{i}" for i in range(8)] + ["err_s", "clk125"]]
    saves = ["v(yp)", "v(yn)", "v(ck_e)", "v(ck_o)", "v(clk125)", "v(err_s)",
             "v(qa_e)", "v(qb_e)", "v(qa_o)", "v(qb_o)"] + [f"v(q{i})" for i in range(8)]
    L += [f".save {' '.join(saves)}",
          f".tran 5p {tstop:.6e} 0 {TMAX_PS:g}p",
          ".options klu",
          ".end"]
    return "\n".join(L) + "\n"


# ---- the bench --------------------------------------------------------------------------------
class Bench:
    def __init__(self, header, netlist, workdir, vdd):
        self.header, self.netlist, self.wd, self.vdd = header, netlist, Path(workdir), vdd

    def run(self, body, name, title, raw):
        deck = decks.head(self.header, self.netlist, title=title, top=False) + "\n" + body
        return spice.run(deck, self.wd, name, raw=raw)

    def dac_transfer(self):
        text, _ = self.run(dac_deck(self.vdd), "dac", "nattap bench dfe: thdac transfer", raw=False)
        return parse_dac(text)

    def thresholds(self, code_a, code_b, start_a_mv, start_b_mv, name):
        body = search_deck(code_a, code_b, start_a_mv, start_b_mv)
        text, _ = self.run(body, name, "nattap bench dfe: slicer thresholds", raw=False)
        return parse_search(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    a = ap.parse_args(argv)
    for k in ("header", "netlist", "dir"):
        if not getattr(a, k):
            ap.error(f"--{k} (or SIGNOFF_{k.upper()}) is required")
    b = Bench(a.header, a.netlist, a.dir, a.vdd)
    h1_mv = CURSORS_MV[1]

    # 1. the DAC's transfer; 2. the data codes and the thresholds at them
    vdac = b.dac_transfer()
    log(f"thdac: {vdac[129] - vdac[128]:.3f} mV a code at 0, {vdac[0]:.1f} .. {vdac[255]:.1f} mV")
    ca = choose_code(vdac, G_GUESS, 0.0, h1_mv)
    cb = choose_code(vdac, G_GUESS, 0.0, -h1_mv)
    ta, tb = b.thresholds(ca, cb, G_GUESS * vdac[ca + 128], G_GUESS * vdac[cb + 128], "thr1")
    g, ra, rb = gain_and_residuals(ta, tb, vdac[ca + 128], vdac[cb + 128])
    log(f"search 1: codes {ca} {cb}: thresholds {ta:.2f} {tb:.2f} mV, G {g:.3f}")
    na, nb = choose_code(vdac, g, ra, h1_mv), choose_code(vdac, g, rb, -h1_mv)
    runs = 1
    if (na, nb) != (ca, cb):
        ca, cb = na, nb
        ta, tb = b.thresholds(ca, cb, g * vdac[ca + 128] + ra, g * vdac[cb + 128] + rb, "thr2")
        runs = 2
        log(f"search 2: codes {ca} {cb}: thresholds {ta:.2f} {tb:.2f} mV")
    thr_a, thr_b = ta * 1e-3, tb * 1e-3

    # 3. the PRBS run
    t_w1 = T_W0 + N_WORDS * 4e-9       # holds N_WORDS word edges (one every 4 ns), or one more
    tstop = t_w1 + 0.5e-9
    t_c0 = T_CK0 + D_CK_EST
    n_sym = int(np.ceil((tstop - t_c0) / UI)) + 2
    bits_all = prbs7(N_HIST + n_sym, seed=SEED)
    levels = symbol_levels(bits_all, CURSORS_MV, N_HIST)
    pts = staircase_pwl(levels, t_c0, UI, T2080_Y)
    body = main_deck(pts, ca, cb, tstop)
    _, rawp = b.run(body, "prbs", "nattap bench dfe: PRBS7 through the DFE", raw=True)
    r = read_raw(rawp)
    t = r.time
    half = a.vdd / 2
    qs = [r.get(f"v(q{i})") for i in range(8)]
    edges, words = sample_words(t, qs, r.get("v(clk125)"), half, T_W0, t_w1)
    if edges.size < N_WORDS:
        raise DfeError(f"{edges.size} clk125 edges in the compared span, {N_WORDS} needed")
    words = words[:N_WORDS]
    sent = bits_all[N_HIST:]
    cmp = compare(sent, words_to_bits(words), min_bits=120)
    # sampling instants of every symbol, measured on ck_e and ck_o
    t_nom = t_c0 + np.arange(n_sym) * UI
    inside = t_nom < t[-1] - UI
    ts = sampling_instants(t_nom[inside], crossings(t, r.get("v(ck_e)"), half),
                           crossings(t, r.get("v(ck_o)"), half), UI)
    j0, j1 = cmp.lag, cmp.lag + cmp.bits           # compared symbols j0..j1-1
    if j1 > ts.size:
        raise DfeError(f"compared symbols {j0}..{j1 - 1} run past the wave ({ts.size} sampled)")
    d_ck = float(np.mean(ts[j0:j1] - t_nom[j0:j1])) + D_CK_EST
    y = r.get("v(yp)") - r.get("v(yn)")
    ys = np.interp(ts[j0:j1], t, y)
    wrong = nodfe_wrong(ys, sent[j0:j1])
    h, off = fit_cursors(ys, bits_all, N_HIST + j0, N_FIT)
    # eyes over the compared symbols; bits[0] is the one before the first compared symbol
    t0 = float(np.mean(ts[j0:j1] - np.arange(1, j1 - j0 + 1) * UI))
    eye_dfe, eye_nodfe = eyes(t, y, t0, bits_all[N_HIST + j0 - 1:N_HIST + j1], thr_a, thr_b)

    figure("errors", cmp.errors, "{:d}")
    figure("bits", cmp.bits, "{:d}")
    figure("eye_dfe_mv", eye_dfe * 1e3)
    figure("eye_nodfe_mv", eye_nodfe * 1e3)
    figure("nodfe_wrong", wrong, "{:d}")
    figure("h1_ratio", h[1] / h[0])
    figure("h0_mv", h[0] * 1e3)
    figure("h1_mv", h[1] * 1e3)
    figure("tail_mv", float(np.abs(h[2:]).sum()) * 1e3)
    figure("offset_mv", off * 1e3)
    figure("thr_a_mv", thr_a * 1e3)
    figure("thr_b_mv", thr_b * 1e3)
    figure("code_a", ca, "{:d}")
    figure("code_b", cb, "{:d}")
    figure("threshold_runs", runs, "{:d}")
    figure("clock_delay_ps", d_ck * 1e12)
    figure("cpu_s", cpu_seconds())
    log(f"fitted cursors (mV): {' '.join(f'{x * 1e3:.1f}' for x in h)}; word lag {cmp.lag}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, DfeError, ValueError, OSError) as exc:
        print(f"# dfe: failed: {exc}", flush=True)
        sys.exit(1)
