"""Tests of nattap.char.ctle: the pole-zero fit on a known response, ysat, noise, parsing."""
import math

import numpy as np
import pytest

from nattap.char import ctle


def known():
    # k 0.7, zero at 0.3 GHz, poles at 3 GHz and 6 GHz (rad/s)
    z = [-2 * math.pi * 0.3e9]
    p = [-2 * math.pi * 3e9, -2 * math.pi * 6e9]
    return 0.7, z, p


def test_fit_known_answer():
    k, z, p = known()
    f = np.logspace(6, math.log10(40e9), 93)
    h = ctle.response(k, z, p, f)
    fit = ctle.fit_pz(f, h)
    assert fit["k"] == pytest.approx(0.7, rel=1e-4)
    g = ctle.response(fit["k"], fit["zeros"], fit["poles"], f)
    assert np.max(np.abs(20 * np.log10(np.abs(g / h)))) < 0.01
    assert fit["fit_rms_db"] < 0.01
    # the 0.3 GHz zero is found (a factor of 2 would be 0.15 or 0.6 GHz)
    zs = sorted(abs(x) / 2 / math.pi for x in fit["zeros"])
    assert zs[0] == pytest.approx(0.3e9, rel=0.02)
    assert all(x.real < 0 for x in fit["poles"]) and all(x.real <= 0 for x in fit["zeros"])


def test_fit_mirrors_a_right_half_plane_zero():
    # a zero at +100 GHz (feed-forward): the fit stays minimum phase with |H| kept
    k, z, p = known()
    z = z + [2 * math.pi * 100e9]
    f = np.logspace(6, math.log10(40e9), 93)
    h = ctle.response(k, z, p, f)
    fit = ctle.fit_pz(f, h)
    assert all(x.real <= 0 for x in fit["zeros"])
    assert fit["fit_rms_db"] < 0.1


def test_peaking_sign():
    k, z, p = known()
    f = np.array([1e6, 1e9])
    h = ctle.response(k, z, p, f)
    assert abs(h[1]) > abs(h[0])          # a zero below the poles peaks, not droops


@pytest.mark.parametrize("bad", [
    lambda f, h: (f[:5], h[:5]),
    lambda f, h: (f[::-1], h),
    lambda f, h: (f, np.where(np.arange(h.size) == 3, np.nan, h)),
    lambda f, h: (f, h * 0),
])
def test_fit_refuses_garbled(bad):
    k, z, p = known()
    f = np.logspace(6, 10, 50)
    h = ctle.response(k, z, p, f)
    with pytest.raises(ValueError):
        ctle.fit_pz(*bad(f, h))


def test_ysat_known_answer():
    x = np.linspace(-1.2, 1.2, 121)
    y = 0.45 * np.tanh(x * 0.71 / 0.45) + 0.002
    ys, res = ctle.fit_ysat(x, y, 0.71)
    assert ys == pytest.approx(0.45, rel=1e-3) and res < 1e-4


def test_ysat_refuses_linear_and_one_sided():
    x = np.linspace(-1.2, 1.2, 121)
    with pytest.raises(ValueError):
        ctle.fit_ysat(x, 0.71 * x, 0.71)
    with pytest.raises(ValueError):
        ctle.fit_ysat(np.linspace(0.1, 1, 20), np.linspace(0.1, 1, 20), 1.0)


def test_noise_in_density():
    f = np.logspace(6, 10, 41)
    on = np.full(f.size, 10e-9)
    h = np.full(f.size, 2.0 + 0j)
    assert ctle.noise_in_density(f, on, f, h) == pytest.approx(5e-9)


TEXT = """ctle_offset_v = 1.2e-4
ctle_ocm_v = 1.3264
""" + "".join("ctle_code = %d\nonoise_total = %g\n" % (c, 8e-4 + c * 1e-6) for c in range(8))


def test_parse_ctle():
    p = ctle.parse_ctle(TEXT)
    assert p["offset_v"] == pytest.approx(1.2e-4) and p["ocm_v"] == pytest.approx(1.3264)
    assert p["noise_out_vrms"][7] == pytest.approx(8.07e-4)


@pytest.mark.parametrize("cut", ["ctle_ocm_v = 1.3264\n", "onoise_total = 0.000807\n"])
def test_parse_ctle_missing(cut):
    with pytest.raises(ValueError):
        ctle.parse_ctle(TEXT.replace(cut, ""))


def test_parse_ctle_garbled():
    with pytest.raises(ValueError):
        ctle.parse_ctle(TEXT.replace("1.3264", "1.32.64"))


def test_deck_has_no_klu_and_loads_in_evaluation():
    d = ctle.ctle_deck(1.8)
    assert "klu" not in d.lower()
    assert d.count(" slicer_pair") == 2 and d.count(" slicer_err") == 1
    assert "vck ck 0 {vdd}" in d and ".include" not in d


def test_read_ac_divides_by_pins(tmp_path):
    p = tmp_path / "ac.txt"
    rows = ["%g %g %g %g %g %g" % (f, 0.5, 0.1, f, 1.0, 0.0) for f in np.logspace(6, 9, 10)]
    p.write_text("\n".join(rows) + "\n")
    f, h = ctle.read_ac(p)
    assert h[0] == pytest.approx(0.5 + 0.1j)
    p.write_text("1 2 3\n")
    with pytest.raises(ValueError):
        ctle.read_ac(p)
