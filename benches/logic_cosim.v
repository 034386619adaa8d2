// =============================================================================
// logic_cosim.v   ctrl and decim in one d_cosim program
// =============================================================================

`timescale 1ns/1ps

// Inputs before outputs, ctrl's before decim's, in the order of the shells'
// bridges (benches/modulator.py). The blocks meet only through the analog
// side, as on the chip, except for decim's isolation cells, which sit here.
module logic_cosim (
  input  wire ctrl_clk_c,
  input  wire ctrl_clk_s,
  input  wire ctrl_rst,
  input  wire ctrl_comp,
  input  wire decim_clk,
  input  wire decim_rst,
  input  wire decim_code_0,
  input  wire decim_code_1,
  input  wire decim_code_2,
  input  wire decim_code_3,
  input  wire decim_code_4,
  input  wire decim_drdy,
  input  wire decim_valid,
  input  wire decim_rate_0,
  input  wire decim_rate_1,
  output wire ctrl_integ,
  output wire ctrl_rdp,
  output wire ctrl_rdn,
  output wire ctrl_latch,
  output wire ctrl_dump,
  output wire ctrl_up_even,
  output wire ctrl_up_odd,
  output wire ctrl_dn_even,
  output wire ctrl_dn_odd,
  output wire ctrl_code_0,
  output wire ctrl_code_1,
  output wire ctrl_code_2,
  output wire ctrl_code_3,
  output wire ctrl_code_4,
  output wire ctrl_drdy,
  output wire ctrl_valid,
  output wire decim_dout_0,
  output wire decim_dout_1,
  output wire decim_dout_2,
  output wire decim_dout_3,
  output wire decim_dout_4,
  output wire decim_dout_5,
  output wire decim_dout_6,
  output wire decim_dout_7,
  output wire decim_dout_8,
  output wire decim_dout_9,
  output wire decim_dout_10,
  output wire decim_dout_11,
  output wire decim_dout_12,
  output wire decim_dout_13,
  output wire decim_dout_14,
  output wire decim_dout_15,
  output wire decim_dout_16,
  output wire decim_dout_17,
  output wire decim_dout_18,
  output wire decim_dout_19,
  output wire decim_dout_20,
  output wire decim_dout_21,
  output wire decim_dout_22,
  output wire decim_dout_23,
  output wire decim_dout_rdy,
  output wire decim_dout_valid
);

  ctrl_cosim ctrl (
    .clk_c(ctrl_clk_c), .clk_s(ctrl_clk_s), .rst(ctrl_rst), .comp(ctrl_comp),
    .integ(ctrl_integ), .rdp(ctrl_rdp), .rdn(ctrl_rdn), .latch(ctrl_latch), .dump(ctrl_dump),
    .up_even(ctrl_up_even), .up_odd(ctrl_up_odd), .dn_even(ctrl_dn_even), .dn_odd(ctrl_dn_odd),
    .code_0(ctrl_code_0), .code_1(ctrl_code_1), .code_2(ctrl_code_2), .code_3(ctrl_code_3),
    .code_4(ctrl_code_4), .drdy(ctrl_drdy), .valid(ctrl_valid)
  );

  wire raw_dout_0, raw_dout_1, raw_dout_2, raw_dout_3, raw_dout_4, raw_dout_5, raw_dout_6, raw_dout_7,
       raw_dout_8, raw_dout_9, raw_dout_10, raw_dout_11, raw_dout_12, raw_dout_13, raw_dout_14, raw_dout_15,
       raw_dout_16, raw_dout_17, raw_dout_18, raw_dout_19, raw_dout_20, raw_dout_21, raw_dout_22, raw_dout_23,
       raw_dout_rdy, raw_dout_valid;

  decim_cosim decim (
    .clk(decim_clk), .rst(decim_rst), .code_0(decim_code_0), .code_1(decim_code_1),
    .code_2(decim_code_2), .code_3(decim_code_3), .code_4(decim_code_4), .drdy(decim_drdy),
    .valid(decim_valid), .rate_0(decim_rate_0), .rate_1(decim_rate_1), .dout_0(raw_dout_0),
    .dout_1(raw_dout_1), .dout_2(raw_dout_2), .dout_3(raw_dout_3), .dout_4(raw_dout_4),
    .dout_5(raw_dout_5), .dout_6(raw_dout_6), .dout_7(raw_dout_7), .dout_8(raw_dout_8),
    .dout_9(raw_dout_9), .dout_10(raw_dout_10), .dout_11(raw_dout_11),
    .dout_12(raw_dout_12), .dout_13(raw_dout_13), .dout_14(raw_dout_14),
    .dout_15(raw_dout_15), .dout_16(raw_dout_16), .dout_17(raw_dout_17),
    .dout_18(raw_dout_18), .dout_19(raw_dout_19), .dout_20(raw_dout_20),
    .dout_21(raw_dout_21), .dout_22(raw_dout_22), .dout_23(raw_dout_23),
    .dout_rdy(raw_dout_rdy), .dout_valid(raw_dout_valid)
  );

  // Isolation, as netlist/isolation.spice places it
  sky130_fd_sc_hd__and2b_1 iso_dout_0 (.A_N(decim_rst), .B(raw_dout_0), .X(decim_dout_0));
  sky130_fd_sc_hd__and2b_1 iso_dout_1 (.A_N(decim_rst), .B(raw_dout_1), .X(decim_dout_1));
  sky130_fd_sc_hd__and2b_1 iso_dout_2 (.A_N(decim_rst), .B(raw_dout_2), .X(decim_dout_2));
  sky130_fd_sc_hd__and2b_1 iso_dout_3 (.A_N(decim_rst), .B(raw_dout_3), .X(decim_dout_3));
  sky130_fd_sc_hd__and2b_1 iso_dout_4 (.A_N(decim_rst), .B(raw_dout_4), .X(decim_dout_4));
  sky130_fd_sc_hd__and2b_1 iso_dout_5 (.A_N(decim_rst), .B(raw_dout_5), .X(decim_dout_5));
  sky130_fd_sc_hd__and2b_1 iso_dout_6 (.A_N(decim_rst), .B(raw_dout_6), .X(decim_dout_6));
  sky130_fd_sc_hd__and2b_1 iso_dout_7 (.A_N(decim_rst), .B(raw_dout_7), .X(decim_dout_7));
  sky130_fd_sc_hd__and2b_1 iso_dout_8 (.A_N(decim_rst), .B(raw_dout_8), .X(decim_dout_8));
  sky130_fd_sc_hd__and2b_1 iso_dout_9 (.A_N(decim_rst), .B(raw_dout_9), .X(decim_dout_9));
  sky130_fd_sc_hd__and2b_1 iso_dout_10 (.A_N(decim_rst), .B(raw_dout_10), .X(decim_dout_10));
  sky130_fd_sc_hd__and2b_1 iso_dout_11 (.A_N(decim_rst), .B(raw_dout_11), .X(decim_dout_11));
  sky130_fd_sc_hd__and2b_1 iso_dout_12 (.A_N(decim_rst), .B(raw_dout_12), .X(decim_dout_12));
  sky130_fd_sc_hd__and2b_1 iso_dout_13 (.A_N(decim_rst), .B(raw_dout_13), .X(decim_dout_13));
  sky130_fd_sc_hd__and2b_1 iso_dout_14 (.A_N(decim_rst), .B(raw_dout_14), .X(decim_dout_14));
  sky130_fd_sc_hd__and2b_1 iso_dout_15 (.A_N(decim_rst), .B(raw_dout_15), .X(decim_dout_15));
  sky130_fd_sc_hd__and2b_1 iso_dout_16 (.A_N(decim_rst), .B(raw_dout_16), .X(decim_dout_16));
  sky130_fd_sc_hd__and2b_1 iso_dout_17 (.A_N(decim_rst), .B(raw_dout_17), .X(decim_dout_17));
  sky130_fd_sc_hd__and2b_1 iso_dout_18 (.A_N(decim_rst), .B(raw_dout_18), .X(decim_dout_18));
  sky130_fd_sc_hd__and2b_1 iso_dout_19 (.A_N(decim_rst), .B(raw_dout_19), .X(decim_dout_19));
  sky130_fd_sc_hd__and2b_1 iso_dout_20 (.A_N(decim_rst), .B(raw_dout_20), .X(decim_dout_20));
  sky130_fd_sc_hd__and2b_1 iso_dout_21 (.A_N(decim_rst), .B(raw_dout_21), .X(decim_dout_21));
  sky130_fd_sc_hd__and2b_1 iso_dout_22 (.A_N(decim_rst), .B(raw_dout_22), .X(decim_dout_22));
  sky130_fd_sc_hd__and2b_1 iso_dout_23 (.A_N(decim_rst), .B(raw_dout_23), .X(decim_dout_23));
  sky130_fd_sc_hd__and2b_1 iso_dout_rdy (.A_N(decim_rst), .B(raw_dout_rdy), .X(decim_dout_rdy));
  sky130_fd_sc_hd__and2b_1 iso_dout_valid (.A_N(decim_rst), .B(raw_dout_valid), .X(decim_dout_valid));

endmodule
