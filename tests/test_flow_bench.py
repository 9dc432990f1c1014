"""nattap.flow_bench: the flow's figures from its logs (tests/cases/flow/, typed for these tests)."""
from pathlib import Path

import pytest

from nattap.flow_bench import FlowError, figures, parse_sta, route_violations

CASES = Path(__file__).parent / "cases" / "flow"


def _txt(name):
    return (CASES / name).read_text()


def test_known_logs():
    f = figures(_txt("route.log"), _txt("sta_slow.log"), _txt("sta_fast.log"))
    assert f["route_violations"] == 0
    assert f["setup_slack_slow_ns"] == pytest.approx(0.241)
    assert f["hold_slack_slow_ns"] == pytest.approx(0.355)     # not the setup figure
    assert f["setup_slack_fast_ns"] == pytest.approx(2.163)    # not the slow corner's
    assert f["hold_slack_fast_ns"] == pytest.approx(0.159)
    assert f["derate_pct"] == pytest.approx(4.9)               # the smallest of the four
    assert f["area_um2"] == pytest.approx(59311)


def test_slow_and_fast_not_swapped():
    with pytest.raises(FlowError):
        figures(_txt("route.log"), _txt("sta_fast.log"), _txt("sta_slow.log"))


def test_derate_smallest_in_either_place():
    slow = _txt("sta_slow.log").replace("derate_early_pct 5.0000", "derate_early_pct 4.8000")
    fast = _txt("sta_fast.log").replace("derate_early_pct 4.9000", "derate_early_pct 5.0000")
    assert figures(_txt("route.log"), slow, fast)["derate_pct"] == pytest.approx(4.8)
    assert figures(_txt("route.log"), _txt("sta_slow.log"), _txt("sta_fast.log"))["derate_pct"] \
        == pytest.approx(4.9)


def test_route_takes_the_last_count_in_either_order():
    assert route_violations(_txt("route.log")) == 0
    rising = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 5.\n"
    assert route_violations(rising) == 5


def test_missing_sections_fail():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")
    no_end = _txt("sta_slow.log").replace("nattap_sta slow end\n", "")
    with pytest.raises(FlowError):
        parse_sta(no_end, "slow")
    no_hold = "\n".join(l for l in _txt("sta_slow.log").splitlines() if "hold_slack_ns" not in l)
    with pytest.raises(FlowError):
        parse_sta(no_hold, "slow")
    no_area = _txt("sta_slow.log").replace("Design area", "Area")
    with pytest.raises(FlowError):
        parse_sta(no_area, "slow")
    with pytest.raises(FlowError):
        parse_sta("", "slow")


def test_garbled_lines_fail():
    base = _txt("sta_slow.log")
    for bad in (base.replace("setup_slack_ns 0.2410", "setup_slack_ns 0.2.41"),
                base.replace("setup_slack_ns 0.2410", "setup_slack_ns nan"),
                base.replace("setup_slack_ns 0.2410", "setup_slack 0.2410"),
                base.replace("nattap_sta slow hold_tns_ns", "nattap_sta fast hold_tns_ns"),
                base + "nattap_sta slow hold_slack_ns 0.1000\n",
                base.replace("nattap_sta slow derate_late_pct 5.0000", "nattap_sta slow derate_late_pct")):
        with pytest.raises(FlowError):
            parse_sta(bad, "slow")
