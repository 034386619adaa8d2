# ==============================================================================
# test_ctrl_spice.py  routed ctrl netlist to SPICE
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_spice  # noqa: E402
import decim_spice  # noqa: E402

CELLS = {
    "sky130_fd_sc_hd__inv_1": {"pins": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "devices": 2},
    "sky130_fd_sc_hd__clkbuf_4": {"pins": ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "devices": 10},
    "sky130_fd_sc_hd__fill_1": {"pins": ["VGND", "VNB", "VPB", "VPWR"], "devices": 0},
}

# Ports in the alphabetical order that OpenROAD writes
HEADER = """module ctrl (clk_c, clk_s, comp, dn_even, dn_odd, drdy, dump, integ, latch, rdn, rdp, rst, up_even, up_odd,
 valid, code);
 input clk_c;
 input clk_s;
 input comp;
 output dn_even;
 output dn_odd;
 output drdy;
 output dump;
 output integ;
 output latch;
 output rdn;
 output rdp;
 input rst;
 output up_even;
 output up_odd;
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
    assert lines[0] == "x0 count_0 vss vss vddl vddl code_3 sky130_fd_sc_hd__inv_1"
    assert lines[1] == "x1 clk_c vss vss vddl vddl n091 sky130_fd_sc_hd__inv_1"
    assert lines[2] == "x2 n091 vss vss vddl vddl unused2_x sky130_fd_sc_hd__clkbuf_4"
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


SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "ctrl"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _091_
*2 code\\[3\\]
*3 clk_c

*PORTS
clk_c I

*D_NET *1 0.0015
*CONN
*END

*D_NET *2 0.002
*END

*D_NET *3 0
*END
"""


def test_wire_capacitance_from_the_spef():
    caps = ctrl_spice.read_spef(SPEF)
    assert caps == pytest.approx({"_091_": 1.5e-15, "code[3]": 2e-15, "clk_c": 0.0})
    lines = ctrl_spice.wire_caps(caps, {"n091", "code_3", "clk_c"})
    # a net of no capacitance gets no capacitor
    assert lines == ["cw0 n091 vss 1.5e-15", "cw2 code_3 vss 2e-15"]


def test_a_spef_net_missing_from_the_netlist_or_no_units_fails():
    with pytest.raises(SystemExit):
        ctrl_spice.wire_caps({"_092_": 1e-15}, {"n091"})
    with pytest.raises(SystemExit):
        ctrl_spice.read_spef(SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_extracted_cells_take_their_pin_order_and_a_prefix(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__inv_1.spice").write_text("""* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 A Y 0.0139f
C1 VPWR Y 0
.ends
""")
    cells, text = ctrl_spice.read_extracted(tmp_path, {"sky130_fd_sc_hd__inv_1"}, CELLS)
    assert cells["sky130_fd_sc_hd__inv_1"]["pins"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert text[0] == ".subckt ex_sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    # the capacitor of zero value is dropped, the other kept
    assert "C0 A Y 0.0139f" in text and not any(line.startswith("C1") for line in text)
    assert text[-1] == ".ends"


def test_extracted_cell_with_other_pins_fails(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__inv_1.spice").write_text(
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VPWR Y\n.ends\n")
    with pytest.raises(SystemExit):
        ctrl_spice.read_extracted(tmp_path, {"sky130_fd_sc_hd__inv_1"}, CELLS)


# ------------------------------------------------------------------------------
# The DAC strobes alone
# ------------------------------------------------------------------------------

FLOP = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
STROBE_CELLS = dict(CELLS, sky130_fd_sc_hd__dfrtp_1={"pins": FLOP, "devices": 24})


def strobe_netlist(skip=None):
    body = " sky130_fd_sc_hd__clkbuf_4 tree (.A(clk_c), .X(leaf));\n"
    body += " sky130_fd_sc_hd__inv_1 odd (.A(leaf), .Y(leaf_b));\n"
    for index, name in enumerate(ctrl_spice.STROBES):
        if name == skip:
            continue
        clock = "leaf_b" if name.endswith("odd") else "leaf"
        body += f" sky130_fd_sc_hd__dfrtp_1 f{index} (.CLK({clock}), .D(d{index}), .RESET_B(rst_n), .Q({name}));\n"
    body += " sky130_fd_sc_hd__dfrtp_1 other (.CLK(leaf), .D(x), .RESET_B(rst_n), .Q(y));\n"
    body += " sky130_fd_sc_hd__inv_1 logic (.A(y), .Y(x));\n"
    return netlist(body).replace(" output dn_even;", " output dn_even;\n wire leaf;")


def test_strobe_cone_holds_the_clock_path_and_its_loads():
    _ports, instances = ctrl_spice.read_netlist(strobe_netlist())
    cone, loads, nets = ctrl_spice.strobe_cells(instances)
    names = {instances[index][1] for index in cone}
    assert names == {"tree", "odd", "f0", "f1", "f2", "f3"}
    assert {instances[index][1] for index in loads} == {"other"}
    assert {"clk_c", "leaf", "leaf_b"} <= nets and "x" not in nets
    pin_caps = {("sky130_fd_sc_hd__dfrtp_1", "CLK"): 1.788e-15}
    lines, _wires, _cone, _loads = ctrl_spice.write_strobes(instances, STROBE_CELLS, {"leaf": 2e-15, "x": 1e-15},
                                                            pin_caps)
    flop = next(line for line in lines if line.endswith("dfrtp_1") and " up_odd " in line)
    assert flop.split()[1:4] == ["leaf_b", "d_up_odd", "rst_n"]
    # The load flip-flop is its clock pin's capacitance only
    assert not any("unused" in line for line in lines)
    assert [line for line in lines if line.startswith("cl")] == ["cl6_clk leaf vss 1.788e-15"]
    assert _wires == ["cw0 leaf vss 2e-15"]


def test_a_load_pin_without_a_liberty_capacitance_fails():
    _ports, instances = ctrl_spice.read_netlist(strobe_netlist())
    with pytest.raises(SystemExit):
        ctrl_spice.write_strobes(instances, STROBE_CELLS, {}, {})


def test_liberty_pin_capacitances():
    text = """library (kit) {
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.0;
    pin ("CLK") {
      capacitance : 0.0017880000;
      rise_capacitance : 0.0018;
      max_capacitance : 0.2;
    }
    pin ("Q") {
      max_capacitance : 0.3;
    }
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") {
      capacitance : 0.0023;
    }
  }
}
"""
    caps = ctrl_spice.pin_capacitances(text)
    assert caps == {("sky130_fd_sc_hd__dfrtp_1", "CLK"): pytest.approx(1.788e-15),
                    ("sky130_fd_sc_hd__inv_1", "A"): pytest.approx(2.3e-15)}


def test_a_strobe_without_its_flip_flop_fails():
    _ports, instances = ctrl_spice.read_netlist(strobe_netlist(skip="dn_odd"))
    with pytest.raises(SystemExit):
        ctrl_spice.strobe_cells(instances)


# ------------------------------------------------------------------------------
# decim through the same writer
# ------------------------------------------------------------------------------

DECIM_HEADER = """module decim (clk, drdy, dout_rdy, dout_valid, rst, valid, code, dout, rate);
 input clk;
 input drdy;
 output dout_rdy;
 output dout_valid;
 input rst;
 input valid;
 input [4:0] code;
 output [23:0] dout;
 input [1:0] rate;
