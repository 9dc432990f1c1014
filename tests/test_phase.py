"""Edge crossings and wrapped phase error."""

import numpy as np
import pytest

from nattap.phase import PhaseError, crossings, phase_error_ui


def test_sine_crossings_both_edges():
    f = 1e9
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0, 5e-9], rng.uniform(0, 5e-9, 40000))))
    v = np.sin(2 * np.pi * f * t)
    up = crossings(t, v, 0.5, rising=True)
    dn = crossings(t, v, 0.5, rising=False)
    k = np.arange(5)
    np.testing.assert_allclose(up, (k + 1 / 12) / f, atol=0.05e-12)   # asin(0.5) = pi/6
    np.testing.assert_allclose(dn, (k + 5 / 12) / f, atol=0.05e-12)


def test_ramp_exact_and_none():
    t = np.array([0.0, 1e-9, 3e-9, 4e-9])
    v = np.array([0.0, 0.0, 1.8, 1.8])
    np.testing.assert_allclose(crossings(t, v, 0.9), [2e-9], rtol=1e-12)
    assert crossings(t, v, 0.9, rising=False).size == 0
    assert crossings(t, v, 2.0).size == 0


def test_phase_error_wraps():
    ui = 500e-12
    assert phase_error_ui(110e-12, 100e-12, ui) == pytest.approx(0.02)       # late is +
    assert phase_error_ui(90e-12, 100e-12, ui) == pytest.approx(-0.02)
    assert phase_error_ui(100e-12 + 1.1 * ui, 100e-12, ui) == pytest.approx(0.1)
    assert phase_error_ui(100e-12 - 0.6 * ui, 100e-12, ui) == pytest.approx(0.4)
    assert phase_error_ui(0.5 * ui, 0, ui) == -0.5
    assert phase_error_ui(-0.5 * ui, 0, ui) == -0.5
    w = phase_error_ui(np.array([0.3, 0.7, -0.7]) * ui, 0, ui)
    np.testing.assert_allclose(w, [0.3, -0.3, 0.3])
    x = phase_error_ui(np.linspace(-3, 3, 10001) * ui, 0, ui)
    assert x.min() >= -0.5 and x.max() < 0.5


def test_bad_inputs():
    with pytest.raises(PhaseError, match="ui"):
        phase_error_ui(0, 0, 0)
    with pytest.raises(PhaseError, match="one length"):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(PhaseError, match="at least 2"):
        crossings([0], [0], 0.5)
    with pytest.raises(PhaseError, match="non-decreasing"):
        crossings([0, 2, 1], [0, 1, 0], 0.5)
