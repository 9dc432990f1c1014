"""read_raw on raw files written by ngspice from an RC deck (made in a temporary folder)."""

import shutil
import subprocess

import numpy as np
import pytest

from nattap.raw import RawError, read_raw

R, C = 1e3, 1e-9          # tau = 1 us, pole 159.15 kHz
DECK = """rc raw-file deck
v1 in 0 pwl(0 0 1p 1) ac 1
r1 in out 1k
c1 out 0 1n
v2 in2 0 dc 1.5
r2 in2 mid 1k
r3 mid 0 2k
.control
set filetype=binary
tran 10n 5u
write tran_bin.raw
ac dec 5 1k 10meg
write ac_bin.raw
op
write op_bin.raw
set filetype=ascii
tran 10n 5u
write tran_asc.raw
ac dec 5 1k 10meg
write ac_asc.raw
op
write op_asc.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the raw-file tests need it")
    d = tmp_path_factory.mktemp("raw")
    (d / "rc.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "-n", "rc.sp"], cwd=d,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return d


@pytest.mark.parametrize("kind", ["bin", "asc"])
def test_tran_matches_rc_step(raws, kind):
    r = read_raw(raws / f"tran_{kind}.raw")
    assert r.names == ("time", "v(in)", "v(in2)", "v(mid)", "v(out)", "i(v1)", "i(v2)")
    t, vout = r.time, r.get("v(out)")
    assert t[0] == 0 and abs(t[-1] - 5e-6) < 1e-12 and np.all(np.diff(t) > 0)
    at = (t > 0.2e-6)
    np.testing.assert_allclose(vout[at], 1 - np.exp(-t[at] / (R * C)), atol=2e-3)
    # ngspice sign: the source delivers, so current into its + terminal is negative
    i1 = r.get("i(v1)")
    np.testing.assert_allclose(i1[at], -(1 - vout[at]) / R, atol=1e-9)
    assert not r.is_complex


def test_binary_and_ascii_agree(raws):
    b, a = read_raw(raws / "tran_bin.raw"), read_raw(raws / "tran_asc.raw")
    assert b.names == a.names
    for n in b.names:
        np.testing.assert_allclose(a.get(n), b.get(n), rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("kind", ["bin", "asc"])
def test_ac_is_complex_rc_pole(raws, kind):
    r = read_raw(raws / f"ac_{kind}.raw")
    f = r.freq
    assert r.is_complex and f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e7)
    h = 1 / (1 + 2j * np.pi * f * R * C)     # the imaginary part is negative: a lag
    np.testing.assert_allclose(r.get("v(out)"), h, rtol=1e-6)
    assert not np.iscomplexobj(f)


@pytest.mark.parametrize("kind", ["bin", "asc"])
def test_op_single_point(raws, kind):
    r = read_raw(raws / f"op_{kind}.raw")
    mid = r.get("v(mid)")
    assert mid.shape == (1,) and mid[0] == pytest.approx(1.0, rel=1e-9)
    assert r.get("i(v2)")[0] == pytest.approx(-0.5e-3, rel=1e-9)


def test_names_case_and_aliases(raws):
    r = read_raw(raws / "tran_bin.raw")
    out = r.get("v(out)")
    assert r.get("V(OUT)") is out and r.get("out") is out
    assert r.get("V1#branch") is r.get("i(v1)")
    assert all(n == n.lower() for n in r.names)
    with pytest.raises(RawError, match=r"no vector 'v\(nope\)'.*v\(out\)"):
        r.get("v(nope)")
    with pytest.raises(RawError, match="frequency"):
        r.freq


@pytest.mark.parametrize("kind", ["bin", "asc"])
def test_first_plot_of_several(raws, tmp_path, kind):
    both = tmp_path / "both.raw"
    both.write_bytes((raws / f"tran_{kind}.raw").read_bytes()
                     + (raws / f"ac_{kind}.raw").read_bytes())
    r = read_raw(both)
    assert r.plotname == "Transient Analysis" and not r.is_complex
    np.testing.assert_array_equal(r.time, read_raw(raws / f"tran_{kind}.raw").time)


def test_missing_and_empty(tmp_path):
    with pytest.raises(RawError, match="no such file"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")
    assert issubclass(RawError, ValueError)


@pytest.mark.parametrize("kind", ["bin", "asc"])
def test_truncated(raws, tmp_path, kind):
    blob = (raws / f"tran_{kind}.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(RawError, match=r"truncated, \d+ of 526 points"):
        read_raw(cut)


def test_header_without_sections(raws, tmp_path):
    text = (raws / "tran_asc.raw").read_text()
    head, _, values = text.partition("\nVariables:")
    bad = tmp_path / "novars.raw"
    bad.write_text(head + "\nValues:" + values.partition("Values:")[2])
    with pytest.raises(RawError, match="no 'Variables:' section"):
        read_raw(bad)
    bad.write_text(text.partition("Values:")[0])
    with pytest.raises(RawError, match="no 'Binary:' or 'Values:' section"):
        read_raw(bad)


def test_zero_points_and_garbled(raws, tmp_path):
    text = (raws / "op_asc.raw").read_text()
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("No. Points: 1", "No. Points: 0"))
    with pytest.raises(RawError, match="0 points"):
        read_raw(bad)
    head, _, values = text.partition("Values:\n")
    bad.write_text(head + "Values:\n" + values.replace("e", "x", 1))
    with pytest.raises(RawError, match="unreadable number"):
        read_raw(bad)
