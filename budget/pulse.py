"""The board-tool path: from the bench transmitter through the channel and the .ibs analog to the
AMI model's CTLE, as a pulse response and as a wave.

    EMF (1.0 V differential a full symbol, 80 ps 20-80 % edges)
      -> 50 ohm a leg, 200 fF a leg to ground          (the bench transmitter)
      -> channel/channel.sp                            (the backplane)
      -> 100 nF a leg                                  (AC coupling)
      -> C_comp a leg to ground, r_leg a leg to vcm    (the receiver's .ibs analog)
      = x(t), the differential wave at the CTLE's input
      -> CTLE of code c (the impulse that AMI_Init of librx_ami.so returns) = y(t) at the slicers

The transfer from the EMF to x comes from an ngspice .ac of the netlist (as benches/channel_ac.sp
measures the channel alone); the pulse is its inverse FFT with the bit's spectrum
(nattap.pulse.pulse_response), on a window long enough for the whole tail. The .ac starts at
1 MHz, so the pulse has the DC gain of the AC-coupled path at 1 MHz: the coupling's own tail
(tau = 10 us with 50 + 50 ohm, below 0.03 mV a UI for a 1 V symbol) is left out; a balanced
pattern (PRBS7) cancels it to a few microvolts.

Time base: t = 0 is the start of the bit's rising edge at the transmitter's EMF. The wave for a
bit stream is the sum of FIR-shaped symbols x_k = c(-1) s(k+1) + c(0) s(k) + c(1) s(k-1) (s = +-1,
zero before the first bit and after the last), each times the pulse delayed by k UI.
"""
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nattap import spice
from nattap.pulse import pulse_response
from nattap.raw import read_raw

from . import BudgetError

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
SPB = 100                    # samples a UI: the budget's phase step is UI / 100 = 5 ps
EMF_DIFF_V = 1.0             # open-circuit differential amplitude of a full symbol (1.0 Vppd into 100 ohm)
TX_EDGE_2080_S = 80e-12
TX_R_OHM = 50.0              # a leg
TX_C_F = 200e-15             # a leg, pad and ESD of the transmitter
C_AC_F = 100e-9              # a leg
AC_POINTS = 4001             # 1 MHz .. 20 GHz in 5 MHz steps: under 1 / (4 x 9.6 ns) for the phase
AC_START_HZ = 1e6
AC_STOP_HZ = 20e9
WINDOW_S = 800e-9            # the FFT window: long, so that what it folds back stays under 5 uV
KEEP_S = 120e-9              # the pulse kept: 110 ns after its peak, where it is below 1e-4 of the peak
TAIL_REL = 1e-4              # the pulse's end: below this share of its peak over the last 10 UI kept
IMPULSE_S = 40e-9            # the CTLE impulse's length
CODES = tuple(range(8))
SO_PATH = ROOT / "build" / "model" / "librx_ami.so"
AMI_PATH = ROOT / "model" / "nattap_rx.ami"


# ---------------------------------------------------------------------------------------------
# the parameter table (model/params/CORNER.json)

def _num(d, key, where, positive=False):
    if not isinstance(d, dict) or key not in d:
        raise BudgetError(f"{where}: key {key!r} is missing")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise BudgetError(f"{where}: {key!r} is not a finite number: {v!r}")
    if positive and v <= 0:
        raise BudgetError(f"{where}: {key!r} must be positive, got {v!r}")
    return float(v)


def _roots(v, where):
    if not isinstance(v, list):
        raise BudgetError(f"{where} must be a list of [re, im] pairs")
    out = []
    for r in v:
        if (not isinstance(r, list) or len(r) != 2
                or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in r)):
            raise BudgetError(f"{where}: {r!r} is not a finite [re, im] pair")
        if r[0] >= 0:
            raise BudgetError(f"{where}: root {r!r} is not in the left half plane")
        out.append(complex(r[0], r[1]))
    return out


