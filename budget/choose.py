"""The budget's choice: the CTLE code, the transmitter FIR and the sampling phase.

For every code, every FIR on the 2 % grid and every phase within +-1 UI of the code's pulse
peak (5 ps apart; an open run reaching either end of that span is another cursor's eye, and
is left out), budget.pd gives the vertical margin m(tau) at the target error rate. Timing:
the sampling instant moves by DJ (dual-Dirac, 0.02 UI, plus the even and odd slicers' spacing
error from the table's clock section) and RJ (sigma 0.01 UI), so the eye must hold over
tau +- a, a = DJ/2 + Q(BER) RJ. For each code and FIR:

    phase           the centre of the widest run of m > 0 (the eye alone, not the pulse's peak),
                    with the DFE's threshold held at its value at that phase
    vertical margin the least m over phase +- a
    width           the run's width less 2 a

A (code, FIR) is eligible when its main cursor at that phase is at most h0max, the error
slicer reaches the level the LMS tracks, and the logic's h0 floor lets it train: 2 h0 in the error
slicer's codes (its step about its trim) at least the floor (rtl/regs.sv register 10 at its reset
value, 12) plus a margin of 4 codes, 2 for each level the LMS measures (plan revision 8). The choice is the eligible pair with the most vertical
margin (ties: the lower code, then the FIR with less de-emphasis, in nattap.tx.fir_grid's
order).
"""
from dataclasses import dataclass, field

import numpy as np

from nattap.tx import fir_grid

from . import BudgetError
from .ber import bathtub, q_of_ber
from .pd import (Dac, Terms, cursor_matrix, eye, late_overdrive, margin_fixed, shape, widest_run,
                 window_min)
from .pulse import SPB, load_params

TIE_V = 1e-6


@dataclass
class Settings:
    """The budget's assumptions. h0max_v is the front end's largest main cursor (315.8 mV, ss_cold,
    CTLE code 7) plus 5 %, rounded up to 5 mV (doc/notes/frontend.md); offset_v the residual
    slicer offset after trim, None for the table's own (slicers.residual_v: bench offset's worst
    over its mismatch samples at that corner), a number to override it; lms_spread_v the LMS's h1 spread until the logic bench measures it; r_design the
    logic's step ratio R (None: the table's own, which leaves no ratio term)."""
    h0max_v: float = 0.335
    ber: float = 1e-12
    rj_ui: float = 0.01
    dj_ui: float = 0.02
    offset_v: float = None
    lms_spread_v: float = 0.003
    trim_headroom_v: float = 0.080
    r_design: float = None
    span_ui: float = 1.0
    h0_floor_codes: int = 12        # rtl/regs.sv register 10 (h0 floor) at its reset value
    h0_floor_margin_codes: int = 4  # 2 error codes for each of L++ and L-+

    def check(self):
        for k in ("h0max_v", "rj_ui", "dj_ui", "offset_v", "lms_spread_v", "trim_headroom_v", "span_ui"):
            v = getattr(self, k)
            if k == "offset_v" and v is None:          # the table's residual
                continue
            if not (isinstance(v, (int, float)) and np.isfinite(v) and v >= 0):
                raise BudgetError(f"{k} must be a finite number >= 0, got {v!r}")
        for k in ("h0_floor_codes", "h0_floor_margin_codes"):
            v = getattr(self, k)
            if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= 255:
                raise BudgetError(f"{k} must be an integer code 0..255, got {v!r}")
        if self.h0max_v <= 0 or self.span_ui <= 0:
            raise BudgetError("h0max_v and span_ui must be positive")
        if self.r_design is not None and not (np.isfinite(self.r_design) and self.r_design > 0):
            raise BudgetError(f"r_design must be positive, got {self.r_design!r}")
        q_of_ber(self.ber)


def design_ratio(paths):
    """R: the mean of the tables' step_ratio (one value for every corner)."""
    paths = list(paths)
    if not paths:
        raise BudgetError("no table for the step ratio R")
    return float(np.mean([load_params(p)["step_ratio"] for p in paths]))


@dataclass
class CodeEval:
    """Every FIR of one code: arrays over the FIRs, and the eye arrays over FIR x phase."""
    code: int
    phases: np.ndarray          # sample indices of the pulse
    centre: np.ndarray          # sample index of each FIR's eye centre
    vmargin: np.ndarray         # V
    width_ui: np.ndarray        # at the target BER
    open_ui: np.ndarray         # run of m > 0
    h0: np.ndarray
    eligible: np.ndarray
    why: list
    eye: dict


