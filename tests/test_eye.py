"""DFE-corrected eye on a synthetic slicer input with a known eye.

Within the interval of bit k (local phase u from its true centre) the wave is
    y = h1*s(k-1) + h0*s(k)*c(u),  c = 1 for |u| <= A, falling linearly through 0 at |u| = ui/2 - J,
so the corrected eye is 2*h0 high at its centre and (ui - 2*J) wide, centred on the
true centre. The true centres sit DELTA after the nominal ones.
"""

import numpy as np
import pytest

from nattap.eye import EyeError, dfe_eye
from nattap.prbs import prbs7

UI, H0, H1 = 500e-12, 0.20, 0.08
A, J, DELTA = 100e-12, 50e-12, 20e-12
T0 = 1e-9


def time_axis(t_end):
    """Non-uniform steps alternating 0.6 ps and 1.4 ps."""
    steps = np.tile([0.6e-12, 1.4e-12], int(t_end / 2e-12) + 2)
    return np.concatenate(([0.0], np.cumsum(steps)))


def synth(bits, amp=None):
    """The wave above; amp[k] (default h0) scales bit k's main cursor."""
    s = 2.0 * np.asarray(bits) - 1
    amp = np.full(s.size, H0) if amp is None else amp
    t = time_axis(T0 + (s.size + 1) * UI)
    k = np.clip(np.round((t - T0 - DELTA) / UI).astype(int), 0, s.size - 1)
    u = t - T0 - DELTA - k * UI
    c = np.minimum((UI / 2 - J - np.abs(u)) / (UI / 2 - J - A), 1)
    prev = np.where(k >= 1, s[np.maximum(k - 1, 0)], 0)
    return t, H1 * prev + amp[k] * s[k] * c


def test_known_eye():
    bits = prbs7(127)
    t, y = synth(bits)
    e = dfe_eye(t, y, T0, UI, bits, H1)
    assert e.height == pytest.approx(2 * H0, abs=1e-9)
    assert e.width_ui == pytest.approx(1 - 2 * J / UI, abs=0.005)
    assert e.centre_s == pytest.approx(DELTA, abs=0.005 * UI)
    assert e.heights.shape == (101,)
    assert e.heights[50 + 4] == pytest.approx(2 * H0, abs=1e-9)   # tau = DELTA


def test_wrong_tap_sign_closes_eye():
    bits = prbs7(127)
    t, y = synth(bits)
    assert dfe_eye(t, y, T0, UI, bits, -H1).height == pytest.approx(2 * H0 - 4 * H1, abs=1e-6)
    assert dfe_eye(t, y, T0, UI, bits, 0.0).height == pytest.approx(2 * H0 - 2 * H1, abs=1e-6)


def test_late_centre_shows_as_positive_offset():
    bits = prbs7(127)
    t, y = synth(bits)
    early = dfe_eye(t, y, T0 + 2 * DELTA, UI, bits, H1)
    assert early.centre_s == pytest.approx(-DELTA, abs=0.01 * UI)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("level", [1, 0])
def test_worst_bit_either_order(order, level):
    bits = prbs7(127)
    idx = np.nonzero(bits[1:] == level)[0] + 1
    first, last = idx[3], idx[-3]
    amp = np.full(bits.size, H0)
    amp[first], amp[last] = (0.12, 0.16) if order == 0 else (0.16, 0.12)
    t, y = synth(bits, amp)
    e = dfe_eye(t, y, T0, UI, bits, H1)
    assert e.height == pytest.approx(H0 + 0.12, abs=1e-9)


def test_closed_eye_has_zero_width():
    bits = prbs7(127)
    t, y = synth(bits)
    e = dfe_eye(t, y, T0, UI, 1 - bits, H1)
    assert e.height < 0 and e.width_ui == 0.0


def test_bad_inputs():
    bits = prbs7(127)
    t, y = synth(bits)
    with pytest.raises(EyeError, match="outside the wave"):
        dfe_eye(t, y, -UI, UI, bits, H1)
    with pytest.raises(EyeError, match="outside the wave"):
        dfe_eye(t[: t.size // 2], y[: t.size // 2], T0, UI, bits, H1)
    with pytest.raises(EyeError, match="one length"):
        dfe_eye(t, y[:-1], T0, UI, bits, H1)
    with pytest.raises(EyeError, match="at least 8 bits"):
        dfe_eye(t, y, T0, UI, bits[:7], H1)
    with pytest.raises(EyeError, match="both ones and zeros"):
        dfe_eye(t, y, T0, UI, np.ones(20, int), H1)
    with pytest.raises(EyeError, match="0/1"):
        dfe_eye(t, y, T0, UI, bits * 2, H1)


# ---- the DFE's gain: the share of h1's ISI that it removes (nattap.eye.dfe_gain)

from nattap.eye import dfe_gain  # noqa: E402


def test_dfe_gain_known_answers():
    bits = prbs7(127)
    t, y = synth(bits)
    full = dfe_eye(t, y, T0, UI, bits, H1).height            # 2 h0
    half = dfe_eye(t, y, T0, UI, bits, H1 / 2).height        # 2 h0 - h1
    none = dfe_eye(t, y, T0, UI, bits, 0.0).height           # 2 h0 - 2 h1
    assert dfe_gain(full, none, H1) == pytest.approx(1.0, abs=1e-6)
    assert dfe_gain(half, none, H1) == pytest.approx(0.5, abs=1e-6)
    assert dfe_gain(none, none, H1) == pytest.approx(0.0, abs=1e-9)
    # the sign of h1 does not matter; the heights swapped give the gain's negative
    assert dfe_gain(full, none, -H1) == pytest.approx(1.0, abs=1e-6)
    assert dfe_gain(none, full, H1) == pytest.approx(-1.0, abs=1e-6)
    # a tap of the wrong sign makes the eye worse than none
    wrong = dfe_eye(t, y, T0, UI, bits, -H1).height
    assert dfe_gain(wrong, none, H1) == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("args", [(0.3, 0.2, 0.001), (0.3, 0.2, 0.0), (float("nan"), 0.2, 0.02),
                                  (0.3, None, 0.02), (0.3, 0.2, float("inf"))])
def test_dfe_gain_refuses_what_means_nothing(args):
    with pytest.raises(EyeError):
        dfe_gain(*args)


def test_height_at_reads_the_phase_asked():
    from nattap.eye import height_at
    bits = prbs7(127)
    t, y = synth(bits)
    e = dfe_eye(t, y, T0, UI, bits, H1)
    # the known eye is 2 h0 high over |u| <= A around the true centre, DELTA after the nominal one
    assert height_at(e, DELTA, UI) == pytest.approx(2 * H0, abs=1e-6)
    assert height_at(e, DELTA + A, UI) == pytest.approx(2 * H0, abs=1e-3)
    # beyond A the height falls; a phase on the far side falls alike (either sign of the offset)
    far_late = height_at(e, DELTA + 150e-12, UI)
    far_early = height_at(e, DELTA - 150e-12, UI)
    assert far_late < 2 * H0 - 0.01 and far_late == pytest.approx(far_early, abs=2e-3)
    with pytest.raises(EyeError):
        height_at(e, UI, UI)
    with pytest.raises(EyeError):
        height_at(e, float("nan"), UI)
