"""Known answers of budget.choose on made-up pulses (the table tests/cases/budget_params.json)."""
from pathlib import Path

import numpy as np
import pytest

from budget import BudgetError
from budget.choose import Settings, eye_centres, report, run_budget
from budget.pulse import SPB, BoardPulses, load_params

CASE = Path(__file__).resolve().parent / "cases" / "budget_params.json"
UI = 500e-12
DT = UI / SPB
T_MAIN = 10e-9
Q12 = 7.034484       # Q(1e-12)


def pulse(cur, t):
    """Piecewise linear through cursors cur[i] at T_MAIN + (i - 2) UI (n = -2, -1, 0, ...)."""
    n = np.arange(len(cur)) - 2
    return np.interp(t, T_MAIN + n * UI, cur, left=0.0, right=0.0)


def board(curves, ysat=1e6):
    prm = load_params(CASE)
    prm["ysat_v"] = ysat
    t = np.arange(int(round(40e-9 / DT))) * DT
    return BoardPulses(prm, DT, UI, t, np.zeros_like(t), {c: pulse(cur, t) for c, cur in curves.items()})


TRIANGLE = [0, 0, 0.20, 0.10, 0.05, 0]


@pytest.mark.parametrize("offset_v, used, note", [
    (None, 0.008, "residual offset 8.0 mV, bench offset's worst over 32 mismatch samples at this corner "
                  "(sigma 2.5 mV): the table's slicers.residual_v"),
    (0.012, 0.012, "residual offset 12.0 mV: given, in place of the table's 8.0 mV, bench offset's worst "
                   "over 32 mismatch samples")])
def test_phase_is_the_eye_centre_not_the_peak(offset_v, used, note):
    ch = run_budget(board({4: TRIANGLE}), Settings(offset_v=offset_v), firs=[(0, 1, 0)])
    # terms: offset (the table's 8 mV, or 12 given), LMS spread 3, half DAC step 2, Q x 1 mV noise;
    # none from the ratio (R = own)
    assert ch.terms["offset_v"] == used
    assert any(n.startswith(note) for n in ch.notes), ch.notes
    k = 0.15 - (used + 0.003 + 0.002 + Q12 * 0.001)
    # at s UI from the peak (s > 0): h0 = 0.2 - 0.1 s, ISI 0.05 + 0.15 s, h1 = 0.1 - 0.05 s;
    # (s < 0): h0 = 0.2 + 0.2 s, ISI 0.05 - 0.1 s, h1 = 0.1 - 0.1 s. The threshold is held at h1(c)
    # of the centre c, so the margin is k - 0.25 s - 0.05 (s - c) late and k + 0.4 s - 0.05 c
    # early: its run is [-(k - 0.05 c) / 0.4, (k + 0.05 c) / 0.3], centred at c = 0.4878 k.
    assert ch.phase_from_peak_ui == pytest.approx(0.487805 * k, abs=0.006)   # +0.061 UI
    s = ch.phase_from_peak_ui
    assert ch.phase_s == pytest.approx(T_MAIN + s * UI, abs=1e-15)
    s_hi, s_lo = (k + 0.05 * s) / 0.3, -(k - 0.05 * s) / 0.4
    assert ch.open_ui == pytest.approx(s_hi - s_lo, abs=0.002)
    a = 0.02 / 2 + Q12 * 0.01                                # DJ / 2 + Q RJ (no even-odd error)
    assert ch.terms["half_window_ui"] == pytest.approx(a, abs=1e-6)
    assert ch.width_ui == pytest.approx(s_hi - s_lo - 2 * a, abs=0.003)
    # the least margin over +-a (8 samples): at the late end
    assert ch.vmargin_v == pytest.approx(k - 0.25 * (s + 0.08) - 0.05 * 0.08, abs=1e-6)
    assert ch.at_centre["h0"] == pytest.approx(0.2 - 0.1 * s, abs=1e-9)
    assert ch.at_centre["h1"] == pytest.approx(0.1 - 0.05 * s, abs=1e-9)
    assert ch.log10_ber < -12
    assert eye_centres(board({4: TRIANGLE}), settings=Settings(offset_v=offset_v))[4] == \
        int(round(T_MAIN / DT)) + int(round(s * SPB))
    text = "\n".join(report(ch))
    assert "estimate" in text and "RJ sigma 0.010 UI" in text
    assert f"residual offset {used * 1e3:.1f} mV, late decision" in text


@pytest.mark.parametrize("ber, printed, other", [(1e-12, "BER 1e-12 ", "BER 1e-06"),
                                                  (1e-6, "BER 1e-06 ", "BER 1e-12")])
def test_report_prints_the_rate_it_was_given(ber, printed, other):
    # review H16: the margin's line once said 1e-12 whatever --ber asked for
    ch = run_budget(board({4: TRIANGLE}), Settings(ber=ber), firs=[(0, 1, 0)])
    text = "\n".join(report(ch))
    assert printed in text and other not in text
    # a looser rate asks for less noise margin: Q 4.753 at 1e-6 against 7.034 at 1e-12
    assert ch.terms["q_ber"] == pytest.approx(7.034 if ber == 1e-12 else 4.753, abs=0.001)


GOOD = [0, 0, 0.20, 0.10, 0.02, 0.01, 0]
BAD = [0, 0, 0.20, 0.10, 0.06, 0.05, 0]


@pytest.mark.parametrize("curves, want", [({3: GOOD, 6: BAD}, 3), ({3: BAD, 6: GOOD}, 6)])
def test_the_code_with_the_most_margin_wins_in_either_order(curves, want):
    ch = run_budget(board(curves), Settings(), firs=[(0, 1, 0)])
    assert ch.code == want
    rows = {r[0]: r for r in ch.per_code}
    assert rows[want][2] > rows[9 - want][2] + 0.05


