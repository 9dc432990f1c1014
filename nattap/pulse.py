"""Single-bit pulse response of a channel from its S21, and its comparison with a transient.

The bit is a trapezoid of unit height: its rising edge starts at t_bit and its falling edge
at t_bit + ui, both linear over t_edge_2080 / 0.6 (so 20-80 % takes t_edge_2080). Its
spectrum is

    P(f) = ui sinc(f ui) sinc(f t_r) exp(-j 2 pi f (t_bit + (ui + t_r) / 2)),  t_r = t_edge_2080 / 0.6

and the pulse response is the inverse FFT of amplitude * S21(f) * P(f). With S21 between
matched references, amplitude is the incident wave: half the source EMF into a matched load.

S21 may come from a model's equations or from an .ac sweep on any increasing frequency grid
that starts at or near DC and is fine enough for its phase to be unwrapped (less than
pi / 2 between neighbours; a grid whose phase steps by more, as seen after wrapping, is
refused, but a step of whole turns cannot be seen: keep df well under 1 / (4 delay)). Magnitude and unwrapped phase are interpolated linearly onto the
FFT's grid; above the last frequency given, S21 is taken as zero.
"""

import numpy as np

__all__ = ["bit_spectrum", "pulse_response", "compare_pulse"]

_EDGE_2080_TO_FULL = 1.0 / 0.6   # a linear edge spends 60 % of its time between 20 and 80 %


def _array(name, x, kind=float):
    """x as a finite 1-D array of float (kind=float, complex input refused) or complex."""
    if x is None:
        raise ValueError(f"{name} is missing")
    a = np.asarray(x)
    if a.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array, got shape {a.shape}")
    if a.size == 0:
        raise ValueError(f"{name} is empty")
    if kind is float and np.iscomplexobj(a):
        raise ValueError(f"{name} must be real")
    try:
        a = a.astype(kind)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric: {exc}") from None
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return a


def _real_array(name, x):
    return _array(name, x, float)


def _positive(name, x):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {x!r}") from None
    if not np.isfinite(v) or v <= 0:
        raise ValueError(f"{name} must be positive and finite, got {x!r}")
    return v


def bit_spectrum(f, ui, t_edge_2080, t_bit=0.0):
    """Fourier transform (V s) of the unit trapezoid bit described in the module's text."""
    ui = _positive("ui", ui)
    t_r = _positive("t_edge_2080", t_edge_2080) * _EDGE_2080_TO_FULL
    if t_r > ui:
        raise ValueError(f"edges of {t_edge_2080} s (20-80 %) do not fit in a bit of {ui} s")
    f = np.asarray(f, dtype=float)
    return (ui * np.sinc(f * ui) * np.sinc(f * t_r)
            * np.exp(-2j * np.pi * f * (float(t_bit) + 0.5 * (ui + t_r))))


def _s21_on_grid(freq, s21, f_grid):
    """Interpolate S21 (magnitude and unwrapped phase) onto f_grid, with a real DC value."""
    mag = np.abs(s21)
    ph = np.angle(s21)
    if freq[0] > 0:
        # DC: the lowest point's magnitude, with the sign its phase is nearest to.
        ph_dc = 0.0 if abs(ph[0]) < np.pi / 2 else np.pi
        freq = np.concatenate([[0.0], freq])
        mag = np.concatenate([[mag[0]], mag])
        ph = np.concatenate([[ph_dc], ph])
    steps = np.abs(np.angle(np.exp(1j * np.diff(ph))))
    if np.any(steps[mag[1:] > 1e-6 * mag.max()] > np.pi / 2):
        raise ValueError("frequency grid too coarse: the phase of S21 moves by more than "
                         "pi/2 between neighbouring points and cannot be unwrapped")
    ph = np.unwrap(ph)
    ph = ph - 2 * np.pi * np.round(ph[0] / (2 * np.pi))
    m = np.interp(f_grid, freq, mag, right=0.0)
    p = np.interp(f_grid, freq, ph)
    return m * np.exp(1j * p)


def pulse_response(freq, s21, ui, t_edge_2080, t_bit=0.0, dt=1e-12, window=200e-9,
                   amplitude=1.0):
    """Pulse response (t, v) of S21 to one bit, on t = 0, dt, ... < window.

    freq (Hz, increasing, >= 0) and s21 (complex) are equal-length arrays; ui, t_edge_2080
    and t_bit in seconds. The window must hold the delay and the tail of the response,
    since the FFT wraps what falls beyond it onto the start."""
    freq = _real_array("freq", freq)
    s21 = _array("s21", s21, complex)
    if freq.size != s21.size:
        raise ValueError(f"freq and s21 differ in length ({freq.size} and {s21.size})")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be non-negative and strictly increasing")
    if freq.size < 2:
        raise ValueError("freq needs at least two points")
    ui = _positive("ui", ui)
    dt = _positive("dt", dt)
    window = _positive("window", window)
    if window < 4 * ui or float(t_bit) + 2 * ui > window:
        raise ValueError("window too short for the bit")
    n = int(round(window / dt))
    f_grid = np.fft.rfftfreq(n, dt)
    h = _s21_on_grid(freq, s21, f_grid)
    spec = float(amplitude) * h * bit_spectrum(f_grid, ui, t_edge_2080, t_bit)
    v = np.fft.irfft(spec, n) / dt
    return np.arange(n) * dt, v


def compare_pulse(t_ref, v_ref, t_test, v_test, t_from=None, t_to=None):
    """Largest |v_test - v_ref| over the times both cover (or [t_from, t_to]), as a share
    of the reference pulse's peak |v_ref|. Both are interpolated linearly onto the union of
    their time points in that span."""
    t_ref = _real_array("t_ref", t_ref)
    v_ref = _real_array("v_ref", v_ref)
    t_test = _real_array("t_test", t_test)
    v_test = _real_array("v_test", v_test)
    if t_ref.size != v_ref.size:
        raise ValueError(f"t_ref and v_ref differ in length ({t_ref.size} and {v_ref.size})")
    if t_test.size != v_test.size:
        raise ValueError(f"t_test and v_test differ in length ({t_test.size} and {v_test.size})")
    for name, t in (("t_ref", t_ref), ("t_test", t_test)):
        if t.size < 2 or np.any(np.diff(t) < 0):
            raise ValueError(f"{name} must hold at least two non-decreasing times")
    lo = max(t_ref[0], t_test[0]) if t_from is None else float(t_from)
    hi = min(t_ref[-1], t_test[-1]) if t_to is None else float(t_to)
    if lo < max(t_ref[0], t_test[0]) or hi > min(t_ref[-1], t_test[-1]) or hi <= lo:
        raise ValueError("the two pulses share no time span to compare over")
    peak = np.max(np.abs(v_ref))
    if peak == 0:
        raise ValueError("the reference pulse is zero everywhere")
    # both grids over the span, so a narrow difference between the points of one is seen
    ta, ia = np.unique(t_ref, return_index=True)    # a transient may repeat a time point
    tb, ib = np.unique(t_test, return_index=True)
    t = np.union1d(ta[(ta >= lo) & (ta <= hi)], tb[(tb >= lo) & (tb <= hi)])
    if t.size == 0:
        raise ValueError("no sample lies in the span compared")
    diff = np.abs(np.interp(t, tb, v_test[ib]) - np.interp(t, ta, v_ref[ia]))
    return float(diff.max() / peak)
