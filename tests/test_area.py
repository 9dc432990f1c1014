"""nattap.area: footprints of kit devices through a hierarchy, and the scale from the drawn pair."""
import pytest

from nattap import area

NET = """
.subckt leaf a b vss params: k=1
xm a b vss vss sky130_fd_pr__nfet_01v8 w={2*k} l=0.2
.ends leaf
.subckt top a b vss
x1 a b vss leaf k=1
x2 a b vss leaf k=3
xr a b vss sky130_fd_pr__res_high_po_1p41 l=10
xc a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=4
.ends top
"""


def test_known_footprints_through_the_hierarchy():
    f = area.footprint(area.parse(NET), "top")
    assert f["mos"] == pytest.approx((2 + 6) * (0.2 + 0.58))       # w = 2 and 6 um, l 0.2
    assert f["res"] == pytest.approx((1.41 + 0.6) * (10 + 2.3) * 1.3)
    assert f["mim"] == pytest.approx((5 + 0.6) * (4 + 0.6) * 1.2)


def test_a_parameter_counts_as_given():
    a = area.footprint(area.parse(NET), "leaf", {"k": 2.0})["mos"]
    b = area.footprint(area.parse(NET), "leaf")["mos"]
    assert a == pytest.approx(2 * b) and a != b


@pytest.mark.parametrize("bad, msg", [
    (NET.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"), "no footprint rule"),
    (NET.replace("w={2*k}", "w={2*q}"), "cannot evaluate"),
    (NET.replace("l=10", "l=-10"), "not a positive size"),
    (NET.replace("x2 a b vss leaf k=3", "x2 a b vss twig"), "no footprint rule"),
])
def test_a_device_it_cannot_read_fails(bad, msg):
    with pytest.raises(area.AreaError, match=msg):
        area.footprint(area.parse(bad), "top")


def test_the_project_estimate_is_scaled_by_the_drawn_pair():
    cells = area.parse("\n".join(p.read_text() for p in (area.ROOT / "spice").glob("*.sp")))
    est1, k1 = area.estimate(cells, 500.0)
    est2, k2 = area.estimate(cells, 1000.0)
    assert est1["slicer_pair"] == (500.0, "drawn")
    assert k2 == pytest.approx(2 * k1)
    # a block of MOS devices only scales with the drawn area; the DAC is mostly poly and does not
    assert est2["clkbuf"][0] == pytest.approx(2 * est1["clkbuf"][0])
    assert est2["thdac"][0] < 1.1 * est1["thdac"][0]
    with pytest.raises(area.AreaError):
        area.estimate(cells, 0.0)
