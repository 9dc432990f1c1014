"""Known answers of budget.pd (peak distortion, DFE DAC, terms, runs) and budget.ber (the estimate)."""
import math

import numpy as np
import pytest

from budget import BudgetError
from budget.ber import bathtub, q_of_ber, qf
from budget.pd import (Dac, Terms, compress, cursor_matrix, eye, late_overdrive, shape, widest_run,
                       window_min)

LINEAR = 1e6          # ysat so large that the compression is nil


def uniform_dac(step_v=(0.004,) * 4, err_step_v=0.008, headroom=0.0, offset=0.0004):
    """Thresholds step (code + 0.5) for each data slicer, and the error slicer."""
    code = np.arange(-128, 128) + 0.5
    thr = [s * code for s in step_v] + [err_step_v * code]
    return Dac(np.array(thr), offset, headroom)


def terms(**kw):
    base = dict(ysat_v=LINEAR, noise_v=0.0, q_ber=7.0, offset_v=0.0, lms_spread_v=0.0,
                ratio_err=0.0, late_v=0.0)
    base.update(kw)
    return Terms(**base)


# cursors n = -1 .. 4: pre-cursor, h0, h1, and three more
CUR = np.array([0.01, 0.20, 0.08, -0.03, 0.02, 0.01])
M0 = 1


def test_cursor_matrix_samples_one_ui_apart():
    spb = 10
    y = np.zeros(100)
    y[35], y[45], y[55], y[25] = 0.2, 0.08, -0.03, 0.01      # main at 35
    p, m0 = cursor_matrix(y, [35, 36], spb)
    assert p[0, m0] == 0.2 and p[0, m0 + 1] == 0.08 and p[0, m0 + 2] == -0.03
    assert p[0, m0 - 1] == 0.01
    assert p[0, 0] == 0.0 and p[0, -1] == 0.0                # the extra zero cursors
    assert np.all(p[1] == 0.0)                                # one sample later: nothing there


def test_shape_applies_the_taps_to_the_right_neighbours():
    p = np.array([[0.0, 0.0, 1.0, 0.5, 0.25, 0.0, 0.0]])     # main at column 2
    q = shape(p, [(-0.1, 0.7, -0.2)])
    # q_n = -0.1 p_(n+1) + 0.7 p_n - 0.2 p_(n-1); main now at column 1
    assert q[0, 0, 1] == pytest.approx(-0.1 * 0.5 + 0.7 * 1.0)
    assert q[0, 0, 2] == pytest.approx(-0.1 * 0.25 + 0.7 * 0.5 - 0.2 * 1.0)
    assert q[0, 0, 0] == pytest.approx(-0.1 * 1.0)            # the pre-cursor from c(-1)


def test_eye_known_answer_linear():
    e = eye(CUR, M0, uniform_dac(), terms(noise_v=0.001))
    assert e["h0"] == pytest.approx(0.20) and e["h1"] == pytest.approx(0.08)
    assert e["isi"] == pytest.approx(0.07)                    # 0.01 + 0.03 + 0.02 + 0.01, not h1
    assert e["half"] == pytest.approx(0.13, abs=1e-9)         # half height, not the full 0.26
    assert e["t"] == pytest.approx(0.08, abs=1e-9)
    assert e["dac"] == pytest.approx(0.002)                   # half of the 4 mV step
    assert e["margin_det"] == pytest.approx(0.128, abs=1e-9)
    assert e["margin"] == pytest.approx(0.121, abs=1e-9)      # less 7 x 1 mV


def test_eye_negative_h1_keeps_its_sign():
    cur = CUR.copy()
    cur[M0 + 1] = -0.08
    e = eye(cur, M0, uniform_dac(), terms())
    assert e["t"] == pytest.approx(-0.08, abs=1e-9)           # the threshold moves the other way
    assert e["half"] == pytest.approx(0.13, abs=1e-9)
    assert e["margin_det"] == pytest.approx(0.128, abs=1e-9)


