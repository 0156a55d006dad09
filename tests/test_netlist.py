import pytest

from siblna_meas.netlist import device_label, group_devices, instances, net_of, wiring_resistors

CELLS = """
* two cells, one drawn with fingers
.subckt core VDD VSS IN OUT
X0 x g VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.18
X1 VSS g x VSS sky130_fd_pr__nfet_01v8
+ w=8 l=0.18
X2 OUT VDD VSS sky130_fd_pr__res_high_po_5p73 l=2.4
X3 OUT VDD VSS sky130_fd_pr__res_high_po_5p73 l=2.4
X4 f OUT VSS sky130_fd_pr__res_high_po_5p73 l=5
.ends
.subckt top VDD VSS IN OUT
xcore VDD VSS IN OUT core
.ends
"""


def test_fingers_and_units_share_a_label():
    cells = instances(CELLS)
    noise = {"xdut.xcore.x0": 1.0, "xdut.xcore.x1": 2.0, "xdut.xcore.x2": 0.25, "xdut.xcore.x3": 0.5,
             "xdut.xcore.x4": 4.0}
    groups = group_devices(noise, cells, "top")
    assert groups == {
        "xcore nfet_01v8 gate g channel vss to x": 3.0,
        "xcore res_high_po_5p73 out to vdd": 0.75,
        "xcore res_high_po_5p73 f to out": 4.0,
    }


def test_drain_and_source_in_either_order_match():
    assert device_label("sky130_fd_pr__nfet_01v8", ["a", "g", "b", "vss"]) == \
        device_label("sky130_fd_pr__nfet_01v8", ["b", "g", "a", "vss"])
    assert device_label("sky130_fd_pr__nfet_01v8", ["a", "g", "b", "vss"]) != \
        device_label("sky130_fd_pr__nfet_01v8", ["a", "h", "b", "vss"])


def test_paths_outside_the_netlist_keep_their_names():
    cells = instances(CELLS)
    groups = group_devices({"rsource": 2.0, "xdut.xcore.x9": 1.0, "xdut.xcore.x0": 0.5}, cells, "top")
    assert groups == {"rsource": 2.0, "xdut.xcore.x9": 1.0, "xcore nfet_01v8 gate g channel vss to x": 0.5}


def test_unclosed_or_garbled_netlists_fail():
    with pytest.raises(ValueError):
        instances(".subckt a x y\nX0 x y sky130_fd_pr__res_high_po_5p73 l=1\n")
    with pytest.raises(ValueError):
        instances("+ w=1\n")
    with pytest.raises(ValueError):
        instances(".subckt a x\nX0\n.ends\n")


def test_quoted_expressions_are_not_taken_for_the_model():
    cells = instances(".subckt core x g vss\n"
                      "XM1 x g vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=640 nf=160 "
                      "ad='int((nf+1)/2) * W/nf * 0.29' pd={2 * W} m=1\n.ends\n")
    assert cells["core"]["xm1"] == ("sky130_fd_pr__nfet_01v8", ["x", "g", "vss", "vss"])


EXTRACTED = """
.subckt core VDD VSS G OUT
X0 OUT__t1 G__t2 VSS__t3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18
X1 VSS__t4 G__t5 OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18
Rw0 G G__t2 2.5
Rw1 G G__t5 1.5
Rw2 VSS VSS__t3 0.25
.ends
.subckt top VDD VSS G OUT
xcore VDD VSS G OUT core
.ends
"""


def test_extracted_fingers_and_wiring_are_grouped_by_net():
    cells = instances(EXTRACTED)
    wiring = wiring_resistors(EXTRACTED)
    assert wiring == {"core": {"rw0": "g", "rw1": "g", "rw2": "vss"}, "top": {}}
    noise = {"xdut.xcore.x0": 1.0, "xdut.xcore.x1": 3.0, "xdut.xcore.rw0": 0.5, "xdut.xcore.rw1": 0.25,
             "xdut.xcore.rw2": 0.125}
    groups = group_devices(noise, cells, "top", wiring)
    assert groups == {
        "xcore nfet_01v8 gate g channel out to vss": 4.0,
        "xcore wiring of g": 0.75,
        "xcore wiring of vss": 0.125,
    }


def test_wiring_resistor_across_two_nets_fails():
    with pytest.raises(ValueError):
        wiring_resistors(".subckt core a b\nRw0 A B__t1 1.0\n.ends\n")
    with pytest.raises(ValueError):
        wiring_resistors(".subckt core a b\nRw0 A\n.ends\n")


def test_pieces_name_their_net():
    assert net_of("VSS__label1xt41") == "vss"
    assert net_of("OUT1") == "out1"
