"""The lane bench: the lane trains itself on the model, then carries PRBS7 in transistors.

Run by the sign-off tool as a command bench at one corner (it sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD), or by hand:
    python3 -m nattap.lane --header H --netlist N --dir D --corner C
Steps, all at the corner given (doc/architecture_changes.rst, revision 4, section 7):
 1. read this corner's committed parameter table (model/params/CORNER.json, written by bench
    model's characterisation of these netlists; bench model's row model_param_drift holds it to a
    fresh characterisation within 5 %, so the lane does not repeat it: plan revision 5);
 2. the budget (budget/) on that table: the CTLE code, the transmitter FIR and the sampling phase
    from the model's pulse through the channel and the .ibs analog;
 3. the logic (rtl/, built by Verilator with the model's core: build/logic/rx_ctrl_tb train)
    trains on the model at that corner: WAIT_CM, CAL, ADAPT, CHECK; it gives the five DAC codes;
 4. each slicer's threshold at the trained codes, measured on the lane's netlist (review R5);
 5. the transistor lane: a zero-differential hold through the operating point (review R4), a
    30-bit pre-roll, then PRBS7 (review W11); the clock at the budget's eye centre less the
    measured clock path (R3); words captured on both clk125 edges and compared with the bits
    sent; the DFE-corrected eye at the slicer input over the compared bits; the DFE checked at
    work (nattap.lanepost.dfe_check: every slicer's decision, the decision-mux chain and the
    threshold pair, reviews G1 and W9); energy by block; phase error; mean pad differential;
    each slicer's threshold error against the model's table; the error slicer's decision on every
    even bit against its measured threshold, and err_s against that decision (q2); the AMI
    model's eye for the same bits, FIR and codes against the transistors' (rows ami_height and
    ami_width); CPU seconds by getrusage (G9).
--channel names the channel netlist (default channel/channel.sp, the specification's 16 dB; bench
lane20 gives channel/channel_20db.sp, plan revision 8): the budget's pulse, the cursors the logic
trains on, the transistor deck and the AMI eye all take it. For either channel the bench prints
h1/h0 (h1_ratio) and the eye without the DFE (eye_nodfe_*: the same bits with h1 = 0) beside the
DFE-corrected eye.
Figures are printed as `name = value` lines; the tool prefixes them with the bench's name (lane.).
Any failed simulation, training run or measurement exits non-zero.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import decks, spice
from .cpu import cpu_seconds
from .eye import EyeError, dfe_eye, dfe_gain, height_at
from .lanepost import cursors_ls, dfe_check, energy_by_block, h1_applied
from .phase import crossings, phase_error_ui
from .prbs import compare, prbs7, words_to_bits
from .raw import read_raw
from .tx import check_fir, tx_pwl
from .words import err_s_chain, err_thr_check, err_thr_shift, pad_baseline, sample_words

ROOT = decks.ROOT
UI = decks.UI
BITRATE = 1 / UI
N_COMPARE_MIN = 127
T_HOLD = 1e-9           # zero differential through the operating point; the channel's own delay
                        # (9.6 ns) passes before the first bit reaches the pads
PREROLL = 30            # bits before the compared period: the pulse's length, so the compared bits
                        # see the pattern's steady ISI (review W11)
T_LAT = 10e-9           # a decision to its word at q: deser's latency (about 6 ns) and one word
N_WORDS = 16            # words compared: 128 bits >= 127
T_QA = 0.75e-9          # SR outputs read this long after their clock edge (valid 0.49..1.23 ns)
TRAIN_BIN = ROOT / "build" / "logic" / "rx_ctrl_tb"
CODE_NAMES = ("cae", "cbe", "cao", "cbo", "ce")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def log(msg):
    print(f"# {msg}", flush=True)


def figure(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


class LaneError(RuntimeError):
    """A step of the lane bench that could not be made."""


class Lane:
    def __init__(self, header, netlist, workdir, vdd, channel=None):
        self.header, self.netlist = header, netlist
        self.wd = Path(workdir)
        self.vdd = vdd
        self.channel = channel

    def run(self, body, name, title, top=True, raw=True):
        deck = decks.head(self.header, self.netlist, False, title, top=top,
                          channel=self.channel) + "\n" + body
        return spice.run(deck, self.wd, name, raw=raw)

    def thresholds(self, codes):
        """Measured thresholds (V) of the even and odd pairs' A and B and of E at the trained codes:
        each slicer searched through clkbuf with the slicers of its phase at their lane codes
        (nattap.char.thresholds.measure_at_codes)."""
        from .char.thresholds import measure_at_codes
        t = measure_at_codes(self.header, self.netlist, self.wd / "thr", self.vdd, codes)
        return {"e": (t["a_e"], t["b_e"]), "o": (t["a_o"], t["b_o"]), "E": t["e"]}


def committed_tables():
    paths = [ROOT / "model" / "params" / f"{c}.json" for c in CORNERS]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise LaneError(f"committed parameter tables missing: {missing} (make params)")
    return paths


def train(params_path, code, fir, cursors, workdir):
    """The RTL trained on the model (Verilator harness): returns its codes.json as a dict."""
    if not TRAIN_BIN.is_file():
        raise LaneError(f"{TRAIN_BIN} is not built (make logic)")
    cur = Path(workdir) / "train_cursors.json"
    cur.write_text(json.dumps({"main": int(cursors[1]), "cursors_v": [float(v) for v in cursors[0]]}))
    out = Path(workdir) / "train_codes.json"
    cmd = [str(TRAIN_BIN), "train", "--params", str(params_path), "--ctle-code", str(code),
           "--fir", ",".join(f"{c:.2f}" for c in fir), "--cursors", str(cur), "--out", str(out),
           "--trace", str(Path(workdir) / "train_trace.csv")]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=1800)
    (Path(workdir) / "train.log").write_text(p.stdout + "\n" + p.stderr)
    if not out.is_file():
        raise LaneError(f"training wrote no codes (exit {p.returncode}):\n{p.stderr[-1500:]}")
    res = json.loads(out.read_text())
    if p.returncode != 0:
        raise LaneError(f"training ended in {res.get('state')} ({res.get('status')}): see train.log")
    return res


def err_step_at(thr_e, code, half_span=4):
    """E's local step (V a code) at `code` from its table thr_e (index code + 128): the slope
    over code +- half_span, kept inside -128..127 (budget.pd.local_step, as the budget takes E's
    step about its trim)."""
    from budget import BudgetError
    from budget.pd import local_step
    try:
        step = local_step(thr_e, code + 128, half_span)
    except BudgetError:
        raise LaneError(f"no span of E's table around code {code}") from None
    if not step > 0:
        raise LaneError(f"E's table does not rise around code {code}: {step!r} V a code")
    return float(step)


def pulse_cursors(bp, code, phase_s, n_pre=2):
    """The pulse at y of `code` at FIR (0, 1, 0), one UI apart from n_pre UI before phase_s to its
    end: (cursors, main index)."""
    n_post = int((bp.t[-1] - phase_s) / bp.ui) - 1
    ts = phase_s + bp.ui * np.arange(-n_pre, n_post + 1)
    return np.interp(ts, bp.t, bp.y[code]), n_pre


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    ap.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "25")))
    ap.add_argument("--channel", default=str(decks.CHANNEL.relative_to(ROOT)),
                    help="the channel netlist, from the project's root (default channel/channel.sp)")
    a = ap.parse_args(argv)
    for k in ("header", "netlist", "dir", "corner"):
        if not getattr(a, k):
            ap.error(f"--{k} (or SIGNOFF_{k.upper()}) is required")
    wall0 = time.time()
    wd = Path(a.dir)
    channel = (ROOT / a.channel).resolve()
    if not channel.is_file():
        raise LaneError(f"{channel}: the channel netlist is missing")
    log(f"channel: {channel.relative_to(ROOT)}")
    lane = Lane(a.header, a.netlist, wd, a.vdd, channel=channel)

    # 1. this corner's committed table (bench model characterises the same netlists and holds the
    #    table to its fresh one: row model_param_drift)
    params_path = ROOT / "model" / "params" / f"{a.corner}.json"
    if not params_path.is_file():
        raise LaneError(f"no committed parameter table for corner {a.corner}: {params_path} (make params)")
    table = json.loads(params_path.read_text())
    log(f"parameter table: {params_path.relative_to(ROOT)} (committed; row model_param_drift checks it)")
    d_ck = table["clock"]["delay_s"]
    try:        # the StrongARM's aperture: each phase's sampling instant after its clock's crossing
        apert = {"e": float(table["clock"]["aperture_s"]), "o": float(table["clock"]["aperture_odd_s"])}
    except (KeyError, TypeError, ValueError) as exc:
        raise LaneError(f"{params_path}: the clock section holds no aperture ({exc}): make params")
    log(f"the StrongARM's aperture: {apert['e'] * 1e12:.1f} ps (even), {apert['o'] * 1e12:.1f} ps (odd) "
        "after the clock's crossing at the slicers")
    log(f"clock path ckp -> even sampling instant {d_ck * 1e12:.1f} ps, odd "
        f"{table['clock']['delay_odd_s'] * 1e12:.1f} ps")

    # 2. the budget
    from budget.choose import Settings, design_ratio, run_budget
    from budget.pulse import board_pulses
    r_design = design_ratio(committed_tables())
    bp = board_pulses(params_path, workdir=wd / "budget", channel=channel)
    choice = run_budget(bp, Settings(r_design=r_design))
    taps = check_fir(*choice.fir)
    log(f"budget: CTLE code {choice.code}, FIR {taps}, eye centre {choice.phase_s * 1e9:.3f} ns after "
        f"the bit's start, vertical margin {choice.vmargin_v * 1e3:.1f} mV at 1e-12 (model estimate), "
        f"width {choice.width_ui:.3f} UI, log10 BER estimate {choice.log10_ber:.1f}")

    # 3. the logic trains on the model
    cursors = pulse_cursors(bp, choice.code, choice.phase_s)
    tr = train(params_path, choice.code, taps, cursors, wd)
    codes = {k: int(tr[k]) for k in CODE_NAMES}
    log(f"training: {tr.get('state')}, codes {codes}, h1 {tr.get('h1_codes')} data codes")

    # 4. the slicers' thresholds at the trained codes
    thr = lane.thresholds(codes)
    model_thr = {"e": (table["slicers"]["thr_v"][0][codes["cae"] + 128],
                       table["slicers"]["thr_v"][1][codes["cbe"] + 128]),
                 "o": (table["slicers"]["thr_v"][2][codes["cao"] + 128],
                       table["slicers"]["thr_v"][3][codes["cbo"] + 128]),
                 "E": table["slicers"]["thr_v"][4][codes["ce"] + 128]}

    # 5. the transistor lane
    t_main = T_HOLD + choice.phase_s            # main cursor of bit 0 at the slicer input
    t_w0 = t_main + (PREROLL + 2) * UI + T_LAT
    t_w1 = t_w0 + N_WORDS * 4e-9
    tstop = t_w1 + 1e-9
    n_sent = int(np.ceil((tstop - T_HOLD) / UI)) + 2
    period = prbs7(127)
    bits = np.concatenate([period[-PREROLL:], np.resize(period, n_sent - PREROLL)])
    pts_p, pts_n = tx_pwl(bits, taps, ui=UI, swing_ppd=1.0, t_2080=decks.T2080_TX,
                          t_start=T_HOLD, vcm=decks.TX_VCM)
    settings = {"ctle_code": choice.code, "dac": codes}
    t_ck0 = t_main - d_ck                        # ck_e samples bit 0 (even bits even)
    body = decks.bench(pts_p, pts_n, settings, t_ck0, tstop)
    _, rawp = lane.run(body, "lane", "nattap lane bench: PRBS7 on the trained codes")
    r = read_raw(rawp)
    t = r.time
    half = a.vdd / 2
    q = [r.get(f"v(q{i})") for i in range(8)]
    edges, words = sample_words(t, q, r.get("v(clk125)"), half, t_w0, t_w1)
    ev = np.interp(edges, t, r.get("v(err_s)")) > half
    rx = words_to_bits(words)
    cmp = compare(bits, rx, min_bits=N_COMPARE_MIN)
    if cmp.lag < PREROLL:
        raise LaneError(f"the compared bits start at bit {cmp.lag}, inside the {PREROLL}-bit pre-roll")
    figure("errors", cmp.errors, "{:d}")
    figure("bits", cmp.bits, "{:d}")
    y = r.get("v(xlane.yp)") - r.get("v(xlane.yn)")
    k1, k2 = cmp.lag + 1, cmp.lag + cmp.bits
    # the sampling instants: each bit at its own slicers' clock edge (ck_e even, ck_o odd) plus
    # the StrongARM's aperture; the SR outputs are read T_QA after the edge itself
    cke = crossings(t, r.get("v(xlane.ck_e)"), half)
    cko = crossings(t, r.get("v(xlane.ck_o)"), half)
    ks = np.arange(cmp.lag - 16, k2)
    t_nom = t_main + ks * UI
    edges = {"e": cke, "o": cko}
    phase_of = np.array(["e" if k % 2 == 0 else "o" for k in ks])
    ap_of = np.array([apert[p] for p in phase_of])
    t_edge = np.array([edges[p][np.argmin(np.abs(edges[p] + a - tn))]
                       for p, a, tn in zip(phase_of, ap_of, t_nom)])
    t_samp = t_edge + ap_of
    if np.max(np.abs(t_samp - t_nom)) > 0.5 * UI:
        raise LaneError("a bit has no slicer clock edge within half a UI of its nominal instant")
    y_at = np.interp(t_samp, t, y)
    cur = cursors_ls(y_at, bits[ks], n_pre=2, n_post=12)
    h1_app = {p: h1_applied(*thr[p]) for p in ("e", "o")}
    h1_mean = (h1_app["e"] + h1_app["o"]) / 2
    eye = dfe_eye(t, y, t_main + (k1 - 1) * UI, UI, bits[k1 - 1:k2], h1_mean)
    figure("eye_height_mv", eye.height * 1e3)
    figure("eye_width_ui", eye.width_ui)
    # the same bits without the DFE: what the one tap removes
    eye0 = dfe_eye(t, y, t_main + (k1 - 1) * UI, UI, bits[k1 - 1:k2], 0.0)
    figure("eye_nodfe_height_mv", eye0.height * 1e3)
    figure("eye_nodfe_width_ui", eye0.width_ui)
    # the DFE at work
    sel = ks >= cmp.lag
    kk = ks[sel]
    phase = np.array(["e" if k % 2 == 0 else "o" for k in kk])
    qa_at = np.array([np.interp(te + T_QA, t, r.get(f"v(xlane.qa_{p})")) > half
                      for te, p in zip(t_edge[sel], phase)])
    qb_at = np.array([np.interp(te + T_QA, t, r.get(f"v(xlane.qb_{p})")) > half
                      for te, p in zip(t_edge[sel], phase)])
    steps = [np.mean(np.diff(table["slicers"]["thr_v"][i][100:156])) for i in range(4)]
    chk = dfe_check(y_at[sel], qa_at, qb_at, phase, rx[:kk.size], thr, cur.h1, float(np.mean(steps)))
    figure("dfe_mismatch", chk.slicer_mismatch + chk.chain_mismatch + chk.pair_mismatch, "{:d}")
    figure("dfe_slicer_checked", chk.slicer_checked, "{:d}")
    figure("dfe_chain_checked", chk.chain_checked, "{:d}")
    figure("h0_mv", cur.h0 * 1e3)
    figure("h1_mv", cur.h1 * 1e3)
    figure("h1_ratio", cur.h1 / cur.h0)
    # the DFE at work on the eye: the share of h1's ISI that the applied tap removes at the slicers'
    # sampling instant (the eye's phase 0: the clock's crossing plus the aperture; plan revision 8,
    # review K2), where both eyes are read at one phase (their best phases fall on either side of
    # the slicers' kickback on y); not printed where |h1| is under 5 mV (no first post-cursor to
    # remove), so that a row on it fails there as not measured
    try:
        figure("dfe_gain", dfe_gain(height_at(eye, 0.0, UI), height_at(eye0, 0.0, UI), cur.h1))
    except EyeError as exc:
        log(f"dfe_gain not printed: {exc}")
    figure("h1_applied_mv", h1_mean * 1e3)
    figure("isi_rest_mv", cur.rest_abs * 1e3)
    # phase: the even slicers' sampling instant (ck_e at the slicers plus the aperture) against
    # the eye's centre
    cks = cke[(cke > t_main + k1 * UI) & (cke < t_main + k2 * UI)] + apert["e"]
    pe = [phase_error_ui(c, t_main + eye.centre_s, UI) for c in cks]
    figure("phase_error_ui", float(np.mean(pe)))
    en = energy_by_block(r.get, t, a.vdd, t_w0, t_w1, BITRATE)
    figure("energy_pj_bit", en["total"]["pJ_per_bit"])
    for s in list(decks.SUPPLIES) + ["bias"]:
        figure(f"energy_{s.replace('vdd_', '')}_pj_bit", en[s]["pJ_per_bit"])
    pad = r.get("v(padp)") - r.get("v(padn)")
    figure("pad_mean_mv", pad_baseline(t, pad, t_main - 0.2e-9 + k1 * UI, UI) * 1e3)
    for name, got, want in (("a_e", thr["e"][0], model_thr["e"][0]), ("b_e", thr["e"][1], model_thr["e"][1]),
                            ("a_o", thr["o"][0], model_thr["o"][0]), ("b_o", thr["o"][1], model_thr["o"][1]),
                            ("e", thr["E"], model_thr["E"])):
        figure(f"thr_err_{name}_mv", (got - want) * 1e3)
    # the error slicer on every bit it decides (the even bits, at ck_e; review H17): its own SR
    # output against y at the bit's instant and E's threshold measured at the lane's code, with
    # no margin; and err_s of every word against E's decision on the word's q2 bit
    even = phase == "e"
    e_wave = r.get("v(xlane.e)")
    e_at = np.array([np.interp(te + T_QA, t, e_wave) > half for te in t_edge[sel][even]])
    y_e = y_at[sel][even]
    et = err_thr_check(e_at, y_e, thr["E"])
    shift, left = err_thr_shift(e_at, y_e, thr["E"])
    e_step = err_step_at(table["slicers"]["thr_v"][4], codes["ce"])
    figure("err_decisions", et.decisions, "{:d}")
    figure("err_disagree", et.disagreements, "{:d}")
    figure("err_thr_diff_mv", et.largest_v * 1e3)
    figure("err_step_mv", e_step * 1e3)
    figure("err_thr_diff_steps", et.largest_v / e_step)
    figure("err_thr_shift_mv", shift * 1e3)
    figure("err_shift_left", left, "{:d}")
    e_by_bit = {int(k): int(d) for k, d in zip(kk[even], e_at)}
    checked, mism = err_s_chain(ev[: cmp.bits // 8], e_by_bit, cmp.lag)
    figure("err_s_checked", checked, "{:d}")
    figure("err_s_mismatch", mism, "{:d}")
    # the AMI model's eye for the same bits, FIR and codes
    from budget.agreement import agreement_pct, ami_eye
    ami = ami_eye(params_path, choice.code, taps, codes, bits[:k2], preroll=int(k1),
                  t_main_s=choice.phase_s, workdir=wd / "ami", channel=channel)
    agr = agreement_pct(ami.eye, eye)
    np.savez(wd / "ami_wave.npz", t=ami.t, y=ami.y, t0=ami.t0, bits=ami.bits)
    figure("ami_eye_height_mv", ami.eye.height * 1e3)
    figure("ami_eye_width_ui", ami.eye.width_ui)
    figure("ami_height_err_pct", agr["height_pct"])
    figure("ami_width_err_pct", agr["width_pct"])
    figure("ctle_code", choice.code, "{:d}")
    figure("clock_delay_ps", d_ck * 1e12)
    figure("aperture_ps", apert["e"] * 1e12)
    cpu = cpu_seconds()
    figure("cpu_s", cpu)
    figure("cpu_s_per_bit", spice.analysis_seconds((wd / "lane.log").read_text()) / (tstop / UI))
    summary = {"corner": a.corner, "channel": str(channel.relative_to(ROOT)), "choice": {"code": choice.code, "fir": taps, "phase_s": choice.phase_s,
                                              "vmargin_v": choice.vmargin_v, "log10_ber": choice.log10_ber},
               "training": tr, "codes": codes, "thr_v": thr, "model_thr_v": model_thr,
               "errors": cmp.errors, "bits": cmp.bits, "lag": cmp.lag, "eye": [eye.height, eye.width_ui],
               "eye_nodfe": [eye0.height, eye0.width_ui],
               "ami_eye": [ami.eye.height, ami.eye.width_ui], "cursors": cur._asdict(),
               "dfe": chk._asdict(), "err_thr": et._asdict(), "err_thr_shift_v": shift,
               "energy": en, "params": str(params_path.relative_to(ROOT)), "cpu_s": cpu,
               "t_main_s": t_main, "k1": int(k1), "k2": int(k2), "h1_applied_v": h1_mean,
               "bits_sent": bits.tolist(), "wall_s": time.time() - wall0}
    (wd / "lane_summary.json").write_text(json.dumps(summary, indent=1, default=_jsonable))
    return 0


def _jsonable(x):
    if isinstance(x, np.ndarray):
        return x.tolist()
    if isinstance(x, (np.integer,)):
        return int(x)
    if isinstance(x, (np.floating,)):
        return float(x)
    raise TypeError(type(x))


if __name__ == "__main__":
    sys.exit(main())