def test_eye_compression_known_answer():
    ys = 0.25
    f = lambda v: ys * math.tanh(v / ys)
    e = eye(CUR, M0, uniform_dac(), terms(ysat_v=ys))
    hi, lo = f(0.20 + 0.08 - 0.07), f(0.20 - 0.08 - 0.07)
    t = (f(0.28) - f(0.12)) / 2
    assert e["half"] == pytest.approx((hi + lo) / 2, abs=1e-12)
    assert e["t"] == pytest.approx(t, abs=1e-12)
    assert e["place"] == pytest.approx(abs(t - (hi - lo) / 2), abs=1e-12)
    assert e["err_level"] == pytest.approx(f(0.28), abs=1e-12)
    assert compress(0.1, ys) == pytest.approx(f(0.1))


@pytest.mark.parametrize("name, value, loss", [
    ("offset_v", 0.012, 0.012), ("lms_spread_v", 0.003, 0.003), ("late_v", 1e-4, 1e-4),
    ("ratio_err", 0.1, 0.008)])                               # |t| x 0.1 = 8 mV
def test_each_term_costs_exactly_its_share(name, value, loss):
    base = eye(CUR, M0, uniform_dac(), terms())["margin_det"]
    e = eye(CUR, M0, uniform_dac(), terms(**{name: value}))
    assert base - e["margin_det"] == pytest.approx(loss, abs=1e-12)


def test_dac_half_step_and_clip_both_signs():
    d = uniform_dac()
    assert d.trim[:4] == [0, 0, 0, 0]
    assert d.error(0.010) == pytest.approx(0.002)
    # reach from trim 0: +508 mV, -512 mV. t = 0.6: A needs +600 (92 beyond), B -600 (88)
    assert d.error(0.6) == pytest.approx(0.092 + 0.002)
    assert d.error(-0.6) == pytest.approx(0.092 + 0.002)
    h = uniform_dac(headroom=0.08)
    assert h.error(0.6) == pytest.approx(0.6 - 0.428 + 0.002)
    assert h.data_reach == pytest.approx((-0.428, 0.428))
    assert h.err_up == pytest.approx(0.008 * 127 - 0.08)


@pytest.mark.parametrize("steps, worst", [
    ((0.004, 0.006, 0.004, 0.004), 0.003), ((0.006, 0.004, 0.004, 0.004), 0.003),
    ((0.004, 0.004, 0.005, 0.004), 0.0025), ((0.004, 0.004, 0.004, 0.005), 0.0025)])
def test_dac_takes_the_worst_slicer_in_any_order(steps, worst):
    assert uniform_dac(steps).error(0.05) == pytest.approx(worst)


def test_dac_refuses_garbled_tables():
    code = np.arange(-128, 128) + 0.5
    good = np.array([0.004 * code] * 5)
    bad = good.copy()
    bad[2, 100] = bad[2, 99]                                   # a flat step
    with pytest.raises(BudgetError):
        Dac(bad)
    with pytest.raises(BudgetError):
        Dac(good[:, :255])
    nan = good.copy()
    nan[0, 3] = np.nan
    with pytest.raises(BudgetError):
        Dac(nan)


def test_eye_refuses_bad_terms_and_cursors():
    with pytest.raises(BudgetError):
        eye(CUR, M0, uniform_dac(), terms(offset_v=-0.001))
    with pytest.raises(BudgetError):
        eye(CUR, M0, uniform_dac(), terms(noise_v=float("nan")))
    with pytest.raises(BudgetError):
        eye(CUR[:2], 1, uniform_dac(), terms())                 # no h1
    with pytest.raises(BudgetError):
        cursor_matrix(np.full(100, np.nan), [50], 10)


def test_late_overdrive_known_answer():
    assert late_overdrive(60e-12, 25e-12, 0.05, 400e-12) == pytest.approx(0.05 * math.exp(-13.6))
    with pytest.raises(BudgetError):
        late_overdrive(60e-12, 0.0, 0.05, 400e-12)


