"""Bench model: characterise the lane's blocks at one corner, write the model's parameter table,
and print the model's rows.

Run by the sign-off tool as a command bench at one corner (it sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP), or by hand:
    python3 -m nattap.model_bench --header H --netlist N --dir D --corner C --vdd V --temp T
    [--write PATH] [--residual PATH]
Steps (nattap.char, one module a measurement; ngspice one thread a run, two runs at once):
 1. CTLE .ac, .noise, DC sweep and offset at codes 0..7, loaded by its five slicers in
    evaluation; a pole-zero fit a code;
 2. the DAC's static transfer at all 256 codes, its outputs' time constant and the tail of a
    full-scale code step (the slow mode the threshold searches wait for); clkbuf's delay to the
    slicers' clocks with their loads (on which the searches are placed);
 3. the thresholds at nine codes of slicer A in the even and in the odd phase and of E
    (searches side by side, clocked through clkbuf as in the lane; B is A of its phase), a
    degree-7 polynomial of the DAC's output through each slicer's nine, so thr(code) =
    f(DAC(code)) at every code;
 4. decision time at 1..300 mV of either sign, the SR latch's delay, the rank-1 flop's setup;
 5. the clock path (clkbuf with its loads): delays to ck_e and ck_o, duty, skew, ck_o to ck_d;
    the StrongARM's aperture in each phase (nattap.char.aperture: where in the clock's edge a data
    slicer takes y), added to the delays for the model's sampling instants (review R3);
 6. the pads' and termination's capacitance, leg resistance and common mode;
 7. the step ratio; 8. the pulse section from the budget (budget.pulse.cursors_for_params) if
    it exists; 9. the rows and their ingredients; the drift from model/params/CORNER.json.
Before any simulation it reads this corner's residual offset from model/params/offset_residual.json
(bench offset's mismatch runs, make offset-corners): the worst residual over its samples, their
sigma and count go into the table's slicers section (residual_v, residual_sigma_v,
residual_samples), which the budget takes as its offset term and the AMI model applies as each
slicer's untrimmable offset. The slicer cells' digests recorded with that entry are compared with
this run's own netlist (nattap.netid.cell_digests): residual_netlist_match is 1 when every digest
is equal, else 0 with the cells that differ. A missing file, corner or key exits non-zero.
The table goes to SIGNOFF_DIR/params.json always, and to --write PATH when given. Figures are
printed as `name = value` (the tool prefixes model.), ingredients as `# ` lines. Any failed
simulation, measurement or fit exits non-zero.
"""
import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import spice
from .netid import cell_digests
from .char import aperture, clock, ctle, dac, decision, ibs, table, thresholds
from .char.runner import Runner, cpu_seconds
from .raw import read_raw

ROOT = Path(__file__).resolve().parent.parent
UI_S = 500e-12
H0MAX_PLAN_V = 0.335     # h0max: the front end's largest main cursor, 315.8 mV (ss_cold, CTLE code
                         # 7, doc/notes/frontend.md), plus 5 %, rounded up to 5 mV
FIT_RES_MAX_STEPS = 0.25 # a threshold fit's worst residual, in mean steps of its own slicer
RESIDUAL_PATH = ROOT / "model" / "params" / "offset_residual.json"
RESIDUAL_KEYS = ("residual_worst_mv", "residual_sigma_mv", "samples", "netlist")


def log(msg):
    print("# " + msg, flush=True)


def figure(name, value, fmt="{:.4g}"):
    print("%s = %s" % (name, fmt.format(value)), flush=True)


