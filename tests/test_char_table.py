"""Tests of nattap.char.table: the reach figures, the step ratio and the drift of a table.

Known answers on linear threshold tables (tests/cases/char_thr_linear.json), the worst slicer
picked in both orders, and garbled or missing input refused."""
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from nattap.char import table as tb

CASES = Path(__file__).parent / "cases"


def linear(step_mv, off_mv):
    c = np.arange(-128, 128)
    return (off_mv + step_mv * (c + 0.5)) * 1e-3


def slicers(step=3.0, off=0.0, estep=7.0):
    return {"a_e": linear(step, off), "b_e": linear(step, off), "a_o": linear(step, off),
            "b_o": linear(step, off), "e": linear(estep, 0.0)}


def test_known_answer_linear():
    # step 3 mV, no offset: thr(c) = 3 (c + 0.5) mV; trim code -1 or 0 (both 1.5 mV from zero:
    # argmin takes the first, code -1 at -1.5 mV); A covers thr(-128) - thr(-1) = -381 mV to
    # thr(127) - thr(-1) = 384 mV; less 80 mV: -301..304. B: thr(-1) - thr(127) = -384, to 381:
    # -304..301. Intersection -301..301.
    th = slicers()
    rf = tb.reach_figures(th, 0.340)
    assert rf["h1_top_ratio"] == pytest.approx(0.301 / 0.340, abs=1e-9)
    assert rf["h1_floor_mv"] == pytest.approx(-301.0, abs=1e-6)
    assert rf["h1_step_mv"] == pytest.approx(3.0, abs=1e-9)
    # E: trim -1 (-3.5 mV), thr(127) = 892.5 mV: (892.5 + 3.5 - 80) / 340
    assert rf["err_top_ratio"] == pytest.approx(0.816 / 0.340, abs=1e-9)


def test_case_file_known_answer():
    case = json.loads((CASES / "char_thr_linear.json").read_text())
    th = {k: np.array(v) for k, v in case["thr_v"].items()}
    rf = tb.reach_figures(th, case["h0_v"])
    for k, v in case["expect"].items():
        assert rf[k] == pytest.approx(v, abs=1e-6), k


def test_offset_moves_trim_not_reach():
    # an offset of +20 mV moves the trim code down by about 7 codes; A's top then gains 20 mV
    # of DAC range above zero only through the codes left, so its top is thr(127) - thr(trim)
    th = slicers(off=20.0)
    rf = tb.reach_figures(th, 0.340)
    a = tb.slicer_reach(th["a_e"], "A")
    t = th["a_e"][tb.trim_index(th["a_e"])]
    assert a[1] == pytest.approx(th["a_e"][-1] - t - 0.080)
    assert rf["ingredients"]["a_e"]["trim_code"] == -7     # 3 (c + 0.5) + 20 = 0 at c = -7.17


def test_headroom_is_adverse_both_ways():
    th = slicers()
    lo0, hi0 = tb.slicer_reach(th["a_e"], "A", headroom=0.0)
    lo, hi = tb.slicer_reach(th["a_e"], "A")
    assert hi == pytest.approx(hi0 - 0.080) and lo == pytest.approx(lo0 + 0.080)


def test_swapped_sign_of_b_caught():
    # B's reach is the mirror of A's: a table with A's formula for B would give a different floor
    th = slicers(off=10.0)
    la, ha = tb.slicer_reach(th["b_e"], "A")
    lb, hb = tb.slicer_reach(th["b_e"], "B")
    assert (la, ha) != pytest.approx((lb, hb))
    t = th["b_e"][tb.trim_index(th["b_e"])]
    assert hb == pytest.approx(t - th["b_e"][0] - 0.080)


@pytest.mark.parametrize("weak", ["a_e", "b_o"])
def test_worst_top_either_order(weak):
    th = slicers()
    th[weak] = linear(2.5, 0.0)          # a shorter range
    rf = tb.reach_figures(th, 0.340)
    assert rf["worst"]["h1_top"] == weak
    # step 2.5 mV: trim code -1 at -1.25 mV; A: 318.75 + 1.25 - 80 = 240 mV; B: -1.25 + 318.75 - 80
    want = {"a_e": 0.240, "b_o": 0.2375}[weak]
    assert rf["h1_top_ratio"] == pytest.approx(want / 0.340, abs=1e-9)


@pytest.mark.parametrize("weak", ["b_e", "a_o"])
def test_worst_floor_either_order(weak):
    th = slicers()
    th[weak] = linear(2.5, 0.0)
    rf = tb.reach_figures(th, 0.340)
    assert rf["worst"]["h1_floor"] == weak
    # step 2.5 mV, trim -1 (-1.25 mV): A's floor -318.75 + 1.25 + 80; B's -1.25 - 318.75 + 80
    want = {"a_o": -237.5, "b_e": -240.0}[weak]
    assert rf["h1_floor_mv"] == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("big", ["b_e", "a_o"])
