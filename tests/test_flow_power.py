"""nattap.flow_power: the SAIF's nets, their mapping onto the routed netlist's flops, and the
power report's parsing (known inputs in tests/cases/flow_power/, typed in the forms Verilator's
SAIF, the flow's 6_final.v and OpenSTA's report_power take)."""
from pathlib import Path

import pytest

from nattap.flow_power import PowerError, flop_saif, flops_of, parse_power, saif_nets

CASES = Path(__file__).resolve().parent / "cases" / "flow_power"
SAIF = (CASES / "small.saif").read_text()
NETLIST = (CASES / "small.v").read_text()
REPORT = (CASES / "report_done.txt").read_text()


def test_saif_nets_flatten_the_hierarchy_under_rx_ctrl():
    nets, header = saif_nets(SAIF)
    assert set(nets) == {"clk125", "q[0]", "u_lms.ce[3]", "u_lms.run"}
    tc = {k: [d for d in v if d[0] == "TC"][0][1] for k, v in nets.items()}
    assert tc == {"clk125": "20", "q[0]": "5", "u_lms.ce[3]": "2", "u_lms.run": "0"}
    assert ["DURATION", "80000"] in header and ["TIMESCALE", "1ps"] in header


def test_flops_of_reads_instance_and_q_net():
    assert flops_of(NETLIST) == [("u_lms.ce[3]$_DFFE_PN0P_", "u_lms.ce[3]"), ("_1234_", "_0003_")]


def test_flop_saif_maps_the_named_flop_and_the_ports():
    text, mapped, unmapped = flop_saif(SAIF, NETLIST)
    assert (mapped, unmapped) == (1, 1)
    # the flop as an instance by its plain name with pin Q and the register's own TC; the ports
    # escaped under rx_ctrl; nothing of the unmapped flop or of inner nets without a flop
    assert "(INSTANCE u_lms.ce[3]$_DFFE_PN0P_ (NET (Q (T0 70000) (T1 10000) (TZ 0) (TX 0) (TB 0) (TC 2))))" in text
    assert r"(q\[0\] (T0 60000) (T1 20000)" in text
    assert "_1234_" not in text and "run" not in text
    assert "(DURATION 80000)" in text and "(INSTANCE rx_ctrl" in text
    # the result reads back: one balanced SAIF with the same ports
    nets, _ = saif_nets(text)
    assert {"clk125", "q[0]"} <= set(nets)


@pytest.mark.parametrize("saif, why", [
    (SAIF.replace("(DURATION 80000)", ""), "DURATION"),
    (SAIF.replace("INSTANCE rx_ctrl", "INSTANCE other"), "no instance rx_ctrl"),
    (SAIF.replace("(TC 2)", ""), "no TC"),
    (SAIF[:-3], "balanced"),
    ("", "balanced"),
])
def test_a_garbled_saif_fails(saif, why):
    with pytest.raises(PowerError, match=why):
        flop_saif(saif, NETLIST)


def test_a_netlist_without_matching_flops_fails():
    with pytest.raises(PowerError, match="no sky130_fd_sc_hd flop"):
        flop_saif(SAIF, NETLIST.replace("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__xx"))
    with pytest.raises(PowerError, match="matches"):
        flop_saif(SAIF, NETLIST.replace(r"\u_lms.ce[3] )", "_0004_)"))


def test_parse_power_known_report():
    p = parse_power(REPORT)
    assert p["pins_annotated"] == 960
    assert p["Total"] == pytest.approx(10.8e-3)
    assert p["Clock"] == pytest.approx(4.82e-3) and p["Sequential"] == pytest.approx(4.91e-3)
    assert p["Combinational"] == pytest.approx(1.07e-3)


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("nattap_power end", ""), "end line"),
    (lambda t: t.replace("Annotated 960 pin activities.", ""), "Annotated"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("Total")), "Total"),
    (lambda t: t.replace("4.8200e-03  44.6%", "4.8x00e-03  44.6%"), "unparsed"),
    (lambda t: t.replace("1.0800e-02 100.0%", "2.1600e-02 100.0%"), "sum"),
])
def test_parse_power_refuses_a_broken_report(edit, why):
    with pytest.raises(PowerError, match=why):
        parse_power(edit(REPORT))
