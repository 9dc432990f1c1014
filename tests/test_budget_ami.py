"""The budget's use of the AMI model (build/model/librx_ami.so, `make -C model`): the CTLE impulse
from AMI_Init, the eye of AMI_GetWave's wave, the agreement figure and the command line. A missing
model fails these tests."""
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from budget import BudgetError
from budget.agreement import agreement_pct, ami_eye
from budget.pulse import (AMI_PATH, SO_PATH, SPB, ami_ctle_impulse, ami_parameters, load_params,
                          pad_pulse, stream_wave, through, transfer)
from nattap.eye import dfe_eye
from nattap.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "budget_params.json"
UI = 500e-12
DT = UI / SPB


def test_the_model_is_built():
    assert SO_PATH.is_file(), f"{SO_PATH} is missing: make -C model"
    assert AMI_PATH.is_file()


def test_ctle_impulse_of_a_known_low_pass():
    # code 0 of the case: 0.6 / (1 + s / (2 pi 8 GHz)): step 0.6 (1 - exp(-w t))
    n = 4000
    h = ami_ctle_impulse(CASE, 0, DT, n)
    t = (np.arange(n) + 0.5) * DT               # a sample stands for its interval (bilinear)
    step = np.cumsum(h) * DT
    want = 0.6 * (1 - np.exp(-2 * math.pi * 8e9 * t))
    assert np.max(np.abs(step - want)) < 0.02 * 0.6
    assert np.sum(h) * DT == pytest.approx(0.6, rel=1e-3)


def test_ctle_impulse_peaks_more_at_a_higher_code():
    h0 = ami_ctle_impulse(CASE, 0, DT, 4000)
    h7 = ami_ctle_impulse(CASE, 7, DT, 4000)
    assert np.sum(h7) * DT == pytest.approx(0.6, rel=1e-3)          # the same DC gain
    assert h7.max() > 2 * h0.max()


def test_ami_parameters_refuse_unknown_names_and_files(tmp_path):
    p = ami_parameters(AMI_PATH, {"ctle_code": 3})
    assert p["ctle_code"] == 3 and p["root_name"] == "nattap_rx"
    with pytest.raises(BudgetError, match="no model parameter"):
        ami_parameters(AMI_PATH, {"ctle_gain": 3})
    with pytest.raises(BudgetError):
        ami_parameters(tmp_path / "none.ami", {})
    with pytest.raises(BudgetError):
        ami_ctle_impulse(CASE, 0, DT, 100, so_path=tmp_path / "none.so")


def test_the_model_reports_a_bad_table(tmp_path):
    d = json.loads(CASE.read_text())
    d["slicers"]["thr_v"][0] = d["slicers"]["thr_v"][0][:100]
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(d))
    with pytest.raises(BudgetError):
        ami_ctle_impulse(bad, 0, DT, 100)


CODE, FIR = 5, (-0.04, 0.86, -0.10)
CODES = (5, -5, 5, -5, 40)                       # trim 0 +- 20 mV; the error slicer at 320 mV


@pytest.fixture(scope="module")
def stream():
    per = prbs7(127)
    return np.concatenate([per[-30:], per])      # the lane's pre-roll, then one period


@pytest.fixture(scope="module")
def model_eye(stream):
    return ami_eye(CASE, CODE, FIR, CODES, stream, preroll=30)


def test_ami_eye_equals_the_same_chain_in_numpy(model_eye, stream, tmp_path):
    prm = load_params(CASE)
    f, h = transfer(prm["ibs"], tmp_path)
    _, x = pad_pulse(f, h, dt=DT)
    wave = stream_wave(x, stream, FIR, SPB, n_tail_ui=30)
    ylin = through(wave, ami_ctle_impulse(CASE, CODE, DT, 8000), DT)
    y = prm["ysat_v"] * np.tanh(ylin / prm["ysat_v"]) + prm["ctle_offset_v"]
    thr = prm["thr_v"]
    h1 = (thr[0, CODES[0] + 128] - thr[1, CODES[1] + 128]) / 2           # 20 mV
    assert h1 == pytest.approx(0.020)
    t = np.arange(y.size) * DT
    ref = dfe_eye(t, y, model_eye.t_main + 29 * UI, UI, stream[29:], h1)
    e = model_eye.eye
    assert e.height == pytest.approx(ref.height, rel=2e-3)
    assert e.width_ui == pytest.approx(ref.width_ui, abs=0.01)
    assert e.height > 0.1
    # h1 of the wrong sign is far off
    wrong = dfe_eye(t, y, model_eye.t_main + 29 * UI, UI, stream[29:], -h1)
    assert abs(wrong.height - e.height) > 0.02


