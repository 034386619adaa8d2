# ==============================================================================
# test_ctrl_spice.py  routed ctrl netlist to SPICE
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_spice  # noqa: E402

CELLS = {
    "sky130_fd_sc_hd__inv_1": {"pins": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "devices": 2},
    "sky130_fd_sc_hd__clkbuf_4": {"pins": ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "devices": 10},
    "sky130_fd_sc_hd__fill_1": {"pins": ["VGND", "VNB", "VPB", "VPWR"], "devices": 0},
}

# Ports in the alphabetical order that OpenROAD writes
HEADER = """module ctrl (clk_c, clk_s, comp, dn, drdy, dump, integ, latch, rdn, rdp, rst, up, valid, code);
 input clk_c;
 input clk_s;
 input comp;
 output dn;
 output drdy;
 output dump;
 output integ;
 output latch;
 output rdn;
 output rdp;
 input rst;
 output up;
 output valid;
 output [4:0] code;
 wire _091_;
"""


def netlist(body):
    return HEADER + body + "endmodule\n"


def test_ports_in_the_top_netlist_order_and_nets_renamed():
    text = netlist(""" sky130_fd_sc_hd__inv_1 \\count[0]$_DFF_  (.A(\\count[0] ),
    .Y(code[3]));
 sky130_fd_sc_hd__inv_1 _200_ (.A(clk_c), .Y(_091_));
 sky130_fd_sc_hd__clkbuf_4 clkload0 (.A(_091_));
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
""")
    ports, instances = ctrl_spice.read_netlist(text)
    lines, empty = ctrl_spice.write_spice(ports, instances, CELLS)
    assert lines[0] == "x0 count_0 vss vss vdd vdd code_3 sky130_fd_sc_hd__inv_1"
    assert lines[1] == "x1 clk_c vss vss vdd vdd n091 sky130_fd_sc_hd__inv_1"
    assert lines[2] == "x2 n091 vss vss vdd vdd unused2_x sky130_fd_sc_hd__clkbuf_4"
    assert empty == {"sky130_fd_sc_hd__fill_1": 1}
    assert ctrl_spice.PORTS.index("rst") == 2 and ctrl_spice.PORTS[-1] == "valid"


def test_an_open_input_fails():
    text = netlist(" sky130_fd_sc_hd__inv_1 _200_ (.Y(_091_));\n")
    with pytest.raises(SystemExit):
        ctrl_spice.write_spice(*ctrl_spice.read_netlist(text), CELLS)


def test_a_missing_port_fails():
    text = netlist(" sky130_fd_sc_hd__inv_1 _200_ (.A(clk_c), .Y(_091_));\n").replace(" output valid;\n", "")
    with pytest.raises(SystemExit):
        ctrl_spice.write_spice(*ctrl_spice.read_netlist(text), CELLS)


def test_constants_and_unknown_cells_fail():
    with pytest.raises(SystemExit):
        ctrl_spice.read_netlist(netlist(" sky130_fd_sc_hd__inv_1 _200_ (.A(1'b0), .Y(_091_));\n"))
    text = netlist(" sky130_fd_sc_hd__nand9_1 _200_ (.A(clk_c), .Y(_091_));\n")
    with pytest.raises(SystemExit):
        ctrl_spice.write_spice(*ctrl_spice.read_netlist(text), CELLS)
    with pytest.raises(SystemExit):
        ctrl_spice.read_netlist(HEADER + "endmodule\n")
