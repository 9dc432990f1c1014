"""Known answers for bench dfe's stimulus and measurements (nattap.dfe_bench).

Inputs written for these tests: tests/cases/dfe_dac.log (a DAC transfer with a known shape),
tests/cases/dfe_search.log (the measure lines of a threshold search).
"""
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from nattap import dfe_bench as d
from nattap.prbs import prbs7

CASES = Path(__file__).resolve().parent / "cases"
UI = d.UI
PULSE = (0.180, 0.090, 0.070, 0.035, 0.015, 0.007, 0.003)     # V, the bench's pulse


# ---- the stimulus ---------------------------------------------------------------------------
def test_levels_known_answer():
    bits = [1, 0, 1, 1, 0]
    # symbol 1: 3*(-1) + 1*(+1) = -2; symbol 2: 3 - 1 = 2; 3: 3 + 1 = 4; 4: -3 + 1 = -2
    assert d.symbol_levels(bits, [3.0, 1.0], 1).tolist() == [-2.0, 2.0, 4.0, -2.0]


def test_levels_order_of_cursors_matters():
    # h1 acts on the bit before: swapping h0 and h1 changes every level where they differ
    bits = [0, 1, 0, 0]
    assert d.symbol_levels(bits, [3.0, 1.0], 1).tolist() == [2.0, -2.0, -4.0]
    assert d.symbol_levels(bits, [1.0, 3.0], 1).tolist() == [-2.0, 2.0, -4.0]


def test_levels_need_history_and_bits():
    with pytest.raises(ValueError):
        d.symbol_levels([1, 0, 1], [1.0, 0.5, 0.2], 1)          # needs 2 bits before
    with pytest.raises(ValueError):
        d.symbol_levels([1, 2, 1], [1.0], 0)
    with pytest.raises(ValueError):
        d.symbol_levels([1, 0, 1], [], 0)


def test_peak_distortion_of_the_bench_pulse():
    assert d.peak_distortion_eye(d.CURSORS_MV, dfe=True) == pytest.approx(100.0)
    assert d.peak_distortion_eye(d.CURSORS_MV, dfe=False) == pytest.approx(-80.0)
    # a negative cursor counts by its size
    assert d.peak_distortion_eye([100, 40, -20, 10], dfe=True) == pytest.approx(140.0)
    assert d.peak_distortion_eye([100, -40, -20, 10], dfe=False) == pytest.approx(60.0)
    with pytest.raises(ValueError):
        d.peak_distortion_eye([100], dfe=True)


def test_bench_pulse_meets_its_wording():
    c = d.CURSORS_MV
    assert c[1] == pytest.approx(0.5 * c[0]) and 150 <= c[0] <= 200
    assert len(c) - 2 <= 6                     # the tail ends within 6 UI after h1 (W8)
    # over one PRBS7 period every pattern occurs: at least 5 symbols wrong without the DFE
    b = prbs7(127 + 8, seed=d.SEED)
    lv = d.symbol_levels(b, c, 8)
    assert d.nodfe_wrong(lv, b[8:]) >= 5


def test_staircase_levels_and_edges():
    lv = [1.0, -1.0, -1.0, 2.0]
    t1, t2080 = 1e-9, 80e-12
    pts = d.staircase_pwl(lv, t1, UI, t2080)
    t, v = np.array([p[0] for p in pts]), np.array([p[1] for p in pts])
    centres = t1 + np.arange(4) * UI
    assert np.interp(centres, t, v).tolist() == lv
    # the edge between symbols 0 and 1 spans 80 ps from 20 % to 80 %, centred on the boundary
    tb = t1 + UI / 2
    assert np.interp(tb, t, v) == pytest.approx(0.0)
    assert np.interp(tb - 40e-12, t, v) == pytest.approx(0.6, abs=1e-9)
    assert np.interp(tb + 40e-12, t, v) == pytest.approx(-0.6, abs=1e-9)
    assert v[0] == 1.0 and t[0] == 0.0
    with pytest.raises(ValueError):
        d.staircase_pwl(lv, 0.1e-9, UI, t2080)               # no room before the first symbol


