import pytest

from flow.spice_netlist import NetlistError, spice

LIBRARY = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
}

NETLIST = """/* synthesised */
module top(clk, rst_n, sel, q);
  (* src = "top.sv:3" *)
  input clk;
  input rst_n;
  input [1:0] sel;
  output [1:0] q;
  wire \\u.n ;
  wire _1_;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(sel[1]),
    .Y(\\u.n )
  );
  sky130_fd_sc_hd__dfrtp_1 \\q[0]$_DFF_ (
    .CLK(clk),
    .D(\\u.n ),
    .RESET_B(rst_n),
    .Q(_1_)
  );
  sky130_fd_sc_hd__conb_1 _2_ (
    .HI(q[1])
  );
  assign q[0] = _1_;
endmodule
"""


def test_known_netlist():
    lines = spice(NETLIST, LIBRARY, "top_cells").splitlines()
    assert lines[1] == ".subckt top_cells clk rst_n sel1 sel0 q1 q0 vdd vss"
    assert lines[2] == "x_0_ sel1 vss vss vdd vdd u_n sky130_fd_sc_hd__inv_1"
    assert lines[3] == "xq_0___DFF_ clk u_n rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1"
    assert lines[4] == "x_2_ vss vss vdd vdd q1 _2__lo_open sky130_fd_sc_hd__conb_1"
    assert lines[5] == ".ends top_cells"


@pytest.mark.parametrize("old, new", [
    (".A(sel[1]),", ".A(1'b0),"),
    ("sky130_fd_sc_hd__inv_1 _0_", "sky130_fd_sc_hd__buf_1 _0_"),
    (".RESET_B(rst_n),", ""),
    (".D(\\u.n ),", ".D(\\u.n ), .E(clk),"),
    ("assign q[0] = _1_;", "assign q[0] = sel[0];"),
    ("endmodule", ""),
    ("input rst_n;", "input rst_n; #"),
])
def test_broken_netlists_fail(old, new):
    assert old in NETLIST
    with pytest.raises(NetlistError):
        spice(NETLIST.replace(old, new), LIBRARY, "top_cells")


def test_port_order_given():
    order = ["q[0]", "sel[1]", "clk", "q[1]", "rst_n", "sel[0]"]
    lines = spice(NETLIST, LIBRARY, "top_cells", order).splitlines()
    assert lines[1] == ".subckt top_cells q0 sel1 clk q1 rst_n sel0 vdd vss"


@pytest.mark.parametrize("order", [
    ["clk", "rst_n", "sel[1]", "sel[0]", "q[1]"],
    ["clk", "rst_n", "sel[1]", "sel[0]", "q[1]", "q[0]", "q[2]"],
    ["clk", "rst_n", "sel1", "sel0", "q[1]", "q[0]"],
])
def test_port_order_must_match(order):
    with pytest.raises(NetlistError):
        spice(NETLIST, LIBRARY, "top_cells", order)
