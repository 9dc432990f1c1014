"""The decision-time and output-time measurements of benches/pair_dyn.sp
(benches/pair_dyn_meas.inc), run in ngspice on waveform sources with known crossings
(tests/cases/pair_dyn_*.sp), and the bench's schedule, which those lines assume."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARTS = ("t_dec_2mv_a_pos_ps", "t_dec_2mv_a_neg_ps", "t_dec_2mv_b_pos_ps", "t_dec_2mv_b_neg_ps")
FIGURE = "t_dec_2mv_ps"
# output times: ck to qa (slicer A) and qb (B) at vdd/2, after the +-50 mV and the timed +-2 mV
# decisions, and the slowest of each four
Q50 = ("t_q_50mv_a_pos_ps", "t_q_50mv_a_neg_ps", "t_q_50mv_b_pos_ps", "t_q_50mv_b_neg_ps")
Q2 = ("t_q_2mv_a_pos_ps", "t_q_2mv_a_neg_ps", "t_q_2mv_b_pos_ps", "t_q_2mv_b_neg_ps")
Q50_FIGURE = "t_q_50mv_ps"
Q2_FIGURE = "t_q_2mv_ps"


def run_case(name, tmp_path):
    """Run tests/cases/pair_dyn_NAME.sp as the sign-off runs a deck: from its own folder, one
    thread, HSPICE-compatible parsing, relative .include found through the project's root."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it and fails without it"
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
        "setcs sourcepath = ( $sourcepath '%s' )\n" % ROOT)
    r = subprocess.run(["ngspice", "-b", str(CASES / ("pair_dyn_%s.sp" % name))],
                       capture_output=True, text=True, timeout=60, cwd=tmp_path)
    return r.stdout + r.stderr


def printed(out):
    """name -> the text printed after 'name =' (a number, or 'failed')."""
    got = {}
    for line in out.splitlines():
        m = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if m:
            got[m.group(1)] = m.group(2)
    return got


def number(got, name):
    assert name in got, "%s not printed" % name
    return float(got[name])       # raises on 'failed'


def not_a_number(got, name):
    if name not in got:
        return True
    try:
        float(got[name])
    except ValueError:
        return True
    return False


def test_known_answer(tmp_path):
    # ck passes vdd/2 at 6.47 and 8.57 ns (not the bench's 6.52 and 8.52); each StrongARM's
    # outputs come apart by vdd/2 at 150 / 180 (A) and 120 / 210 ps (B) after it. One output
    # alone passes vdd/2 in the common droop, 91 ps after ck, so timing one output, a factor
    # of 2, ck's falling edge or a swapped sign all miss these values by far more than 1 ps.
    got = printed(run_case("worst_b_neg", tmp_path))
    want = dict(zip(PARTS, (150.0, 180.0, 120.0, 210.0)))
    for k, v in want.items():
        assert number(got, k) == pytest.approx(v, abs=1.0), k
    assert number(got, FIGURE) == pytest.approx(210.0, abs=1.0)


@pytest.mark.parametrize("case, parts, worst", [
    ("worst_a_pos", (230, 140, 170, 110), 230),    # slicer A slower, positive slower
    ("worst_a_neg", (120, 260, 200, 140), 260),    # slicer A slower, negative slower
    ("worst_b_pos", (110, 190, 280, 130), 280),    # slicer B slower, positive slower
    ("worst_b_neg", (150, 180, 120, 210), 210),    # slicer B slower, negative slower
])
def test_worst_of_four(tmp_path, case, parts, worst):
    got = printed(run_case(case, tmp_path))
    for k, v in zip(PARTS, parts):
        assert number(got, k) == pytest.approx(v, abs=1.0), k
    assert number(got, FIGURE) == pytest.approx(worst, abs=1.0)


@pytest.mark.parametrize("case, part", [
    ("garbled_split", "t_dec_2mv_b_neg_ps"),      # B's outputs part by 0.4 vdd only
    ("garbled_sign", "t_dec_2mv_a_pos_ps"),       # A decides the wrong sign
])
def test_garbled_outputs_fail(tmp_path, case, part):
    got = printed(run_case(case, tmp_path))
    assert got.get(part) == "failed", "%s: %s" % (part, got.get(part))
    # the figure fails with its part: never the worst of the other three, never a zero
    assert got.get(FIGURE) == "failed", "%s: %s" % (FIGURE, got.get(FIGURE))
    others = [p for p in PARTS if p != part]
    assert all(number(got, p) > 100 for p in others)     # the rest still measured


def test_missing_node_fails(tmp_path):
    out = run_case("garbled_node", tmp_path)
    got = printed(out)
    assert "rror" in out                                  # ngspice reports the failed run
    assert not_a_number(got, FIGURE)
    assert all(not_a_number(got, p) for p in PARTS)


