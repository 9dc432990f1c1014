"""The lane's mode on the second (20 dB) channel (plan revision 8): the channel option reaches the
budget's pulse, the transistor deck and the AMI eye, and the 20 dB pulse's h1/h0 is the one the
plan states (the model's pulse at tt, CTLE code 7, FIR (0, 1, 0), at the budget's eye centre: 0.185
against 0.040 at 16 dB; at the pulse's peak, as here, 0.159 against 0.016)."""
from pathlib import Path

import numpy as np
import pytest

from budget.pulse import SO_PATH, board_pulses
from nattap import decks
from nattap.lane import pulse_cursors

ROOT = Path(__file__).resolve().parents[1]
CH16 = ROOT / "channel" / "channel.sp"
CH20 = ROOT / "channel" / "channel_20db.sp"
TT = ROOT / "model" / "params" / "tt.json"


def _h1_ratio(channel, tmp_path):
    """h1/h0 of the board-tool pulse at y (code 7, FIR (0, 1, 0)) at its own peak's sample."""
    assert SO_PATH.is_file(), f"{SO_PATH} is missing: make -C model"
    bp = board_pulses(TT, codes=(7,), workdir=tmp_path, channel=channel)
    y = bp.y[7]
    i0 = int(np.argmax(y))
    cur, main = pulse_cursors(bp, 7, bp.t[i0])
    return cur[main + 1] / cur[main], cur[main], bp


def test_the_20db_pulse_carries_a_real_h1(tmp_path):
    r20, h0_20, bp20 = _h1_ratio(CH20, tmp_path / "c20")
    r16, h0_16, bp16 = _h1_ratio(CH16, tmp_path / "c16")
    # at the pulse's peak: 0.159 and 0.016 (a factor of 2 either way fails the 20 dB band)
    assert 0.13 < r20 < 0.21, r20
    assert 0.0 < r16 < 0.06, r16
    assert h0_20 < 0.85 * h0_16          # 4 dB more loss lowers the main cursor
    # 2.4 ns more channel delay moves the pulse's peak by as much
    dt_peak = bp20.t[np.argmax(bp20.y[7])] - bp16.t[np.argmax(bp16.y[7])]
    assert 2.2e-9 < dt_peak < 2.7e-9, dt_peak


def test_budget_pulse_refuses_a_missing_channel(tmp_path):
    from budget import BudgetError
    with pytest.raises(BudgetError, match="missing"):
        board_pulses(TT, codes=(7,), workdir=tmp_path, channel=tmp_path / "nochannel.sp")


def test_deck_head_includes_the_channel_it_is_given(tmp_path):
    h16 = decks.head("h.spice", "n.spice")
    h20 = decks.head("h.spice", "n.spice", channel=CH20)
    assert f".include {CH16}" in h16 and "channel_20db" not in h16
    assert f".include {CH20}" in h20 and f".include {CH16}\n" not in h20 + "\n"
    # a block deck without the top level includes no channel
    assert "channel" not in decks.head("h.spice", "n.spice", top=False, channel=CH20)
    with pytest.raises(FileNotFoundError):
        decks.head("h.spice", "n.spice", channel=tmp_path / "nochannel.sp")
