"""The AMI model's eye for the lane's bits, and its agreement with the transistors' eye.

ami_eye: the bit stream's wave at the CTLE's input by the board-tool path (budget.pulse), through
AMI_GetWave of librx_ami.so at the given CTLE code and five DAC codes, sampled at the instants
t_main + k UI (the model's clock set there), and the eye of the DFE-corrected slicer-input wave
that GetWave returns, measured by nattap.eye.dfe_eye: the same function that the lane applies to
the transistors' y (there with h1 applied by dfe_eye; here GetWave has already subtracted it, so
h1 = 0). The first `preroll` bits (the lane's pre-roll of 30 bits before the compared PRBS7
period) only set the ISI; the eye is measured on the bits after them. The model's noise acts on
its decisions (and so on the correction it subtracts), not on the wave it returns; the
transistors' transient has no device noise, so it is off unless asked for.

agreement_pct: 100 |ami - transistor| / transistor, for the height and the width: divided by the
transistors' figure.
"""
import tempfile
from pathlib import Path
from collections import namedtuple

import numpy as np

from nattap.eye import dfe_eye
from nattap.tx import TxError, check_fir

from . import BudgetError
from .pulse import (AMI_PATH, SO_PATH, SPB, _text, ami_ctle_impulse, ami_parameters, board_pulses,
                    load_params, pad_pulse, stream_wave, transfer)

AmiEye = namedtuple("AmiEye", "eye t y t0 t_main clock_phase_s bits params_out")
AmiEye.__doc__ = """eye: nattap.eye.Eye of the compared bits; t, y: the DFE-corrected slicer-input wave;
t0: the nominal centre of bits[0] of `bits` (the bit before the first compared one); t_main: the
main cursor's instant of the stream's first bit; clock_phase_s: the AMI parameter given; bits: the
bits measured (the last pre-roll bit, then the compared ones); params_out: GetWave's output."""

CODE_NAMES = ("cae", "cbe", "cao", "cbo", "ce")


def _codes(codes):
    if isinstance(codes, dict):
        missing = [k for k in CODE_NAMES if k not in codes]
        if missing:
            raise BudgetError(f"DAC codes missing: {missing}")
        codes = [codes[k] for k in CODE_NAMES]
    codes = list(codes)
    if len(codes) != 5:
        raise BudgetError(f"five DAC codes (cae cbe cao cbo ce), got {len(codes)}")
    out = []
    for name, c in zip(CODE_NAMES, codes):
        if isinstance(c, bool) or int(c) != c or not -128 <= int(c) <= 127:
            raise BudgetError(f"DAC code {name} = {c!r} is not an integer in -128..127")
        out.append(int(c))
    return dict(zip(CODE_NAMES, out))


