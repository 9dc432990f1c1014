"""Write tests/cases/offset_nominal_case.inc, a nominal file of hand-chosen values in the format
of benches/offset_nominal.inc (run: python3 tests/cases/offset_nominal_make_case.py).

Four corners at the specification's supplies and temperatures (tt 1.8 V 25 C, ss_hot 1.71 V
100 C, ss_cold 1.71 V -40 C, ff_cold 1.89 V -40 C), each with codes n of its own so that a
selection shows which block was read. The tt block holds the nominal values of
tests/cases/offset_run.log (T_nom(0) 1.5 1.5 1 1 3 mV, T_nom(+-n) 19.5 -8.5 21 -11 23 mV, n 4 for
the data slicers and 2 for E); B's T_nom(0) prediction is -0 as a run prints it (its phase's A's
is searched, not B's). The slicer cells' digests are those of tests/cases/offset_nominal_cells.spice;
the guard (deck digest, header settings, tail digest, model files) of tt is that of the hand-made run deck
tests/cases/offset_nominal_run.sp, the other corners' have their own .temp and vdd; the ngspice
version is VERSION.
tests/test_offset_nominal.py reads KNOWN from here and checks that the writer still gives the
committed file and the reader its table.
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from nattap.netid import SLICER_CELLS, cell_digests  # noqa: E402
from nattap.offset_nominal import guard, write  # noqa: E402

CASE = HERE / "offset_nominal_case.inc"
COMMAND = "tests/cases/offset_nominal_make_case.py: hand-chosen values for tests/test_offset_nominal.py"
CELLS = cell_digests((HERE / "offset_nominal_cells.spice").read_text(), SLICER_CELLS)
TRANSIENTS = {"n": 9, "tnt": 17, "tn0": 8, "tnb": 8}
VERSION = "ngspice-45 : Circuit level simulation program"
GUARD = guard(HERE / "offset_nominal_run.sp")


def _settings(vdd, temp):
    return [(".temp %g" % temp) if s.startswith(".temp ") else
            (".param vdd=%g" % vdd) if s.startswith(".param vdd=") else s for s in GUARD["settings"]]


def _corner(vdd, temp, n, tn0_mv, tnt_mv, gn, vd_nom, pn0_mv, pnt_mv, unresolved=0):
    return {"vdd": vdd, "temp": temp, "cells": dict(CELLS), "deck": GUARD["deck"],
            "settings": _settings(vdd, temp), "tail": GUARD["tail"], "models": [list(m) for m in GUARD["models"]],
            "ngspice": VERSION, "transients": dict(TRANSIENTS),
            "unresolved": unresolved, "n": list(n),
            "tn0": [v / 1000 for v in tn0_mv], "tnt": [v / 1000 for v in tnt_mv],
            "gn": list(gn), "vd_nom": list(vd_nom),
            "pn0": [v / 1000 for v in pn0_mv], "pnt": [v / 1000 for v in pnt_mv]}


KNOWN = {
    "tt": _corner(1.8, 25.0, [4, 4, 4, 4, 2], [1.5, 1.5, 1.0, 1.0, 3.0],
                  [19.5, -8.5, 21.0, -11.0, 23.0], [1.0, 0.6, 1.25, 1.0, 2.0],
                  [1.9439, 1.9439, 1.9439, 1.9439, 1.9439], [1.4, -0.0, 1.1, -0.0, 3.1],
                  [19.5, -9.1, 21.0, -11.2, 23.0]),
    "ss_hot": _corner(1.71, 100.0, [5, 5, 6, 6, 3], [1.25, 1.25, 0.75, 0.75, 2.5],
                      [21.0, -10.0, 22.5, -12.5, 25.0], [0.9, 0.55, 1.1, 0.95, 1.8],
                      [1.8, 1.8, 1.8, 1.8, 1.8], [1.3, -0.0, 0.8, -0.0, 2.4],
                      [21.0, -10.2, 22.5, -12.1, 25.0], unresolved=1),
    "ss_cold": _corner(1.71, -40.0, [7, 7, 8, 8, 4], [2.0, 2.0, 1.5, 1.5, 3.5],
                       [24.0, -12.0, 26.5, -13.5, 27.0], [0.8, 0.5, 1.0, 0.9, 1.7],
                       [1.7, 1.7, 1.7, 1.7, 1.7], [2.1, -0.0, 1.4, -0.0, 3.6],
                       [24.0, -12.4, 26.5, -13.0, 27.0]),
    "ff_cold": _corner(1.89, -40.0, [3, 3, 2, 2, 1], [0.5, 0.5, 0.25, 0.25, 1.0],
                       [16.0, -7.0, 15.5, -9.5, 18.0], [1.2, 0.7, 1.4, 1.1, 2.2],
                       [2.1, 2.1, 2.1, 2.1, 2.1], [0.6, -0.0, 0.2, -0.0, 1.1],
                       [16.0, -7.3, 15.5, -9.2, 18.0]),
}


if __name__ == "__main__":
    CASE.write_text(write(KNOWN, COMMAND))
    print("%s written" % CASE)