def test_worst_step_either_order(big):
    th = slicers()
    a = th[big].copy()
    a[140:] += 0.004                     # a 4 mV jump at code 11 -> 12, inside the span
    th[big] = a
    rf = tb.reach_figures(th, 0.340)
    assert rf["worst"]["h1_step"] == big
    assert rf["h1_step_mv"] == pytest.approx(7.0, abs=1e-6)


def test_step_outside_span_not_counted():
    th = slicers()
    a = th["a_e"].copy()
    a[-1] += 0.006                       # last code: thr - thr(trim) = 384 mV > 0.85 * 340
    th["a_e"] = a
    rf = tb.reach_figures(th, 0.340)
    assert rf["h1_step_mv"] == pytest.approx(3.0, abs=1e-6)


def test_step_ratio_known():
    th = slicers(step=3.0, estep=6.9)
    assert tb.step_ratio(th) == pytest.approx(2.3, abs=1e-9)


@pytest.mark.parametrize("bad", [
    lambda th: th.pop("e"),
    lambda th: th.__setitem__("a_e", th["a_e"][:200]),
    lambda th: th["b_o"].__setitem__(5, np.nan),
    lambda th: th.__setitem__("a_o", ["x"] * 256),
])
def test_garbled_tables_fail(bad):
    th = slicers()
    bad(th)
    with pytest.raises((ValueError, KeyError)):
        tb.reach_figures(th, 0.340)


def test_step_back_is_a_figure_not_an_error():
    th = slicers()
    a = th["a_e"].copy()
    a[130:] -= 0.002                     # steps back 2 mV at code 1 -> 2, then +3 mV steps
    th["a_e"] = a
    rf = tb.reach_figures(th, 0.340)
    assert rf["h1_step_mv"] == pytest.approx(3.0, abs=1e-6)


def test_bad_h0_fails():
    with pytest.raises(ValueError):
        tb.reach_figures(slicers(), 0.0)


# ---- drift

def small_table():
    return json.loads((CASES / "char_params_small.json").read_text())


def test_drift_zero_on_itself():
    t = small_table()
    d, where = tb.drift(t, copy.deepcopy(t))
    assert d == 0.0


def test_drift_threshold_floor():
    # a threshold of 1 mV moving by 1 mV: 5 % of the 20 mV floor, not 100 %
    t = small_table()
    f = copy.deepcopy(t)
    f["slicers"]["thr_v"][0][1] += 0.001
    d, where = tb.drift(f, t)
    assert d == pytest.approx(5.0, rel=1e-6)
    assert where == "slicers.thr_v[0][1]"


def test_drift_time_floor_and_large_value():
    t = small_table()
    f = copy.deepcopy(t)
    f["decision"]["t_avail_s"] *= 1.10          # 400 ps: 10 % of its own magnitude
    d, where = tb.drift(f, t)
    assert d == pytest.approx(10.0, rel=1e-6) and where == "decision.t_avail_s"
    f = copy.deepcopy(t)
    f["clock"]["skew_s"] += 5e-12               # 2 ps skew moving by 5 ps: 5 % of 100 ps
    d, where = tb.drift(f, t)
    assert d == pytest.approx(5.0, rel=1e-6) and where == "clock.skew_s"


@pytest.mark.parametrize("first,second", [("t_avail_s", "delay_s"), ("delay_s", "t_avail_s")])
def test_drift_picks_the_worst_either_order(first, second):
    t = small_table()
    f = copy.deepcopy(t)
    where_of = {"t_avail_s": "decision", "delay_s": "clock"}
    f[where_of[first]][first] *= 1.02
    f[where_of[second]][second] *= 1.30
    d, where = tb.drift(f, t)
    assert where == "%s.%s" % (where_of[second], second)


def test_drift_ctle_by_response():
    t = small_table()
    f = copy.deepcopy(t)
    f["ctle"]["codes"][0]["k"] *= 1.5           # |H| 1.5 x at every frequency: 50 %
    d, where = tb.drift(f, t)
    assert d == pytest.approx(50.0, rel=1e-6) and where.startswith("ctle.codes[0].|H(")


@pytest.mark.parametrize("bad", [
    lambda f: f.__setitem__("corner", "ss_hot"),
    lambda f: f["slicers"]["thr_v"][0].pop(),
    lambda f: f["ibs"].pop("vcm_v"),
    lambda f: f["decision"].__setitem__("t0_s", "fast"),
])
def test_drift_refuses_other_structures(bad):
    t = small_table()
    f = copy.deepcopy(t)
    bad(f)
    with pytest.raises(ValueError):
        tb.drift(f, t)


def test_load_garbled(tmp_path):
    p = tmp_path / "x.json"
    p.write_text("{ not json")
    with pytest.raises(ValueError):
        tb.load(p)
    p.write_text('{"corner": "tt"}')
    with pytest.raises(ValueError):
        tb.load(p)
    with pytest.raises(ValueError):
        tb.load(tmp_path / "missing.json")