def load_params(path):
    """Read and check a parameter table (schema: model/params/CORNER.json). Returns a dict with
    the entries the budget uses; raises BudgetError naming the key and the file."""
    p = Path(path)
    try:
        d = json.loads(p.read_text())
    except FileNotFoundError:
        raise BudgetError(f"{p}: no such parameter table") from None
    except (OSError, ValueError) as exc:
        raise BudgetError(f"{p}: not readable as JSON: {exc}") from None
    if not isinstance(d, dict):
        raise BudgetError(f"{p}: the table is not a JSON object")
    w = str(p)
    out = {"path": w, "corner": d.get("corner"),
           "ui_s": _num(d, "ui_s", w, positive=True),
           "ysat_v": _num(d, "ysat_v", w, positive=True) if "ysat_v" in d
           else _num(d.get("ctle", {}), "ysat_v", f"{w}: ctle", positive=True)}
    if not isinstance(out["corner"], str) or not out["corner"]:
        raise BudgetError(f"{w}: key 'corner' is missing or not a name")
    ctle = d.get("ctle")
    if not isinstance(ctle, dict):
        raise BudgetError(f"{w}: key 'ctle' is missing")
    out["ctle_offset_v"] = _num(ctle, "offset_v", f"{w}: ctle")
    codes = ctle.get("codes")
    if not isinstance(codes, list) or len(codes) != 8:
        raise BudgetError(f"{w}: ctle.codes must list the 8 codes 0..7")
    out["ctle"] = []
    for i, c in enumerate(codes):
        where = f"{w}: ctle.codes[{i}]"
        if not isinstance(c, dict) or c.get("code") != i:
            raise BudgetError(f"{where}: entry missing or not code {i} (codes 0..7 in order)")
        out["ctle"].append({"code": i, "k": _num(c, "k", where),
                            "zeros": _roots(c.get("zeros"), f"{where}.zeros"),
                            "poles": _roots(c.get("poles"), f"{where}.poles"),
                            "noise_out_vrms": _num(c, "noise_out_vrms", where)})
        if not out["ctle"][-1]["poles"]:
            raise BudgetError(f"{where}.poles: no pole")
        if out["ctle"][-1]["noise_out_vrms"] < 0:
            raise BudgetError(f"{where}: noise_out_vrms is negative")
    ibs = d.get("ibs")
    out["ibs"] = {"c_comp_f": _num(ibs, "c_comp_f", f"{w}: ibs"),
                  "r_leg_ohm": _num(ibs, "r_leg_ohm", f"{w}: ibs", positive=True),
                  "vcm_v": _num(ibs, "vcm_v", f"{w}: ibs")}
    if out["ibs"]["c_comp_f"] < 0:
        raise BudgetError(f"{w}: ibs.c_comp_f is negative")
    sl = d.get("slicers")
    if not isinstance(sl, dict) or sl.get("order") != ["a_e", "b_e", "a_o", "b_o", "e"]:
        raise BudgetError(f"{w}: slicers.order must be ['a_e', 'b_e', 'a_o', 'b_o', 'e']")
    thr = sl.get("thr_v")
    try:
        thr = np.array(thr, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{w}: slicers.thr_v is not a 5 x 256 table of numbers") from None
    if thr.shape != (5, 256) or not np.all(np.isfinite(thr)):
        raise BudgetError(f"{w}: slicers.thr_v must be 5 x 256 finite numbers, got {thr.shape}")
    if np.any(np.diff(thr, axis=1) <= 0):
        s, i = np.argwhere(np.diff(thr, axis=1) <= 0)[0]
        raise BudgetError(f"{w}: slicers.thr_v[{s}] does not rise from code {i - 128} to {i - 127}")
    out["thr_v"] = thr
    # bench offset's worst residual after the logic's trim, at this corner (model_bench copies it
    # from model/params/offset_residual.json): the budget's offset term unless one is given
    out["residual_v"] = _num(sl, "residual_v", f"{w}: slicers")
    if out["residual_v"] < 0:
        raise BudgetError(f"{w}: slicers.residual_v must be >= 0, got {out['residual_v']!r}")
    out["residual_sigma_v"] = _num(sl, "residual_sigma_v", f"{w}: slicers")
    if out["residual_sigma_v"] < 0:
        raise BudgetError(f"{w}: slicers.residual_sigma_v must be >= 0, got {out['residual_sigma_v']!r}")
    n = sl.get("residual_samples")
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise BudgetError(f"{w}: slicers: key 'residual_samples' must be a whole count >= 1, got {n!r}")
    out["residual_samples"] = n
    out["step_ratio"] = _num(d, "step_ratio", w, positive=True)
    dec = d.get("decision")
    out["decision"] = {k: _num(dec, k, f"{w}: decision", positive=True)
                       for k in ("t0_s", "tau_s", "vref_v", "t_avail_s")}
    clk = d.get("clock")
    out["clock"] = {k: _num(clk, k, f"{w}: clock") for k in ("delay_s", "delay_odd_s")}
    return out


# ---------------------------------------------------------------------------------------------
# the transmitter, channel, coupling and .ibs analog: transfer from the EMF to x

def ac_deck(c_comp_f, r_leg_ohm, c_tx_f=TX_C_F, c_ac_f=C_AC_F, channel=None,
            n=AC_POINTS, f_start=AC_START_HZ, f_stop=AC_STOP_HZ):
    """The .ac deck of the board-tool path. EMFs of +1 and -1 V (2 V differential) drive the
    legs; x = v(padp) - v(padn) is saved. The .ibs analog: C_comp from each pad to ground and the
    termination's Thevenin, r_leg from each pad to vcm (an AC ground)."""
    for name, v in (("c_comp_f", c_comp_f), ("c_tx_f", c_tx_f), ("c_ac_f", c_ac_f)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise BudgetError(f"{name} must be a non-negative number, got {v!r}")
    if not (isinstance(r_leg_ohm, (int, float)) and math.isfinite(r_leg_ohm) and r_leg_ohm > 0):
        raise BudgetError(f"r_leg_ohm must be positive, got {r_leg_ohm!r}")
    channel = Path(channel or ROOT / "channel" / "channel.sp").resolve()
    if not channel.is_file():
        raise BudgetError(f"{channel}: the channel netlist is missing")
    lines = [
        "* budget: transfer from the bench transmitter's EMF to the CTLE's input",
        "* (generated by budget.pulse.ac_deck)",
        f".include {channel}",
        "vsp sp 0 dc 0 ac 1",
        "vsn sn 0 dc 0 ac 1 180",
        f"rsp sp txp {TX_R_OHM:g}", f"rsn sn txn {TX_R_OHM:g}",
    ]
    if c_tx_f > 0:
        lines += [f"ctxp txp 0 {c_tx_f:.6g}", f"ctxn txn 0 {c_tx_f:.6g}"]
    lines.append("xch txp txn rxp rxn channel")
    if c_ac_f > 0:
        lines += [f"cacp rxp padp {c_ac_f:.6g}", f"cacn rxn padn {c_ac_f:.6g}"]
    else:
        lines += ["rwp rxp padp 1e-6", "rwn rxn padn 1e-6"]
    if c_comp_f > 0:
        lines += [f"ccp padp 0 {c_comp_f:.6g}", f"ccn padn 0 {c_comp_f:.6g}"]
    lines += [f"rtp padp vcm {r_leg_ohm:.6g}", f"rtn padn vcm {r_leg_ohm:.6g}",
              "vvcm vcm 0 dc 0",
              f".ac lin {int(n)} {f_start:.6g} {f_stop:.6g}",
              ".save v(padp) v(padn)",
              ".end"]
    return "\n".join(lines) + "\n"


def transfer(ibs, workdir, **deck_kw):
    """(f, H): H = x / EMF differential, from an ngspice .ac of ac_deck(ibs's c_comp_f, r_leg_ohm).
    Runs ngspice in workdir (one thread); a failed run raises nattap.spice.SpiceError."""
    deck = ac_deck(ibs["c_comp_f"], ibs["r_leg_ohm"], **deck_kw)
    _, rawp = spice.run(deck, workdir, "board_ac")
    r = read_raw(rawp)
    f = r.freq
    h = (r.get("v(padp)") - r.get("v(padn)")) / 2.0
    if f.size < 100 or not np.all(np.isfinite(h)):
        raise BudgetError(f"{rawp}: the .ac gave {f.size} points or non-finite values")
    return f, h


def pad_pulse(f, h, dt=UI / SPB, window=WINDOW_S, ui=UI):
    """(t, x): the pulse at the CTLE's input for one full symbol (EMF 1.0 V differential, 80 ps
    edges), on t = 0, dt, ... < window. Raises when the tail has not died out within the window
    (the FFT would fold it onto the start)."""
    t, x = pulse_response(f, h, ui, TX_EDGE_2080_S, t_bit=0.0, dt=dt, window=window,
                          amplitude=EMF_DIFF_V)
    peak = np.max(np.abs(x))
    tail = np.max(np.abs(x[-int(round(2 * ui / dt)):]))
    if tail > 5e-4 * peak:
        raise BudgetError(f"pulse tail {tail:.3g} V at the end of a {window:.3g} s window "
                          f"(peak {peak:.3g} V): lengthen the window")
    return t, x


# ---------------------------------------------------------------------------------------------
# the AMI model's CTLE

def ami_parameters(ami_path, overrides):
    """The AMI parameter tree of the model's .ami file (its defaults), with `overrides` (name ->
    value) applied at the leaf of that name. Every override must name a leaf of the file."""
    try:
        from pyibisami.ami.parser import parse_ami_file_contents
    except ImportError as exc:
        raise BudgetError(f"pyibis-ami is not installed: {exc}") from None
    ami_path = Path(ami_path)
    if not ami_path.is_file():
        raise BudgetError(f"{ami_path}: the model's .ami file is missing")
    try:
        errors, _, root_name, _, _, model = parse_ami_file_contents(ami_path.read_text())
    except RuntimeError as exc:
        raise BudgetError(f"{ami_path}: not parsed: {exc}") from None
    if errors:
        raise BudgetError(f"{ami_path}: {'; '.join(errors)}")
    values = {}

    def leaves(branch, into):
        for name, v in branch.items():
            if isinstance(v, dict):
                into[name] = {}
                leaves(v, into[name])
            elif v.pusage in ("In", "InOut"):
                val = v.pvalue
                if v.pformat == "List":           # a List's value is its Default, else its first
                    val = v.pdefault if v.pdefault is not None else val[0]
                into[name] = val

    leaves(model, values)
    todo = dict(overrides)

    def apply(branch):
        for name, v in branch.items():
            if isinstance(v, dict):
                apply(v)
            elif name in todo:
                branch[name] = todo.pop(name)

    apply(values)
    if todo:
        raise BudgetError(f"{ami_path}: no model parameter named {sorted(todo)}")
    return {"root_name": root_name, **values}


def _text(b):
    return b.decode("utf-8", "replace") if isinstance(b, bytes) else str(b or "")


def ami_impulse(so_path, ami_params, dt, n, ui=UI):
    """The model's impulse response (1/s, n samples at dt) from AMI_Init with an ideal channel
    (a unit impulse: 1/dt at sample 0), and the initialised AMIModel. AMI_Init's message is read
    for an error, since pyibis-ami does not look at its return value."""
    try:
        from pyibisami.ami.model import AMIModel, AMIModelInitializer
    except ImportError as exc:
        raise BudgetError(f"pyibis-ami is not installed: {exc}") from None
    so_path = Path(so_path)
    if not so_path.is_file():
        raise BudgetError(f"{so_path}: the AMI model is not built (make -C model)")
    model = AMIModel(str(so_path))
    init = AMIModelInitializer(ami_params)
    delta = np.zeros(int(n))
    delta[0] = 1.0 / dt
    init.sample_interval = dt
    init.bit_time = ui
    init.channel_response = list(delta)
    model.initialize(init)
    msg = _text(model.msg)
    if "error" in msg.lower():
        raise BudgetError(f"{so_path}: {msg}")
    h = np.array(model.initOut, dtype=float)
    if h.size != n or not np.all(np.isfinite(h)):
        raise BudgetError(f"{so_path}: AMI_Init returned {h.size} samples (asked {n}) or non-finite ones")
    return h, model


def ami_ctle_impulse(params_path, code, dt, n, so_path=SO_PATH, ami_path=AMI_PATH, ui=UI):
    """The CTLE's impulse (1/s) of `code` at the table `params_path`, from AMI_Init of the
    shipped model. Its area (the DC gain) is checked against the table's k of that code, which
    catches a model that returns V/sample where V/s is meant."""
    params = ami_parameters(ami_path, {"params_file": str(Path(params_path).resolve()),
                                       "ctle_code": int(code)})
    h, model = ami_impulse(so_path, params, dt, n, ui)
    del model
    k = load_params(params_path)["ctle"][int(code)]["k"]
    area = float(np.sum(h) * dt)
    if not abs(area - k) <= 0.05 * abs(k):
        raise BudgetError(f"{so_path}: the CTLE impulse of code {code} has an area of {area:.4g}, "
                          f"the table's DC gain is {k:.4g}")
    return h


# ---------------------------------------------------------------------------------------------
# the pulse at the slicers

@dataclass
class BoardPulses:
    """Pulses of the board-tool path: x at the CTLE's input, y[code] at the slicers (linear: the
    CTLE's compression is applied by the budget to the levels, not to the pulse)."""
    params: dict
    dt: float
    ui: float
    t: np.ndarray
    x: np.ndarray
    y: dict = field(default_factory=dict)
    f: np.ndarray = None
    h: np.ndarray = None


def through(x, h, dt):
    """x convolved with the impulse h (1/s), both at dt, cut to len(x)."""
    n = x.size + h.size - 1
    nf = 1 << (n - 1).bit_length()
    return np.fft.irfft(np.fft.rfft(x, nf) * np.fft.rfft(h, nf), nf)[:x.size] * dt


def _ended(name, v, dt, ui):
    """Raise unless v stays below TAIL_REL of its peak over its last 10 UI."""
    n = int(round(10 * ui / dt))
    tail = float(np.max(np.abs(v[-n:])))
    if tail > TAIL_REL * np.max(np.abs(v)):
        raise BudgetError(f"{name}: the pulse has not ended {v.size * dt * 1e9:.0f} ns after the "
                          f"bit ({tail * 1e6:.1f} uV in its last 10 UI)")


def board_pulses(params_path, codes=CODES, workdir=None, impulse=None, window=WINDOW_S,
                 keep=KEEP_S, channel=None):
    """The board-tool path for a parameter table: x and y[code] for each code, kept to `keep`
    after the bit's start (the pulse's end, checked: below TAIL_REL of the peak).

    impulse(params_path, code, dt, n) gives the CTLE's impulse in 1/s; by default the shipped
    model's AMI_Init (ami_ctle_impulse). workdir holds the .ac run (a temporary folder if None).
    channel: the channel netlist (None: channel/channel.sp, the specification's 16 dB)."""
    import tempfile
    prm = load_params(params_path)
    ui = prm["ui_s"]
    dt = ui / SPB
    impulse = impulse or ami_ctle_impulse
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="budget_ac_") as tmp:
            f, h = transfer(prm["ibs"], tmp, channel=channel)
    else:
        f, h = transfer(prm["ibs"], workdir, channel=channel)
    t, x = pad_pulse(f, h, dt=dt, window=window, ui=ui)
    n_keep = int(round(keep / dt))
    if n_keep > t.size:
        raise BudgetError(f"keep {keep} s is longer than the window {window} s")
    n_imp = int(round(IMPULSE_S / dt))
    bp = BoardPulses(prm, dt, ui, t[:n_keep], x[:n_keep], f=f, h=h)
    _ended("x", bp.x, dt, ui)
    for c in codes:
        hc = np.asarray(impulse(params_path, int(c), dt, n_imp), dtype=float)
        if hc.shape != (n_imp,) or not np.all(np.isfinite(hc)):
            raise BudgetError(f"code {c}: the CTLE impulse has shape {hc.shape} or non-finite values")
        bp.y[int(c)] = through(x, hc, dt)[:n_keep]
        _ended(f"y of code {c}", bp.y[int(c)], dt, ui)
    return bp


def shaped(p, fir, spb=SPB):
    """The FIR-shaped pulse c(-1) p(t + UI) + c(0) p(t) + c(1) p(t - UI) on p's grid (spb samples
    a UI; zero outside p's window)."""
    cm1, c0, c1 = (float(c) for c in fir)
    q = c0 * p.copy()
    q[:-spb] += cm1 * p[spb:]
    q[spb:] += c1 * p[:-spb]
    return q


def stream_wave(p, bits, fir, spb=SPB, n_tail_ui=0):
    """The wave of a bit stream on p's grid: sum over k of x_k p(t - k UI), x_k the FIR-shaped
    symbols of nattap.tx (s = 2 bit - 1, zero outside the bits), each held for its UI; after the
    last bit the wave is that of no further symbols (the bench holds the last level: compare only
    bits well before the end). The wave is len(bits) + n_tail_ui UI long."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise BudgetError("bits must be a non-empty stream of 0 and 1")
    s = np.concatenate(([0.0], 2.0 * b - 1.0, [0.0]))
    cm1, c0, c1 = (float(c) for c in fir)
    xk = cm1 * s[2:] + c0 * s[1:-1] + c1 * s[:-2]
    imp = np.zeros((xk.size + n_tail_ui) * spb)
    imp[::spb][:xk.size] = xk
    n = imp.size + p.size - 1
    nf = 1 << (n - 1).bit_length()
    return np.fft.irfft(np.fft.rfft(imp, nf) * np.fft.rfft(p, nf), nf)[:imp.size]


def cursors_for_params(params_path, workdir=None, impulse=None, **budget_kw):
    """The table's "pulse" section: at FIR (0, 1, 0), for each code, the pulse at y sampled one UI
    apart from 2 UI before the main cursor to the end of the pulse (the last cursor of 1 mV or
    more), at the budget's eye centre for that code (budget.choose.eye_centres; budget_kw are its
    arguments). phase_s is the main cursor's instant from the start of the bit at the
    transmitter."""
    from .choose import eye_centres
    bp = board_pulses(params_path, workdir=workdir, impulse=impulse)
    centres = eye_centres(bp, fir=(0.0, 1.0, 0.0), **budget_kw)
    out = {"fir": [0, 1, 0], "codes": []}
    for c in sorted(bp.y):
        i0 = centres[c]                               # sample index of the main cursor
        y = bp.y[c]
        idx = i0 + SPB * np.arange(-2, (y.size - 1 - i0) // SPB + 1)
        if idx[0] < 0:
            raise BudgetError(f"code {c}: the main cursor is within 2 UI of the window's start")
        cur = y[idx]
        big = np.nonzero(np.abs(cur) >= 1e-3)[0]
        last = max(int(big[-1]) if big.size else 2, 2)
        out["codes"].append({"code": int(c), "phase_s": float(bp.t[i0]), "main": 2,
                             "cursors_v": [float(v) for v in cur[:last + 1]]})
    return out
