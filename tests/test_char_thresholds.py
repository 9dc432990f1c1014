"""Tests of nattap.char.thresholds: the clock and search decks on behavioural stand-ins with known
delays and thresholds (tests/cases/char_standin_cells.sp), measure_at_codes end to end on them,
the parsers, the checks and the fit."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nattap.char import thresholds as th

CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "char_standin_cells.sp"
# the stand-in clkbuf's delays (ns): ck_e 150 ps after ckp, ck_o 170 ps after ckn
DELAYS = {"e": 0.150, "o": 0.170}
# the stand-in comparators: thr = g (v(tp) - v(tn)) + off (mV)
KNOWN = {"a": (0.6, 4.0), "b": (0.6, -3.0), "e": (2.4, 1.0)}


def dac_v(c):
    d = 0.0025 * (c + 0.5)
    return 1.3 + d / 2, 1.3 - d / 2


def true_mv(follow, code):
    g, off = KNOWN[follow]
    vp, vn = dac_v(code)
    return g * (vp - vn) * 1e3 + off


def run(body, tmp_path, name="s"):
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it and fails without it"
    f = tmp_path / (name + ".sp")
    f.write_text("* stand-in\n.param vdd=1.8\n.include %s\n%s" % (CELLS, body))
    r = subprocess.run(["ngspice", "-b", str(f)], capture_output=True, text=True, timeout=300,
                       cwd=tmp_path)
    return r.stdout


def group(follow, code, start_err_mv=8.0, phase="e"):
    levels = {s: dac_v(c) for s, c in th.bystander_codes(follow, code).items()
              if s in th.PHASES[phase]}
    return {"follow": follow, "phase": phase, "code": code, "levels": levels,
            "start_mv": true_mv(follow, code) + start_err_mv, "d0_mv": 30.0 / th.reach(1.0)}


def test_clock_deck_known_delays(tmp_path):
    got = th.parse_clock(run(th.clock_deck(), tmp_path, "clk"))
    assert got["e"] == pytest.approx(0.150, abs=0.002)
    assert got["o"] == pytest.approx(0.170, abs=0.002)         # not swapped with e


def test_search_on_stand_in(tmp_path):
    cases = [group("a", 40), group("b", -100, -12.0), group("e", 60, 5.0),
             group("a", -70, 6.0, phase="o")]
    text = run(th.search_deck(cases, 6, DELAYS), tmp_path)
    got = th.parse_search(text, len(cases))
    for k, g in enumerate(cases):
        assert got["thr_mv"][k] == pytest.approx(true_mv(g["follow"], g["code"]), abs=0.3), g
        th.check(g, {key: v[k] for key, v in got.items()})


def test_search_deck_places_steps_after_the_sampling_instant():
    g = group("a", 0)
    body = th.search_deck([g], 6, DELAYS)
    rate = [ln for ln in body.splitlines() if ln.startswith("vrate_0")][0]
    pts = rate.split("pwl(")[1].rstrip(")").split()
    first_on = float(pts[2][:-1])                    # the first step's window opens here (ns)
    assert first_on == pytest.approx(th.T_RISE_NS + 6 + DELAYS["e"] + th.WIN_NS[0])
    odd = th.search_deck([group("b", 0, phase="o")], 6, DELAYS)
    pts = [ln for ln in odd.splitlines() if ln.startswith("vrate_0")][0].split("pwl(")[1].split()
    assert float(pts[2][:-1]) == pytest.approx(th.T_RISE_NS + 6 + 0.5 + DELAYS["o"] + th.WIN_NS[0])
    assert " slicer_err" not in odd and "cko_0 qa_0 qb_0" in odd


def test_search_deck_refuses():
    with pytest.raises(ValueError):
        th.search_deck([group("a", 0)], 6, {"e": 0.15})                   # no odd delay
    with pytest.raises(ValueError):
        th.search_deck([group("a", 0)], 6, {"e": 0.15, "o": 0.7})         # over half a period
    with pytest.raises(ValueError):
        th.search_deck([dict(group("a", 0), phase="o", follow="e")], 6, DELAYS)
    with pytest.raises(ValueError):
        th.search_deck([group("a", 0)], 5, DELAYS)                        # too short a wait


def test_measure_at_codes_known(tmp_path):
    hdr = tmp_path / "header.spice"
    hdr.write_text("* stand-in header\n.param vdd=1.8\n")
    codes = {"cae": 40, "cbe": -41, "cao": -20, "cbo": 19, "ce": 60}
    got = th.measure_at_codes(hdr, CELLS, tmp_path / "run", 1.8, codes)
    assert set(got) == {"a_e", "b_e", "a_o", "b_o", "e"}
    for name, (s, c) in {"a_e": ("a", 40), "b_e": ("b", -41), "a_o": ("a", -20),
                         "b_o": ("b", 19), "e": ("e", 60)}.items():
        assert got[name] * 1e3 == pytest.approx(true_mv(s, c), abs=0.3), name


def test_measure_at_codes_refuses_bad_codes(tmp_path):
    hdr = tmp_path / "header.spice"
    hdr.write_text(".param vdd=1.8\n")
    good = {"cae": 40, "cbe": -41, "cao": -20, "cbo": 19, "ce": 60}
    for bad in ({k: v for k, v in good.items() if k != "cbo"}, dict(good, ce=128),
                dict(good, cae="40"), dict(good, cbe=True), [40, -41, -20, 19, 60]):
        with pytest.raises(ValueError):
            th.measure_at_codes(hdr, CELLS, tmp_path / "run", 1.8, bad)
    assert not (tmp_path / "run").exists()           # refused before any run


def test_lane_groups_mapping():
    lv = {c: dac_v(c) for c in (40, -41, -20, 19, 60)}
    gs = th.lane_groups({"cae": 40, "cbe": -41, "cao": -20, "cbo": 19, "ce": 60}, lv)
    assert (gs["a_e"]["phase"], gs["a_e"]["follow"], gs["a_e"]["code"]) == ("e", "a", 40)
    assert gs["a_e"]["levels"] == {"b": dac_v(-41), "e": dac_v(60)}
    assert gs["e"]["levels"] == {"a": dac_v(40), "b": dac_v(-41)}
    assert (gs["a_o"]["phase"], gs["a_o"]["code"]) == ("o", -20)
    assert gs["a_o"]["levels"] == {"b": dac_v(19)}          # the odd partner, not the even one
    assert gs["b_o"]["levels"] == {"a": dac_v(-20)}


CLK = "delay_e_ns = 1.39e-01\ndelay_o_ns = 1.41e-01\n"


def test_parse_clock():
    assert th.parse_clock(CLK) == {"e": pytest.approx(0.139), "o": pytest.approx(0.141)}


@pytest.mark.parametrize("edit", [lambda s: s.replace("delay_o_ns = 1.41e-01\n", ""),
                                  lambda s: s.replace("1.39e-01", "failed"),
                                  lambda s: s.replace("1.41e-01", "nan"),
                                  lambda s: s.replace("1.41e-01", "6.1e-01"),
                                  lambda s: s.replace("1.39e-01", "-1.0e-02")])
def test_parse_clock_refuses(edit):
    with pytest.raises(ValueError):
        th.parse_clock(edit(CLK))


TEXT = "".join("thr_g%d_mv = %g\ndriftp_g%d_mv = 0.01\ndriftn_g%d_mv = -0.02\n" % (k, 10 * k, k, k)
               for k in range(3))


def test_parse():
    got = th.parse_search(TEXT, 3)
    assert got["thr_mv"] == [0, 10, 20] and got["driftn_mv"] == [-0.02] * 3


@pytest.mark.parametrize("edit", [lambda s: s.replace("thr_g1_mv = 10\n", ""),
                                  lambda s: s.replace("thr_g2_mv = 20", "thr_g2_mv = failed"),
                                  lambda s: s.replace("driftp_g0_mv = 0.01", "driftp_g0_mv = nan")])
def test_parse_refuses(edit):
    with pytest.raises(ValueError):
        th.parse_search(edit(TEXT), 3)


def test_check_bracket_and_settling():
    g = group("a", 0)
    lim = 0.95 * th.reach(g["d0_mv"])
    th.check(g, {"thr_mv": g["start_mv"] + 0.5 * lim, "driftp_mv": 0.05, "driftn_mv": -0.05})
    th.check(g, {"thr_mv": g["start_mv"], "driftp_mv": 0.9, "driftn_mv": 0.85})   # common mode
    with pytest.raises(ValueError, match="not bracketed"):
        th.check(g, {"thr_mv": g["start_mv"] - lim, "driftp_mv": 0.0, "driftn_mv": 0.0})
    # the differential drift counts, whichever output moved
    with pytest.raises(ValueError, match="not settled"):
        th.check(g, {"thr_mv": g["start_mv"], "driftp_mv": 0.0, "driftn_mv": 0.55})
    with pytest.raises(ValueError, match="not settled"):
        th.check(g, {"thr_mv": g["start_mv"], "driftp_mv": 0.55, "driftn_mv": 0.0})


def test_settle_cycles():
    assert th.settle_cycles(8.33e-9) == 25          # ss_hot's tail: 3 x 8.33 ns
    assert th.settle_cycles(4.0e-9) == 12           # half the time constant, half the wait
    assert th.settle_cycles(1.0e-9) == th.DRIFT_CYC + 2  # never fewer than the drift needs
    with pytest.raises(ValueError):
        th.settle_cycles(0.0)


def test_fit_known_polynomial_and_residual():
    x = np.linspace(-0.5, 0.5, 9)
    y = 0.001 + 0.8 * x + 0.1 * x ** 3 - 0.3 * x ** 7
    p, r = th.fit(x, y)
    assert r < 1e-9
    assert np.polyval(p, 0.25) == pytest.approx(0.001 + 0.2 + 0.1 * 0.25 ** 3 - 0.3 * 0.25 ** 7)
    y2 = y.copy()
    y2[4] += 0.002
    assert th.fit(x, y2)[1] > 5e-4                  # an outlier shows in the residual
    p3, r3 = th.fit(x[::2], (0.001 + 0.8 * x + 0.1 * x ** 3)[::2], degree=3)
    assert r3 < 1e-12
    with pytest.raises(ValueError):
        th.fit(x[:8], y[:8])                        # not over-determined
    with pytest.raises(ValueError):
        th.fit(np.array([0, 0, 1, 2, 3, 4, 5, 6, 7.0]), y)   # two points at one voltage


def test_plan_covers_every_slicer_and_code():
    vp = np.array([dac_v(c)[0] for c in range(-128, 128)])
    vn = np.array([dac_v(c)[1] for c in range(-128, 128)])
    gs = th.plan(vp, vn)
    assert sorted((g["follow"], g["phase"], g["code"]) for g in gs) == sorted(
        (s, ph, c) for s, ph in (("a", "e"), ("a", "o"), ("e", "e")) for c in th.SEARCH_CODES)
    a127 = [g for g in gs if g["follow"] == "a" and g["code"] == 127 and g["phase"] == "e"][0]
    assert a127["start_mv"] == pytest.approx(0.85 * 0.0025 * 127.5 * 1e3)
    e0 = [g for g in gs if g["follow"] == "e" and g["code"] == -32][0]
    v = 0.0025 * -31.5
    assert e0["start_mv"] == pytest.approx(1e3 * 2.9 * v / (1 + abs(v) / 0.64))
    assert a127["levels"] == {"b": dac_v(-128), "e": dac_v(0)}
    a127o = [g for g in gs if g["follow"] == "a" and g["code"] == 127 and g["phase"] == "o"][0]
    assert a127o["levels"] == {"b": dac_v(-128)}             # no error slicer in the odd phase
    with pytest.raises(ValueError):
        th.plan(vp[:200], vn[:200])