@pytest.mark.parametrize("m, width, centre", [
    ([-1, 1, 1, -1, 1, 1, 1, 1, -1], 4.0, 5.5),
    ([-1, 1, 1, 1, 1, -1, 1, 1, -1], 4.0, 2.5),                 # the same runs in the other order
    ([1, 1, 1, -1], 2.5, 1.25),                                 # open at the start
    ([-1, 3, -1], 1.5, 1.0)])
def test_widest_run(m, width, centre):
    w, c = widest_run(np.array(m, dtype=float))
    assert w == pytest.approx(width) and c == pytest.approx(centre)


def test_widest_run_shut_and_garbled():
    assert widest_run(np.array([-3.0, -1.0, -2.0])) == (0.0, 1.0)
    with pytest.raises(BudgetError):
        widest_run(np.array([1.0, np.nan, 1.0]))


def test_window_min():
    m = np.array([[5.0, 4.0, 3.0, 9.0, 9.0, 9.0, 1.0]])
    assert window_min(m, 1).tolist() == [[4.0, 3.0, 3.0, 3.0, 9.0, 1.0, 1.0]]
    assert window_min(m, 0).tolist() == m.tolist()


# ---- the error-rate estimate

def test_q_of_ber():
    assert q_of_ber(1e-12) == pytest.approx(7.0345, abs=1e-4)
    assert qf(q_of_ber(1e-6)) == pytest.approx(1e-6, rel=1e-9)
    for bad in (0.0, 0.7, float("nan")):
        with pytest.raises(BudgetError):
            q_of_ber(bad)


def test_bathtub_without_jitter_is_the_noise_tail():
    m = np.full(50, 0.005)
    lb = bathtub(m, 5e-12, 0.001, 0.0, 0.0)
    assert lb[25] == pytest.approx(math.log10(0.5 * math.erfc(5 / math.sqrt(2))), abs=1e-9)


def test_bathtub_rj_on_a_ramp_known_answer():
    # m(tau) = a + b tau with Gaussian tau of sigma rj: BER = Qf(a / sqrt(sigma_n^2 + (b rj)^2))
    dt, rj, sn = 1e-12, 5e-12, 0.001
    tau = np.arange(400) * dt
    b = 0.001 / 5e-12                       # 1 mV a sigma of RJ (m stays > 0 within 8 sigma)
    m = 0.010 + b * (tau - tau[200])
    lb = bathtub(m, dt, sn, rj, 0.0, fine=4)
    want = 0.5 * math.erfc(0.010 / math.hypot(sn, b * rj) / math.sqrt(2))
    assert 10 ** lb[200] == pytest.approx(want, rel=0.02)
    lb2 = bathtub(m, dt, sn, 2 * rj, 0.0, fine=4)               # a doubled RJ is far off
    assert abs(10 ** lb2[200] / want - 1) > 0.5


def test_bathtub_dj_is_two_diracs():
    dt, dj, sn = 1e-12, 20e-12, 0.001
    tau = np.arange(300) * dt
    m = 0.004 + 1e8 * (tau - tau[150])     # 0.1 mV a ps
    lb = bathtub(m, dt, sn, 0.0, dj)
    want = 0.5 * (qf(m[140] / sn) + qf(m[160] / sn))
    assert 10 ** lb[150] == pytest.approx(want, rel=1e-6)
    lb2 = bathtub(m, dt, sn, 0.0, 2 * dj)
    assert abs(10 ** lb2[150] / want - 1) > 0.5


def test_bathtub_capped_and_garbled():
    lb = bathtub(np.full(10, -0.1), 5e-12, 0.001, 5e-12, 10e-12)
    assert np.all(lb <= math.log10(0.5) + 1e-12)
    with pytest.raises(BudgetError):
        bathtub(np.array([0.0, np.nan, 0.0]), 5e-12, 0.001, 0.0, 0.0)
    with pytest.raises(BudgetError):
        bathtub(np.zeros(5), 5e-12, 0.0, 0.0, 0.0)
