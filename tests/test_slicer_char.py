"""Tests of nattap.slicer_char: parsing, the deck's structure, and the
successive-approximation loop run on behavioural stand-ins of the cells."""

import shutil
import subprocess
from pathlib import Path

import pytest

from nattap import slicer_char as sc

ONE_SET = """
thr_a_v             =  2.940110e-03 from=  4.050000e-08 to=  4.850000e-08
thr_a_mv            =  2.94011e+00
thr_b_v             =  1.298830e-01 from=  6.450000e-08 to=  7.250000e-08
thr_b_mv            =  1.29883e+02
thr_e_v             =  -2.979350e-01 from=  8.850000e-08 to=  9.650000e-08
thr_e_mv            =  -2.97935e+02
"""


def test_parse_one_set():
    got = sc.parse_thresholds(ONE_SET)
    assert got == pytest.approx({"thr_a_mv": 2.94011, "thr_b_mv": 129.883,
                                 "thr_e_mv": -297.935})


def test_parse_several_sets():
    text = "\n".join("thr_%s_mv_%d = %g" % (s, k, 10 * k + i)
                     for k in range(3) for i, s in enumerate("abe"))
    got = sc.parse_thresholds(text, n=3)
    assert got["thr_a_mv"] == [0, 10, 20]
    assert got["thr_e_mv"] == [2, 12, 22]


def test_parse_missing_line():
    text = ONE_SET.replace("thr_b_mv            =  1.29883e+02\n", "")
    with pytest.raises(ValueError, match="thr_b_mv missing"):
        sc.parse_thresholds(text)


def test_parse_failed_measure():
    # ngspice prints "failed" for a measure it could not make
    text = ONE_SET.replace("-2.97935e+02", "failed")
    with pytest.raises(ValueError, match="thr_e_mv is not a number"):
        sc.parse_thresholds(text)


def test_parse_garbled_number():
    text = ONE_SET.replace("2.94011e+00", "2.94.011e+00")
    with pytest.raises(ValueError, match="thr_a_mv is not a number"):
        sc.parse_thresholds(text)


def test_parse_nan():
    text = ONE_SET.replace("2.94011e+00", "nan")
    with pytest.raises(ValueError, match="thr_a_mv is not finite"):
        sc.parse_thresholds(text)


def test_code_bits_twos_complement():
    assert sc.code_bits(0) == [0] * 8
    assert sc.code_bits(-1) == [1] * 8
    assert sc.code_bits(-128) == [0] * 7 + [1]
    assert sc.code_bits(127) == [1] * 7 + [0]
    assert sc.code_bits(5) == [1, 0, 1, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        sc.code_bits(128)


def test_deck_structure():
    deck = sc.threshold_deck([0, 10], [-5, 20], 3)
    assert deck.count(" slicer_pair") == 1
    assert deck.count(" slicer_err") == 1
    assert deck.count(" thdac") == 3
    assert ".include" not in deck and ".lib" not in deck
    for s in "abe":
        for k in range(2):
            assert ".meas tran thr_%s_mv_%d " % (s, k) in deck
    assert deck.rstrip().endswith(".end")


def test_deck_rejects_bad_lists():
    with pytest.raises(ValueError):
        sc.threshold_deck([0, 1], [0, 1, 2], 0)
    with pytest.raises(ValueError):
        sc.threshold_deck(0, 0, 200)


def test_steps_reach_and_resolution():
    d = sc.steps_mv()
    assert sum(d[:sc.NSTEP]) > 1400         # reaches a threshold 1.4 V away (B at -0.45 V, then E at +0.9 V)
    assert d[sc.NSTEP - 1] < 0.2           # last step under 0.2 mV


# Behavioural stand-ins of the cells (tests/cases/char_standin_cells.sp): a linear DAC with an RC
# output, comparators whose threshold is known, thr = G * (v(tp) - v(tn)) + offset, and a clkbuf
# that delays ckp by 150 ps onto ck_e.
CELLS = Path(__file__).resolve().parent / "cases" / "char_standin_cells.sp"


def test_deck_on_stand_in(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it and fails without it"
    codes_a, codes_b, code_e = [40, -100], [-40, 0], [60, -20]
    deck = "* stand-in\n.param vdd=1.8\n.include %s\n" % CELLS + sc.threshold_deck(codes_a, codes_b, code_e)
    f = tmp_path / "standin.sp"
    f.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(f)], capture_output=True, text=True,
                       timeout=120, cwd=tmp_path)
    got = sc.parse_thresholds(r.stdout, n=2)
    drift = sc.parse_drift(r.stdout, n=2)
    assert sc.check_drift(drift) < 0.01             # the stand-in DAC settles in a few ns

    def thr(g, off, c):
        return 1e3 * (g * 2 * 0.00125 * (c + 0.5) + off)
    for k in range(2):
        assert got["thr_a_mv"][k] == pytest.approx(thr(0.6, 0.004, codes_a[k]), abs=0.3)
        assert got["thr_b_mv"][k] == pytest.approx(thr(0.6, -0.003, codes_b[k]), abs=0.3)
        assert got["thr_e_mv"][k] == pytest.approx(thr(2.4, 0.001, code_e[k]), abs=0.3)


