// =============================================================================
// decim_cosim.v   decim's gate-level netlist with scalar ports for d_cosim
// =============================================================================

`timescale 1ns/1ps

module decim_cosim (
  input  wire clk,
  input  wire rst,
  input  wire code_0,
  input  wire code_1,
  input  wire code_2,
  input  wire code_3,
  input  wire code_4,
  input  wire drdy,
  input  wire valid,
  input  wire rate_0,
  input  wire rate_1,
  output wire dout_0,
  output wire dout_1,
  output wire dout_2,
  output wire dout_3,
  output wire dout_4,
  output wire dout_5,
  output wire dout_6,
  output wire dout_7,
  output wire dout_8,
  output wire dout_9,
  output wire dout_10,
  output wire dout_11,
  output wire dout_12,
  output wire dout_13,
  output wire dout_14,
  output wire dout_15,
  output wire dout_16,
  output wire dout_17,
  output wire dout_18,
  output wire dout_19,
  output wire dout_20,
  output wire dout_21,
  output wire dout_22,
  output wire dout_23,
  output wire dout_rdy,
  output wire dout_valid
);

  wire [23:0] dout;

  decim core (
    .clk(clk), .rst(rst), .code({code_4, code_3, code_2, code_1, code_0}),
    .drdy(drdy), .valid(valid), .rate({rate_1, rate_0}),
    .dout(dout), .dout_rdy(dout_rdy), .dout_valid(dout_valid)
  );

  assign {dout_23, dout_22, dout_21, dout_20, dout_19, dout_18, dout_17, dout_16, dout_15, dout_14, dout_13, dout_12, dout_11, dout_10, dout_9, dout_8, dout_7, dout_6, dout_5, dout_4, dout_3, dout_2, dout_1, dout_0} = dout;

endmodule
