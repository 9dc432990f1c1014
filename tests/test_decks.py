"""Tests of nattap.decks: DAC code bits, the pulse source, and the bench's clock and codes."""
import pytest

from nattap import decks


def test_code_bits_twos_complement():
    assert decks.code_bits(0) == [0] * 8
    assert decks.code_bits(1) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert decks.code_bits(-1) == [1] * 8
    assert decks.code_bits(-128) == [0] * 7 + [1]
    assert decks.code_bits(127) == [1] * 7 + [0]
    with pytest.raises(ValueError):
        decks.code_bits(128)
    with pytest.raises(ValueError):
        decks.code_bits(-129)


def test_pulse_pwl_levels_and_edges():
    p, n = decks.pulse_pwl(10e-9, 1.0)
    # zero differential before the pulse, +1.0 V open-circuit differential during it
    d = {round(t * 1e12, 3): vp - vn for (t, vp), (_, vn) in zip(p, n)}
    assert d[0.0] == 0 and d[10000.0] == 0
    tr = decks.T2080_TX / 0.6
    assert d[round((10e-9 + tr) * 1e12, 3)] == pytest.approx(1.0)
    assert d[round((10e-9 + decks.UI + tr) * 1e12, 3)] == pytest.approx(0.0)
    assert all(abs((vp + vn) / 2 - decks.TX_VCM) < 1e-12 for (_, vp), (_, vn) in zip(p, n))


def test_bench_codes_and_clock():
    st = {"ctle_code": 5, "dac": {"cae": 3, "cbe": -3, "cao": 0, "cbo": -128, "ce": 127}}
    p, n = decks.pulse_pwl(10e-9, 1.0)
    b = decks.bench(p, n, st, 1.25e-9, 20e-9)
    assert "vctle_c0 ctle_c0 0 dc {vdd}" in b and "vctle_c1 ctle_c1 0 dc 0" in b
    assert "vctle_c2 ctle_c2 0 dc {vdd}" in b
    assert "vcae0 cae0 0 dc {vdd}" in b and "vcae2 cae2 0 dc 0" in b
    assert "vcbe7 cbe7 0 dc {vdd}" in b and "vce7 ce7 0 dc 0" in b
    # the clock's rising midpoint at 1.25 ns: delay = 1.25 ns - half the 0-100 % edge
    tr = decks.T2080_CK / 0.6
    assert f"{1.25e-9 - tr / 2:.6e}" in b
    assert "rx_lane" in b and ".tran" in b
    f = decks.bench(p, n, st, 1.25e-9, 20e-9, clock=False, front_only=True)
    assert "rx_front" in f and "vckp ckps 0 dc 0" in f
