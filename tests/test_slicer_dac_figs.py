"""Bench slicer_dac's figures (benches/slicer_dac_figs.inc), run by ngspice on transfers of known
steps (tests/cases/slicer_dac_dnl_*.sp; no kit models): the DNL in LSB against hand figures, the
worst of a long and a short step in either order, and transfers that must stop the run."""
import re

import pytest

from test_offset_search import figures, run_case   # the same ngspice case runner


def dnl(steps_mv):
    """Hand figure: 255 steps of 4 mV but those given; the worst |step / mean - 1|."""
    st = [4.0] * 255
    for i, mv in steps_mv:
        st[i] = mv
    mean = sum(st) / 255
    return max(max(st) / mean - 1, 1 - min(st) / mean), mean, min(st), max(st)


@pytest.mark.parametrize("case, steps", [
    ("slicer_dac_dnl_hi", [(123, 10.0)]),
    ("slicer_dac_dnl_lo", [(119, 0.5)]),
    ("slicer_dac_dnl_both", [(119, 0.5), (187, 10.0)]),
    ("slicer_dac_dnl_both_swapped", [(119, 10.0), (187, 0.5)]),
])
def test_dnl_known_answers(case, steps):
    rc, out = run_case(case + ".sp")
    assert rc == 0, out[-2000:]
    f = figures(out)
    want, mean, lo, hi = dnl(steps)
    assert f["dac_dnl_lsb"] == pytest.approx(want, abs=1e-4)
    assert f["dac_step_mv"] == pytest.approx(mean, abs=1e-4)
    assert f["dac_step_min_mv"] == pytest.approx(lo, abs=1e-4)
    assert f["dac_step_max_mv"] == pytest.approx(hi, abs=1e-4)


def test_long_step_is_worse_than_short_in_both_orders():
    a = figures(run_case("slicer_dac_dnl_both.sp")[1])["dac_dnl_lsb"]
    b = figures(run_case("slicer_dac_dnl_both_swapped.sp")[1])["dac_dnl_lsb"]
    assert a == pytest.approx(b, abs=1e-6)        # the same steps, either order
    assert a > 1.4                                  # the 10 mV step (1.49 LSB), not the 0.5 mV one


def test_hand_figures_catch_a_factor_of_two():
    assert dnl([(123, 10.0)])[0] == pytest.approx(10.0 / (4.0 + 6.0 / 255) - 1, rel=1e-9)
    assert dnl([(123, 8.0)])[0] < 1.0 < dnl([(123, 10.0)])[0]


@pytest.mark.parametrize("case", ["slicer_dac_dnl_short", "slicer_dac_dnl_falling"])
def test_garbled_transfer_stops_the_run(case):
    rc, out = run_case(case + ".sp")
    assert rc != 0, out[-2000:]
    assert "error: slicer_dac_figs" in out
    assert not re.search(r"^dac_dnl_lsb = ", out, re.M)
