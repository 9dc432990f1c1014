"""Bench offset's figures: the residual slicer offset after the logic's trim search, and the
threshold DAC's largest step over the trimmed range, from one mismatch sample's run of
benches/offset.sp.

The deck (see its header) runs the trim search and the threshold searches on the transistors
and echoes its raw values; this module is the bench's post: the sign-off tool runs it after each
run of the deck, in the project's root with SIGNOFF_DIR set, or by hand:
    python3 -m nattap.offset_bench [RUN_LOG] [--nominal FILE] [--ngspice CMD]
        (default: $SIGNOFF_DIR/run.log, benches/offset_nominal.inc, ngspice on PATH)
It prints `name = value` lines (the tool prefixes offset.):
    residual_mv      the worst magnitude over the five slicers and both points (the row's figure)
    res_S_0_mv       slicer S's threshold at its trim (h1 = 0), signed
    res_S_top_mv     its threshold at its top point, where the lane uses it (the data codes are
                     trim +- code(h1)): A and E at trim + n, B at trim - n; less the nominal
                     slicer's T_nom(+-n) - T_nom(0)
    step_max_mv      the worst over the four data slicers of step_S_mv
    step_S_mv        the largest step between adjacent codes over the range the slicer uses (A
                     from the trim to trim + n, B from trim - n to the trim): the sample's
                     threshold gain there, the threshold's change over the DAC's differential
                     output's change, times the DAC's own step at each code (the DAC's operating
                     point at every code)
    gain_S           that threshold gain; trim_S, n_S the codes
with S in ae be ao bo e (the lane's order: A_E B_E A_O B_O E). The deck prints each slicer's side
(of_side_K: +1 at trim + n, -1 at trim - n); a side that is not the lane's (+1 for A and E, -1 for
B) fails. A missing, garbled or failed input (a trim at the range's end, a DAC profile with a gap)
exits non-zero: no figure is printed from a run that did not complete.

The sample reads its nominal pass from the generated benches/offset_nominal.inc (make
offset-nominal). Before any figure is printed the run is checked against that file
(nattap.offset_nominal.check_sample): the file reads whole, the corner whose block the run read is
the run's (SIGNOFF_CORNER; by hand the run's own), the file holds it, the digests of the slicer
cells in the run's netlist (cells.spice beside its log) are the block's, and so are the run's
guard from its deck (run.sp beside its log: the bench deck's digest, the header's settings, each
kit model file's digest; nattap.offset_nominal.guard) and the ngspice version (`CMD --version`),
and the nominal values the run printed are the block's. Any difference exits non-zero, naming
make offset-nominal and the item that differs.
A nominal-only run (the deck loaded with mismatch off: --samples 0, as make offset-nominal runs
it) prints no residual; its values are checked (nattap.offset_nominal.parse_run) and printed as
nominal_n_S, nominal_tn0_S_mv, nominal_tnt_S_mv and nominal_gain_S.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

from .char.runner import echoed
from .offset_nominal import (NOMINAL, SLICERS, VERSION_CMD, NominalError, check_sample, guard,
                             load, ngspice_version, parse_run, script_errors)

DATA = SLICERS[:4]
# the side of the trim where the lane uses each slicer: A (and E) at trim + n, B at trim - n
SIDE = {"ae": 1, "be": -1, "ao": 1, "bo": -1, "e": 1}


class OffsetError(ValueError):
    """The run's output is missing, garbled or reports a failed search."""


def residual(res0_mv, restop_mv):
    """The worst magnitude over every slicer's two signed residuals (mV)."""
    vals = list(res0_mv) + list(restop_mv)
    if not vals:
        raise OffsetError("no residual to judge")
    for v in vals:
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise OffsetError("residual %r is not a finite number" % (v,))
    return max(abs(v) for v in vals)


def residuals(t0_mv, tt_mv, tn0_mv, tnt_mv):
    """(res_0, res_top) of one slicer: its threshold at the trim, and its threshold at the top
    point (trim + n, or trim - n for B) less the nominal slicer's T_nom(+-n) - T_nom(0) (mV)."""
    return t0_mv, tt_mv - (tnt_mv - tn0_mv)


def step_max(vd_mv, t0_mv, tt_mv):
    """The largest step between adjacent codes over a trimmed range (mV) and the gain.

    vd_mv: the DAC's differential output at every code of the range, lowest code first (n + 1
    values); t0_mv, tt_mv: the thresholds at the range's lowest and highest code. The threshold
    gain is (tt - t0) / (vd[-1] - vd[0]); a step is that gain times vd[j + 1] - vd[j].
    Returns (largest step, gain)."""
    if len(vd_mv) < 2:
        raise OffsetError("a DAC profile needs at least two codes")
    for v in list(vd_mv) + [t0_mv, tt_mv]:
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise OffsetError("%r is not a finite number" % (v,))
    span = vd_mv[-1] - vd_mv[0]
    if span <= 0:
        raise OffsetError("the DAC's output does not rise over the trimmed range")
    g = (tt_mv - t0_mv) / span
    if g <= 0:
        raise OffsetError("the threshold does not rise with the code (gain %.4g)" % g)
    return max(g * (b - a) for a, b in zip(vd_mv, vd_mv[1:])), g


