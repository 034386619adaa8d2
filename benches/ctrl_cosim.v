// =============================================================================
// ctrl_cosim.v    ctrl's gate-level netlist with scalar ports for d_cosim
// =============================================================================

`timescale 1ns/1ps

module ctrl_cosim (
  input  wire clk_c,
  input  wire clk_s,
  input  wire rst,
  input  wire comp,
  output wire integ,
  output wire rdp,
  output wire rdn,
  output wire latch,
  output wire dump,
  output wire up_even,
  output wire up_odd,
  output wire dn_even,
  output wire dn_odd,
  output wire code_0,
  output wire code_1,
  output wire code_2,
  output wire code_3,
  output wire code_4,
  output wire drdy,
  output wire valid
);

  wire [4:0] code;

  ctrl core (
    .clk_c(clk_c), .clk_s(clk_s), .rst(rst), .comp(comp),
    .integ(integ), .rdp(rdp), .rdn(rdn), .latch(latch), .dump(dump),
    .up_even(up_even), .up_odd(up_odd), .dn_even(dn_even), .dn_odd(dn_odd),
    .code(code), .drdy(drdy), .valid(valid)
  );

  assign {code_4, code_3, code_2, code_1, code_0} = code;

endmodule
