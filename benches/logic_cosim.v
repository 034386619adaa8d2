// =============================================================================
// logic_cosim.v   ctrl and decim in one d_cosim program
// =============================================================================

`timescale 1ns/1ps

// Inputs before outputs, ctrl's before decim's, in the order of the shells'
// bridges (benches/modulator.py). The blocks meet only through the analog
// side, as on the chip.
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

  decim_cosim decim (
    .clk(decim_clk), .rst(decim_rst), .code_0(decim_code_0), .code_1(decim_code_1),
    .code_2(decim_code_2), .code_3(decim_code_3), .code_4(decim_code_4), .drdy(decim_drdy),
    .valid(decim_valid), .rate_0(decim_rate_0), .rate_1(decim_rate_1), .dout_0(decim_dout_0),
    .dout_1(decim_dout_1), .dout_2(decim_dout_2), .dout_3(decim_dout_3), .dout_4(decim_dout_4),
    .dout_5(decim_dout_5), .dout_6(decim_dout_6), .dout_7(decim_dout_7), .dout_8(decim_dout_8),
    .dout_9(decim_dout_9), .dout_10(decim_dout_10), .dout_11(decim_dout_11),
    .dout_12(decim_dout_12), .dout_13(decim_dout_13), .dout_14(decim_dout_14),
    .dout_15(decim_dout_15), .dout_16(decim_dout_16), .dout_17(decim_dout_17),
    .dout_18(decim_dout_18), .dout_19(decim_dout_19), .dout_20(decim_dout_20),
    .dout_21(decim_dout_21), .dout_22(decim_dout_22), .dout_23(decim_dout_23),
    .dout_rdy(decim_dout_rdy), .dout_valid(decim_dout_valid)
  );

endmodule