# ---- sampling instants, the pulse fit, the eyes ---------------------------------------------
def test_sampling_instants_take_each_phase_nearest():
    t_nom = 1e-9 + np.arange(4) * UI
    even = np.array([0.93e-9, 1.02e-9, 2.03e-9])        # 1.02 nearer to 1.0 than 0.93
    odd = np.array([1.45e-9, 1.52e-9, 2.58e-9])         # 1.52 nearer to 1.5 than 1.45
    got = d.sampling_instants(t_nom, even, odd, UI)
    assert got == pytest.approx([1.02e-9, 1.52e-9, 2.03e-9, 2.58e-9])
    # the same edges in the other order of distance
    even2 = np.array([0.98e-9, 1.07e-9, 2.03e-9])
    odd2 = np.array([1.48e-9, 1.57e-9, 2.58e-9])
    got2 = d.sampling_instants(t_nom, even2, odd2, UI)
    assert got2 == pytest.approx([0.98e-9, 1.48e-9, 2.03e-9, 2.58e-9])


def test_sampling_instants_fail_without_an_edge_of_the_phase():
    t_nom = 1e-9 + np.arange(4) * UI
    even = np.array([1.02e-9, 2.03e-9])
    odd = np.array([1.52e-9, 2.58e-9])
    with pytest.raises(d.DfeError):
        d.sampling_instants(t_nom, odd, even, UI)          # phases swapped: 0.5 UI away
    with pytest.raises(d.DfeError):
        d.sampling_instants(t_nom, even, [], UI)


def _prbs_samples(cursors, n=160, seed=d.SEED, first=10):
    b = prbs7(n, seed=seed)
    return b, d.symbol_levels(b, cursors, first)


def test_fit_recovers_cursors_and_offset():
    b, lv = _prbs_samples(PULSE)
    h, off = d.fit_cursors(lv + 0.004, b, 10, 9)
    assert h[:7] == pytest.approx(PULSE, abs=1e-9)
    assert h[7:] == pytest.approx([0, 0], abs=1e-9)
    assert off == pytest.approx(0.004, abs=1e-9)
    assert h[1] / h[0] == pytest.approx(0.5)


def test_fit_sees_a_swapped_sign_and_order():
    b, lv = _prbs_samples(PULSE)
    h, _ = d.fit_cursors(-lv, b, 10, 9)                  # inverted data
    assert h[0] == pytest.approx(-0.180, abs=1e-9)
    h, _ = d.fit_cursors(lv[1:], b, 10, 9)               # samples one symbol late
    assert abs(h[1] / h[0] - 0.5) > 0.1


def test_fit_rejects_bad_input():
    b, lv = _prbs_samples(PULSE)
    with pytest.raises(ValueError):
        d.fit_cursors(lv[:30], b, 10, 9)                   # too few samples
    with pytest.raises(ValueError):
        d.fit_cursors(np.where(np.arange(lv.size) == 5, np.nan, lv), b, 10, 9)
    with pytest.raises(ValueError):
        d.fit_cursors(lv, np.where(b == 1, 2, 0), 10, 9)   # not bits
    with pytest.raises(ValueError):
        d.fit_cursors(lv, b, 3, 9)                         # no history for h8
    with pytest.raises(ValueError):
        d.fit_cursors(np.ones(60), np.ones(80, dtype=int), 10, 9)   # one pattern only


def test_nodfe_wrong_counts():
    assert d.nodfe_wrong([0.1, -0.2, 0.05, -0.01], [1, 0, 0, 1]) == 2
    assert d.nodfe_wrong([0.1, -0.2], [1, 0]) == 0
    with pytest.raises(ValueError):
        d.nodfe_wrong([0.1, -0.2], [1, 0, 1])


