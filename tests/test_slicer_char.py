"""Tests of nattap.slicer_char: parsing, the deck's structure, and the
successive-approximation loop run on behavioural stand-ins of the cells."""

import shutil
import subprocess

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


# Behavioural stand-ins of the three cells: a linear DAC and a comparator
# whose threshold is known, thr = G * (v(tp) - v(tn)) + offset.
STAND_IN = """
.subckt thdac code0 code1 code2 code3 code4 code5 code6 code7 outp outn vdd_dac vss
b1 outp vss v = '1.3 + 0.0025*((v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)+64*v(code6)-128*v(code7))/{vdd}+0.5)'
b2 outn vss v = '1.3 - 0.0025*((v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)+64*v(code6)-128*v(code7))/{vdd}+0.5)'
.ends
.subckt stand_cmp inp inn tp tn q vdd vss params: g=0.6 off=0
b1 q vss v = '{vdd}/2*(1+tanh(2e4*(v(inp)-v(inn)-{g}*(v(tp)-v(tn))-{off})))'
.ends
.subckt slicer_pair inp inn tap tan tbp tbn ck qa qb vdd_slc vss
xa inp inn tap tan qa vdd_slc vss stand_cmp g=0.6 off=0.004
xb inp inn tbp tbn qb vdd_slc vss stand_cmp g=0.6 off=-0.003
.ends
.subckt slicer_err inp inn tp tn ck e vdd_slc vss
xe inp inn tp tn e vdd_slc vss stand_cmp g=1.2 off=0.001
.ends
.param vdd=1.8
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
def test_deck_on_stand_in(tmp_path):
    codes_a, codes_b, code_e = [40, -100], [-40, 0], [60, -20]
    deck = "* stand-in\n" + STAND_IN + sc.threshold_deck(codes_a, codes_b, code_e)
    f = tmp_path / "standin.sp"
    f.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(f)], capture_output=True, text=True,
                       timeout=30, cwd=tmp_path)
    got = sc.parse_thresholds(r.stdout, n=2)

    def thr(g, off, c):
        return 1e3 * (g * 2 * 0.0025 * (c + 0.5) + off)
    for k in range(2):
        assert got["thr_a_mv"][k] == pytest.approx(thr(0.6, 0.004, codes_a[k]), abs=0.3)
        assert got["thr_b_mv"][k] == pytest.approx(thr(0.6, -0.003, codes_b[k]), abs=0.3)
        assert got["thr_e_mv"][k] == pytest.approx(thr(1.2, 0.001, code_e[k]), abs=0.3)
