"""Tests of nattap.spice: a run that works, runs that must fail, and reading measures."""
import pytest

from nattap import spice


def test_run_rc_and_measure(tmp_path):
    deck = "\n".join(["* rc", "v1 a 0 pulse(0 1 0 1p 1p 1 2)", "r1 a b 1k", "c1 b 0 1n",
                      ".tran 1n 5u", ".meas tran vb find v(b) at=1u", ".end"])
    log, raw = spice.run(deck, tmp_path, "rc", raw=False)      # .meas prints without -r
    assert raw is None
    m = spice.measures(log, ["vb"])
    assert m["vb"] == pytest.approx(1 - 2.718281828 ** -1, abs=5e-3)
    _, raw = spice.run(deck, tmp_path, "rc_raw")
    assert raw.stat().st_size > 0


def test_run_failure_raises(tmp_path):
    deck = "* bad\nx1 a 0 nosuchsubckt\n.tran 1n 1u\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "bad")


def test_measures_missing_or_garbled():
    with pytest.raises(spice.SpiceError):
        spice.measures("foo = 1\n", ["bar"])
    with pytest.raises(spice.SpiceError):
        spice.measures("bar = 1.2.3e\n", ["bar"])
    assert spice.measures("  bar =  -2.5e-3\n", ["bar"])["bar"] == -2.5e-3


def test_analysis_seconds_known_and_missing():
    assert spice.analysis_seconds("x\nTotal analysis time (seconds) = 573.314\n") == 573.314
    with pytest.raises(spice.SpiceError):
        spice.analysis_seconds("Total elapsed time (seconds) = 2.0\n")