def _staircase_wave(cursors, n=160, t1=1e-9):
    b = prbs7(n, seed=d.SEED)
    lv = d.symbol_levels(b, cursors, 10)
    pts = d.staircase_pwl(lv, t1, UI, 80e-12)
    t = np.linspace(0, pts[-1][0] + UI / 2, 20001)
    tp, vp = np.array([p[0] for p in pts]), np.array([p[1] for p in pts])
    return t, np.interp(t, tp, vp), b[10:]


def test_eyes_known_answer():
    t, y, b = _staircase_wave(PULSE)
    t0 = 1e-9 + 9 * UI                                    # sampling instant of b[9]
    # thresholds exactly at +-h1: the one-tap DFE eye 2 (h0 - sum|h2..|), and -80 mV without
    e_dfe, e_nod = d.eyes(t, y, t0, b[9:140], 0.090, -0.090)
    assert e_dfe == pytest.approx(0.100, abs=1e-6)
    assert e_nod == pytest.approx(-0.080, abs=1e-6)
    # thresholds 5 mV low each: the centre moves nothing, h1 5 mV short costs 2 x 5 mV
    e_dfe, _ = d.eyes(t, y, t0, b[9:140], 0.085, -0.095)
    assert e_dfe == pytest.approx(0.100, abs=1e-6)
    e_dfe, _ = d.eyes(t, y, t0, b[9:140], 0.085, -0.085)
    assert e_dfe == pytest.approx(0.090, abs=1e-6)


def test_eyes_see_swapped_thresholds():
    t, y, b = _staircase_wave(PULSE)
    t0 = 1e-9 + 9 * UI
    e_dfe, _ = d.eyes(t, y, t0, b[9:140], -0.090, 0.090)
    assert e_dfe == pytest.approx(0.100 - 4 * 0.090, abs=1e-6)


def test_eye_dfe_at_the_instant_nodfe_at_the_best_phase():
    # sampled 230 ps late the instant lies 47 ps into the next edge (a third of its ramp): the
    # DFE eye there is smaller than at the centre; the no-DFE eye reads its best phase, -80 mV
    t, y, b = _staircase_wave(PULSE)
    t0 = 1e-9 + 9 * UI + 230e-12
    e_dfe, e_nod = d.eyes(t, y, t0, b[9:140], 0.090, -0.090)
    assert e_dfe < 0.100 - 0.020
    assert e_nod == pytest.approx(-0.080, abs=1e-6)


# ---- codes ------------------------------------------------------------------------------------
def test_choose_code_known_answer():
    v = np.array([4.0 * (c + 0.5) for c in range(-128, 128)])     # 4 mV a code, +2 mV at 0
    # 0.8 x 4 mV a code: +90 mV at code 27.6 -> 28 (91.2 mV; 27 gives 88.0), -90 -> -29
    assert d.choose_code(v, 0.8, 0.0, 90.0) == 28
    assert d.choose_code(v, 0.8, 0.0, -90.0) == -29
    # a residual of +3.2 mV moves the code down by one
    assert d.choose_code(v, 0.8, 3.2, 90.0) == 27
    # a tie between codes 10 (42 mV) and 11 (46 mV) goes to the lower code
    assert d.choose_code(v, 1.0, 0.0, 44.0) == 10


def test_choose_code_rejects_bad_input():
    v = np.arange(256.0)
    with pytest.raises(ValueError):
        d.choose_code(v[:255], 0.8, 0.0, 90.0)
    with pytest.raises(ValueError):
        d.choose_code(np.where(v == 3, np.nan, v), 0.8, 0.0, 90.0)
    with pytest.raises(ValueError):
        d.choose_code(v, -0.8, 0.0, 90.0)


def test_gain_and_residuals_known_answer():
    g, ra, rb = d.gain_and_residuals(91.0, -89.0, 110.0, -110.0)
    assert g == pytest.approx(180.0 / 220.0)
    assert ra == pytest.approx(91.0 - g * 110.0)
    assert rb == pytest.approx(-89.0 + g * 110.0)
    with pytest.raises(d.DfeError):
        d.gain_and_residuals(-91.0, 89.0, 110.0, -110.0)   # thresholds against the DAC
    with pytest.raises(ValueError):
        d.gain_and_residuals(91.0, -89.0, 110.0, 109.5)


