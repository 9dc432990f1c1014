"""The IBIS-AMI model (build/model/librx_ami.so, model/nattap_rx.ami) through pyibis-ami:
the .ami parses, AMI_Init returns the channel through the CTLE, GetWave returns the wave
DFE-corrected by exactly the DAC's quantised h1 with its sign, the eye centre and the two phases'
instants, and AMI_Init refuses bad tables and parameters with a message."""

import ctypes
import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents

from nattap.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLAT = CASES / "model_params_flat.json"
SO = ROOT / "build" / "model" / "librx_ami.so"
AMI = ROOT / "model" / "nattap_rx.ami"
UI = 5e-10
SPUI = 32
DT = UI / SPUI


@pytest.fixture(scope="module", autouse=True)
def built():
    r = subprocess.run(["make", "-s", "-C", str(ROOT / "model")], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert SO.is_file()


def flat():
    return json.loads(FLAT.read_text())


def thr(table, slicer, code):
    order = table["slicers"]["order"]
    return table["slicers"]["thr_v"][order.index(slicer)][code + 128]


def model(params, channel=None, row=256):
    m = AMIModel(str(SO))
    init = AMIModelInitializer({"root_name": "nattap_rx", **params})
    init.sample_interval = DT
    init.bit_time = UI
    if channel is None:
        channel = np.zeros(row)
        channel[0] = 1.0 / DT            # an ideal impulse (V/s a sample)
    init.channel_response = list(channel)
    m.initialize(init)
    return m


def text(x):
    return x.decode() if isinstance(x, bytes) else x


def sexpr_value(s, name):
    """The value of (name value) in an AMI parameter string."""
    key = f"({name} "
    i = s.index(key) + len(key)
    return s[i:s.index(")", i)].strip('"')


def test_ami_file_parses():
    errors, warnings, root, _desc, reserved, specific = parse_ami_file_contents(AMI.read_text())
    assert errors == [] and warnings == []
    assert root == "nattap_rx"
    assert reserved["Init_Returns_Impulse"].pvalue is True and reserved["GetWave_Exists"].pvalue is True
    for name in ("corner", "params_file", "ctle_code", "cae", "cbe", "cao", "cbo", "ce", "clock_delay_s",
                 "clock_delay_odd_s", "clock_phase_s", "noise_scale", "seed"):
        assert name in specific and specific[name].pusage == "In", name
    assert (specific["cae"].pmin, specific["cae"].pmax) == (-128, 127)
    assert (specific["ctle_code"].pmin, specific["ctle_code"].pmax) == (0, 7)


def test_init_loads_and_reports():
    m = model({"params_file": str(FLAT), "ctle_code": 0, "cae": 49, "cbe": -50, "cao": 49, "cbo": -50})
    assert m.msg.startswith(b"nattap_rx: table"), m.msg
    out = text(m.ami_params_out)
    t = flat()
    assert float(sexpr_value(out, "h1_applied_e_mv")) == pytest.approx(
        1e3 * (thr(t, "a_e", 49) - thr(t, "b_e", -50)) / 2, abs=1e-6)
    assert float(sexpr_value(out, "h1_applied_o_mv")) == pytest.approx(
        1e3 * (thr(t, "a_o", 49) - thr(t, "b_o", -50)) / 2, abs=1e-6)


@pytest.mark.parametrize("code,k", [(0, 1.0), (6, 0.8), (7, 0.5)])
def test_init_impulse_integral_is_k(code, k):
    """(b) AMI_Init's impulse out (an ideal impulse in) integrates to k: not 2k, not k/2."""
    m = model({"params_file": str(FLAT), "ctle_code": code}, row=8192)
    h = np.array(m.initOut[:8192])
    integral = h.sum() * DT
    assert integral == pytest.approx(k, rel=1e-5)
    assert abs(integral - 2 * k) > 0.4 * k and abs(integral - k / 2) > 0.2 * k


def test_init_impulse_is_the_convolution():
    """A channel of two impulses comes back as the CTLE impulse at both places (linear, time-invariant)."""
    one = np.array(model({"params_file": str(FLAT), "ctle_code": 7}, row=2048).initOut[:2048])
    ch = np.zeros(2048)
    ch[0], ch[100] = 1.0 / DT, -0.5 / DT
    two = np.array(model({"params_file": str(FLAT), "ctle_code": 7}, channel=ch).initOut[:2048])
    expect = one.copy()
    expect[100:] += -0.5 * one[:-100]
    assert np.max(np.abs(two - expect)) <= 1e-9 * np.max(np.abs(one))


def wave_with_h1(bits, h0, h1):
    """x over UI k = h0 p_k + h1 p_{k-1}, flat over each UI (the flat CTLE passes it)."""
    p = 2.0 * bits.astype(int) - 1
    prev = np.concatenate([[-1.0], p[:-1]])
    return np.repeat(h0 * p + h1 * prev, SPUI), p


def run_dfe(cae, cbe, cao, cbo, h0=0.3, h1=0.1):
    bits = prbs7(127 * 5)
    x, p = wave_with_h1(bits, h0, h1)
    m = model({"params_file": str(FLAT), "ctle_code": 0, "cae": cae, "cbe": cbe, "cao": cao, "cbo": cbo,
               "noise_scale": 0.0})
    out, clk, params = m.getWave(x.copy(), bits_per_call=bits.size)
    return bits, x, out, clk, text(params[-1])


@pytest.mark.parametrize("swap", [False, True])
def test_getwave_subtracts_the_quantised_h1_with_its_sign(swap):
    """(a) flat CTLE, pulse h0 0.3 V / h1 0.1 V: over each UI the wave comes out as
    ysat tanh(x / ysat) - h1_applied (2 b(k-1) - 1), h1_applied = (thr_A - thr_B) / 2 at the applied
    codes of that UI's phase (100.25 mV even, 99.5 mV odd); A and B swapped, h1_applied changes sign
    and the residual ISI doubles instead of vanishing."""
    t = flat()
    ca_e, cb_e, ca_o, cb_o = 49, -50, 49, -50
    if swap:
        ca_e, cb_e, ca_o, cb_o = cb_e, ca_e, cb_o, ca_o
    h1e = (thr(t, "a_e", ca_e) - thr(t, "b_e", cb_e)) / 2
    h1o = (thr(t, "a_o", ca_o) - thr(t, "b_o", cb_o)) / 2
    assert abs(h1e) != abs(h1o)          # the two phases distinguishable
    bits, x, out, clk, params = run_dfe(ca_e, cb_e, ca_o, cb_o)
    assert sexpr_value(params, "eye_found") == "True"
    assert float(sexpr_value(params, "h1_applied_e_mv")) == pytest.approx(1e3 * h1e, abs=1e-9)
    y = 10.0 * np.tanh(x / 10.0)
    inst = clk + UI / 2                   # sampling instants (clock times are UI/2 before them)
    k_even_phase = None
    dev, resid = [], []
    for ts in inst[400:600]:
        k = int(np.floor(ts / UI))
        frac = ts / UI - k
        assert 0.2 < frac < 0.8, "sampling instant not inside the flat part of its UI"
        even = abs(frac - (inst[400] / UI - np.floor(inst[400] / UI))) < 0.001
        if k_even_phase is None:
            k_even_phase = k % 2 if even else (k + 1) % 2
        h1a = h1e if (k % 2) == k_even_phase else h1o
        i = k * SPUI + SPUI // 2          # the middle of UI k
        b_prev = int(bits[k - 1])
        dev.append(out[i] - (y[i] - h1a * (2 * b_prev - 1)))
        resid.append(out[i] - 0.3 * (2 * int(bits[k]) - 1))
    assert np.max(np.abs(dev)) < 1e-12
    resid = np.abs(resid)
    if swap:
        assert np.min(resid) > 0.19      # h1 added twice: about 0.2 V of ISI left
    else:
        assert np.max(resid) < 0.002     # h1 cancelled to the DAC's quantisation


def test_getwave_clock_times_two_phases():
    """Clock times are sampling instants less UI/2; the odd instant follows the even one by
    delay_odd_s - delay_s (501 ps in the flat table) and the next even one 2 UI later (W10)."""
    _bits, _x, _out, clk, params = run_dfe(49, -50, 49, -50)
    inst = clk[400:600] + UI / 2
    d = np.diff(inst)
    assert set(np.round(d * 1e12, 3)) == {501.0, 499.0}
    assert len(clk) >= 127 * 5 - 2
    ckp = float(sexpr_value(params, "clock_phase_s"))
    even = float(sexpr_value(params, "sampling_instant_s"))
    periods = (even - ckp - 139e-12) / (2 * UI)      # the ckp edge is delay_s before an even instant
    assert abs(periods - round(periods)) < 1e-6


def test_getwave_given_phase():
    """clock_phase_s given: the even instants are that ckp edge + delay_s (every 2 UI)."""
    bits = prbs7(200)
    x, _ = wave_with_h1(bits, 0.3, 0.1)
    m = model({"params_file": str(FLAT), "ctle_code": 0, "clock_phase_s": 100e-12, "noise_scale": 0.0})
    _out, clk, _ = m.getWave(x.copy(), bits_per_call=bits.size)
    inst = clk[:10] + UI / 2
    assert inst[0] == pytest.approx(239e-12, abs=1e-15)
    assert inst[1] == pytest.approx(740e-12, abs=1e-15)
    assert inst[2] == pytest.approx(1239e-12, abs=1e-15)


def test_h1_mv_source_uses_the_logic_conversion():
    """h1_source h1_mv: data codes = trim +- lms_h1_codes(h1, lms_ratio): 100 mV at ratio 2.3 is 50
    codes (the table's own ratio); at 2.0 it is 44 codes, the single ratio's penalty (W3)."""
    for ratio, n in ((2.3, 50), (2.0, 44)):
        m = model({"params_file": str(FLAT), "h1_source": "h1_mv", "h1_mv": 100.0, "lms_ratio": ratio})
        out = text(m.ami_params_out)
        # trims of the flat table: a_e -1, b_e 0, a_o -1, b_o 0
        assert [int(sexpr_value(out, c)) for c in ("cae", "cbe", "cao", "cbo")] == [-1 + n, -n, -1 + n, -n]


def ami_init_raw(params):
    """AMI_Init called directly: its return value and message."""
    lib = ctypes.CDLL(str(SO))
    lib.AMI_Init.restype = ctypes.c_long
    lib.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                             ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                             ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    lib.AMI_Close.argtypes = [ctypes.c_void_p]
    h = (ctypes.c_double * 64)(*([1.0 / DT] + [0.0] * 63))
    out, msg, handle = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
    rc = lib.AMI_Init(h, 64, 0, DT, UI, params.encode(), ctypes.byref(out), ctypes.byref(handle), ctypes.byref(msg))
    if handle.value:
        lib.AMI_Close(handle)
    return rc, (msg.value or b"").decode()


@pytest.mark.parametrize("name,needle", [
    ("model_params_thr255.json", "must be 256 long"),
    ("model_params_garbled.json", "garbled JSON"),
    ("model_params_nokey.json", "decision.tau_s"),
    ("model_params_absent.json", "cannot open"),
])
def test_init_refuses_bad_tables(name, needle):
    """(e) AMI_Init returns 0 and an error message naming the file and the key."""
    rc, msg = ami_init_raw(f'(nattap_rx (params_file "{CASES / name}"))')
    assert rc == 0
    assert "AMI_Init error" in msg and needle in msg and name in msg, msg
    m = model({"params_file": str(CASES / name)})      # pyibis-ami shows the same message
    assert needle.encode() in m.msg


@pytest.mark.parametrize("params,needle", [
    ('(nattap_rx (cae 128))', "cae = 128"),
    ('(nattap_rx (ctle_code 8))', "ctle_code = 8"),
    ('(nattap_rx (nokit_gain 1))', "unknown parameter nokit_gain"),
    ('(nattap_rx (cae 1.5))', "not an integer"),
    ('(nattap_rx (corner "nokit"))', "nokit.json"),
    ('(nattap_rx (cae 1)', "missing ')'"),
])
def test_init_refuses_bad_parameters(params, needle):
    if "corner" not in params and "(cae 1)" != params[-7:]:
        params = params[:-1] + f' (params_file "{FLAT}"))'
    rc, msg = ami_init_raw(params)
    assert rc == 0 and needle in msg, msg


def test_init_refuses_other_bit_time():
    m = AMIModel(str(SO))
    init = AMIModelInitializer({"root_name": "nattap_rx", "params_file": str(FLAT)})
    init.sample_interval = 25e-12
    init.bit_time = 100e-12
    init.channel_response = [1 / 25e-12] + [0.0] * 63
    m.initialize(init)
    assert b"bit_time" in m.msg and b"characterised at UI" in m.msg


@pytest.mark.parametrize("table,late_share,ones_share", [("model_params_flat.json", 1 / 3, 2 / 3),
                                                        ("model_params_late.json", 1.0, 0.5)])
def test_late_decisions(table, late_share, ones_share):
    """y = 0 (no noise); thresholds: A_E exactly 0, A_O and B_E -0.5 mV, B_O +0.5 mV.
    Flat table (t_avail 400 ps): only A_E is late (v = 0); it decides on an even UI after a 1. A
    coin of 1 repeats after 2 UI (even late, odd A_O 1); a coin of 0 gives odd B_O 0, even B_E 1,
    odd A_O 1, so 4 UI: one late decision in 3 UI on average, two thirds ones.
    t_avail 100 ps: every decision (|v| <= 0.5 mV) is late: all late, the bits a fair coin."""
    n = 3000
    m = model({"params_file": str(CASES / table), "ctle_code": 0, "cae": -1, "cbe": 0, "cao": -1, "cbo": 0,
               "clock_phase_s": 0.0, "noise_scale": 0.0, "seed": 11})
    out, _clk, params = m.getWave(np.zeros(SPUI * n), bits_per_call=n)
    p = text(params[-1])
    decisions, late = int(sexpr_value(p, "decisions")), int(sexpr_value(p, "late_decisions"))
    assert decisions >= n - 2
    assert late / decisions == pytest.approx(late_share, abs=0.04)
    # the correction over UI k is -h1 (2 b(k-1) - 1), h1 = +0.25 mV on the even UIs (k even: the
    # instants 139 ps after ckp at 0) and -0.5 mV on the odd ones: b from the wave's sign
    mid = out[SPUI // 2::SPUI]
    sign = np.where(np.arange(mid.size) % 2 == 0, 1.0, -1.0)
    b = (mid * sign < 0).astype(int)
    assert b[10:].mean() == pytest.approx(ones_share, abs=0.04)


def test_noise_seeded():
    """The table's noise (2 mV rms) at the instants: the same seed gives the same wave, another not."""
    bits = prbs7(400)
    x, _ = wave_with_h1(bits, 0.003, 0.0)          # 3 mV: the noise flips some decisions
    outs = []
    for seed in (5, 5, 6):
        m = model({"params_file": str(FLAT), "ctle_code": 0, "cae": -1, "cbe": -1, "cao": -1, "cbo": -1,
                   "clock_phase_s": 0.0, "seed": seed})
        out, _clk, _ = m.getWave(x.copy(), bits_per_call=bits.size)
        outs.append(out)
    assert np.array_equal(outs[0], outs[1]) and not np.array_equal(outs[0], outs[2])


def test_lms_ratio_default_is_the_mean_of_the_four_corners(tmp_path):
    """lms_ratio 0: R is the mean of step_ratio over tt, ss_hot, ss_cold and ff_cold beside the
    table (2.0, 2.2, 2.4, 2.6 -> 2.3: h1 100 mV is 50 codes); a missing corner table is an error."""
    src = json.loads(FLAT.read_text())
    for corner, ratio in (("tt", 2.0), ("ss_hot", 2.2), ("ss_cold", 2.4), ("ff_cold", 2.6)):
        t = dict(src, corner=corner, step_ratio=ratio)
        (tmp_path / f"{corner}.json").write_text(json.dumps(t))
    m = model({"params_file": str(tmp_path / "ss_hot.json"), "h1_source": "h1_mv", "h1_mv": 100.0})
    out = text(m.ami_params_out)
    assert float(sexpr_value(out, "lms_ratio")) == pytest.approx(2.3, abs=1e-12)
    assert int(sexpr_value(out, "cae")) == -1 + 50
    (tmp_path / "ss_cold.json").unlink()
    rc, msg = ami_init_raw(f'(nattap_rx (params_file "{tmp_path / "tt.json"}") (h1_source "h1_mv") (h1_mv 100))')
    assert rc == 0 and "ss_cold.json is missing" in msg, msg


def test_corner_selects_the_table_beside_the_shared_object(tmp_path):
    """corner X reads params/X.json in the shared object's folder (a copy of the .so here)."""
    shutil.copy(SO, tmp_path / "librx_ami.so")
    (tmp_path / "params").mkdir()
    t = dict(json.loads(FLAT.read_text()), corner="ss_hot")
    (tmp_path / "params" / "ss_hot.json").write_text(json.dumps(t))
    m = AMIModel(str(tmp_path / "librx_ami.so"))
    init = AMIModelInitializer({"root_name": "nattap_rx", "corner": "ss_hot"})
    init.sample_interval, init.bit_time = DT, UI
    init.channel_response = [1.0 / DT] + [0.0] * 63
    m.initialize(init)
    assert str(tmp_path / "params" / "ss_hot.json") in text(m.msg) and "(corner ss_hot)" in text(m.msg)
    m2 = AMIModel(str(tmp_path / "librx_ami.so"))
    init2 = AMIModelInitializer({"root_name": "nattap_rx", "corner": "tt"})
    init2.sample_interval, init2.bit_time = DT, UI
    init2.channel_response = [1.0 / DT] + [0.0] * 63
    m2.initialize(init2)
    assert "AMI_Init error" in text(m2.msg) and "tt.json" in text(m2.msg)


def residual_table(tmp_path, r):
    """A copy of the flat table with slicers.residual_v = r (V)."""
    t = flat()
    t["slicers"]["residual_v"] = r
    p = tmp_path / f"flat_residual_{r * 1e3:g}mv.json"
    p.write_text(json.dumps(t))
    return p, t


def chain_reference(t, x, codes, r):
    """The decisions of the DFE chain in numpy: UI k samples y_k = 10 tanh(x_k / 10) (flat CTLE,
    ysat 10 V), the slicer of its phase that b(k-1) selects (A after a 1), v = y - thr,
    v' = v - r sign(v), b(k) = v' > 0 (never late here: |v'| >= 0.5 mV); b(-1) = 0."""
    y = 10.0 * np.tanh(x / 10.0)
    names = {0: ("a_e", "b_e"), 1: ("a_o", "b_o")}
    prev, out = 0, []
    for k, yk in enumerate(y):
        a, b = names[k % 2]
        s = a if prev else b
        v = yk - thr(t, s, codes[s])
        prev = int(v - r * np.sign(v) > 0)
        out.append(prev)
    return np.array(out)


@pytest.mark.parametrize("r,wrong", [(0.0, False), (0.002, False), (0.004, True)])
def test_getwave_decides_against_the_residual(tmp_path, r, wrong):
    """AMI_GetWave's slicers decide with the table's residual against them, v' = v - r sign(v):
    pulse h0 3 mV, h1 0.1 V, codes 49 / -50 (thresholds 100.0 / -100.5 mV even, 99.5 / -99.5 mV
    odd), so each decision's |v| is 2.5..3.5 mV. A residual of 2 mV leaves every bit right, 4 mV
    turns each decision on the right slicer wrong; the decisions (read from the DFE correction
    over the next UI) equal the chain in numpy, which a residual in the favourable direction or
    none would not."""
    path, t = residual_table(tmp_path, r)
    codes = {"a_e": 49, "b_e": -50, "a_o": 49, "b_o": -50}
    bits = prbs7(127 * 3)
    x, _p = wave_with_h1(bits, 0.003, 0.1)
    m = model({"params_file": str(path), "ctle_code": 0, "cae": 49, "cbe": -50, "cao": 49, "cbo": -50,
               "noise_scale": 0.0, "clock_phase_s": 0.0})
    assert float(sexpr_value(text(m.ami_params_out), "residual_mv")) == pytest.approx(r * 1e3, abs=1e-9)
    out, clk, params = m.getWave(x.copy(), bits_per_call=bits.size)
    inst = clk[:4] + UI / 2
    assert inst[0] == pytest.approx(139e-12, abs=1e-15) and inst[1] == pytest.approx(640e-12, abs=1e-15)
    y = 10.0 * np.tanh(x / 10.0)
    h1 = {0: (thr(t, "a_e", 49) - thr(t, "b_e", -50)) / 2, 1: (thr(t, "a_o", 49) - thr(t, "b_o", -50)) / 2}
    n = bits.size
    # over UI k + 1 the wave is y - h1 (2 b(k) - 1): b(k) from the correction's sign
    got = np.array([int((y[i] - out[i]) / h1[(k + 1) % 2] > 0)
                    for k, i in ((k, (k + 1) * SPUI + SPUI // 2) for k in range(n - 1))])
    want = chain_reference(t, x[SPUI // 2::SPUI], codes, r)[:n - 1]
    assert np.array_equal(got[4:], want[4:])
    favourable = chain_reference(t, x[SPUI // 2::SPUI], codes, -0.004)[:n - 1]
    errors = int(np.sum(got[4:] != bits[4:n - 1]))
    if wrong:
        assert errors > n / 4, errors
        assert not np.array_equal(got[4:], favourable[4:])
        assert not np.array_equal(got[4:], chain_reference(t, x[SPUI // 2::SPUI], codes, 0.0)[:n - 1][4:])
    else:
        assert errors == 0


@pytest.mark.parametrize("value,needle", [(None, "slicers.residual_v': missing"),
                                          (-0.001, "slicers.residual_v': must be >= 0")])
def test_init_refuses_a_missing_or_negative_residual(tmp_path, value, needle):
    t = flat()
    t["slicers"].pop("residual_v", None)
    if value is not None:
        t["slicers"]["residual_v"] = value
    path = tmp_path / "bad_residual.json"
    path.write_text(json.dumps(t))
    rc, msg = ami_init_raw(f'(nattap_rx (params_file "{path}"))')
    assert rc == 0 and needle in msg and "bad_residual.json" in msg, msg