@dataclass
class Choice:
    corner: str
    code: int
    fir: tuple
    phase_s: float              # from the start of the bit at the transmitter
    phase_from_peak_ui: float   # against the pulse's peak at FIR (0, 1, 0)
    vmargin_v: float
    width_ui: float
    open_ui: float
    log10_ber: float            # the error-rate estimate at the chosen phase, log10
    at_centre: dict             # the eye's entries at the centre (V)
    terms: dict                 # the voltage and timing terms (V, UI)
    per_code: list              # best FIR of each code: (code, fir, vmargin, width, eligible)
    bathtub_phase_s: np.ndarray
    bathtub_log10_ber: np.ndarray
    notes: list = field(default_factory=list)
    ui_s: float = 500e-12


def offset_of(s, prm):
    """The residual offset term (V): the setting when given, else the table's slicers.residual_v."""
    return prm["residual_v"] if s.offset_v is None else s.offset_v


def offset_note(s, prm):
    """Which residual offset the budget used, and from how many samples."""
    tab = (f"{prm['residual_v'] * 1e3:.1f} mV, bench offset's worst over {prm['residual_samples']} "
           f"mismatch samples at this corner (sigma {prm['residual_sigma_v'] * 1e3:.1f} mV)")
    if s.offset_v is None:
        return f"residual offset {tab}: the table's slicers.residual_v"
    return f"residual offset {s.offset_v * 1e3:.1f} mV: given, in place of the table's {tab}"


def _terms(prm, code, s, r):
    dec = prm["decision"]
    return Terms(ysat_v=prm["ysat_v"], noise_v=prm["ctle"][code]["noise_out_vrms"],
                 q_ber=q_of_ber(s.ber), offset_v=offset_of(s, prm), lms_spread_v=s.lms_spread_v,
                 ratio_err=abs(prm["step_ratio"] / r - 1.0),
                 late_v=late_overdrive(dec["t0_s"], dec["tau_s"], dec["vref_v"], dec["t_avail_s"]))


def _eo_ui(prm):
    """The even and odd sampling instants' spacing error, in UI."""
    c = prm["clock"]
    return abs(c["delay_odd_s"] - c["delay_s"] - prm["ui_s"]) / prm["ui_s"]


def half_window_ui(s, prm):
    """a = DJ/2 + Q(BER) RJ, DJ with the even-odd spacing error added (UI)."""
    return (s.dj_ui + _eo_ui(prm)) / 2 + q_of_ber(s.ber) * s.rj_ui


def _interior(m):
    """m with the open runs that reach either end of the phase span shut: such a run is the eye
    of a main cursor one UI away from this code's peak (or is cut by the span), not this one."""
    m = np.array(m, dtype=float)
    for idx in (range(m.size), range(m.size - 1, -1, -1)):
        for i in idx:
            if m[i] <= 0:
                break
            m[i] = -1.0
    return m


def evaluate_code(bp, code, firs, s, dac, r, iterations=6):
    """Every FIR of one code (see the module's text). The phase: the centre of the widest run with
    the threshold following the pulse's h1 at each phase; then, until it stays, the centre of the
    widest run with the threshold held at its value there."""
    prm = bp.params
    y = bp.y[code]
    i_pk = int(np.argmax(y))
    k = int(round(s.span_ui * SPB))
    phases = i_pk + np.arange(-k, k + 1)
    if phases[0] < 0 or phases[-1] >= y.size:
        raise BudgetError(f"code {code}: the phase span leaves the pulse's window")
    p, m0 = cursor_matrix(y, phases, SPB)
    q = shape(p, firs)
    tm = _terms(prm, code, s, r)
    e = eye(q, m0 - 1, dac, tm)
    noise = tm.q_ber * tm.noise_v
    nf = q.shape[0]
    j = np.array([int(round(widest_run(_interior(e["margin"][f]))[1])) for f in range(nf)])
    rows = np.arange(nf)
    for _ in range(iterations):
        m_fix = margin_fixed(e, e["t"][rows, j], dac, tm) - noise
        runs = [widest_run(_interior(m_fix[f])) for f in range(nf)]
        j_new = np.array([int(round(c)) for _, c in runs])
        if np.array_equal(j_new, j):
            break
        j = j_new
    m_det = margin_fixed(e, e["t"][rows, j], dac, tm)
    m_fix = m_det - noise
    runs = [widest_run(_interior(m_fix[f])) for f in range(nf)]
    a = half_window_ui(s, prm) * SPB
    mw = window_min(m_fix, int(round(a)))
    w = np.array([x[0] for x in runs])
    vm = mw[rows, j]
    h0 = e["h0"][rows, j]
    ok = np.zeros(nf, dtype=bool)
    why = []
    h0_least = (s.h0_floor_codes + s.h0_floor_margin_codes) / 2 * dac.err_step()
    for f in range(nf):
        reasons = []
        if h0[f] > s.h0max_v:
            reasons.append(f"h0 {h0[f] * 1e3:.1f} mV > h0max")
        if h0[f] < h0_least:
            reasons.append(f"h0 {h0[f] * 1e3:.1f} mV under the logic's h0 floor "
                           f"({h0_least * 1e3:.1f} mV)")
        if e["err_level"][f, j[f]] > dac.err_up:
            reasons.append("error slicer out of reach")
        ok[f] = not reasons
        why.append("; ".join(reasons))
    e["margin_det_fixed"] = m_det
    return CodeEval(code, phases, phases[j], vm, np.maximum(0.0, (w - 2 * a) / SPB), w / SPB,
                    h0, ok, why, e)