def dac_profile(text, n_codes):
    """{slicer: [mV ...]} from the deck's `ofdac J V0 V1 V2 V3` lines: J = 0..n_codes - 1 each
    exactly once, in order."""
    rows = re.findall(r"^ofdac\s+(.*)$", text, re.M)
    if len(rows) != n_codes:
        raise OffsetError("the DAC profile holds %d codes, the run needs %d" % (len(rows), n_codes))
    prof = {s: [] for s in DATA}
    for j, row in enumerate(rows):
        f = row.split()
        if len(f) != 5:
            raise OffsetError("garbled DAC profile line: ofdac %s" % row)
        try:
            vals = [float(x) for x in f]
        except ValueError:
            raise OffsetError("garbled DAC profile line: ofdac %s" % row) from None
        if vals[0] != j or not all(math.isfinite(v) for v in vals):
            raise OffsetError("DAC profile line %d out of order or not finite: ofdac %s" % (j, row))
        for s, v in zip(DATA, vals[1:]):
            prof[s].append(v)
    return prof


def figures(text):
    """All figures of one run's output (see the module's docstring), as an ordered dict."""
    def get(name):
        try:
            return echoed(text, name, "bench offset")
        except ValueError as exc:
            raise OffsetError(str(exc)) from None

    if get("of_done") != 1:
        raise OffsetError("the deck did not finish")
    bad = script_errors(text)
    if bad:
        raise OffsetError(bad)
    out = {}
    raw = {}
    for i, s in enumerate(SLICERS):
        raw[s] = {k: get("of_%s_%d" % (k, i))
                  for k in ("trim", "fail", "n", "side", "tn0", "tnt", "t0", "tt")}
        if raw[s]["side"] != SIDE[s]:
            raise OffsetError("slicer %s: measured at trim %+d n, the lane uses it at trim %+d n"
                              % (s, raw[s]["side"], SIDE[s]))
        if raw[s]["fail"] != 0:
            raise OffsetError("slicer %s: the trim search ended one-sided at code %d (trim range)"
                              % (s, raw[s]["trim"]))
        for k in ("trim", "n"):
            v = raw[s][k]
            if v != int(v) or not -128 <= v <= 127:
                raise OffsetError("slicer %s: %s = %r is not a code" % (s, k, v))
        if raw[s]["n"] < 1:
            raise OffsetError("slicer %s: the code of 0.85 h0max must be positive" % s)
    res0, restop = [], []
    for s in SLICERS:
        r0, rt = residuals(raw[s]["t0"], raw[s]["tt"], raw[s]["tn0"], raw[s]["tnt"])
        res0.append(r0)
        restop.append(rt)
        out["res_%s_0_mv" % s] = r0
        out["res_%s_top_mv" % s] = rt
    out["residual_mv"] = residual(res0, restop)
    nmax = int(max(raw[s]["n"] for s in DATA))
    prof = dac_profile(text, nmax + 1)
    steps = {}
    for s in DATA:
        n = int(raw[s]["n"])
        # the range from its lowest code: A from the trim (t0) up, B from trim - n (tt) up
        lo, hi = (raw[s]["t0"], raw[s]["tt"]) if SIDE[s] > 0 else (raw[s]["tt"], raw[s]["t0"])
        steps[s], g = step_max(prof[s][:n + 1], lo, hi)
        out["step_%s_mv" % s] = steps[s]
        out["gain_%s" % s] = g
    out["step_max_mv"] = max(steps.values())
    for s in SLICERS:
        out["trim_%s" % s] = int(raw[s]["trim"])
        out["n_%s" % s] = int(raw[s]["n"])
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_log", nargs="?", help="the run's log (default: $SIGNOFF_DIR/run.log)")
    ap.add_argument("--nominal", default=str(NOMINAL),
                    help="the nominal file (default: benches/offset_nominal.inc)")
    ap.add_argument("--ngspice", default=VERSION_CMD,
                    help="the simulator whose --version the run's is (default: ngspice on PATH)")
    a = ap.parse_args(sys.argv[1:] if argv is None else argv)
    if a.run_log:
        path = Path(a.run_log)
    else:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            print("offset_bench: give the run's log, or run under the sign-off tool (SIGNOFF_DIR)",
                  file=sys.stderr)
            return 2
        path = Path(d) / "run.log"
    try:
        text = path.read_text()
    except OSError as exc:
        print("offset_bench: cannot read %s: %s" % (path, exc), file=sys.stderr)
        return 1
    if re.search(r"^of_nominal_only = 1\s*$", text, re.M):
        try:
            e = parse_run(text)
        except NominalError as exc:
            print("offset_bench: %s: %s" % (path, exc), file=sys.stderr)
            return 1
        for k, s in enumerate(SLICERS):
            print("nominal_n_%s = %d" % (s, e["n"][k]))
            print("nominal_tn0_%s_mv = %.5f" % (s, 1000 * e["tn0"][k]))
            print("nominal_tnt_%s_mv = %.5f" % (s, 1000 * e["tnt"][k]))
            print("nominal_gain_%s = %.5f" % (s, e["gn"][k]))
        return 0
    try:
        out = figures(text)
        cells = path.parent / "cells.spice"
        try:
            cells_text = cells.read_text()
        except OSError as exc:
            raise OffsetError("cannot read the run's netlist %s: %s" % (cells, exc)) from None
        table = load(a.nominal)
        run = guard(path.parent / "run.sp")
        run["ngspice"] = ngspice_version(a.ngspice)
        check_sample(text, cells_text, os.environ.get("SIGNOFF_CORNER"), table, run)
    except (OffsetError, NominalError) as exc:
        print("offset_bench: %s: %s" % (path, exc), file=sys.stderr)
        return 1
    for k, v in out.items():
        if isinstance(v, int):
            print("%s = %d" % (k, v))
        else:
            print("%s = %.5f" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