def test_ties_go_to_the_lower_code():
    ch = run_budget(board({5: GOOD, 2: GOOD}), Settings(), firs=[(0, 1, 0)])
    assert ch.code == 2


def test_h0max_excludes_a_code_and_none_left_fails():
    big = [0, 0, 0.40, 0.10, 0.02, 0]
    ch = run_budget(board({7: big, 1: TRIANGLE}), Settings(h0max_v=0.34), firs=[(0, 1, 0)])
    assert ch.code == 1
    assert [r[4] for r in ch.per_code if r[0] == 7] == [False]
    with pytest.raises(BudgetError, match="h0"):
        run_budget(board({7: big}), Settings(h0max_v=0.34), firs=[(0, 1, 0)])


def test_error_slicer_reach_is_required():
    # the LMS tracks f(h0 + |h1|) = 0.95 V; the error slicer reaches 1.016 - 0.08 V from its trim
    high = [0, 0, 0.50, 0.45, 0.0, 0]
    with pytest.raises(BudgetError, match="error slicer"):
        run_budget(board({2: high}), Settings(h0max_v=1.0), firs=[(0, 1, 0)])


def test_the_logics_h0_floor_is_held():
    # the case's E steps 8.0 mV a code about its trim: floor 12 + 4 codes is h0 >= 8 x 8 = 64 mV
    small = [0, 0, 0.060, 0.0, 0.0, 0]
    fair = [0, 0, 0.070, 0.0, 0.0, 0]
    with pytest.raises(BudgetError, match="h0 floor \\(64.0 mV\\)"):
        run_budget(board({3: small}), Settings(), firs=[(0, 1, 0)])
    assert run_budget(board({3: fair}), Settings(), firs=[(0, 1, 0)]).code == 3
    # a floor of 16 codes (80 mV) turns the 70 mV pulse away; a floor of 0 and margin 0 takes 60
    with pytest.raises(BudgetError, match="h0 floor \\(80.0 mV\\)"):
        run_budget(board({3: fair}), Settings(h0_floor_codes=16), firs=[(0, 1, 0)])
    free = run_budget(board({3: small}), Settings(h0_floor_codes=0, h0_floor_margin_codes=0),
                      firs=[(0, 1, 0)])
    assert free.code == 3
    # with a larger code beside it, the larger wins in either order of the codes
    for curves in ({3: small, 5: fair}, {5: small, 3: fair}):
        ch = run_budget(board(curves), Settings(), firs=[(0, 1, 0)])
        assert curves[ch.code] is fair
        assert [r[4] for r in ch.per_code] == [curves[c] is fair for c in sorted(curves)]


def test_post_cursor_tap_brings_h1_into_the_dacs_reach():
    # h1 = 0.45 V is beyond the 0.428 V that every data slicer reaches from trim (80 mV headroom)
    # at the specification's 12 mV offset the tap wins by about 1 mV; at the table's 8 mV the
    # flat FIR's earlier phase wins instead: the offset is held at 12 mV here
    cur = [0, 0, 0.30, 0.45, 0.10, 0]
    ch = run_budget(board({0: cur}), Settings(h0max_v=0.6, offset_v=0.012))
    assert ch.fir[2] < 0
    flat = run_budget(board({0: cur}), Settings(h0max_v=0.6, offset_v=0.012), firs=[(0, 1, 0)])
    assert ch.vmargin_v > flat.vmargin_v
    assert abs(ch.at_centre["t"]) <= 0.428 and ch.terms["dac_v"] == pytest.approx(0.002)


def test_ratio_term_uses_the_design_ratio():
    ch = run_budget(board({4: TRIANGLE}), Settings(r_design=2.5), firs=[(0, 1, 0)])
    own = run_budget(board({4: TRIANGLE}), Settings(), firs=[(0, 1, 0)])
    assert ch.terms["ratio_v"] == pytest.approx(abs(ch.at_centre["t"]) * abs(2.0 / 2.5 - 1), abs=1e-9)
    assert own.terms["ratio_v"] == 0.0
    assert any("R taken as this table's own" in n for n in own.notes)


@pytest.mark.parametrize("kw", [{"offset_v": -0.001}, {"ber": 1.0}, {"h0max_v": 0.0},
                                {"r_design": -2.0}, {"lms_spread_v": float("nan")},
                                {"h0_floor_codes": -1}, {"h0_floor_codes": 12.5},
                                {"h0_floor_margin_codes": 256}, {"h0_floor_codes": True}])
def test_bad_settings_fail(kw):
    with pytest.raises(BudgetError):
        run_budget(board({4: TRIANGLE}), Settings(**kw), firs=[(0, 1, 0)])


def test_no_code_or_a_garbled_pulse_fails():
    with pytest.raises(BudgetError):
        run_budget(board({}), Settings())
    b = board({4: TRIANGLE})
    b.y[4][100] = np.nan
    with pytest.raises(BudgetError):
        run_budget(b, Settings(), firs=[(0, 1, 0)])


def test_bathtub_png(tmp_path):
    from budget.plot import bathtub_png
    ch = run_budget(board({4: TRIANGLE}), Settings(), firs=[(0, 1, 0)])
    out = bathtub_png(ch, tmp_path / "b.png", run="test run", source="a made-up pulse")
    assert out.stat().st_size > 5000
    assert ch.bathtub_log10_ber.min() < -12 and ch.bathtub_log10_ber.max() == pytest.approx(np.log10(0.5))
    ch.bathtub_log10_ber = ch.bathtub_log10_ber[:-3]
    with pytest.raises(BudgetError):
        bathtub_png(ch, tmp_path / "c.png")