class Bench:
    def __init__(self, a):
        self.a = a
        self.wd = Path(a.dir)
        self.r = Runner(a.header, a.netlist, self.wd, jobs=a.jobs)

    # ---- decks ----------------------------------------------------------------------------
    def run_dac(self):
        text, _ = self.r.run(dac.dac_deck(self.a.vdd), "dac", "nattap model: thdac transfer")
        tr = dac.parse_transfer(text)
        taus = {n: dac.time_constant(*dac.read_impedance(self.wd / ("dac_%s.txt" % n)))
                for n in ("zdm", "zcm")}
        return tr, taus

    def run_ibs(self):
        text, _ = self.r.run(ibs.ibs_deck(self.a.vdd), "ibs", "nattap model: pads and termination")
        p = ibs.parse_ibs(text)
        d = ctle.read_columns(self.wd / "ibs_y.txt", 3)
        p["c_comp_f"] = ibs.c_comp(d[:, 0], d[:, 1] + 1j * d[:, 2])
        return p

    def run_ctle(self):
        text, _ = self.r.run(ctle.ctle_deck(self.a.vdd), "ctle", "nattap model: ctle")
        p = ctle.parse_ctle(text)
        codes = []
        for c in ctle.CODES:
            f, h = ctle.read_ac(self.wd / ("ctle_ac_%d.txt" % c))
            fit = ctle.fit_pz(f, h)
            fn, on = ctle.read_noise(self.wd / ("ctle_noise_%d.txt" % c))
            g1 = float(np.interp(1e9, f, np.abs(h)))
            codes.append({"code": c, "fit": fit, "noise_out_vrms": p["noise_out_vrms"][c],
                          "noise_in_nv_rthz": ctle.noise_in_density(fn, on, f, h) * 1e9,
                          "peaking_db": 20 * math.log10(g1 / abs(h[0])), "dc": abs(h[0])})
        x, y = ctle.read_dc(self.wd / "ctle_dc.txt")
        g0 = float(np.mean([c["fit"]["k"] for c in codes]))
        ysat, yres = ctle.fit_ysat(x, y, g0)
        return {"offset_v": p["offset_v"], "ocm_v": p["ocm_v"], "codes": codes,
                "ysat_v": ysat, "ysat_res_v": yres, "g0": g0}

    def run_step(self):
        _, rawp = self.r.run(dac.step_deck(), "dac_step", "nattap model: thdac full-scale code step",
                             raw=True)
        return dac.step_time_constant_raw(rawp)

    def run_thr_clock(self):
        text, _ = self.r.run(thresholds.clock_deck(), "thr_clock",
                             "nattap model: clkbuf's delay to the slicers' clocks")
        return thresholds.parse_clock(text)

    def run_search(self, k, group, pre, delays):
        text, _ = self.r.run(thresholds.search_deck([group], pre, delays), "thr%02d" % k,
                             "nattap model: threshold of %s at code %d"
                             % (group["follow"].upper(), group["code"]))
        res = {key: v[0] for key, v in thresholds.parse_search(text, 1).items()}
        thresholds.check(group, res)
        return res

    def run_decision(self):
        _, rawp = self.r.run(decision.decision_deck(), "decision", "nattap model: decision time",
                             raw=True)
        w = read_raw(rawp)
        out = {}
        for s, (op, on, q) in {"a": ("xpair.oap", "xpair.oan", "qa"),
                               "b": ("xpair.obp", "xpair.obn", "qb"),
                               "e": ("xerr.op", "xerr.on", "qe")}.items():
            out[s] = decision.decision_times(w.time, w.get("v(ck)"), w.get("v(%s)" % op),
                                             w.get("v(%s)" % on), w.get("v(%s)" % q), self.a.vdd)
        return out

    def run_flop(self):
        _, rawp = self.r.run(decision.flop_deck(), "flop", "nattap model: rank-1 flop setup",
                             raw=True)
        w = read_raw(rawp)
        n = len(decision.FLOP_OFFSETS_PS)
        data = {p: [w.get("v(fd%s%d)" % (p, i)) for i in range(n)] for p in "rf"}
        qs = {p: [w.get("v(fq%s%d)" % (p, i)) for i in range(n)] for p in "rf"}
        return decision.flop_setup(w.time, w.get("v(ckf)"), self.a.vdd, data, qs)

    def run_aperture(self, phase, delays):
        """The aperture of `phase`'s data slicer A (s): a coarse pass, then a fine one over its
        bracket with y's step placed by the coarse pass's measured delay of node y."""
        ck = "v(cke_0)" if phase == "e" else "v(cko_0)"
        out = {}
        y_delay = 25.0
        for tag, deltas in (("coarse", aperture.COARSE_PS), ("fine", None)):
            if deltas is None:
                deltas = aperture.fine_deltas(*out["coarse"])
            body, edges = aperture.deck(phase, delays, deltas, y_delay_ps=y_delay)
            _, rawp = self.r.run(body, "aperture_%s_%s" % (phase, tag),
                                 "nattap model: the StrongARM's aperture, phase %s, %s" % (phase, tag),
                                 raw=True)
            w = read_raw(rawp)
            pairs = aperture.decisions(w.time, w.get("v(yp_0)") - w.get("v(yn_0)"), w.get(ck),
                                       w.get("v(qa_0)"), self.a.vdd, edges)
            out[tag] = aperture.bracket(pairs)
            # the schedule's DELTA against the measured one: node y's own delay, for the next pass
            y_delay += float(np.mean([d * 1e12 - want for (d, _), want in zip(pairs, deltas)]))
        lo, hi = out["fine"]
        return {"aperture_s": (lo + hi) / 2, "bracket_s": (lo, hi), "coarse_s": out["coarse"]}

    def run_clock(self):
        _, rawp = self.r.run(clock.clock_deck(), "clock", "nattap model: clock path", raw=True)
        w = read_raw(rawp)
        return clock.clock_figures(w.time, w.get("v(ckps)"), w.get("v(ck_e)"), w.get("v(ck_o)"),
                                   w.get("v(ck_d)"), self.a.vdd)