def test_ami_eye_measures_the_bits_after_the_preroll(model_eye, stream):
    assert model_eye.bits.tolist() == stream[29:].tolist()
    assert model_eye.t0 == pytest.approx(model_eye.t_main + 29 * UI)
    assert model_eye.clock_phase_s == pytest.approx(np.mod(model_eye.t_main - 1.4e-10, 2 * UI))


@pytest.mark.parametrize("kw", [
    {"codes": (5, -5, 5, -5, 200)}, {"codes": (5, -5, 5)}, {"fir": (-0.03, 0.87, -0.10)},
    {"ctle_code": 8}, {"bits": [0, 1, 2] * 20}, {"preroll": 0}])
def test_ami_eye_refuses_garbled_input(kw, stream):
    args = {"ctle_code": CODE, "fir": FIR, "codes": CODES, "bits": stream, "preroll": 30}
    args.update(kw)
    with pytest.raises(BudgetError):
        ami_eye(CASE, args["ctle_code"], args["fir"], args["codes"], args["bits"],
                preroll=args["preroll"], t_main_s=10e-9)


# ---- agreement

def test_agreement_divides_by_the_transistors():
    a = agreement_pct((0.090, 0.80), (0.100, 1.00))
    assert a["height_pct"] == pytest.approx(10.0)             # 11.1 with the divisor swapped
    assert a["width_pct"] == pytest.approx(20.0)              # 25 with the divisor swapped
    b = agreement_pct((0.100, 1.00), (0.090, 0.80))
    assert b["height_pct"] == pytest.approx(100 * 0.01 / 0.09)
    assert b["width_pct"] == pytest.approx(25.0)


def test_agreement_takes_eyes(model_eye):
    a = agreement_pct(model_eye.eye, model_eye.eye)
    assert a == {"height_pct": 0.0, "width_pct": 0.0}


@pytest.mark.parametrize("ami, tr", [((0.1, 0.5), (0.0, 0.5)), ((0.1, 0.5), (-0.02, 0.5)),
                                     ((0.1, 0.5), (0.1, 0.0)), ((float("nan"), 0.5), (0.1, 0.5)),
                                     ((0.1,), (0.1, 0.5)), (("a", 0.5), (0.1, 0.5))])
def test_agreement_refuses_a_shut_or_garbled_eye(ami, tr):
    with pytest.raises(BudgetError):
        agreement_pct(ami, tr)


# ---- the command line

def test_command_line(tmp_path):
    png, js = tmp_path / "b.png", tmp_path / "c.json"
    p = subprocess.run([sys.executable, "-m", "budget", str(CASE), "--bathtub", str(png),
                        "--json", str(js), "--tables", str(CASE), str(CASE)],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stderr
    assert "choice: CTLE code" in p.stdout and "an estimate" in p.stdout
    assert "residual offset 8.0 mV, bench offset's worst over 32 mismatch samples" in p.stdout
    assert "the table's slicers.residual_v" in p.stdout and "cpu_s = " in p.stdout
    out = json.loads(js.read_text())
    assert 0 <= out["ctle_code"] <= 7 and len(out["fir"]) == 3 and out["vmargin_v"] > 0
    assert out["terms"]["offset_v"] == pytest.approx(0.008)
    assert png.stat().st_size > 5000


def test_command_line_offset_overrides_the_table(tmp_path):
    """--offset-mv 12 replaces the table's 8 mV: 4 mV less vertical margin at the same choice."""
    got = {}
    for args in ([], ["--offset-mv", "12"]):
        js = tmp_path / f"c{len(args)}.json"
        p = subprocess.run([sys.executable, "-m", "budget", str(CASE), "--json", str(js), *args],
                           cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert p.returncode == 0, p.stderr
        got[len(args)] = (json.loads(js.read_text()), p.stdout)
    (tab, tab_out), (given, given_out) = got[0], got[2]
    assert tab["terms"]["offset_v"] == pytest.approx(0.008) and given["terms"]["offset_v"] == pytest.approx(0.012)
    assert "residual offset 12.0 mV: given, in place of the table's 8.0 mV" in given_out
    assert "the table's slicers.residual_v" in tab_out
    assert (tab["ctle_code"], tab["fir"]) == (given["ctle_code"], given["fir"])
    assert tab["vmargin_v"] - given["vmargin_v"] == pytest.approx(0.004, abs=0.0006)


def test_command_line_fails_on_a_missing_table(tmp_path):
    p = subprocess.run([sys.executable, "-m", "budget", str(tmp_path / "none.json")],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 1 and "no such parameter table" in p.stderr