def test_output_times_known_answer(tmp_path):
    # the four ck edges timed (cycles 2, 3, 6, 8) sit 30..50 ps off the bench's, each output edge a
    # known time after its own; timing from ck's falling edge, from another cycle's edge, the
    # wrong output edge (a rise for a reset) or a factor of 2 misses these by far more than 1 ps
    got = printed(run_case("q_known", tmp_path))
    want = dict(zip(Q50 + Q2, (420.0, 300.0, 380.0, 330.0, 520.0, 400.0, 560.0, 390.0)))
    for k, v in want.items():
        assert number(got, k) == pytest.approx(v, abs=1.0), k
    assert number(got, Q50_FIGURE) == pytest.approx(420.0, abs=1.0)
    assert number(got, Q2_FIGURE) == pytest.approx(560.0, abs=1.0)
    # the decision times beside them are unchanged
    assert number(got, FIGURE) == pytest.approx(210.0, abs=1.0)


@pytest.mark.parametrize("case, q50, q2, worst50, worst2", [
    # each part is the slowest in one case, for both figures: qa rising / qb falling, ...
    ("q_worst_1", (450, 310, 400, 350), (480, 360, 500, 530), 450, 530),
    ("q_worst_2", (380, 320, 360, 470), (540, 410, 490, 430), 470, 540),
    ("q_worst_3", (350, 440, 390, 300), (470, 420, 550, 380), 440, 550),
    ("q_worst_4", (410, 330, 460, 290), (450, 520, 470, 400), 460, 520),
])
def test_output_times_worst_of_four(tmp_path, case, q50, q2, worst50, worst2):
    got = printed(run_case(case, tmp_path))
    for k, v in zip(Q50 + Q2, q50 + q2):
        assert number(got, k) == pytest.approx(v, abs=1.0), k
    assert number(got, Q50_FIGURE) == pytest.approx(worst50, abs=1.0)
    assert number(got, Q2_FIGURE) == pytest.approx(worst2, abs=1.0)


@pytest.mark.parametrize("case, missing, figure, other", [
    ("q_late_a50", ("t_q_50mv_a_pos_ps",), Q50_FIGURE, Q2_FIGURE),   # qa set a cycle late
    ("q_late_b2", ("t_q_2mv_b_neg_ps",), Q2_FIGURE, Q50_FIGURE),     # qb never reset
    ("q_sign", ("t_q_50mv_a_pos_ps", "t_q_50mv_a_neg_ps", "t_q_2mv_a_pos_ps",
                "t_q_2mv_a_neg_ps"), Q50_FIGURE, Q2_FIGURE),         # qa of the wrong sign
])
def test_missing_output_crossing_fails(tmp_path, case, missing, figure, other):
    got = printed(run_case(case, tmp_path))
    for part in missing:
        assert got.get(part) == "failed", "%s: %s" % (part, got.get(part))
    # the figure fails with its part: never the worst of the others, never a zero
    assert got.get(figure) == "failed", "%s: %s" % (figure, got.get(figure))
    if case == "q_sign":
        assert got.get(other) == "failed", "%s: %s" % (other, got.get(other))
    else:
        assert number(got, other) > 300
    assert all(number(got, p) > 200 for p in Q50 + Q2 if p not in missing)
    assert number(got, FIGURE) == pytest.approx(210.0, abs=1.0)


def test_missing_output_node_fails(tmp_path):
    out = run_case("q_nonode", tmp_path)
    got = printed(out)
    assert "rror" in out                                  # ngspice reports the missing vector
    for p in ("t_q_50mv_b_pos_ps", "t_q_50mv_b_neg_ps", "t_q_2mv_b_pos_ps", "t_q_2mv_b_neg_ps",
              Q50_FIGURE, Q2_FIGURE):
        assert not_a_number(got, p), "%s: %s" % (p, got.get(p))


def _pwl_points(deck, source):
    """(t, v) pairs of a PWL source of the deck, continuation lines joined."""
    text = re.sub(r"\n\+", " ", deck)
    m = re.search(r"^%s\s+\S+\s+\S+\s+pwl\(([^)]*)\)" % source, text, re.M | re.I)
    assert m, "no pwl source %s" % source
    scale = {"n": 1e-9, "p": 1e-12, "m": 1e-3, "": 1.0}
    vals = []
    for tok in m.group(1).split():
        mm = re.fullmatch(r"(-?[\d.]+(?:e-?\d+)?)([npm]?)", tok, re.I)
        assert mm, "unparsed pwl value %r" % tok
        vals.append(float(mm.group(1)) * scale[mm.group(2).lower()])
    assert len(vals) % 2 == 0
    return list(zip(vals[0::2], vals[1::2]))