def residual_entry(path, corner):
    """This corner's entry of bench offset's table (nattap.offset_table's output): {"residual_v",
    "residual_sigma_v", "residual_samples", "netlist": {cell: digest}}. ValueError naming the file,
    the corner or the key when one is missing or not a valid figure."""
    p = Path(path)
    try:
        d = json.loads(p.read_text())
    except FileNotFoundError:
        raise ValueError("the residual offset table %s does not exist (make offset-corners"
                         " writes it)" % p) from None
    except (OSError, ValueError) as exc:
        raise ValueError("the residual offset table %s is not readable JSON: %s" % (p, exc)) from None
    corners = d.get("corners") if isinstance(d, dict) else None
    if not isinstance(corners, dict):
        raise ValueError("%s: key 'corners' is missing" % p)
    e = corners.get(corner)
    if not isinstance(e, dict):
        raise ValueError("%s: no entry for corner %s (it holds %s)"
                         % (p, corner, ", ".join(sorted(corners)) or "none"))
    missing = [k for k in RESIDUAL_KEYS if k not in e]
    if missing:
        raise ValueError("%s: corner %s lacks %s" % (p, corner, ", ".join(missing)))

    def mv(key):
        v = e[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise ValueError("%s: corners.%s.%s must be a finite number >= 0, is %r" % (p, corner, key, v))
        return float(v) * 1e-3

    n = e["samples"]
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise ValueError("%s: corners.%s.samples must be a whole count >= 1, is %r" % (p, corner, n))
    net = e["netlist"]
    if (not isinstance(net, dict) or not net
            or not all(isinstance(k, str) and isinstance(v, str) and v for k, v in net.items())):
        raise ValueError("%s: corners.%s.netlist must map each slicer cell to its digest, is %r"
                         % (p, corner, net))
    return {"residual_v": mv("residual_worst_mv"), "residual_sigma_v": mv("residual_sigma_mv"),
            "residual_samples": n, "netlist": dict(net)}


def netlist_match(recorded, netlist_text):
    """(1 or 0, [the cells that differ]): each recorded cell's digest against the same cell's in
    netlist_text (nattap.netid.cell_digests). A cell absent from the netlist differs. ValueError
    when the netlist holds no subcircuit at all."""
    if not isinstance(netlist_text, str) or ".subckt" not in netlist_text.lower():
        raise ValueError("the netlist holds no subcircuit: its slicer cells can't be compared")
    differ = []
    for cell in sorted(recorded):
        try:
            here = cell_digests(netlist_text, (cell,))[cell]
        except ValueError:
            differ.append("%s (absent from this netlist)" % cell)
            continue
        if here != recorded[cell]:
            differ.append("%s (%s here, %s recorded)" % (cell, here, recorded[cell]))
    return (0 if differ else 1), differ


def pulse_section(params_path):
    """The budget's pulse section for this table, or None when the budget has no such function."""
    try:
        from budget import pulse as bp          # budget/ (another part of the project)
    except ImportError:
        return None
    f = getattr(bp, "cursors_for_params", None)
    if f is None:
        return None
    return f(str(params_path))


def main(argv=None):
    env = os.environ.get
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--header", default=env("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=env("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=env("SIGNOFF_DIR"))
    ap.add_argument("--corner", default=env("SIGNOFF_CORNER"))
    ap.add_argument("--vdd", type=float, default=float(env("SIGNOFF_VDD")) if env("SIGNOFF_VDD") else None)
    ap.add_argument("--temp", type=float, default=float(env("SIGNOFF_TEMP")) if env("SIGNOFF_TEMP") else None)
    ap.add_argument("--write", help="also write the fresh table here (make params)")
    ap.add_argument("--committed", help="the committed table to compare with "
                    "(default model/params/CORNER.json)")
    ap.add_argument("--ibs", help="the shipped .ibs to compare with (default model/nattap_rx.ibs)")
    ap.add_argument("--residual", help="bench offset's residual table (default "
                    "model/params/offset_residual.json)")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    for k in ("header", "netlist", "dir", "corner", "vdd", "temp"):
        if getattr(a, k) is None:
            ap.error("--%s (or SIGNOFF_%s) is required" % (k, k.upper()))
    t_wall = time.time()
    try:
        res = residual_entry(a.residual or RESIDUAL_PATH, a.corner)
        match, differ = netlist_match(res["netlist"], Path(a.netlist).read_text())
    except (OSError, ValueError) as exc:
        print("model bench failed: %s" % exc, file=sys.stderr, flush=True)
        log("failed: %s" % str(exc).splitlines()[0])
        return 1
    log("residual offset: %.3f mV, the worst of %d mismatch samples of bench offset (sigma %.3f mV),"
        " from %s" % (res["residual_v"] * 1e3, res["residual_samples"], res["residual_sigma_v"] * 1e3,
                      a.residual or RESIDUAL_PATH))
    if differ:
        log("residual offset measured on other slicer cells than this netlist's: %s" % "; ".join(differ))
    else:
        log("residual offset measured on this netlist's slicer cells (%s)" % ", ".join(sorted(res["netlist"])))
    figure("residual_netlist_match", match, "{:d}")
    b = Bench(a)
    try:
        fig = characterise(b, res)
    except (spice.SpiceError, ValueError, KeyError) as exc:
        print("model bench failed: %s" % exc, file=sys.stderr, flush=True)
        log("failed: %s" % str(exc).splitlines()[0])
        return 1
    params, rows = fig
    out = Path(a.dir) / "params.json"
    out.write_text(json.dumps(params, indent=1) + "\n")
    if a.write:
        Path(a.write).parent.mkdir(parents=True, exist_ok=True)
        Path(a.write).write_text(json.dumps(params, indent=1) + "\n")
        log("table written to %s" % a.write)
    # drift from the committed table
    committed = Path(a.committed) if a.committed else ROOT / "model" / "params" / ("%s.json" % a.corner)
    if committed.exists():
        try:
            d, where = table.drift(params, table.load(committed))
            figure("param_drift_pct", d)
            log("drift: worst entry %s, against %s (floors: %s)" % (where, committed, table.FLOORS))
        except ValueError as exc:
            log("param_drift_pct not computed: %s" % exc)
    else:
        log("param_drift_pct not computed: no committed table %s" % committed)
    figure("cpu_s", cpu_seconds(), "{:.1f}")
    log("wall %.0f s" % (time.time() - t_wall))
    return 0


def characterise(b, residual):
    """The table and the rows; residual: this corner's residual_entry."""
    a = b.a
    first = b.r.run_all({"dac": b.run_dac, "step": b.run_step, "thr_clock": b.run_thr_clock,
                         "ibs": b.run_ibs})
    tr, taus = first["dac"]
    ibs_fig = first["ibs"]
    step, delays = first["step"], first["thr_clock"]
    pre = thresholds.settle_cycles(step["tau_s"])
    groups = thresholds.plan(tr["vp"], tr["vn"])
    jobs = {"clock": b.run_clock, "ctle": b.run_ctle, "flop": b.run_flop, "decision": b.run_decision,
            "aperture_e": lambda: b.run_aperture("e", delays),
            "aperture_o": lambda: b.run_aperture("o", delays)}
    for k, g in enumerate(groups):
        jobs["thr%02d" % k] = (lambda k=k, g=g: b.run_search(k, g, pre, delays))
    res = b.r.run_all(jobs)
    dsum = dac.summary(tr)
    log("DAC: step %.3f mV mean, %.3f..%.3f mV; full scale %.1f mV; common mode %.4f..%.4f V;"
        " outputs' time constant %.2f ns differential, %.2f ns common mode; a full-scale code step"
        " settles to 0.1 mV in %.1f ns, tail time constant %.2f ns; searches wait %d cycles"
        % (dsum["step_mean_mv"], dsum["step_min_mv"], dsum["step_max_mv"], dsum["full_scale_mv"],
           dsum["cm_min_v"], dsum["cm_max_v"], taus["zdm"] * 1e9, taus["zcm"] * 1e9,
           step["t_settle_s"] * 1e9, step["tau_s"] * 1e9, pre))
    log("threshold searches: sampling instants %.1f ps (ck_e) and %.1f ps (ck_o) after ckp's and"
        " ckn's rising midpoints (clkbuf with each phase's loads)" % (delays["e"] * 1e3, delays["o"] * 1e3))
    # ---- thresholds
    vd = dsum["vd"]
    thr = {}
    worst_res = 0.0
    worst_rel = 0.0
    for s, ph in thresholds.PLAN:
        gs = [(k, g) for k, g in enumerate(groups) if g["follow"] == s and g["phase"] == ph]
        x = [vd[g["code"] + 128] for _, g in gs]
        y = [res["thr%02d" % k]["thr_mv"] / 1e3 for k, _ in gs]
        p, r = thresholds.fit(x, y)
        worst_res = max(worst_res, r)
        thr[s + ph] = thresholds.table(p, vd)
        st = (thr[s + ph][-1] - thr[s + ph][0]) / 255
        tag = "%s (%s phase)" % (s.upper(), "even" if ph == "e" else "odd")
        if not st > 0:
            raise ValueError("slicer %s: the fitted threshold does not rise over the codes" % tag)
        worst_rel = max(worst_rel, r / st)
        log("slicer %s: thresholds %s mV at codes %s; fit residual %.3f mV; the DAC's differential"
            " drift before the steps %s mV" % (tag, ", ".join("%.2f" % (v * 1e3) for v in y),
                        ", ".join(str(g["code"]) for _, g in gs), r * 1e3,
                        ", ".join("%.3f" % (res["thr%02d" % k]["driftp_mv"] - res["thr%02d" % k]["driftn_mv"])
                                  for k, _ in gs)))
    # B of each pair is A of its phase (thresholds.PLAN: the pair is symmetric)
    thr_by = {"a_e": thr["ae"], "b_e": thr["ae"], "a_o": thr["ao"], "b_o": thr["ao"], "e": thr["ee"]}
    figure("thr_fit_residual_mv", worst_res * 1e3)
    log("worst fit residual %.3f mV; worst residual over its slicer's mean step %.3f (at most %.2f)"
        % (worst_res * 1e3, worst_rel, FIT_RES_MAX_STEPS))
    if not worst_rel < FIT_RES_MAX_STEPS:
        raise ValueError("a threshold fit residual is %.2f of its slicer's mean step: not well"
                         " under a step" % worst_rel)
    ratio = table.step_ratio(thr_by)
    # ---- CTLE
    c = res["ctle"]
    ctab = []
    for e in c["codes"]:
        f = e["fit"]
        ctab.append({"code": e["code"], "k": f["k"], "zeros": ctle.roots_json(f["zeros"]),
                     "poles": ctle.roots_json(f["poles"]), "noise_out_vrms": e["noise_out_vrms"],
                     "noise_in_nv_rthz": e["noise_in_nv_rthz"], "fit_rms_db": f["fit_rms_db"]})
        log("CTLE code %d: k %.4f, %d zeros, %d poles, fit %.4f dB rms (%.2f deg) over 10 MHz..10 GHz;"
            " peaking at 1 GHz %.2f dB; noise %.3f mV rms at y, %.2f nV/rtHz in at 1 GHz"
            % (e["code"], f["k"], len(f["zeros"]), len(f["poles"]), f["fit_rms_db"], f["fit_rms_deg"],
               e["peaking_db"], e["noise_out_vrms"] * 1e3, e["noise_in_nv_rthz"]))
    log("CTLE: output common mode %.4f V, offset (cal_en high) %.3g V, ysat %.3f V (worst residual"
        " %.1f mV)" % (c["ocm_v"], c["offset_v"], c["ysat_v"], c["ysat_res_v"] * 1e3))
    # ---- decision
    dec = res["decision"]
    pts = [(v, t) for s in ("a", "b") for v, t, _ in dec[s]]
    t0, tau, dres = decision.fit_decision(pts, max_mv=decision.FIT_MAX_MV)
    e0, etau, eres = decision.fit_decision([(v, t) for v, t, _ in dec["e"]], max_mv=decision.FIT_MAX_MV)
    big = [(v, t - (t0 + tau * math.log(decision.VREF_V / abs(v * 1e-3)))) for v, t in pts
           if abs(v) > decision.FIT_MAX_MV]
    t_sr = max(sr for s in ("a", "b", "e") for _, _, sr in dec[s])
    t_su = res["flop"]
    ck = res["clock"]
    t_avail_odd = ck["ck_d_s"] - t_sr - t_su
    t_avail_even = t_avail_odd + UI_S
    for s in ("a", "b", "e"):
        log("decision %s: %s" % (s.upper(), ", ".join("%+g mV %.1f ps (SR %.1f)" % (v, t * 1e12, sr * 1e12)
                                                     for v, t, sr in dec[s])))
    log("decision fit (data slicers, 1..%g mV): t0 %.1f ps, tau %.2f ps at vref %.0f mV (fixed), worst"
        " residual %.1f ps; error slicer t0 %.1f ps, tau %.2f ps (residual %.1f ps); measured less the"
        " law at larger overdrives: %s" % (decision.FIT_MAX_MV, t0 * 1e12, tau * 1e12,
                                           decision.VREF_V * 1e3, dres * 1e12, e0 * 1e12, etau * 1e12,
                                           eres * 1e12, ", ".join("%+g mV %+.1f ps" % (v, r * 1e12)
                                                                  for v, r in big)))
    log("t_avail: ck_o to ck_d %.1f ps less the SR latch's delay %.1f ps (worst) and the rank-1 flop's"
        " setup %.1f ps = %.1f ps for the odd slicers (the table's value); the even ones have %.1f ps"
        % (ck["ck_d_s"] * 1e12, t_sr * 1e12, t_su * 1e12, t_avail_odd * 1e12, t_avail_even * 1e12))
    if not t_avail_odd > 0:
        raise ValueError("t_avail %.1f ps is not positive" % (t_avail_odd * 1e12))
    log("clock: ckp to ck_e %.1f ps, to ck_o %.1f ps, skew %.2f ps, duty ck_e %.2f %% ck_o %.2f %%"
        % (ck["delay_s"] * 1e12, ck["delay_odd_s"] * 1e12, ck["skew_s"] * 1e12, ck["duty_pct"],
           ck["duty_odd_pct"]))
    ap_e, ap_o = res["aperture_e"], res["aperture_o"]
    for tag, r in (("even", ap_e), ("odd", ap_o)):
        log("aperture (%s): slicer A takes y %.2f ps after its clock's vdd/2 crossing (decided 1 up to"
            " %.2f ps, 0 from %.2f ps; coarse bracket %.1f..%.1f ps)"
            % (tag, r["aperture_s"] * 1e12, r["bracket_s"][0] * 1e12, r["bracket_s"][1] * 1e12,
               r["coarse_s"][0] * 1e12, r["coarse_s"][1] * 1e12))
    log("pads and termination: C_comp %.1f fF a leg, leg %.2f ohm, vcm %.4f V"
        % (ibs_fig["c_comp_f"] * 1e15, ibs_fig["r_leg_ohm"], ibs_fig["vcm_v"]))
    params = {
        "generated": table.GENERATED,
        "corner": a.corner, "vdd_v": a.vdd, "temp_c": a.temp, "ui_s": UI_S,
        "ctle": {"ocm_v": c["ocm_v"], "offset_v": c["offset_v"], "ysat_v": c["ysat_v"], "codes": ctab},
        "ibs": {"c_comp_f": ibs_fig["c_comp_f"], "r_leg_ohm": ibs_fig["r_leg_ohm"], "vcm_v": ibs_fig["vcm_v"]},
        "slicers": {"order": list(table.ORDER), "thr_v": [[float(v) for v in thr_by[s]] for s in table.ORDER],
                    # bench offset's worst residual after the logic's trim (make offset-corners),
                    # the model's untrimmable offset of every slicer and the budget's offset term
                    "residual_v": residual["residual_v"], "residual_sigma_v": residual["residual_sigma_v"],
                    "residual_samples": residual["residual_samples"]},
        "step_ratio": ratio,
        "decision": {"t0_s": t0, "tau_s": tau, "vref_v": decision.VREF_V, "t_avail_s": t_avail_odd},
        # delay_s, delay_odd_s: ckp's rising midpoint to each phase's sampling instant, the clock's
        # crossing at the slicers (edge_s, edge_odd_s) plus the StrongARM's aperture
        "clock": {"delay_s": ck["delay_s"] + ap_e["aperture_s"],
                  "delay_odd_s": ck["delay_odd_s"] + ap_o["aperture_s"],
                  "edge_s": ck["delay_s"], "edge_odd_s": ck["delay_odd_s"],
                  "aperture_s": ap_e["aperture_s"], "aperture_odd_s": ap_o["aperture_s"],
                  "duty_pct": ck["duty_pct"], "skew_s": ck["skew_s"]},
        "pulse": {"fir": [0, 1, 0], "codes": []},
    }
    table.finite(params)
    # ---- the pulse section, from the budget
    tmp = Path(a.dir) / "params.json"
    tmp.write_text(json.dumps(params, indent=1) + "\n")
    pulse = pulse_section(tmp)
    if pulse is None:
        h0 = H0MAX_PLAN_V
        log("pulse: budget.pulse.cursors_for_params does not exist yet: the pulse section holds no codes"
            " and the rows use the plan's h0max, %.0f mV, as h0" % (h0 * 1e3))
    else:
        params["pulse"] = pulse
        table.finite(params)
        h0 = max(cd["cursors_v"][cd["main"]] for cd in pulse["codes"])
        log("pulse: from budget.pulse.cursors_for_params; h0 = %.1f mV, the largest main cursor over"
            " the CTLE codes" % (h0 * 1e3))
    # ---- rows
    rf = table.reach_figures(thr_by, h0)
    for s in table.DATA:
        i = rf["ingredients"][s]
        log("%s: trim code %d (thr %.3f mV); h1 covered %.1f..%.1f mV after %.0f mV of trim headroom;"
            " span codes %d..%d, largest step %.3f mV from code %d"
            % (s, i["trim_code"], i["thr_trim_mv"], i["reach_mv"][0], i["reach_mv"][1],
               table.TRIM_HEADROOM_V * 1e3, i["span_codes"][0], i["span_codes"][1], i["max_step_mv"],
               i["max_step_from_code"]))
    ie = rf["ingredients"]["e"]
    log("e: trim code %d (thr %.3f mV), thr(127) %.1f mV" % (ie["trim_code"], ie["thr_trim_mv"], ie["thr_127_mv"]))
    log("h0 %.1f mV; worst slicers: top %s, floor %s, step %s"
        % (h0 * 1e3, rf["worst"]["h1_top"], rf["worst"]["h1_floor"], rf["worst"]["h1_step"]))
    wide = max(float(np.max(table.span_steps(thr_by[s], h0 + table.TRIM_HEADROOM_V / table.H1_SPAN)[0]))
               for s in table.DATA)
    log("largest step over the span widened by the trim headroom (+-(0.85 h0 + 80 mV)): %.3f mV" % (wide * 1e3))
    figure("h1_top_ratio", rf["h1_top_ratio"])
    figure("h1_floor_mv", rf["h1_floor_mv"])
    figure("h1_step_mv", rf["h1_step_mv"])
    figure("err_top_ratio", rf["err_top_ratio"])
    figure("step_ratio", ratio)
    figure("t_avail_ps", t_avail_odd * 1e12)
    figure("clock_delay_ps", ck["delay_s"] * 1e12)
    figure("clock_delay_odd_ps", ck["delay_odd_s"] * 1e12)
    figure("clock_aperture_ps", ap_e["aperture_s"] * 1e12)
    figure("clock_aperture_odd_ps", ap_o["aperture_s"] * 1e12)
    figure("clock_skew_ps", ck["skew_s"] * 1e12)
    figure("clock_duty_e_pct", ck["duty_pct"])
    figure("clock_duty_o_pct", ck["duty_odd_pct"])
    figure("ctle_peaking_code7_db", c["codes"][-1]["peaking_db"])
    figure("ctle_fit_worst_db", max(e["fit_rms_db"] for e in ctab))
    # ---- the shipped .ibs
    ibs_path = Path(a.ibs) if a.ibs else ROOT / "model" / "nattap_rx.ibs"
    if ibs_path.exists():
        cmp = ibs.compare(ibs.read_ibs(ibs_path.read_text()), a.corner, ibs_fig["c_comp_f"],
                          ibs_fig["r_leg_ohm"])
        log(".ibs (%s column) against the fresh .ac: C_comp %.2f %% (within %g), termination %.2f %%"
            " (within %g)" % (cmp["column"], cmp["c_err_pct"], ibs.C_TOL_PCT, cmp["r_err_pct"], ibs.R_TOL_PCT))
        figure("ibs_c_err_pct", cmp["c_err_pct"])
        figure("ibs_r_err_pct", cmp["r_err_pct"])
        figure("ibs_err_pct", max(cmp["c_err_pct"], cmp["r_err_pct"]))
    else:
        log("ibs_err_pct not computed: %s does not exist" % ibs_path)
    return params, rf


if __name__ == "__main__":
    sys.exit(main())
