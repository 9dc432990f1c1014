"""slicer_err writes srlatch's circuit out in its own file (so that its wire loads can sit on the
latch's inner nodes): every MOS of spice/srlatch.sp must appear in spice/slicer_err.sp with the
same name, model, sizes and nets (srlatch's ports mapped to slicer_err's nets), and no other."""
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
# srlatch's ports as slicer_err's latch uses them: on sets e = 1, op resets it
PORTS = {"s_n": "on", "r_n": "op", "q": "e", "qb": "e_n", "vdd": "vdd_slc", "vss": "vss"}


def mos_lines(text, subckt):
    """{name: (nets, model, params)} of the x...sky130_fd_pr__*fet* lines inside .subckt NAME."""
    out, inside = {}, False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == subckt
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside or not low.startswith("x") or "fet_" not in low:
            continue
        tok = line.split()
        if len(tok) < 7:
            raise ValueError(f"short MOS line: {line!r}")
        params = dict(t.split("=", 1) for t in tok[6:])
        if tok[0] in out:
            raise ValueError(f"{tok[0]} twice in {subckt}")
        out[tok[0]] = (tuple(tok[1:5]), tok[5], params)
    return out


def latch_differences(srlatch_text, slicer_err_text):
    lat = mos_lines(srlatch_text, "srlatch")
    err = mos_lines(slicer_err_text, "slicer_err")
    if not lat:
        raise ValueError("no MOS found in srlatch")
    diffs = []
    for name, (nets, model, params) in lat.items():
        want = tuple(PORTS.get(n, n) for n in nets)
        if name not in err:
            diffs.append(f"{name} missing in slicer_err")
            continue
        gnets, gmodel, gparams = err[name]
        if gnets != want or gmodel != model or gparams != params:
            diffs.append(f"{name}: srlatch {want} {model} {params} != slicer_err {gnets} {gmodel} {gparams}")
    # slicer_err's own MOS beyond the latch: none (its StrongARM is an instance)
    for name in err:
        if name not in lat:
            diffs.append(f"{name} in slicer_err but not in srlatch")
    return diffs


def test_slicer_err_latch_equals_srlatch():
    diffs = latch_differences((ROOT / "spice/srlatch.sp").read_text(),
                              (ROOT / "spice/slicer_err.sp").read_text())
    assert diffs == []


def test_a_changed_size_is_found():
    err = (ROOT / "spice/slicer_err.sp").read_text()
    bad = err.replace("xnd1 e r1 vss vss sky130_fd_pr__nfet_01v8 w=0.55",
                      "xnd1 e r1 vss vss sky130_fd_pr__nfet_01v8 w=1.1")
    assert bad != err
    diffs = latch_differences((ROOT / "spice/srlatch.sp").read_text(), bad)
    assert len(diffs) == 1 and diffs[0].startswith("xnd1")


def test_swapped_nets_and_a_missing_device_are_found():
    err = (ROOT / "spice/slicer_err.sp").read_text()
    bad = err.replace("xpi1 s1 on ", "xpi1 s1 op ")
    bad = "\n".join(l for l in bad.splitlines() if not l.startswith("xnc2 "))
    diffs = latch_differences((ROOT / "spice/srlatch.sp").read_text(), bad)
    assert sorted(d.split()[0].rstrip(":") for d in diffs) == ["xnc2", "xpi1"]


def test_an_empty_or_garbled_srlatch_fails():
    err = (ROOT / "spice/slicer_err.sp").read_text()
    with pytest.raises(ValueError):
        latch_differences("* no subcircuit here\n", err)
    with pytest.raises(ValueError):
        latch_differences(".subckt srlatch s_n r_n q qb vdd vss\nxpi1 s1 s_n vdd sky130_fd_pr__pfet_01v8\n.ends\n", err)