"""


def test_decim_ports_take_the_top_netlists_order():
    text = DECIM_HEADER + " sky130_fd_sc_hd__inv_1 _1_ (.A(rate[1]), .Y(dout[23]));\nendmodule\n"
    ports, instances = ctrl_spice.read_netlist(text)
    lines, _empty = ctrl_spice.write_spice(ports, instances, CELLS, decim_spice.PORTS, "decim")
    assert lines == ["x0 rate_1 vss vss vddl vddl dout_23 sky130_fd_sc_hd__inv_1"]
    assert decim_spice.PORTS[:2] == ["clk", "rst"] and decim_spice.PORTS[-1] == "dout_valid"
    assert len(decim_spice.PORTS) == 37
    # ctrl's list does not pass for decim
    with pytest.raises(SystemExit):
        ctrl_spice.write_spice(ports, instances, CELLS)


def test_decim_ports_match_the_top_netlist():
    top = (Path(__file__).resolve().parents[1] / "netlist/roaslope.spice").read_text()
    start = top.index("xdecim")
    words = top[start:top.index("decim\n", start)].replace("\n+", " ").split()[1:]
    assert len(words) == len(decim_spice.PORTS) + 2 and words[-2:] == ["vdd_dec", "VSS"]
    assert words[decim_spice.PORTS.index("rate_1")] == "RATE_1"
    assert words[decim_spice.PORTS.index("dout_0")] == "dec_0"


def test_capacitances_with_and_without_units():
    assert decim_spice.farads("0.0139f") == pytest.approx(1.39e-17)
    assert decim_spice.farads("2.1e-15") == pytest.approx(2.1e-15)
    assert decim_spice.farads("1.5p") == pytest.approx(1.5e-12)
    with pytest.raises(SystemExit):
        decim_spice.farads("1.5x")
    with pytest.raises(SystemExit):
        decim_spice.farads("VPWR")


def test_rail_load_counts_each_placed_cell():
    definitions = [".subckt ex_inv A VGND VNB VPB VPWR Y", "X0 Y A VGND VNB nfet", "C0 A Y 2f", "C1 VPWR Y 1f",
                   ".ends", ".subckt ex_buf A VGND VNB VPB VPWR X", "C0 A X 0.5f", ".ends"]
    totals = decim_spice.cell_capacitances(definitions)
    assert totals == pytest.approx({"ex_inv": 3e-15, "ex_buf": 0.5e-15})
    lines = ["x0 a 0 0 v v b ex_inv", "x1 b 0 0 v v c ex_inv", "x2 c 0 0 v v d ex_buf"]
    wires, inside = decim_spice.rail_load(lines, ["cw0 a vss 1e-15", "cw1 b vss 2f"], totals)
    assert wires == pytest.approx(3e-15) and inside == pytest.approx(6.5e-15)
    with pytest.raises(SystemExit):
        decim_spice.rail_load(["x0 a 0 0 v v b ex_nand"], [], totals)


def test_power_down_stand_in_has_decims_pins():
    text = (Path(__file__).resolve().parents[1] / "benches/decim_off.inc").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".subckt decim "))
    assert line.split()[2:] == decim_spice.PORTS + ["vdd", "vss"]
