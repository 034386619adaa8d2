// =============================================================================
// logic_reset.sv  reset test of ctrl's and decim's gate-level netlists
// =============================================================================

`timescale 1ns/1ps

module logic_reset;

  localparam real T_COUNT   = 1e9 / 4.096e6;
  localparam real T_SAMPLE  = 16 * T_COUNT;
  localparam int  PERIODS   = 160;

  logic       clk_c = 1'b0;
  logic       clk_s = 1'b0;
  logic       rst;
  logic       comp  = 1'b0;
  wire        integ, rdp, rdn, latch, dump, up_even, up_odd, dn_even, dn_odd, drdy, valid;
  wire  [4:0] code;
  logic [1:0] rate  = 2'd0;
  wire [23:0] dout;
  wire        dout_rdy, dout_valid;

  ctrl core (
    .clk_c(clk_c), .clk_s(clk_s), .rst(rst), .comp(comp),
    .integ(integ), .rdp(rdp), .rdn(rdn), .latch(latch), .dump(dump),
    .up_even(up_even), .up_odd(up_odd), .dn_even(dn_even), .dn_odd(dn_odd), .code(code), .drdy(drdy), .valid(valid)
  );

  // decim at R = 32, so that several words follow the second release
  decim filter (
    .clk(clk_c), .rst(rst), .code(code), .drdy(drdy), .valid(valid), .rate(rate),
    .dout(dout), .dout_rdy(dout_rdy), .dout_valid(dout_valid)
  );

  // ---------------------------------------------------------------------------
  // Clocks and inputs
  // ---------------------------------------------------------------------------

  always #(T_COUNT / 2) clk_c = ~clk_c;

  // CLK_S edges on CLK_C falling edges
  initial begin
    #(T_COUNT);
    forever begin
      clk_s = 1'b1;
      #(T_SAMPLE / 2);
      clk_s = 1'b0;
      #(T_SAMPLE / 2);
    end
  end

  // Comparator: a fixed-seed pseudo-random decision on each latch rise
  logic [15:0] lfsr = 16'hace1;

  always @(posedge latch) begin
    #3;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    comp = lfsr[0];
  end

  // Reset from time 0, released, then asserted again mid-conversion
  initial begin
    rst = 1'b1;
    #(3.3 * T_SAMPLE)  rst = 1'b0;
    #(40.45 * T_SAMPLE) rst = 1'b1;
    #(2.2 * T_SAMPLE)  rst = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------

  localparam int OUTPUTS = 45;

  wire [OUTPUTS-1:0] outputs = {integ, rdp, rdn, latch, dump, up_even, up_odd, dn_even, dn_odd, code, drdy, valid,
                                dout, dout_rdy, dout_valid};
  integer     unknown = 0;
  integer     ready_after = 0;
  integer     words_after = 0;
  bit         watching = 1'b0;

  function automatic integer unknown_bits(input logic [OUTPUTS-1:0] value);
    integer count = 0;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if ($isunknown(value[bit_index])) count++;
    return count;
  endfunction

  // Watching starts on the first CLK_C rising edge with rst asserted.
  initial begin
    @(posedge clk_c);
    watching = 1'b1;
    unknown  = unknown + unknown_bits(outputs);
  end

  always @(outputs) if (watching) unknown = unknown + unknown_bits(outputs);

  always @(posedge clk_c or negedge clk_c) if (watching) begin
    #(T_COUNT / 4);
    unknown = unknown + unknown_bits(outputs);
  end

  always @(posedge rst) begin
    ready_after = 0;
    words_after = 0;
  end
  always @(posedge drdy) if (!rst) ready_after++;
  always @(posedge dout_rdy) if (!rst) words_after++;

  initial begin
    #(PERIODS * T_SAMPLE);
    $display("reset_ready_codes = %0d", ready_after);
    $display("reset_words = %0d", words_after);
    $display("reset_valid = %b", valid);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