def ami_eye(params_path, ctle_code, fir, codes, bits, preroll=30, t_main_s=None,
            so_path=SO_PATH, ami_path=AMI_PATH, workdir=None, noise_scale=0.0, seed=1,
            n_phase=101, budget_settings=None, channel=None):
    """The AMI model's DFE-corrected eye for `bits` (the pre-roll, then the compared bits) sent
    with transmitter `fir` (c(-1), c(0), c(1)), at CTLE code `ctle_code` and DAC `codes` (cae cbe
    cao cbo ce, a sequence or a dict). t_main_s: the main cursor's instant of the first bit, from
    its start at the transmitter (None: the budget's eye centre for that code and FIR). Returns
    an AmiEye. channel: the channel netlist (None: channel/channel.sp, the 16 dB channel)."""
    prm = load_params(params_path)
    ui = prm["ui_s"]
    dt = ui / SPB
    try:
        fir = check_fir(*fir)
    except (TxError, TypeError) as exc:
        raise BudgetError(f"FIR {fir!r}: {exc}") from None
    code_map = _codes(codes)
    if isinstance(ctle_code, bool) or int(ctle_code) != ctle_code or not 0 <= int(ctle_code) <= 7:
        raise BudgetError(f"CTLE code {ctle_code!r} is not in 0..7")
    ctle_code = int(ctle_code)
    b = np.asarray(bits)
    if b.ndim != 1 or not np.all((b == 0) | (b == 1)):
        raise BudgetError("bits must be a 1-D stream of 0 and 1")
    if not isinstance(preroll, int) or preroll < 1 or b.size - preroll < 8:
        raise BudgetError(f"need a pre-roll of at least 1 bit and 8 compared bits after it "
                          f"(pre-roll {preroll}, {b.size} bits)")

    def impulse(path, code, dt_, n):
        return ami_ctle_impulse(path, code, dt_, n, so_path=so_path, ami_path=ami_path, ui=ui)

    with tempfile.TemporaryDirectory(prefix="budget_ami_") as tmp:
        wd = workdir or tmp
        if t_main_s is None:
            from .choose import eye_centres
            bp = board_pulses(params_path, codes=(ctle_code,), workdir=wd, impulse=impulse,
                              channel=channel)
            i0 = eye_centres(bp, fir=fir, settings=budget_settings, codes=[ctle_code])[ctle_code]
            t_main_s = float(bp.t[i0])
            x_pulse = bp.x
        else:
            f, h = transfer(prm["ibs"], wd, channel=channel)
            _, x_pulse = pad_pulse(f, h, dt=dt, ui=ui)
    t_main_s = float(t_main_s)
    if not (np.isfinite(t_main_s) and t_main_s > 0):
        raise BudgetError(f"t_main_s must be a positive time, got {t_main_s}")
    n_tail = int(np.ceil(t_main_s / ui)) + 2
    x = stream_wave(x_pulse, b, fir, SPB, n_tail_ui=n_tail)

    try:
        from pyibisami.ami.model import AMIModel, AMIModelInitializer
    except ImportError as exc:
        raise BudgetError(f"pyibis-ami is not installed: {exc}") from None
    delay = load_params(params_path)["clock"]["delay_s"]
    clock_phase = float(np.mod(t_main_s - delay, 2 * ui))
    params = ami_parameters(ami_path, {"params_file": str(Path(params_path).resolve()),
                                       "ctle_code": ctle_code,
                                       **code_map, "h1_source": "codes",
                                       "clock_phase_s": clock_phase, "noise_scale": float(noise_scale),
                                       "seed": int(seed)})
    model = AMIModel(str(so_path))
    init = AMIModelInitializer(params)
    init.sample_interval = dt
    init.bit_time = ui
    delta = np.zeros(4 * SPB)
    delta[0] = 1.0 / dt
    init.channel_response = list(delta)
    model.initialize(init)
    msg = _text(model.msg)
    if "error" in msg.lower():
        raise BudgetError(f"{so_path}: {msg}")
    n_bits = x.size // SPB
    y, clocks, outs = model.getWave(x, bits_per_call=n_bits)
    outs = [_text(o) for o in outs]
    if any("error" in o.lower() for o in outs):
        raise BudgetError(f"{so_path}: AMI_GetWave: {outs}")
    y = np.asarray(y, dtype=float)
    if y.size != x.size or not np.all(np.isfinite(y)):
        raise BudgetError(f"{so_path}: AMI_GetWave returned {y.size} samples (gave {x.size}) or non-finite")
    # the model's instants (clock times are the instant less UI/2) must be the ones asked for
    inst = np.asarray(clocks, dtype=float)
    inst = inst[inst >= 0] + ui / 2
    if inst.size < b.size:
        raise BudgetError(f"{so_path}: {inst.size} sampling instants for {b.size} bits")
    off = np.mod(inst - t_main_s + ui / 2, ui) - ui / 2
    if np.max(np.abs(off)) > 0.05 * ui:
        raise BudgetError(f"{so_path}: sampling instants {np.max(np.abs(off)) * 1e12:.1f} ps away "
                          f"from t_main + k UI")
    t = np.arange(y.size) * dt
    t0 = t_main_s + (preroll - 1) * ui
    measured = b[preroll - 1:]
    eye = dfe_eye(t, y, t0, ui, measured, 0.0, n_phase=n_phase)
    return AmiEye(eye, t, y, t0, t_main_s, clock_phase, measured, outs)


def _figures(e, who):
    if hasattr(e, "height") and hasattr(e, "width_ui"):
        h, w = e.height, e.width_ui
    else:
        try:
            h, w = e
        except (TypeError, ValueError):
            raise BudgetError(f"{who}: give an eye (height, width_ui)") from None
    try:
        h, w = float(h), float(w)
    except (TypeError, ValueError):
        raise BudgetError(f"{who}: height and width must be numbers, got {h!r}, {w!r}") from None
    if not (np.isfinite(h) and np.isfinite(w)):
        raise BudgetError(f"{who}: height and width must be finite")
    return h, w


def agreement_pct(ami, transistor):
    """{'height_pct', 'width_pct'}: 100 |ami - transistor| / transistor for the eye's height and
    width (each an object with .height and .width_ui, or a (height, width_ui) pair). The
    transistors' figures must be positive: a shut eye has no agreement in per cent."""
    ha, wa = _figures(ami, "the AMI eye")
    ht, wt = _figures(transistor, "the transistors' eye")
    if ht <= 0 or wt <= 0:
        raise BudgetError(f"the transistors' eye is shut (height {ht}, width {wt}): no agreement in per cent")
    return {"height_pct": 100.0 * abs(ha - ht) / ht, "width_pct": 100.0 * abs(wa - wt) / wt}