def _at(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def test_bench_schedule_matches_the_measure():
    deck = (ROOT / "benches" / "pair_dyn.sp").read_text()
    inc = (ROOT / "benches" / "pair_dyn_meas.inc").read_text()
    assert re.search(r"^\.include benches/pair_dyn_meas\.inc$", deck, re.M)
    # ck: 1 GHz, first rise at 0.5 ns, 40 ps edges, through 50 ohm
    assert "vck ck_src 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)" in deck
    assert re.search(r"^rck ck_src ck 50$", deck, re.M)
    # input at each ck edge (k + 0.5 ns): the timed +2 mV at cycle 6 after -8 mV, the timed
    # -2 mV at cycle 8 after +8 mV, the levels settled 250 ps before the edge
    vd = _pwl_points(deck, "vd")
    want = {0: 50e-3, 1: -50e-3, 2: 50e-3, 3: -50e-3, 4: 8e-3, 5: -8e-3, 6: 2e-3, 7: 8e-3, 8: -2e-3}
    for k, v in want.items():
        for dt in (-0.25e-9, 0.0, 0.45e-9):
            assert _at(vd, k * 1e-9 + 0.5e-9 + dt) == pytest.approx(v, abs=1e-9), (k, dt)
    # the run reaches the end of the last output window (cycle 8's, to 9.5 ns)
    assert re.search(r"^\.tran \S+ 9\.6n$", deck, re.M)
    # the windows of the measure are those cycles
    assert "rise=1 from=6.4n to=6.7n" in inc and "rise=1 from=8.4n to=8.7n" in inc
    assert "when v(da)='vdd/2' rise=1 from=6.5n to=7.0n" in inc
    assert "when v(da)='-vdd/2' fall=1 from=8.5n to=9.0n" in inc
    # output windows: ck's edge of cycles 2 (+50 mV, after -50 mV) and 3 (-50 mV), each output
    # edge from its ck edge to the next one; every timed decision flips both latches (the levels
    # checked above: -50 / +50 / -50 mV in cycles 1..3, -8 / +2 in 5, 6, +8 / -2 in 7, 8)
    assert "when v(ck)='vdd/2' rise=1 from=2.4n to=2.7n" in inc
    assert "when v(ck)='vdd/2' rise=1 from=3.4n to=3.7n" in inc
    for q in ("qa", "qb"):
        assert "when v(%s)='vdd/2' rise=1 from=2.5n to=3.5n" % q in inc
        assert "when v(%s)='vdd/2' fall=1 from=3.5n to=4.5n" % q in inc
        assert "when v(%s)='vdd/2' rise=1 from=6.5n to=7.5n" % q in inc
        assert "when v(%s)='vdd/2' fall=1 from=8.5n to=9.5n" % q in inc
    # the probed nets are the StrongARM outputs of slicer_pair
    pair = (ROOT / "spice" / "slicer_pair.sp").read_text()
    assert "xsa inp inn tap tan ck oap oan " in pair and "xsb inp inn tbp tbn ck obp obn " in pair
    assert "v(xdut.oap)-v(xdut.oan)" in inc and "v(xdut.obp)-v(xdut.obn)" in inc
    assert re.search(r"^xdut yp yn tap tan tbp tbn ck qa qb vdd_slc 0 slicer_pair$", deck, re.M)
    # qa and qb carry the lane's loads: 60 um of wire into a rank-1 flop each
    assert re.search(r"^xr1a qa ckdp ckdb xa vdd_des 0 deser_r1$", deck, re.M)
    assert re.search(r"^xr1b qb ckdp ckdb xb vdd_des 0 deser_r1$", deck, re.M)


def _divider(text, names):
    """{instance: (nodes, l)} of the listed kit-resistor instances of a netlist's text."""
    out = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0] in names:
            m = re.search(r"\bl=([0-9.]+)\b", line)
            assert m and "sky130_fd_pr__res_high_po_1p41" in f, "unreadable resistor line: %r" % line
            out[f[0]] = (tuple(f[1:4]), float(m.group(1)))
    missing = [n for n in names if n not in out]
    assert not missing, "resistors not found: %s" % missing
    return out


def test_pair_dyn_dac_network_is_thdacs_output_divider():
    """pair_dyn's copy of the DAC's output network (its own subcircuit pair_dyn_dacnet) holds
    thdac.sp's Rup and Rsh on the same nodes and lengths, and its ladder units are thdac's unit:
    a change of the DAC's divider that the bench's copy did not follow fails here (review V5)."""
    names = ("xrup", "xrun", "xrsh")
    thdac = (ROOT / "spice" / "thdac.sp").read_text()
    dac = _divider(thdac, names)
    bench = (ROOT / "benches" / "pair_dyn.sp").read_text()
    net = bench[bench.index(".subckt pair_dyn_dacnet"):bench.index(".ends pair_dyn_dacnet")]
    copy = _divider(net, names)
    assert copy == dac
    unit = {float(x) for x in re.findall(r"^xr\w+ .*res_high_po_1p41 l=([0-9.]+)\s*$", thdac, re.M)}
    units = {float(x) for x in re.findall(r"^xr(?:t|s|la|lb)[pn] .*res_high_po_1p41 l=([0-9.]+)\s*$",
                                           net, re.M)}
    assert units and units <= unit - {l for _, l in dac.values()}


def test_divider_reader_fails_on_a_missing_or_garbled_line():
    with pytest.raises(AssertionError):
        _divider("xrup outp vdd_dac vss sky130_fd_pr__res_high_po_1p41 l=186.3\n", ("xrup", "xrsh"))
    with pytest.raises(AssertionError):
        _divider("xrup outp vdd_dac vss sky130_fd_pr__res_high_po_1p41 len=186.3\n", ("xrup",))
