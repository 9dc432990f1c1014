"""nattap.lane.err_step_at: E's local step from its table, the unit of row lane_err_thr_diff."""
import numpy as np
import pytest

from nattap.lane import LaneError, err_step_at


def _table(step_low, step_high, split=0):
    """thr(code) rising by step_low a code below `split` and step_high above it, index code + 128."""
    codes = np.arange(-128, 128)
    return np.where(codes < split, step_low * (codes - split), step_high * (codes - split)) + 0.1


def test_step_known_answer_and_local():
    t = _table(0.004, 0.008, split=0)
    assert err_step_at(t, 40) == pytest.approx(0.008)          # the steps above 0, not the mean
    assert err_step_at(t, -40) == pytest.approx(0.004)
    assert err_step_at(t, 0) == pytest.approx(0.006)           # half of each


def test_step_clipped_at_the_ends():
    t = _table(0.005, 0.005)
    assert err_step_at(t, 127) == pytest.approx(0.005)
    assert err_step_at(t, -128) == pytest.approx(0.005)


def test_step_falling_or_flat_table_fails():
    with pytest.raises(LaneError):
        err_step_at(-_table(0.005, 0.005), 10)
    with pytest.raises(LaneError):
        err_step_at(np.zeros(256), 10)
