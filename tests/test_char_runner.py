"""The characterisation's parser of echoed ngspice figures (nattap.char.runner.number, echoed)."""
import pytest

from nattap.char.runner import echoed, number

TEXT = "  ctle_ocm_v = 1.3264\nrl = 2.5e+03\nbad = 1.32.64\nhuge = inf\nnone = nan\n"


def test_known_answers():
    assert echoed(TEXT, "ctle_ocm_v", "CTLE") == pytest.approx(1.3264)
    assert echoed(TEXT, "rl", "ibs") == pytest.approx(2500.0)
    assert number("-4.5e-3", "x", "w") == pytest.approx(-4.5e-3)


def test_name_is_matched_whole_and_literally():
    # "l" must not read rl's line, nor a regex wildcard another name's
    with pytest.raises(ValueError, match="l missing"):
        echoed(TEXT, "l", "ibs")
    with pytest.raises(ValueError, match="missing"):
        echoed(TEXT, "ctle.ocm_v", "CTLE")


@pytest.mark.parametrize("name, msg", [("absent", "absent missing from the ngspice output"),
                                       ("bad", "bad is not a number"),
                                       ("huge", "huge is not finite"),
                                       ("none", "none is not finite")])
def test_missing_garbled_or_not_finite_fail(name, msg):
    with pytest.raises(ValueError, match="^CTLE: " + msg):
        echoed(TEXT, name, "CTLE")


def test_number_of_nothing_fails():
    with pytest.raises(ValueError, match="threshold search: thr_g0_mv missing"):
        number(None, "thr_g0_mv", "threshold search")
