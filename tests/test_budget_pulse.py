"""Known answers of budget.pulse: the parameter table, the board-tool .ac (ngspice), the pulse, the
FIR, the stream's wave and the table's "pulse" section."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from budget import BudgetError
from budget.pulse import (SPB, ac_deck, board_pulses, cursors_for_params, load_params, pad_pulse,
                          shaped, stream_wave, through, transfer)
from nattap.tx import fir_levels

CASE = Path(__file__).resolve().parent / "cases" / "budget_params.json"
UI = 500e-12
DT = UI / SPB


# ---- the parameter table

def _write(tmp_path, d, name="t.json"):
    p = tmp_path / name
    p.write_text(json.dumps(d))
    return p


def test_load_params_reads_the_case():
    p = load_params(CASE)
    assert p["corner"] == "tt" and p["ui_s"] == 5e-10
    assert p["thr_v"].shape == (5, 256) and p["thr_v"][0, 128] == pytest.approx(0.002)
    assert p["ctle"][3]["zeros"][0] == pytest.approx(complex(-2 * math.pi * 0.75e9, 0))
    assert p["ibs"]["r_leg_ohm"] == 50.0 and p["step_ratio"] == 2.0
    assert p["residual_v"] == 0.008 and p["residual_sigma_v"] == 0.0025 and p["residual_samples"] == 32


@pytest.mark.parametrize("edit, key", [
    (lambda d: d["ibs"].pop("c_comp_f"), "c_comp_f"),
    (lambda d: d.pop("step_ratio"), "step_ratio"),
    (lambda d: d["decision"].update(tau_s="fast"), "tau_s"),
    (lambda d: d["decision"].update(tau_s=float("nan")), "tau_s"),
    (lambda d: d["ctle"]["codes"].pop(), "ctle.codes"),
    (lambda d: d["ctle"]["codes"][2].update(code=5), "ctle.codes[2]"),
    (lambda d: d["ctle"]["codes"][1]["poles"].append([1e9, 0.0]), "left half plane"),
    (lambda d: d["slicers"]["thr_v"][4].pop(), "thr_v"),
    (lambda d: d["slicers"]["thr_v"][1].__setitem__(10, 5.0), "does not rise"),
    (lambda d: d["slicers"].update(order=["a_e", "a_o", "b_e", "b_o", "e"]), "order"),
    (lambda d: d["clock"].pop("delay_odd_s"), "delay_odd_s"),
    (lambda d: d["slicers"].pop("residual_v"), "residual_v"),
    (lambda d: d["slicers"].update(residual_v=-0.001), "residual_v must be >= 0"),
    (lambda d: d["slicers"].update(residual_v="8 mV"), "residual_v"),
    (lambda d: d["slicers"].pop("residual_sigma_v"), "residual_sigma_v"),
    (lambda d: d["slicers"].pop("residual_samples"), "residual_samples"),
    (lambda d: d["slicers"].update(residual_samples=0), "residual_samples"),
    (lambda d: d["slicers"].update(residual_samples=True), "residual_samples")])
def test_load_params_names_what_is_wrong(tmp_path, edit, key):
    d = json.loads(CASE.read_text())
    edit(d)
    with pytest.raises(BudgetError, match=key.replace("[", r"\[").replace("]", r"\]")):
        load_params(_write(tmp_path, d))


def test_load_params_missing_or_garbled_file(tmp_path):
    with pytest.raises(BudgetError, match="no such"):
        load_params(tmp_path / "none.json")
    bad = tmp_path / "cut.json"
    bad.write_text(CASE.read_text()[:500])
    with pytest.raises(BudgetError, match="JSON"):
        load_params(bad)


# ---- the board-tool .ac

def test_ac_deck_holds_the_path():
    deck = ac_deck(2e-13, 50.0)
    for line in ("rsp sp txp 50", "ctxp txp 0 2e-13", "cacp rxp padp 1e-07", "ccp padp 0 2e-13",
                 "rtp padp vcm 50", "vsn sn 0 dc 0 ac 1 180", ".save v(padp) v(padn)"):
        assert line in deck
    with pytest.raises(BudgetError):
        ac_deck(-1e-13, 50.0)
    with pytest.raises(BudgetError):
        ac_deck(1e-13, 0.0)
    with pytest.raises(BudgetError):
        ac_deck(1e-13, 50.0, channel="/nonexistent/channel.sp")


@pytest.fixture(scope="module")
def matched(tmp_path_factory):
    """The channel alone between 50 ohm legs (no capacitors): half its SDD21 per volt of EMF."""
    wd = tmp_path_factory.mktemp("ac")
    return transfer({"c_comp_f": 0.0, "r_leg_ohm": 50.0}, wd, c_tx_f=0.0, c_ac_f=0.0)


def test_transfer_known_answer_16db_at_1ghz(matched):
    f, h = matched
    at1g = abs(np.interp(1e9, f, np.abs(h)))
    assert at1g == pytest.approx(0.5 * 10 ** (-16 / 20), rel=0.005)   # the channel's 16.0 dB
    assert abs(h[0]) == pytest.approx(0.9406 / 2, rel=0.005)            # DC transmission 0.9406
    assert abs(np.angle(h[0])) < 0.2                                   # not inverted


def test_pad_pulse_known_answer(matched):
    # the channel's note: 1 V incident gives a 0.347 V peak 10.12 ns after the bit starts;
    # a 1 V EMF into 50 ohm is 0.5 V incident
    t, x = pad_pulse(*matched)
    assert x.max() == pytest.approx(0.347 / 2, rel=0.01)
    assert t[np.argmax(x)] == pytest.approx(10.12e-9, abs=15e-12)
    with pytest.raises(BudgetError, match="window"):
        pad_pulse(*matched, window=14e-9)                    # the tail folds back


def test_the_load_and_coupling_lower_the_pulse(matched, tmp_path):
    f, h = transfer({"c_comp_f": 2e-13, "r_leg_ohm": 50.0}, tmp_path)
    _, x = pad_pulse(f, h)
    _, x0 = pad_pulse(*matched)
    assert 0.8 * x0.max() < x.max() < x0.max()


# ---- FIR, wave, convolution

def test_shaped_known_answer():
    p = np.zeros(50)
    p[20] = 1.0
    q = shaped(p, (-0.1, 0.6, -0.3), spb=10)
    assert q[10] == pytest.approx(-0.1) and q[20] == pytest.approx(0.6) and q[30] == pytest.approx(-0.3)
    assert np.count_nonzero(q) == 3


def test_stream_wave_equals_the_transmitters_levels():
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    taps = (-0.1, 0.6, -0.3)
    rect = np.ones(10)                                       # a bit that lasts one UI, no channel
    w = stream_wave(rect, bits, taps, spb=10)
    lv = fir_levels(bits.astype(float), taps)
    assert np.allclose(w[5::10][:bits.size], lv)             # mid-bit: c(-1) on the next bit
    assert not np.allclose(w[5::10][:bits.size], fir_levels(bits.astype(float), taps[::-1]))
    with pytest.raises(BudgetError):
        stream_wave(rect, [0, 2, 1], taps, spb=10)


def test_through_is_a_convolution_in_seconds():
    tau = 50e-12
    t = np.arange(4000) * 1e-12
    h = np.exp(-t / tau) / tau
    y = through(np.ones_like(t), h, 1e-12)                   # a step through RC
    assert y[2000] == pytest.approx(1.0, rel=0.02)
    assert y[50] == pytest.approx(1 - math.exp(-1), abs=0.02)


# ---- the pulse at y and the table's "pulse" section

def lowpass(params_path, code, dt, n):
    """The case table's code-0 CTLE: 0.6 / (1 + s / (2 pi 8 GHz)), each sample the mean over its
    interval; other codes as code 0 times (1 + code / 10)."""
    w = 2 * math.pi * 8e9
    a = np.maximum(0.0, (np.arange(n) - 0.5) * dt)
    b = (np.arange(n) + 0.5) * dt
    return 0.6 * (1 + code / 10) * (np.exp(-w * a) - np.exp(-w * b)) / dt


@pytest.fixture(scope="module")
def pulses(tmp_path_factory):
    return board_pulses(CASE, codes=(0, 5), workdir=tmp_path_factory.mktemp("bp"), impulse=lowpass)


def test_board_pulses_gain(pulses):
    assert np.sum(pulses.y[0]) == pytest.approx(0.6 * np.sum(pulses.x), rel=1e-3)
    assert np.sum(pulses.y[5]) == pytest.approx(0.9 * np.sum(pulses.x), rel=1e-3)


def test_board_pulses_refuses_a_bad_impulse(tmp_path):
    with pytest.raises(BudgetError, match="impulse"):
        board_pulses(CASE, codes=(0,), workdir=tmp_path, impulse=lambda *a: np.full(10, 1.0))
    with pytest.raises(BudgetError, match="impulse"):
        board_pulses(CASE, codes=(0,), workdir=tmp_path,
                     impulse=lambda p, c, dt, n: np.full(n, np.nan))


def test_cursors_for_params(tmp_path):
    from budget.choose import eye_centres
    sec = cursors_for_params(CASE, workdir=tmp_path, impulse=lowpass)
    assert sec["fir"] == [0, 1, 0] and [c["code"] for c in sec["codes"]] == list(range(8))
    bp = board_pulses(CASE, codes=(0, 6), workdir=tmp_path, impulse=lowpass)
    centres = eye_centres(bp)
    for code in (0, 6):
        c = sec["codes"][code]
        assert c["main"] == 2
        i0 = centres[code]
        assert c["phase_s"] == pytest.approx(bp.t[i0])
        cur = np.array(c["cursors_v"])
        assert cur[2] == pytest.approx(bp.y[code][i0])                 # the main cursor
        assert cur[3] == pytest.approx(bp.y[code][i0 + SPB])           # one UI later
        assert cur[0] == pytest.approx(bp.y[code][i0 - 2 * SPB])
        assert abs(cur[-1]) >= 1e-3
        later = bp.y[code][i0 + SPB * (len(cur) - 2)::SPB]
        assert np.all(np.abs(later) < 1e-3)                            # to the end, at 1 mV
