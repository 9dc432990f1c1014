"""The model's core (model/): build, self-test, and known answers through model_selftest's
command line: decision time, the CTLE's impulse, the loader's refusals, and the symbol-rate
lane returning the PRBS7 sent (and not with the decision-mux rule inverted, in a patched copy)."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nattap.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLAT = CASES / "model_params_flat.json"
BUILD = ROOT / "build" / "model"
SELFTEST = BUILD / "model_selftest"


def build(tree=ROOT, *targets):
    """make -C model in `tree`; a failed build fails the test."""
    r = subprocess.run(["make", "-s", "-C", str(tree / "model"), *targets], capture_output=True, text=True)
    assert r.returncode == 0, f"make -C model failed:\n{r.stdout}\n{r.stderr}"


@pytest.fixture(scope="module", autouse=True)
def built():
    build()
    for f in ("libnattap_model.a", "librx_ami.so", "model_selftest"):
        assert (BUILD / f).is_file(), f"build/model/{f} missing after make"


def run(*args, exe=SELFTEST, check=True):
    r = subprocess.run([str(exe), *map(str, args)], capture_output=True, text=True, timeout=120)
    if check:
        assert r.returncode == 0, f"{args}: exit {r.returncode}\n{r.stdout}\n{r.stderr}"
    return r


def test_cases_match_their_generator(tmp_path):
    """tests/cases/model_*.json equal a fresh run of model_make_cases.py."""
    copy = tmp_path / "model_make_cases.py"
    shutil.copy(CASES / "model_make_cases.py", copy)
    subprocess.run([sys.executable, str(copy)], check=True)
    made = sorted(p.name for p in tmp_path.glob("model_params_*.json"))
    assert len(made) == 8
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} differs from its generator"


def test_selftest_passes():
    r = run("test", CASES)
    last = r.stdout.strip().splitlines()[-1]
    assert last.startswith("model_selftest: ") and last.endswith(" passed, 0 failed"), r.stdout
    assert int(last.split()[1]) >= 40
    assert "FAIL" not in r.stdout


def test_decision_time_both_ways():
    """(d) t(v) = t0 + tau ln(vref/|v|) at 10 mV and 40 mV, both signs; the larger overdrive sooner."""
    t0, tau, vref = 60e-12, 25e-12, 0.05
    got = {v: float(run("dtime", FLAT, v).stdout) for v in (0.010, -0.010, 0.040, -0.040)}
    for v, t in got.items():
        assert t == pytest.approx(t0 + tau * math.log(vref / abs(v)), rel=1e-9, abs=1e-18)
    assert got[0.010] - got[0.040] == pytest.approx(tau * math.log(4.0), rel=1e-9)
    assert got[0.040] < got[0.010] and got[-0.040] < got[-0.010]
    # a factor 2 in tau or a swapped log argument would miss by far more than this
    assert abs(got[0.010] - (t0 + 2 * tau * math.log(5.0))) > 10e-12
    assert abs(got[0.010] - (t0 + tau * math.log(0.010 / vref))) > 10e-12


@pytest.mark.parametrize("code,k", [(0, 1.0), (6, 0.8), (7, 0.5)])
def test_ctle_impulse_integral_is_k(code, k):
    """(b) the CTLE impulse (1/s a sample) integrates to the DC gain k (not 2k, not k/2)."""
    dt = 5e-12
    h = np.array(run("impulse", FLAT, code, dt, 40000).stdout.split(), dtype=float)
    assert h.size == 40000
    integral = h.sum() * dt
    assert integral == pytest.approx(k, rel=1e-6)
    assert abs(integral - 2 * k) > 0.4 * k and abs(integral - k / 2) > 0.2 * k


@pytest.mark.parametrize("name,needle", [
    ("model_params_thr255.json", "slicers.thr_v[2]': must be 256 long"),
    ("model_params_garbled.json", "garbled JSON"),
    ("model_params_nokey.json", "decision.tau_s': missing"),
    ("model_params_nocode.json", "code 5 missing"),
    ("model_params_absent.json", "cannot open"),
])
def test_bad_tables_refused(name, needle):
    """(e) a garbled, incomplete or missing table, and a 255-long threshold list, are refused,
    naming the key and the file."""
    r = run("params", CASES / name, check=False)
    assert r.returncode == 2
    assert needle in r.stdout and name in r.stdout, r.stdout


@pytest.mark.parametrize("value,needle", [(None, "slicers.residual_v': missing"),
                                          (-0.002, "slicers.residual_v': must be >= 0"),
                                          ("4 mV", "slicers.residual_v': is a string, not a number")])
def test_a_missing_or_negative_residual_refused(tmp_path, value, needle):
    """The residual offset (bench offset's, slicers.residual_v) is required and >= 0."""
    import json
    t = json.loads(FLAT.read_text())
    t["slicers"].pop("residual_v", None)
    if value is not None:
        t["slicers"]["residual_v"] = value
    bad = tmp_path / "residual_bad.json"
    bad.write_text(json.dumps(t))
    r = run("params", bad, check=False)
    assert r.returncode == 2 and needle in r.stdout and "residual_bad.json" in r.stdout, r.stdout
    t["slicers"]["residual_v"] = 0.0035
    good = tmp_path / "residual_good.json"
    good.write_text(json.dumps(t))
    assert run("params", good).stdout.strip() == "ok flat"


def test_good_table_loads():
    assert run("params", FLAT).stdout.strip() == "ok flat"


def lane_bits(exe, words, *opts):
    """Received bits (q0 first) and the bits sent, from `model_selftest lane`."""
    out = run("lane", FLAT, words, *opts, exe=exe).stdout.split("\n")
    rx, tx = [], []
    for line in filter(None, out):
        q, _err, sent = line.split()
        q = int(q, 16)
        rx += [(q >> i) & 1 for i in range(8)]
        tx += [int(c) for c in sent]
    return np.array(rx), np.array(tx)


# code 7 of the flat table: h0 0.20 V, h1 0.17 V; data codes trim +- 85 (thresholds +-0.17 V)
DFE = "codes=84,-85,84,-85,0"


@pytest.mark.parametrize("offset", [0, 5])
def test_lane_returns_prbs7(offset):
    """(c) no noise, a clean pulse: the words hold the PRBS7 sent (after the first word)."""
    rx, tx = lane_bits(SELFTEST, 40, "code=7", "noise=0", f"offset={offset}", DFE)
    ref = prbs7(400 + 8)
    assert np.array_equal(tx, ref[offset:offset + tx.size]), "the lane does not send PRBS7 from seed 0x7F"
    assert np.count_nonzero(rx[8:] != ref[offset + 8:offset + rx.size]) == 0


def test_lane_without_dfe_fails():
    """The same pulse with both data thresholds at the trim (no DFE) makes errors: the eye is closed."""
    rx, tx = lane_bits(SELFTEST, 40, "code=7", "noise=0", "codes=-1,0,-1,0,0")
    assert np.count_nonzero(rx[8:] != tx[8:]) > 5


def test_lane_inverted_mux_copy_fails(tmp_path):
    """(c) a copy of model/ with the mux rule inverted (tests/cases/model_fault_mux_inverted.patch)
    does not return the PRBS7 sent."""
    shutil.copytree(ROOT / "model", tmp_path / "model", ignore=shutil.ignore_patterns("params"))
    patch = (CASES / "model_fault_mux_inverted.patch").read_text()
    assert patch.splitlines()[0].startswith("Deliberate test bug")
    r = subprocess.run(["patch", "-p1", "-d", str(tmp_path)], input=patch, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    build(tmp_path, "CXXFLAGS=-O0", "../build/model/model_selftest")
    rx, tx = lane_bits(tmp_path / "build" / "model" / "model_selftest", 40, "code=7", "noise=0", DFE)
    assert np.count_nonzero(rx[8:] != tx[8:]) > 20


def test_lane_noise_seeded():
    """Noise is Gaussian from the seed: the same seed repeats, another seed differs."""
    opts = ("code=7", "noise=1", "cal=1", "codes=0,0,-128,-128,0")
    a, _ = lane_bits(SELFTEST, 200, *opts, "seed=3")
    b, _ = lane_bits(SELFTEST, 200, *opts, "seed=3")
    c, _ = lane_bits(SELFTEST, 200, *opts, "seed=4")
    assert np.array_equal(a, b) and not np.array_equal(a, c)
    # even bits are qa_e at 2 mV = one sigma: P = 0.159
    frac = a[0::2].mean()
    assert abs(frac - 0.1587) < 5 * math.sqrt(0.1587 * 0.8413 / a[0::2].size)
