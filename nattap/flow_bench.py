"""Bench flow: the logic (rx_ctrl) through the kit's stock OpenROAD flow, read from its own logs.

    python3 -m nattap.flow_bench [--dir D]      (D defaults to $SIGNOFF_DIR, as the sign-off sets it)

Runs flow/run.sh into D/flow: ORFS for sky130hd with flow/config.mk and flow/rx_ctrl.sdc
(CORNERS = slow fast, 5 % derate), then flow/sta.tcl on the routed result at each Liberty
corner, one corner loaded at a time. Prints, as `name = value` lines:
  route_violations      the detailed router's last count (5_2_route.log, DRT-0199)
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
                        worst slack at each corner, with the extracted parasitics (sta.tcl)
  derate_pct            the smallest derate measured on the worst paths, late and early, at
                        both corners (sta.tcl: a path's arrival with the SDC's derate against
                        the same path's with none; kept to 0.001 %, above OpenSTA's
                        single-precision rounding, doc/failures.rst F3)
  area_um2              the cells' area after routing (report_design_area at the slow corner)
  power_done_*_mw, power_train_*_mw, flops_mapped, flops_unmapped, pins_annotated_*
                        the routed logic's power at tt with the logic bench's activity, in use
                        (after DONE) and over the training (nattap.flow_power, flow/power.tcl;
                        for the datasheet, no row)
  cpu_s                 CPU of the flow, the timing and power runs (getrusage of the children)
A missing log, a missing or garbled figure line, or a failed step exits non-zero.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .cpu import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
STA_NAMES = ("setup_slack_ns", "hold_slack_ns", "setup_tns_ns", "hold_tns_ns",
             "derate_late_pct", "derate_early_pct")
_VIOL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\d+)\s*\.?\s*$", re.M)
_AREA = re.compile(r"^Design area\s+([0-9.]+)\s+um\^2\b", re.M)


class FlowError(RuntimeError):
    """A flow step that failed, or a log that does not say what the bench reads from it."""


def route_violations(text):
    """The detailed router's violations after its last iteration: the last DRT-0199 line."""
    found = _VIOL.findall(text)
    if not found:
        raise FlowError("the detailed route's log has no 'Number of violations' line (DRT-0199)")
    return int(found[-1])


def parse_sta(text, corner):
    """{name: value} of sta.tcl's lines for `corner`, with 'area_um2' from report_design_area.

    Every line that starts with 'nattap_sta' must read 'nattap_sta CORNER NAME VALUE' or
    'nattap_sta CORNER end'; the end line must be there, each of STA_NAMES once.
    """
    got = {}
    ended = False
    for line in text.splitlines():
        if not line.startswith("nattap_sta"):
            continue
        parts = line.split()
        if len(parts) == 3 and parts[2] == "end":
            if parts[1] != corner:
                raise FlowError(f"sta: end line of corner {parts[1]!r}, expected {corner!r}")
            ended = True
            continue
        if len(parts) != 4 or parts[2] not in STA_NAMES:
            raise FlowError(f"sta: unreadable line {line!r}")
        if parts[1] != corner:
            raise FlowError(f"sta: line of corner {parts[1]!r}, expected {corner!r}: {line!r}")
        if parts[2] in got:
            raise FlowError(f"sta: {parts[2]} given twice")
        try:
            v = float(parts[3])
        except ValueError:
            raise FlowError(f"sta: {parts[2]} is not a number: {parts[3]!r}") from None
        if v != v or v in (float("inf"), float("-inf")):
            raise FlowError(f"sta: {parts[2]} is not finite: {parts[3]!r}")
        got[parts[2]] = v
    if not ended:
        raise FlowError(f"sta at {corner}: no end line (the run stopped early)")
    missing = [n for n in STA_NAMES if n not in got]
    if missing:
        raise FlowError(f"sta at {corner}: no {', '.join(missing)}")
    m = _AREA.findall(text)
    if len(m) != 1:
        raise FlowError(f"sta at {corner}: {len(m)} 'Design area' lines, expected one")
    got["area_um2"] = float(m[0])
    return got


def figures(route_text, sta_slow_text, sta_fast_text):
    """The bench's figures from the three logs' texts."""
    slow = parse_sta(sta_slow_text, "slow")
    fast = parse_sta(sta_fast_text, "fast")
    return {
        "route_violations": route_violations(route_text),
        "setup_slack_slow_ns": slow["setup_slack_ns"],
        "hold_slack_slow_ns": slow["hold_slack_ns"],
        "setup_slack_fast_ns": fast["setup_slack_ns"],
        "hold_slack_fast_ns": fast["hold_slack_ns"],
        "derate_pct": min(slow["derate_late_pct"], slow["derate_early_pct"],
                          fast["derate_late_pct"], fast["derate_early_pct"]),
        "area_um2": slow["area_um2"],
    }


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as e:
        raise FlowError(f"{path}: {e.strerror or e}") from e


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    a = ap.parse_args(argv)
    if not a.dir:
        ap.error("--dir (or SIGNOFF_DIR) is required")
    work = Path(a.dir).resolve() / "flow"
    p = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    if p.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {p.returncode} (see {work}/flow.log)")
    route_log = work / "logs" / "sky130hd" / "rx_ctrl" / "base" / "5_2_route.log"
    fig = figures(_read(route_log), _read(work / "sta_slow.log"), _read(work / "sta_fast.log"))
    for k, v in fig.items():
        fmt = "{:d}" if isinstance(v, int) else ("{:.0f}" if k == "area_um2" else "{:.4f}")
        print(f"{k} = {fmt.format(v)}", flush=True)
    # the power at tt with the logic bench's activity (the harness built with SAIF)
    p = subprocess.run(["make", "-s", "-C", str(ROOT / "tb"), "saif"], cwd=ROOT)
    if p.returncode != 0:
        raise FlowError("make -C tb saif failed")
    from . import flow_power
    flow_power.main(["--results", str(work / "results" / "sky130hd" / "rx_ctrl" / "base"),
                     "--dir", str(work / "power")])
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
