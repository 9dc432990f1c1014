"""Bench transmitter: FIR tap check, PWL levels and edges, and the source text in ngspice."""

import shutil
import subprocess

import numpy as np
import pytest

from nattap.raw import read_raw
from nattap.tx import TxError, check_fir, pwl_text, tx_pwl

UI = 500e-12
T0 = 2e-9


def wave(pts):
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    return t, v


def test_check_fir_accepts_grid():
    assert check_fir(0, 1, 0) == (0.0, 1.0, 0.0)
    check_fir(-0.10, 0.70, -0.20)
    check_fir(-0.20, 0.50, -0.30)


@pytest.mark.parametrize("taps, msg", [
    ((-0.01, 0.99, 0.0), "grid"),
    ((-0.10, 0.80, -0.20), "must be 1"),
    ((0.10, 0.90, 0.0), "cm1"),
    ((-0.22, 0.78, 0.0), "cm1"),
    ((0.0, 0.80, 0.20), "c1"),
    ((0.0, 0.68, -0.32), "c1"),
])
def test_check_fir_rejects(taps, msg):
    with pytest.raises(TxError, match=msg):
        check_fir(*taps)


def test_levels_follow_fir_and_swing():
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1])
    cm1, c0, c1 = -0.10, 0.70, -0.20
    p, n = tx_pwl(bits, (cm1, c0, c1), t_start=T0, swing_ppd=1.0, vcm=0.9)
    tp, vp = wave(p)
    tn, vn = wave(n)
    np.testing.assert_array_equal(tp, tn)
    s = 2 * bits - 1
    for k in range(bits.size):
        pre = s[k + 1] if k + 1 < bits.size else 0
        post = s[k - 1] if k >= 1 else 0
        x = cm1 * pre + c0 * s[k] + c1 * post
        te = T0 + (k + 0.9) * UI                    # late in the symbol, after the ramp
        d = np.interp(te, tp, vp) - np.interp(te, tn, vn)
        assert d == pytest.approx(1.0 * x, abs=1e-12)   # open-circuit diff = swing * x
        assert (np.interp(te, tp, vp) + np.interp(te, tn, vn)) / 2 == pytest.approx(0.9)
    # bit 3 (s = +1 after -1, before +1): -0.1 + 0.7 + 0.2 = 0.8 V open circuit
    te = T0 + 3.9 * UI
    assert np.interp(te, tp, vp) - np.interp(te, tn, vn) == pytest.approx(0.8)


def test_open_circuit_is_twice_matched_swing():
    p, n = tx_pwl(np.array([1] * 4 + [0] * 4), (0, 1, 0), t_start=T0, swing_ppd=0.8)
    tp, vp = wave(p)
    _, vn = wave(n)
    hi = np.interp(T0 + 3.5 * UI, tp, vp - vn)
    lo = np.interp(T0 + 7.5 * UI, tp, vp - vn)
    assert hi - lo == pytest.approx(1.6)          # 2 x 0.8 V ppd open circuit
    assert (hi - lo) * 100 / (50 + 50 + 100) == pytest.approx(0.8)   # into 100 ohm


def test_zero_diff_before_start_and_edge_timing():
    p, n = tx_pwl(np.array([0, 0, 1, 1]), (0, 1, 0), t_start=T0, t_2080=80e-12)
    tp, vp = wave(p)
    _, vn = wave(n)
    before = tp <= T0
    np.testing.assert_allclose(vp[before], 0.9)
    np.testing.assert_allclose(vn[before], 0.9)
    assert np.all(np.diff(tp) > 0)
    # first edge: 0 -> -0.5 V diff from T0; rising edge from -1 to +1 starts at T0 + 2 UI
    d = vp - vn
    tt = np.linspace(T0 + 1.5 * UI, T0 + 2.5 * UI, 200001)
    dd = np.interp(tt, tp, d)
    t20 = tt[np.argmax(dd >= -1 + 0.2 * 2)]
    t80 = tt[np.argmax(dd >= -1 + 0.8 * 2)]
    assert t80 - t20 == pytest.approx(80e-12, abs=0.1e-12)
    t_start_edge = tt[np.argmax(dd > -1 + 1e-9)]
    assert t_start_edge == pytest.approx(T0 + 2 * UI, abs=0.1e-12)
    assert dd[-1] > 0                               # rising, not a swapped edge


def test_tx_pwl_bad_input():
    with pytest.raises(TxError, match="0/1"):
        tx_pwl(np.array([0, 1, 2]), (0, 1, 0))
    with pytest.raises(TxError, match="non-empty"):
        tx_pwl(np.array([]), (0, 1, 0))
    with pytest.raises(TxError, match="grid"):
        tx_pwl(np.array([0, 1]), (-0.03, 0.97, 0))
    with pytest.raises(TxError, match="t_2080"):
        tx_pwl(np.array([0, 1]), (0, 1, 0), t_2080=400e-12)


def test_pwl_text_format():
    text = pwl_text("vtxp", "txp_oc", "0", [(0.0, 0.9), (1e-9, 0.9), (1.1333e-9, 1.4)])
    assert text.startswith("vtxp txp_oc 0 PWL(\n+ 0 0.9  1e-09 0.9  1.1333e-09 1.4\n+ )")
    with pytest.raises(TxError, match="strictly increasing"):
        pwl_text("vtxp", "a", "0", [(0.0, 0.9), (0.0, 1.0)])
    with pytest.raises(TxError, match="start with 'v'"):
        pwl_text("txp", "a", "0", [(0.0, 0.9)])


def test_ngspice_matched_load(tmp_path):
    """Two legs behind 50 ohm into 100 ohm: the load sees swing_ppd = 1.0 V ppd."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    p, n = tx_pwl(bits, (0, 1, 0), t_start=1e-9)
    deck = ("tx load\n" + pwl_text("vtxp", "op", "0", p) + pwl_text("vtxn", "on", "0", n)
            + "rsp op p 50\nrsn on n 50\nrl p n 100\n"
            + ".control\ntran 5p 6n\nwrite tx.raw v(p) v(n)\n.endc\n.end\n")
    (tmp_path / "tx.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "-n", "tx.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    r = read_raw(tmp_path / "tx.raw")
    t, d = r.time, r.get("v(p)") - r.get("v(n)")
    cm = (r.get("v(p)") + r.get("v(n)")) / 2
    for k, b in enumerate(bits):
        centre = 1e-9 + (k + 0.6) * UI
        assert np.interp(centre, t, d) == pytest.approx(0.5 if b else -0.5, abs=1e-6)
    np.testing.assert_allclose(cm, 0.9, atol=1e-9)


def test_fir_grid_bounds():
    from nattap.tx import fir_grid
    g = fir_grid()
    assert len(g) == 11 * 16 and g[0] == (0.0, 1.0, 0.0)
    for cm1, c0, c1 in g:
        assert -0.20 - 1e-9 <= cm1 <= 0 and -0.30 - 1e-9 <= c1 <= 0
        assert abs(abs(cm1) + c0 + abs(c1) - 1) < 1e-9
        check_fir(cm1, c0, c1)
