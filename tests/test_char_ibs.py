"""Tests of nattap.char.ibs: capacitance from an admittance, the .ibs reader and the compare."""
import math

import numpy as np
import pytest

from nattap.char import ibs

IBS = """[IBIS Ver]   5.0
[Component]  nattap_rx
| pin model
[Model]      nattap_rx_in
Model_type   Input
C_comp       200.0fF   210.0fF   190.0fF
[Rgnd]       90.0      104.4     76.5
[Rpower]     112.5     130.5     95.6
"""


def test_c_comp_known():
    f = np.logspace(7, 10.3, 70)
    y = 1 / 50.0 + 2j * math.pi * f * 195e-15
    assert ibs.c_comp(f, y) == pytest.approx(195e-15, rel=1e-6)


def test_read_ibs():
    d = ibs.read_ibs(IBS)
    assert d["c_comp"] == pytest.approx([200e-15, 210e-15, 190e-15])
    assert d["r_term"][0] == pytest.approx(90 * 112.5 / 202.5)        # 50 ohm


@pytest.mark.parametrize("cut", ["C_comp", "[Rgnd]", "[Rpower]"])
def test_read_ibs_missing(cut):
    text = "\n".join(l for l in IBS.splitlines() if not l.startswith(cut))
    with pytest.raises(ValueError):
        ibs.read_ibs(text)


def test_read_ibs_garbled():
    with pytest.raises(ValueError):
        ibs.read_ibs(IBS.replace("200.0fF", "2x0fF"))


def test_compare_columns():
    d = ibs.read_ibs(IBS)
    tt = ibs.compare(d, "tt", 190e-15, 50.0)
    assert tt["column"] == "typ"
    assert tt["c_err_pct"] == pytest.approx(100 * 10 / 190)
    assert tt["r_err_pct"] == pytest.approx(0.0, abs=1e-9)
    hot = ibs.compare(d, "ss_hot", 210e-15, 58.0)
    assert hot["column"] == "min" and hot["c_err_pct"] == pytest.approx(0.0, abs=1e-9)
    span = ibs.compare(d, "ss_cold", 205e-15, 70.0)
    assert span["c_err_pct"] == 0.0 and span["r_err_pct"] > 0


def test_parse_bench_output():
    got = ibs.parse_ibs("ibs_vcm_v = 1.25\nrl = 5.0190e+01\n")
    assert got == {"vcm_v": 1.25, "r_leg_ohm": pytest.approx(50.19)}
    with pytest.raises(ValueError):
        ibs.parse_ibs("ibs_vcm_v = 1.25\n")


CLAMPS = """[Model]         nattap_rx
Model_type      Input
| variable  typ           min           max
C_comp      200.0fF       190.0fF       215.0fF
[GND Clamp]
| voltage   I(typ)         I(min)         I(max)
-0.5      -5.0mA         -4.0mA         -6.0mA
0         0.0mA          0.0mA          0.0mA
0.5       5.0mA          4.0mA          6.0mA
[POWER Clamp]
| voltage (vdd - pin)   I(typ)         I(min)         I(max)
-0.5      5.0mA          4.0mA          6.0mA
0.5       -5.0mA         -4.0mA         -6.0mA
[End]
"""


def test_read_ibs_clamp_tables():
    # each table 100 ohm in typ (125 min, 83.3 max): Thevenin 50 / 62.5 / 41.67 ohm
    d = ibs.read_ibs(CLAMPS)
    assert d["r_term"] == pytest.approx([50.0, 62.5, 100 / 2.4], rel=1e-9)
    assert d["c_comp"] == pytest.approx([200e-15, 190e-15, 215e-15])


def test_compare_c_nearer_of_min_max():
    d = ibs.read_ibs(CLAMPS)
    assert ibs.compare(d, "ss_hot", 215e-15, 62.5)["c_err_pct"] == pytest.approx(0.0, abs=1e-9)
    ff = ibs.compare(d, "ff_cold", 190e-15, 41.0)
    assert ff["c_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert ff["r_err_pct"] == pytest.approx(100 * (100 / 2.4 - 41.0) / 41.0)


def test_read_ibs_clamp_garbled():
    with pytest.raises(ValueError):
        ibs.read_ibs(CLAMPS.replace("-4.0mA", "-4.0.0mA"))
    with pytest.raises(ValueError):
        ibs.read_ibs(CLAMPS.replace("[POWER Clamp]", "[Other]"))