def run_budget(bp, settings=None, firs=None, codes=None):
    """The budget over the pulses bp (budget.pulse.board_pulses): returns a Choice."""
    s = settings or Settings()
    s.check()
    prm = bp.params
    firs = np.array(firs if firs is not None else fir_grid(), dtype=float).reshape(-1, 3)
    codes = sorted(bp.y) if codes is None else sorted(codes)
    if not codes:
        raise BudgetError("no CTLE code to budget")
    r = s.r_design if s.r_design is not None else prm["step_ratio"]
    dac = Dac(prm["thr_v"], prm["ctle_offset_v"], s.trim_headroom_v)
    evals = [evaluate_code(bp, c, firs, s, dac, r) for c in codes]
    best = None
    per_code = []
    for ev in evals:
        idx = np.nonzero(ev.eligible)[0]
        if idx.size:
            top = ev.vmargin[idx].max()
            f = int(idx[np.nonzero(ev.vmargin[idx] >= top - TIE_V)[0][0]])   # ties: the grid's order
            per_code.append((ev.code, tuple(firs[f]), float(ev.vmargin[f]), float(ev.width_ui[f]), True))
            if best is None or ev.vmargin[f] > best[0].vmargin[best[1]] + TIE_V:
                best = (ev, f)
        else:
            f = int(np.argmax(ev.vmargin))
            per_code.append((ev.code, tuple(firs[f]), float(ev.vmargin[f]), float(ev.width_ui[f]), False))
    if best is None:
        reasons = sorted({w for ev in evals for w in ev.why if w})
        raise BudgetError(f"{prm['path']}: no code and FIR is eligible ({'; '.join(reasons)[:300]})")
    ev, f = best
    j = int(np.nonzero(ev.phases == ev.centre[f])[0][0])
    at = {k: float(v[f, j]) for k, v in ev.eye.items()}
    tm = _terms(prm, ev.code, s, r)
    a_ui = half_window_ui(s, prm)
    ui = prm["ui_s"]
    ber = bathtub(ev.eye["margin_det_fixed"][f], ui / SPB, tm.noise_v, s.rj_ui * ui,
                  (s.dj_ui + _eo_ui(prm)) * ui)
    i_pk = int(ev.phases[len(ev.phases) // 2])
    terms = {"place_v": at["place"], "dac_v": at["dac"], "ratio_v": at["ratio"],
             "lms_spread_v": s.lms_spread_v, "offset_v": tm.offset_v, "late_v": tm.late_v,
             "noise_sigma_v": tm.noise_v, "q_ber": tm.q_ber, "noise_v": tm.q_ber * tm.noise_v,
             "rj_ui": s.rj_ui, "dj_ui": s.dj_ui, "eo_ui": _eo_ui(prm), "half_window_ui": a_ui,
             "r_design": r, "step_ratio": prm["step_ratio"], "dac_step_v": float(dac.step_at(at["t"])),
             "data_reach_v": dac.data_reach, "err_reach_v": dac.err_up, "h0max_v": s.h0max_v,
             "trim_headroom_v": s.trim_headroom_v, "ber": s.ber}
    notes = [
        offset_note(s, prm),
        f"LMS h1 spread {s.lms_spread_v * 1e3:.1f} mV: an assumed figure until the logic bench "
        "measures it on the model",
    ]
    if s.r_design is None:
        notes.append("step ratio R taken as this table's own (no ratio term): give the four "
                     "tables for R")
    return Choice(corner=prm["corner"], code=ev.code, fir=tuple(float(c) for c in firs[f]),
                  phase_s=float(bp.t[ev.centre[f]]),
                  phase_from_peak_ui=float((ev.centre[f] - i_pk) / SPB),
                  vmargin_v=float(ev.vmargin[f]), width_ui=float(ev.width_ui[f]),
                  open_ui=float(ev.open_ui[f]), log10_ber=float(ber[j]), at_centre=at,
                  terms=terms, per_code=per_code, bathtub_phase_s=bp.t[ev.phases],
                  bathtub_log10_ber=ber, notes=notes, ui_s=ui)


def budget_table(params_path, tables=None, settings=None, workdir=None, impulse=None, channel=None):
    """The budget of one corner's table: the board-tool path (budget.pulse.board_pulses, with the
    shipped model's CTLE unless `impulse` is given, through `channel`, None for the 16 dB
    channel/channel.sp), then run_budget. tables: the four corners' tables, whose mean step ratio
    is R (settings.r_design, when that is not given)."""
    import tempfile
    from .pulse import board_pulses
    s = settings or Settings()
    if tables and s.r_design is None:
        s = Settings(**{**s.__dict__, "r_design": design_ratio(tables)})
    s.check()
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="budget_") as tmp:
            bp = board_pulses(params_path, workdir=tmp, impulse=impulse, channel=channel)
    else:
        bp = board_pulses(params_path, workdir=workdir, impulse=impulse, channel=channel)
    return run_budget(bp, s)


def eye_centres(bp, fir=(0.0, 1.0, 0.0), settings=None, codes=None):
    """{code: sample index of the eye centre} at one FIR (for the table's "pulse" section)."""
    s = settings or Settings()
    s.check()
    prm = bp.params
    r = s.r_design if s.r_design is not None else prm["step_ratio"]
    dac = Dac(prm["thr_v"], prm["ctle_offset_v"], s.trim_headroom_v)
    firs = np.array([fir], dtype=float)
    out = {}
    for c in (sorted(bp.y) if codes is None else codes):
        ev = evaluate_code(bp, c, firs, s, dac, r)
        out[c] = int(ev.centre[0])
    return out


def report(ch):
    """The choice, the margins and the estimate as printable lines."""
    t = ch.terms
    at = ch.at_centre
    mv = lambda v: f"{v * 1e3:.1f}"
    L = [f"budget at {ch.corner} (peak distortion over the whole pulse; a model estimate)",
         "code  best FIR (c-1, c0, c1)   vertical margin mV   width UI   eligible"]
    for code, fir, vm, w, ok in ch.per_code:
        L.append(f"{code:4d}  ({fir[0] + 0:+.2f}, {fir[1]:.2f}, {fir[2] + 0:+.2f})      {vm * 1e3:8.1f}"
                 f"          {w:6.3f}     {'yes' if ok else 'no'}")
    L += [f"choice: CTLE code {ch.code}, FIR ({ch.fir[0] + 0:+.2f}, {ch.fir[1]:.2f}, {ch.fir[2] + 0:+.2f}), "
          f"phase {ch.phase_s * 1e9:.4f} ns from the bit's start at the transmitter "
          f"({ch.phase_from_peak_ui:+.2f} UI from the pulse's peak)",
          f"  h0 {mv(at['h0'])} mV (h0max {mv(t['h0max_v'])}), h1 {mv(at['h1'])} mV, "
          f"ISI beyond h1 {mv(at['isi'])} mV, half eye {mv(at['half'])} mV (after compression)",
          f"  DFE thresholds trim + t and trim - t, t = {mv(at['t'])} mV: placement {mv(t['place_v'])}, DAC step/2 and "
          f"clip {mv(t['dac_v'])} (local step {mv(t['dac_step_v'])}), ratio {t['step_ratio']:.3f} "
          f"against R {t['r_design']:.3f}: {mv(t['ratio_v'])}, LMS spread {mv(t['lms_spread_v'])} mV",
          f"  residual offset {mv(t['offset_v'])} mV, late decision {t['late_v'] * 1e6:.2f} uV, "
          f"noise Q {t['q_ber']:.3f} x {t['noise_sigma_v'] * 1e3:.3f} mV = {mv(t['noise_v'])} mV",
          f"  vertical margin at BER {t['ber']:.0e} over +-{t['half_window_ui']:.4f} UI: {mv(ch.vmargin_v)} mV; "
          f"width {ch.width_ui:.3f} UI (eye open {ch.open_ui:.3f} UI before jitter)",
          f"  error-rate estimate at the chosen phase: 1e{ch.log10_ber:.0f}, assuming the worst "
          f"pattern of the peak distortion at every bit, Gaussian noise sigma "
          f"{t['noise_sigma_v'] * 1e3:.3f} mV at y, RJ sigma {t['rj_ui']:.3f} UI, DJ {t['dj_ui']:.3f} UI "
          f"dual-Dirac plus {t['eo_ui']:.4f} UI even-odd spacing, residual offset "
          f"{mv(t['offset_v'])} mV: an estimate, not a measured rate"]
    L += [f"  note: {n}" for n in ch.notes]
    return L
