"""nattap.netid: digests of named subcircuits (which netlist a recorded figure was measured on)."""
import hashlib

import pytest

from nattap.netid import cell_digests

NET = """* a netlist
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; a comment
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends buf
"""


def test_known_answer():
    body = ("xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
            "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n")
    want = hashlib.sha256((".subckt inv a y vdd vss\n" + body + ".ends inv\n").encode()).hexdigest()[:16]
    assert cell_digests(NET, ("inv",)) == {"inv": want}


def test_a_device_size_changes_the_digest_and_comments_do_not():
    d0 = cell_digests(NET, ("inv", "buf"))
    d1 = cell_digests(NET.replace("w=0.5", "w=0.6"), ("inv", "buf"))
    d2 = cell_digests(NET.replace("; a comment", "").replace("* a netlist", "* another title")
                      .replace("xn y a", "XN  y   a"), ("inv", "buf"))
    # a child's change reaches its parent (buf instantiates inv)
    assert d1["inv"] != d0["inv"] and d1["buf"] != d0["buf"]
    assert d2 == d0


def test_a_parent_carries_its_children_once_and_a_flat_cell_only_itself():
    inv = (".subckt inv a y vdd vss\n"
           "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
           "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends inv\n")
    buf = ".subckt buf a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss inv\n.ends buf\n"
    want = hashlib.sha256((buf + inv).encode()).hexdigest()[:16]
    assert cell_digests(NET, ("buf",)) == {"buf": want}
    # a cell whose x lines name no defined subcircuit (an extraction's devices) is its own
    flat = NET + ".subckt top a y vdd vss\nx0 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends top\n"
    assert cell_digests(flat, ("top",)) == cell_digests(flat.replace("w=0.5", "w=0.7"), ("top",))


def test_the_first_definition_counts_in_either_order():
    second = NET.replace(".subckt inv a y vdd vss", ".subckt inv a y vdd vss", 1) + \
        NET.split("* a netlist\n")[1].replace("w=1 ", "w=3 ")
    assert cell_digests(second, ("inv",)) == cell_digests(NET, ("inv",))
    swapped = NET.split("* a netlist\n")[1].replace("w=1 ", "w=3 ") + NET
    assert cell_digests(swapped, ("inv",)) != cell_digests(NET, ("inv",))


@pytest.mark.parametrize("text", ["", "* no cells here\nr1 a 0 1k\n", NET.replace(".ends inv", "")])
def test_missing_or_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        cell_digests(text, ("inv",))


def test_a_missing_cell_fails():
    with pytest.raises(ValueError, match="thdac"):
        cell_digests(NET, ("inv", "thdac"))
