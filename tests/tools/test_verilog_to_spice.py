import os

import pytest


from verilog_to_spice import cell_pins, convert, instance_name, spice_name

LIBRARY = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""

NETLIST = r"""
module top(a, \q[0] , \q[1] );
  input a;
  wire a;
  output \q[0] ;
  wire \q[0] ;
  output \q[1] ;
  wire \q[1] ;
  wire _1_;
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(a),
    .Y(_1_)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(a),
    .D(_1_),
    .Q(\q[1] ),
    .RESET_B(\q[0] )
  );
endmodule
"""


def test_known_netlist():
    text = convert(NETLIST, cell_pins(LIBRARY))
    lines = text.splitlines()
    assert lines[0] == ".subckt top vdd vss a q0 q1"
    # pins in the library's order, supplies mapped
    assert "x_2_ a vss vss vdd vdd _1_ sky130_fd_sc_hd__inv_1" in lines
    assert "x_3_ a _1_ q0 vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1" in lines
    assert lines[-1] == ".ends top"


def test_port_order_can_be_given():
    text = convert(NETLIST, cell_pins(LIBRARY), ["q1", "q0", "a"])
    assert text.splitlines()[0] == ".subckt top vdd vss q1 q0 a"
    with pytest.raises(ValueError):
        convert(NETLIST, cell_pins(LIBRARY), ["q1", "a"])


@pytest.mark.parametrize("bad", [
    NETLIST.replace("sky130_fd_sc_hd__inv_1 _2_", "sky130_fd_sc_hd__nand9_1 _2_"),
    NETLIST.replace(".A(a)", ".A()"),
    NETLIST.replace(".A(a)", ".Z(a)"),
    NETLIST.replace("endmodule", "  assign q0 = a;\nendmodule"),
    NETLIST.replace("module top", "modul top"),
])
def test_garbled_netlists_fail(bad):
    with pytest.raises(ValueError):
        convert(bad, cell_pins(LIBRARY))


def test_names_that_would_collide_fail():
    colliding = NETLIST.replace("  wire _1_;", "  wire _1_;\n  wire q0;")
    with pytest.raises(ValueError):
        convert(colliding, cell_pins(LIBRARY))
    assert spice_name(r"\count[12] ") == "count12"


def test_generated_instance_names():
    assert instance_name("\\sel_buffers[3].buffer ") == "sel_buffers_3_buffer"
    doubled = NETLIST.replace("sky130_fd_sc_hd__dfrtp_1 _3_", "sky130_fd_sc_hd__dfrtp_1 _2_")
    with pytest.raises(ValueError):
        convert(doubled, cell_pins(LIBRARY))
