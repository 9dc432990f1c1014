"""Tests of nattap.model_bench: its arguments, the budget's pulse section when present or not,
and a failed simulation exiting non-zero."""
import shutil
import sys
import types

import pytest

from nattap import model_bench as mb


def test_missing_arguments_fail(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
              "SIGNOFF_TEMP"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(SystemExit):
        mb.main([])


def test_pulse_section_absent_and_present(monkeypatch, tmp_path):
    pkg = types.ModuleType("budget")
    mod = types.ModuleType("budget.pulse")
    pkg.pulse = mod
    monkeypatch.setitem(sys.modules, "budget", pkg)
    monkeypatch.setitem(sys.modules, "budget.pulse", mod)
    assert mb.pulse_section(tmp_path / "p.json") is None
    mod.cursors_for_params = lambda path: {"fir": [0, 1, 0], "codes": [], "path": path}
    got = mb.pulse_section(tmp_path / "p.json")
    assert got["path"] == str(tmp_path / "p.json")


def test_failed_simulation_exits_nonzero(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it and fails without it"
    hdr = tmp_path / "header.spice"
    hdr.write_text("* no models\n.param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    rc = mb.main(["--header", str(hdr), "--netlist", str(cells), "--dir", str(tmp_path / "run"),
                  "--corner", "tt", "--vdd", "1.8", "--temp", "25"])
    assert rc == 1
    assert not (tmp_path / "run" / "params.json").exists()


def test_h0max_one_figure():
    # the front end's largest main cursor, 315.8 mV (ss_cold, code 7), plus 5 %, to 5 mV: the
    # bench's fallback h0 and the budget's eligibility limit are the same figure
    from budget.choose import Settings
    assert mb.H0MAX_PLAN_V == Settings().h0max_v == 0.335
    assert mb.H0MAX_PLAN_V >= 1.05 * 0.3158
