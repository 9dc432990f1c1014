"""The trim search, the decision times and the threshold search of bench offset
(benches/offset_trim_*.inc, benches/offset_decide.inc, benches/offset_thresholds.inc), run by
ngspice on decks of ideal comparators of known thresholds (tests/cases/offset_*.sp; no kit
models). The expected codes are the hand counts written in each case deck; the expected times
and thresholds are the decks' own arithmetic."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nattap.offset_nominal import SCRIPT_ERROR

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_case(name):
    """ngspice on a case deck from the project's root (the decks include benches/...)."""
    ng = shutil.which("ngspice")
    assert ng, "ngspice is not on PATH: the search's tests cannot run"
    p = subprocess.run([ng, "-b", str(CASES / name)], cwd=ROOT, capture_output=True, text=True,
                       timeout=120)
    return p.returncode, p.stdout + p.stderr


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M)}


def test_trim_search_hand_counts():
    rc, out = run_case("offset_trim.sp")
    assert rc == 0 and not SCRIPT_ERROR.search(out), out[-2000:]
    f = figures(out)
    # (trim, range failure, decisions) of each comparator, from the deck's hand counts
    want = {0: (4, 0, 9), 1: (-10, 0, 9), 2: (127, 1, 9), 3: (-128, 1, 9), 4: (-128, 0, 9),
            5: (1, 0, 12)}
    for k, (trim, fail, ndec) in want.items():
        assert f["trim_%d" % k] == trim, (k, f)
        assert f["fail_%d" % k] == fail, (k, f)
        assert f["decisions_%d" % k] == ndec, (k, f)
    # the bracketing pair of each search that ended bracketed: the count at the trim (above: the
    # threshold lies below y there) and the pair's other code, which the threshold search starts from
    for k, (above, other) in {0: (1, 5), 1: (1, -9), 4: (1, -127), 5: (1, 2)}.items():
        assert (f["above_%d" % k], f["other_%d" % k]) == (above, other), (k, f)


def test_trim_end_test_keeps_the_count_nearer_half():
    rc, out = run_case("offset_trim_counts.sp")
    assert rc == 0 and not SCRIPT_ERROR.search(out), out[-2000:]
    f = figures(out)
    assert f["trim_0"] == 5      # the earlier code (count 7 of 16) is nearer N/2 than 11
    assert f["trim_1"] == 4      # the later code (count 9) is nearer than 5


@pytest.mark.parametrize("case", ["offset_trim_badcount.sp", "offset_trim_nocount.sp",
                                  "offset_thr_badrange.sp"])
def test_garbled_or_missing_decisions_stop_the_run(case):
    rc, out = run_case(case)
    assert rc != 0, out[-2000:]
    assert "error: offset_" in out
    assert not re.search(r"^(trim|thr)_0 = ", out, re.M)


def test_decision_times_of_each_phase():
    rc, out = run_case("offset_decide_times.sp")
    assert rc == 0 and not SCRIPT_ERROR.search(out), out[-2000:]
    f = figures(out)
    # te + 29 ps ln(0.1 V/|y - T|): 1.0, 2.5, 1.0, 0.5 mV from A_E, B_E (even, 0.1 ns), A_O, B_O
    # (odd, 1.1 ns); E's outputs never part. A swapped phase window or pair would read -1 or
    # another slicer's time.
    want = {0: 233.550, 1: 206.978, 2: 1233.550, 3: 1253.652}
    for k, t in want.items():
        assert abs(f["td_%d" % k] - t) <= 0.01, (k, f)
    assert f["td_4"] < 0
    assert [f["dec_%d" % k] for k in range(5)] == [1, 1, 0, 1, 0]
    # the even phase alone: the odd pair untimed; timing off: every time -1, none left over
    assert abs(f["tdeven_0"] - 233.550) <= 0.01 and abs(f["tdeven_1"] - 206.978) <= 0.01
    for k in (2, 3, 4):
        assert f["tdeven_%d" % k] < 0
    for k in range(5):
        assert f["tdoff_%d" % k] < 0


def test_thresholds_at_the_lanes_sides():
    rc, out = run_case("offset_thr_sides.sp")
    assert rc == 0 and not SCRIPT_ERROR.search(out), out[-2000:]
    f = figures(out)
    # A_E(4), B_E(-4), A_O(4), B_O(-4), E(2) of the deck's ideal slicers (mV); B at +4 would read
    # 12.3 / 11.2, a swapped round another slicer's value
    want = {0: 13.0, 1: -13.3, 2: 11.9, 3: -13.6, 4: 16.0}
    for k, thr in want.items():
        assert abs(f["thr_%d" % k] - thr) <= 0.047, (k, f)
    # far fewer transients than a successive approximation's 25 (rounds 8, 8, 9)
    assert f["ntran"] <= 12
    # B not needed (the nominal pass at code 0): its values stay, its round is not run
    for k in (1, 3):
        assert f["thr2_%d" % k] == -99.0
    for k in (0, 2, 4):
        assert f["thr2_%d" % k] == f["thr_%d" % k]
    assert f["ntran2"] <= 9          # a successive approximation: 17


def test_threshold_ranges_of_their_own_find_the_same_bin():
    rc, out = run_case("offset_thr_ranges.sp")
    assert rc == 0 and not SCRIPT_ERROR.search(out), out[-2000:]
    f = figures(out)
    # A_E 13.03, B_E -13.3, A_O 11.9, B_O -13.6, E 16.07 mV: each the middle of its 0.125 mV bin
    want = {0: 13.0625, 1: -13.3125, 2: 11.9375, 3: -13.5625, 4: 16.0625}
    for k, thr in want.items():
        assert abs(f["wide_%d" % k] - thr) <= 1e-6, (k, f)
        # narrower ranges on the same lattice, each its own decisions: the same bin
        assert abs(f["narrow_%d" % k] - thr) <= 1e-6, (k, f)
    # a successive approximation took 25 and 20 transients
    assert f["nwide"] <= 12
    assert f["nnarrow"] <= 12


def test_threshold_outside_sixteen_times_its_range_stops_the_run():
    rc, out = run_case("offset_thr_outside.sp")
    assert rc != 0, out[-2000:]
    assert "error: offset_thresholds: a threshold lies outside 16 times" in out
    assert not re.search(r"^thr_\d = ", out, re.M)


def test_decision_times_only_order_the_probes():
    """Slicers whose times follow tau 10 ps, 90 ps (the search assumes 29) or give none at all:
    the same bins as the wide search, in about a successive approximation's count at worst."""
    rc, out = run_case("offset_thr_tau.sp")
    assert rc == 0 and not SCRIPT_ERROR.search(out), out[-2000:]
    f = figures(out)
    want = {0: 13.0625, 1: -13.3125, 2: 11.9375, 3: -13.5625, 4: 16.0625}
    for run in ("tau10", "tau90", "none"):
        for k, thr in want.items():
            assert abs(f["%s_%d" % (run, k)] - thr) <= 1e-6, (run, k, f)
        # at most two probes a search beyond a bisection of its bracket
        assert f["n%s" % run] <= 30, (run, f)