# ---- what ngspice prints ------------------------------------------------------------------------
def test_parse_dac_known_answer():
    v = d.parse_dac((CASES / "dfe_dac.log").read_text())
    assert v.shape == (256,)
    assert v[0] == -510.0 and v[255] == 510.0
    assert v[128] == 1.5 and v[129] == 6.0 and v[127] == -2.0


def test_parse_dac_missing_or_garbled():
    text = (CASES / "dfe_dac.log").read_text()
    with pytest.raises(d.DfeError, match="missing"):
        d.parse_dac(text.replace("dac_mv_u200 = 290\n", ""))
    with pytest.raises(d.DfeError, match="not a number"):
        d.parse_dac(text.replace("dac_mv_u200 = 290\n", "dac_mv_u200 = 2.9.0\n"))
    with pytest.raises(d.DfeError):
        d.parse_dac(text.replace("dac_mv_u200 = 290\n", "dac_mv_u200 = nan\n"))
    with pytest.raises(d.DfeError):
        d.parse_dac("")


def test_parse_search_known_answer():
    a, b = d.parse_search((CASES / "dfe_search.log").read_text())
    assert a == pytest.approx(90.0877) and b == pytest.approx(-90.5179)


def test_parse_search_missing_or_garbled():
    text = (CASES / "dfe_search.log").read_text()
    with pytest.raises(d.DfeError, match="thr_b_mv missing"):
        d.parse_search(text.replace("thr_b_mv", "thr_x_mv"))
    with pytest.raises(d.DfeError, match="not a number"):
        d.parse_search(text.replace("9.00877e+01", "failed"))
    with pytest.raises(d.DfeError, match="not finite"):
        d.parse_search(text.replace("9.00877e+01", "inf"))


# ---- the whole bench on behavioural stand-ins (benches/behav): every threshold and delay known
def test_bench_on_stand_ins(tmp_path, capsys, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it, fails without"
    # the stand-in deser (a four-deep shift register at 1 GHz) is one word slower than the
    # transistor one: its first word edge after 10 ns still holds bits from before the pattern
    monkeypatch.setattr(d, "T_W0", 14e-9)
    root = Path(__file__).resolve().parent.parent
    header = tmp_path / "header.spice"
    header.write_text("* stand-in header\n.param vdd=1.8\n.temp 25\n")
    cells = tmp_path / "cells.spice"
    cells.write_text((root / "benches" / "behav" / "ideal.sp").read_text()
                     + (root / "benches" / "behav" / "deser.sp").read_text())
    rc = d.main(["--header", str(header), "--netlist", str(cells), "--dir", str(tmp_path / "run"),
                 "--vdd", "1.8"])
    out = capsys.readouterr().out
    fig = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    assert rc == 0
    # the stand-in DAC gives 3 mV (code + 1/2) and the stand-in slicer decides at exactly it
    for s in "ab":
        assert fig[f"thr_{s}_mv"] == pytest.approx(3.0 * (fig[f"code_{s}"] + 0.5), abs=0.1)
    assert abs(fig["thr_a_mv"] - 90) <= 1.5 and abs(fig["thr_b_mv"] + 90) <= 1.5
    assert fig["errors"] == 0 and fig["bits"] == 128
    h1_applied = (fig["thr_a_mv"] - fig["thr_b_mv"]) / 2
    assert fig["eye_dfe_mv"] == pytest.approx(100 - 2 * abs(h1_applied - 90), abs=1.0)
    assert fig["eye_nodfe_mv"] == pytest.approx(-80, abs=1.0)
    assert fig["nodfe_wrong"] == 12
    assert fig["h1_ratio"] == pytest.approx(0.5, abs=0.005)
    assert fig["h0_mv"] == pytest.approx(180, abs=1.0)
    assert fig["tail_mv"] == pytest.approx(130, abs=2.0)
    assert 60 <= fig["clock_delay_ps"] <= 140          # ck_e: ckp + 80 ps and its bridges
    assert fig["cpu_s"] > 0