def test_step_gate_follows_the_clock():
    deck = sc.threshold_deck(0, 0, 0)
    assert "xclk ckp ckn ck_e ck_o ck_d vdd_clk 0 clkbuf" in deck
    assert "xpair yp yn tap tan tbp tbn ck_e qa qb vdd_slc 0 slicer_pair" in deck
    for i, w in enumerate(sc.WIN_NS):
        assert "tgd%d gl%d 0 gw%d 0 z0=50 td=%gn" % (i, i, i, w) in deck
    assert "rck ck_src ck 50" not in deck            # no clock straight onto the slicers


DRIFT = "".join("drift%s_%s_mv_%d = %g\n" % (side, s, k, 0.01 * (k + 1))
                for s in "abe" for side in "pn" for k in range(2))


def test_parse_and_check_drift():
    d = sc.parse_drift(DRIFT, n=2)
    assert d["driftp_a_mv"] == [0.01, 0.02] and d["driftn_e_mv"] == [0.01, 0.02]
    assert sc.check_drift(d) == pytest.approx(0.0)          # p and n moved together: settled
    # common mode alone passes; a differential drift fails on either output and in either set
    cm = {kk: [x + 0.5 for x in v] for kk, v in d.items()}
    assert sc.check_drift(cm) == pytest.approx(0.0)
    for key in ("driftp_b_mv", "driftn_b_mv"):
        for k in (0, 1):
            bad = {kk: list(v) for kk, v in d.items()}
            bad[key][k] += 0.15
            with pytest.raises(ValueError, match="slicer B's DAC in set %d" % k):
                sc.check_drift(bad)


@pytest.mark.parametrize("edit", [lambda s: s.replace("driftn_e_mv_1 = 0.02\n", ""),
                                  lambda s: s.replace("driftp_a_mv_0 = 0.01", "driftp_a_mv_0 = failed"),
                                  lambda s: s.replace("driftp_b_mv_1 = 0.02", "driftp_b_mv_1 = inf")])
def test_parse_drift_refuses(edit):
    with pytest.raises(ValueError):
        sc.parse_drift(edit(DRIFT), n=2)


def test_settle_covers_the_slowest_dac():
    # a full-scale code step settles to 0.1 mV in 76 ns at ss_hot: slicer A's fine steps (the
    # last 8 of its 17) start after that
    assert sc.SETTLE_CYC + sc.NSTEP - 8 > 76


def test_committed_bench_is_generated():
    bench = Path(__file__).resolve().parent.parent / "benches" / "slicer_thr.sp"
    assert bench.read_text() == sc.bench_deck(), \
        "benches/slicer_thr.sp differs from nattap.slicer_char.bench_deck (python3 -m nattap.slicer_char)"
