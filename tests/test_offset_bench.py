"""Bench offset's figures (nattap.offset_bench) on a hand-made run output with known answers
(tests/cases/offset_run.log, its values in its comments), worsts picked in both orders, and
missing or garbled inputs that must fail."""
import subprocess
import sys
from pathlib import Path

import pytest

from nattap import offset_bench as ob

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "offset_run.log"


def test_residual_worst_by_magnitude_in_both_orders():
    assert ob.residual([-9.0], [7.0]) == 9.0
    assert ob.residual([7.0], [-9.0]) == 9.0
    assert ob.residual([7.0, -9.0], []) == 9.0
    assert ob.residual([-9.0, 7.0], []) == 9.0
    assert ob.residual([1.0, 2.0], [-0.5, 12.5]) == 12.5


def test_residual_refuses_missing_or_garbled_values():
    with pytest.raises(ob.OffsetError):
        ob.residual([], [])
    with pytest.raises(ob.OffsetError):
        ob.residual([1.0, float("nan")], [2.0])
    with pytest.raises(ob.OffsetError):
        ob.residual([1.0, None], [2.0])


def test_top_residual_takes_off_the_nominal_transfer():
    # T(trim + n) = 290, nominal T(n) - T(0) = 285 - 1.5: residual 6.5 (not 290 - 285 = 5)
    assert ob.residuals(2.0, 290.0, 1.5, 285.0) == (2.0, 6.5)
    # B at trim - n: T(trim - n) = -280, nominal T(-n) - T(0) = -284 - 1.5: residual 5.5
    assert ob.residuals(2.0, -280.0, 1.5, -284.0) == (2.0, 5.5)


def test_step_is_gain_times_dac_step_worst_in_both_orders():
    # DAC steps 4, 6, 4 mV over 14 mV; thresholds 0 -> 7 mV: gain 0.5, largest step 3
    s, g = ob.step_max([0.0, 4.0, 10.0, 14.0], 0.0, 7.0)
    assert g == pytest.approx(0.5) and s == pytest.approx(3.0)
    s2, _ = ob.step_max([0.0, 6.0, 10.0, 14.0], 0.0, 7.0)
    s3, _ = ob.step_max([0.0, 4.0, 8.0, 14.0], 0.0, 7.0)
    assert s2 == pytest.approx(3.0) and s3 == pytest.approx(3.0)


def test_step_of_b_runs_from_trim_minus_n_up():
    # B's range from trim - n (threshold -10) up to the trim (2): gain 12/24 = 0.5, largest step 4
    s, g = ob.step_max([0.0, 8.0, 12.0, 16.0, 24.0], -10.0, 2.0)
    assert g == pytest.approx(0.5) and s == pytest.approx(4.0)
    # the thresholds taken in A's order (trim first) give a falling gain: refused
    with pytest.raises(ob.OffsetError):
        ob.step_max([0.0, 8.0, 12.0, 16.0, 24.0], 2.0, -10.0)


def test_step_refuses_a_falling_or_short_profile():
    with pytest.raises(ob.OffsetError):
        ob.step_max([0.0], 0.0, 1.0)
    with pytest.raises(ob.OffsetError):
        ob.step_max([5.0, 0.0], 0.0, 1.0)
    with pytest.raises(ob.OffsetError):
        ob.step_max([0.0, 5.0], 1.0, 0.0)


def test_figures_of_the_case_run():
    f = ob.figures(CASE.read_text())
    assert f["res_ae_0_mv"] == -9.0 and f["res_ae_top_mv"] == -9.0
    assert f["res_be_0_mv"] == 7.0 and f["res_be_top_mv"] == 5.0
    assert f["res_bo_0_mv"] == -1.0 and f["res_bo_top_mv"] == -1.0
    assert f["res_e_top_mv"] == 6.0
    assert f["residual_mv"] == 9.0
    assert f["step_ae_mv"] == pytest.approx(6.0)
    assert f["step_be_mv"] == pytest.approx(3.0)
    assert f["gain_be"] == pytest.approx(0.6)
    assert f["step_ao_mv"] == pytest.approx(5.0)
    assert f["step_bo_mv"] == pytest.approx(3.0)
    assert f["step_max_mv"] == pytest.approx(6.0)
    assert (f["trim_ae"], f["trim_e"], f["n_e"]) == (3, -7, 2)


def _edit(old, new):
    text = CASE.read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old,new", [
    ("of_t0_1 = 7\n", ""),                       # a threshold missing
    ("of_tt_2 = 22\n", "of_tt_2 = 2x2\n"),       # garbled
    ("of_done = 1\n", ""),                       # the deck did not finish
    ("of_fail_3 = 0\n", "of_fail_3 = 1\n"),      # a trim range failure
    ("ofdac 3 ", "ofdac 7 "),                    # the DAC profile out of order
    ("ofdac 4 18 30 8 13\n", ""),                # the DAC profile one code short
    ("ofdac 2 8 20 0 7\n", "ofdac 2 8 20 0\n"),  # a column missing
    ("of_side_1 = -1\n", "of_side_1 = 1\n"),     # B measured at trim + n, not where the lane uses it
    ("of_side_0 = 1\n", "of_side_0 = -1\n"),     # A measured at trim - n
    ("of_side_4 = 1\n", ""),                     # a side missing
    ("of_tt_1 = -5\n", "of_tt_1 = 17\n"),        # B's top point above its trim: not trim - n
    # the control script went on past a failed line (ngspice's own messages)
    ("of_done = 1\n", "Error getting index.\nof_done = 1\n"),
    ("of_done = 1\n", "PPerror: syntax error in line segment\nof_done = 1\n"),
    ("of_done = 1\n", "Warning from checkvalid: vector sk_x is not available or has zero length.\n"
                     "of_done = 1\n"),
])
def test_missing_or_garbled_input_fails(old, new):
    with pytest.raises(ob.OffsetError):
        ob.figures(_edit(old, new))


def test_command_exits_nonzero_on_a_garbled_run(tmp_path):
    bad = tmp_path / "run.log"
    bad.write_text(_edit("of_tt_2 = 22\n", "of_tt_2 = nan\n"))
    p = subprocess.run([sys.executable, "-m", "nattap.offset_bench", str(bad)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "residual_mv" not in p.stdout
    # the case's figures are whole, but the run read no nominal block and has no netlist beside
    # it: nothing is printed (tests/test_offset_nominal.py passes the case once checked)
    whole = tmp_path / "whole"
    whole.mkdir()
    (whole / "run.log").write_text(CASE.read_text())
    p = subprocess.run([sys.executable, "-m", "nattap.offset_bench", str(whole / "run.log")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and "residual_mv" not in p.stdout
