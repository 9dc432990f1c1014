"""The lane bench: PRBS7 through the bench transmitter, the channel and the transistor lane.

Run by the sign-off tool as a command bench at one corner (it sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD), or by hand:
    python3 -m nattap.lane --header H --netlist N --dir D [--behavioural]
Steps, all at the corner given:
 1. clock path: a short run of the whole lane with the transmitter idle gives the delay from the
    bench's ckp edge to ck_e at the slicers (review R3);
 2. pulse responses of the front end (pads, termination, CTLE into its slicers) for each CTLE code;
 3. first-cut settings (nattap.firstcut): CTLE code, transmitter FIR, sampling phase, h1;
 4. slicer thresholds against DAC code (nattap.slicer_char) give each slicer's offset and step, so
    the codes are trim +- h1; the error slicer's code puts it at 0 mV (see below);
 5. the lane: PRBS7 after a zero-differential hold (review R4), words captured on both clk125 edges,
    compared with the bits sent; the DFE-corrected eye at the slicer input, energy by block, phase
    error, mean pad differential, each slicer's threshold error at the applied codes (review R5), and
    err_s against the sign expected for its bit (q2).
Figures are printed as `name = value` lines; the tool prefixes them with the bench's name (lane.).
Any failed simulation or measurement exits non-zero.
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import decks, firstcut, spice
from .energy import energy_table
from .eye import dfe_eye
from .phase import crossings, phase_error_ui
from .prbs import compare, prbs7, words_to_bits
from .raw import read_raw
from .tx import check_fir, tx_pwl
from .words import err_check, pad_baseline, sample_words

UI = decks.UI
BITRATE = 1 / UI
N_COMPARE_MIN = 127
T_HOLD = 12e-9          # zero differential through the operating point and one channel delay
T_LATENCY = 30e-9       # allowance for the front end and the deserialiser before words are compared
N_WORDS = 17            # words compared: 136 bits >= 127
# CTLE codes characterised: 3..7. Codes 0..2 peak by less than 7 dB at 1 GHz at every corner
# (doc/notes/ctle.md), too little for 16 dB of channel loss, and each pulse run costs about
# 1.5 CPU minutes of the front end's transistors.
CODES = (3, 4, 5, 6, 7)


def log(msg):
    print(f"# {msg}", flush=True)


def figure(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


class Lane:
    def __init__(self, header, netlist, workdir, vdd, behavioural=False, jobs=2):
        self.header, self.netlist = header, netlist
        self.wd = Path(workdir)
        self.vdd = vdd
        self.behavioural = behavioural
        self.jobs = jobs
        self.cpu = 0.0          # CPU seconds of every run so far
        self.cpu_last = 0.0     # CPU seconds of the last run
        self.ocm = {}       # CTLE output common mode (V) by code, from the pulse runs

    def _spice(self, deck, name, raw=True):
        """Run a deck; count its CPU seconds (ngspice's own figure, so parallel runs count once)."""
        log_text, rawp = spice.run(deck, self.wd, name, raw=raw)
        self.cpu_last = spice.analysis_seconds(log_text)
        self.cpu += self.cpu_last
        return log_text, rawp

    def _run(self, body, name, title):
        return self._spice(decks.head(self.header, self.netlist, self.behavioural, title)
                           + "\n" + body, name)

    # -- 1. clock path ------------------------------------------------------------------------
    def clock_delay(self, settings):
        """Delay (s) from the bench ckp source's rising midpoint to ck_e's at the slicers."""
        p, n = decks.pulse_pwl(1.0, 0.0)          # transmitter idle at zero differential
        t_ck0 = 1e-9
        body = decks.bench(p, n, settings, t_ck0, 6e-9)
        _, rawp = self._run(body, "clock", "nattap lane bench: clock path")
        r = read_raw(rawp)
        t = r.time
        src = crossings(t, r.get("v(ckps)"), self.vdd / 2)
        cke = crossings(t, r.get("v(xlane.ck_e)"), self.vdd / 2)
        src, cke = src[src > 2.5e-9], cke[cke > 2.5e-9]
        if len(src) < 2 or len(cke) < 2:
            raise spice.SpiceError("clock run: too few clock edges to measure the clock path")
        delays = []
        for s in src:
            after = cke[cke > s]
            if len(after):
                delays.append(after[0] - s)
        return float(np.median(delays))

    # -- 2. pulse responses -------------------------------------------------------------------
    def pulse(self, code, settings, tstop):
        st = dict(settings, ctle_code=code)
        level = 2 * decks.TX_AMP_OC                # a full-scale +1 symbol, open circuit
        p, n = decks.pulse_pwl(T_HOLD, level)
        body = decks.bench(p, n, st, 1e-9, tstop, clock=False, front_only=True)
        _, rawp = self._run(body, f"pulse{code}", f"nattap lane bench: pulse, CTLE code {code}")
        r = read_raw(rawp)
        t = r.time
        y = r.get("v(yp)") - r.get("v(yn)")       # rx_front's ports
        base = np.interp(T_HOLD - 0.5e-9, t, y)    # the front end's own offset, before the pulse
        ycm = (r.get("v(yp)") + r.get("v(yn)")) / 2
        self.ocm[code] = float(np.interp(T_HOLD - 0.5e-9, t, ycm))
        return t - T_HOLD, y - base

    def pulses(self, settings, codes=CODES, span=30e-9):
        with ThreadPoolExecutor(self.jobs) as ex:
            fut = {c: ex.submit(self.pulse, c, settings, T_HOLD + span) for c in codes}
            return {c: f.result() for c, f in fut.items()}

    # -- 4. slicer thresholds -----------------------------------------------------------------
    def thresholds(self, code_a, code_b, code_e, name, vcm, n=None):
        """Thresholds (mV) of slicers A, B and E at the given codes (lists of n codes, or ints)."""
        from . import slicer_char
        body = slicer_char.threshold_deck(code_a, code_b, code_e, vcm=vcm)
        deck = decks.head(self.header, self.netlist, self.behavioural, "nattap slicer thresholds",
                          top=False) + "\n" + body
        log_text, _ = self._spice(deck, name, raw=False)
        return slicer_char.parse_thresholds(log_text, n)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    ap.add_argument("--behavioural", action="store_true",
                    help="the behavioural stand-ins of benches/behav in place of the cells")
    ap.add_argument("--codes", default=",".join(map(str, CODES)), help="CTLE codes to characterise")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    for k in ("header", "dir"):
        if not getattr(a, k):
            ap.error(f"--{k} (or SIGNOFF_{k.upper()}) is required")
    if not a.behavioural and not a.netlist:
        ap.error("--netlist (or SIGNOFF_NETLIST) is required")
    lane = Lane(a.header, a.netlist, a.dir, a.vdd, a.behavioural, a.jobs)
    wall0 = time.time()

    base = {"ctle_code": 4, "dac": {g: 0 for g in decks.DAC_GROUPS}}
    # 1. clock path
    d_ck = lane.clock_delay(base)
    log(f"clock path delay ckp -> ck_e: {d_ck * 1e12:.1f} ps")
    # 2, 3. pulse responses and first-cut settings
    codes = [int(c) for c in a.codes.split(",")]
    pulses = lane.pulses(base, codes)
    choice = firstcut.choose(pulses, UI, (0.5e-9, 24e-9))
    check_fir(*choice.taps)
    log(f"first cut: CTLE code {choice.code}, FIR {choice.taps}, main cursor at +{choice.t_main * 1e9:.3f} ns,"
        f" h0 {choice.h0 * 1e3:.1f} mV, h1 {choice.h1 * 1e3:.1f} mV, half eye {choice.half_eye * 1e3:.1f} mV")
    # 4. slicer thresholds: offset and step of each slicer from codes -64, 0, +64
    vcm = lane.ocm[choice.code]
    pc = [-64, 0, 64]
    probe = lane.thresholds(pc, pc, pc, "thr_probe", vcm, n=3)
    gain, off = {}, {}
    for s in ("a", "b", "e"):
        k = f"thr_{s}_mv"
        gain[s] = (probe[k][2] - probe[k][0]) / 128.0      # mV a code
        off[s] = probe[k][1]
        if not gain[s] > 0:
            raise SystemExit(f"slicer {s}: threshold does not rise with the code (step {gain[s]:.3g} mV)")
    h1_mv, h0_mv = choice.h1 * 1e3, choice.h0 * 1e3
    # data slicers at +-h1. The error slicer at 0 mV: until the logic's LMS runs its level to
    # L(+1,+1), the lane uses err_s to check which bit it belongs to (q2), which needs err_s to
    # follow the data with a wide margin; at L(+1,+1) it fires on a few bits near the margin.
    want = {"a": h1_mv, "b": -h1_mv, "e": 0.0}
    code = {s: int(np.clip(round((want[s] - off[s]) / gain[s]), -128, 127)) for s in want}
    applied = lane.thresholds(code["a"], code["b"], code["e"], "thr_applied", vcm)
    thr_err = {s: applied[f"thr_{s}_mv"] - want[s] for s in want}
    log(f"slicer steps (mV/code) a {gain['a']:.3f} b {gain['b']:.3f} e {gain['e']:.3f};"
        f" codes a {code['a']} b {code['b']} e {code['e']}")
    settings = {"ctle_code": choice.code,
                "dac": {"cae": code["a"], "cbe": code["b"], "cao": code["a"], "cbo": code["b"],
                        "ce": code["e"]}}

    # 5. the lane
    t_main = T_HOLD + choice.t_main              # main cursor of symbol 0 at the slicer input
    t_w0 = T_HOLD + choice.t_main + T_LATENCY
    t_w1 = t_w0 + N_WORDS * 4e-9
    tstop = t_w1 + 1e-9
    n_sent = int(np.ceil((tstop - T_HOLD) / UI)) + 2
    bits = prbs7(n_sent)
    pts_p, pts_n = tx_pwl(bits, choice.taps, ui=UI, swing_ppd=1.0, t_2080=decks.T2080_TX,
                          t_start=T_HOLD, vcm=decks.TX_VCM)
    t_ck0 = t_main - d_ck                        # ck_e reaches the slicers at the main cursor
    body = decks.bench(pts_p, pts_n, settings, t_ck0, tstop)
    _, rawp = lane._run(body, "lane", "nattap lane bench: PRBS7")
    r = read_raw(rawp)
    t = r.time
    half = a.vdd / 2
    # words on both clk125 edges
    q = [r.get(f"v(q{i})") for i in range(8)]
    edges, words = sample_words(t, q, r.get("v(clk125)"), half, t_w0, t_w1)
    ev = np.interp(edges, t, r.get("v(err_s)")) > half
    rx = words_to_bits(words)
    cmp = compare(bits, rx, min_bits=N_COMPARE_MIN)
    figure("errors", cmp.errors, "{:d}")
    figure("bits", cmp.bits, "{:d}")
    # DFE-corrected eye at the slicer input over the symbols inside the compared span
    y = r.get("v(xlane.yp)") - r.get("v(xlane.yn)")
    k1, k2 = cmp.lag + 1, cmp.lag + cmp.bits
    h1_applied = (applied["thr_a_mv"] - applied["thr_b_mv"]) / 2e3
    eye = dfe_eye(t, y, t_main + (k1 - 1) * UI, UI, bits[k1 - 1:k2], h1_applied)
    figure("eye_height_mv", eye.height * 1e3)
    figure("eye_width_ui", eye.width_ui)
    # phase: ck_e at the slicers against the eye's centre
    cke = crossings(t, r.get("v(xlane.ck_e)"), half)
    cke = cke[(cke > t_main + k1 * UI) & (cke < t_main + k2 * UI)]
    centre0 = t_main + eye.centre_s
    pe = [phase_error_ui(c, centre0, UI) for c in cke]
    figure("phase_error_ui", float(np.mean(pe)))
    # energy by block over the compared span
    srcs = {s: (r.get(f"i(v{s})"), a.vdd) for s in decks.SUPPLIES}
    srcs["bias"] = (r.get("i(vvdd_bias)"), a.vdd)
    en = energy_table(t, srcs, t_w0, t_w1, BITRATE)
    figure("energy_pj_bit", en["total"]["pJ_per_bit"])
    for s in list(decks.SUPPLIES) + ["bias"]:
        figure(f"energy_{s.replace('vdd_', '')}_pj_bit", en[s]["pJ_per_bit"])
    # baseline at the pads (review R4), over one PRBS7 period of the compared bits
    pad = r.get("v(padp)") - r.get("v(padn)")
    figure("pad_mean_mv", pad_baseline(t, pad, t_main - 0.2e-9 + k1 * UI, UI) * 1e3)
    for s in ("a", "b", "e"):
        figure(f"thr_err_{s}_mv", thr_err[s])
    # err_s belongs to q2 of its word: against the sign of y at that bit's sampling instant
    checked, mism = err_check(ev, cmp.lag, t_main, UI, t, y, applied["thr_e_mv"] / 1e3)
    figure("err_checked", checked, "{:d}")
    figure("err_ones", int(np.sum(ev)), "{:d}")
    figure("err_mismatch", mism, "{:d}")
    figure("ctle_code", choice.code, "{:d}")
    figure("h1_mv", h1_mv)
    figure("h0_mv", h0_mv)
    figure("clock_delay_ps", d_ck * 1e12)
    figure("cpu_s_per_bit", lane.cpu_last / (tstop / UI))      # the PRBS run alone
    figure("cpu_s_total", lane.cpu)                            # with the characterisation
    summary = {"choice": {"code": choice.code, "taps": choice.taps, "t_main": choice.t_main,
                          "h0": choice.h0, "h1": choice.h1},
               "codes": code, "steps_mv": gain, "offsets_mv": off, "clock_delay_s": d_ck,
               "errors": cmp.errors, "bits": cmp.bits, "lag": cmp.lag,
               "eye": [eye.height, eye.width_ui], "energy": en, "cpu_s": lane.cpu,
               "t_main_s": t_main, "h1_applied_v": h1_applied, "k1": int(k1), "k2": int(k2),
               "n_sent": int(n_sent), "corner": os.environ.get("SIGNOFF_CORNER", "by hand"),
               "wall_s": time.time() - wall0}
    (Path(a.dir) / "lane_summary.json").write_text(json.dumps(summary, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
