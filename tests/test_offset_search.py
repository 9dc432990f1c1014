"""The trim search and the threshold search of bench offset (benches/offset_trim_*.inc,
benches/offset_sar_*.inc), run by ngspice on decks of ideal comparators of known thresholds
(tests/cases/offset_*.sp; no kit models). The expected codes are the hand counts written in
each case deck."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
    assert rc == 0, out[-2000:]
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
    assert rc == 0, out[-2000:]
    f = figures(out)
    assert f["trim_0"] == 5      # the earlier code (count 7 of 16) is nearer N/2 than 11
    assert f["trim_1"] == 4      # the later code (count 9) is nearer than 5


@pytest.mark.parametrize("case", ["offset_trim_badcount.sp", "offset_trim_nocount.sp",
                                  "offset_sar_baddec.sp"])
def test_garbled_or_missing_decisions_stop_the_run(case):
    rc, out = run_case(case)
    assert rc != 0, out[-2000:]
    assert "error: offset_" in out
    assert not re.search(r"^(trim|thr)_0 = ", out, re.M)


def test_threshold_search_resolution_and_range():
    rc, out = run_case("offset_sar.sp")
    assert rc == 0, out[-2000:]
    f = figures(out)
    # 12 decisions over +-32 mV: within 64 mV / 2^13 = 0.0078 mV of the threshold
    for k, thr in ((0, 1.2345), (1, -17.5), (2, 31.9)):
        assert abs(f["thr_%d" % k] - thr) <= 0.0079, (k, f)
        assert f["out_%d" % k] == 0
    # 40 mV lies outside +-32 mV: flagged, never taken
    assert f["out_3"] == 1


def test_thresholds_at_the_lanes_sides():
    rc, out = run_case("offset_thr_sides.sp")
    assert rc == 0, out[-2000:]
    f = figures(out)
    # A_E(4), B_E(-4), A_O(4), B_O(-4), E(2) of the deck's ideal slicers (mV); B at +4 would read
    # 12.3 / 11.2, a swapped round another slicer's value
    want = {0: 13.0, 1: -13.3, 2: 11.9, 3: -13.6, 4: 16.0}
    for k, thr in want.items():
        assert abs(f["thr_%d" % k] - thr) <= 0.047, (k, f)
    assert f["ntran"] == 25          # rounds A_E+A_O 8, B_E+B_O 8, E alone 9
    # B not needed (the nominal pass at code 0): its values stay, its round is not run
    for k in (1, 3):
        assert f["thr2_%d" % k] == -99.0
    for k in (0, 2, 4):
        assert f["thr2_%d" % k] == f["thr_%d" % k]
    assert f["ntran2"] == 17


def test_threshold_ranges_of_their_own_find_the_same_bin():
    rc, out = run_case("offset_thr_ranges.sp")
    assert rc == 0, out[-2000:]
    f = figures(out)
    # A_E 13.03, B_E -13.3, A_O 11.9, B_O -13.6, E 16.07 mV: each the middle of its 0.125 mV bin
    want = {0: 13.0625, 1: -13.3125, 2: 11.9375, 3: -13.5625, 4: 16.0625}
    for k, thr in want.items():
        assert abs(f["wide_%d" % k] - thr) <= 1e-6, (k, f)
        # narrower ranges on the same lattice, each its own decisions: the same bin
        assert abs(f["narrow_%d" % k] - thr) <= 1e-6, (k, f)
    assert f["nwide"] == 25
    # rounds A_E 4 with A_O 5: 5; B_E 4 misses and runs again alone in 6 beside B_O's 6: 12; E 3
    assert f["nnarrow"] == 20
    assert out.count("ended at an edge") == 1


def test_threshold_outside_sixteen_times_its_range_stops_the_run():
    rc, out = run_case("offset_thr_outside.sp")
    assert rc != 0, out[-2000:]
    assert "error: offset_thresholds: a threshold lies outside 16 times" in out
    assert out.count("ended at an edge") == 3
    assert not re.search(r"^thr_\d = ", out, re.M)
