"""nattap.offset_table: one corner's runs into its entry, with the slicer cells' digests."""
import shutil

import pytest

from nattap import offset_table as ot
from nattap.netid import SLICER_CELLS, cell_digests
from nattap.offset_bench import OffsetError

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
CELLS = "".join(".subckt %s a b\nr1 a b 1k\n.ends %s\n" % (n, n) for n in SLICER_CELLS)


def _runs(tmp_path, cells=(CELLS, CELLS)):
    base = tmp_path / "run" / "spec" / "offset"
    for k, text in enumerate(cells, 1):
        d = base / ("tt_sample_%d" % k)
        d.mkdir(parents=True)
        shutil.copy(CASES / "offset_run.log", d / "run.log")
        if text is not None:
            (d / "cells.spice").write_text(text)
    return tmp_path / "run"


def test_entry_records_the_cells_digests(tmp_path):
    corner, e = ot.corner_table(_runs(tmp_path))
    assert corner == "tt" and e["samples"] == 2
    assert e["netlist"] == cell_digests(CELLS, SLICER_CELLS)


def test_samples_on_other_cells_fail(tmp_path):
    other = CELLS.replace(".subckt thdac a b\nr1 a b 1k", ".subckt thdac a b\nr1 a b 2k")
    with pytest.raises(OffsetError, match="other slicer cells"):
        ot.corner_table(_runs(tmp_path, (CELLS, other)))


@pytest.mark.parametrize("cells, msg", [((CELLS, None), "no cells.spice"),
                                        (("* nothing\n", CELLS), "no subcircuit")])
def test_missing_or_garbled_netlist_fails(tmp_path, cells, msg):
    with pytest.raises(OffsetError, match=msg):
        ot.corner_table(_runs(tmp_path, cells))
