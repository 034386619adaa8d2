// =============================================================================
// decim.sv        sinc3 decimation filter for the modulator's code
// =============================================================================

module decim (
  input  logic        clk,
  input  logic        rst,
  input  logic [4:0]  code,
  input  logic        drdy,
  input  logic        valid,
  input  logic [1:0]  rate,
  output logic [23:0] dout,
  output logic        dout_rdy,
  output logic        dout_valid
);

  localparam int WIDTH = 29;
  localparam int FULL  = 23;

  // Run clock
  // Gated from rst as ctrl's is: the latch takes !rst while clk is low, so the
  // gated clock neither glitches nor loses part of a pulse.
  logic enable_low, clk_run;

  always_latch
    if (!clk) enable_low = !rst;

  assign clk_run = clk & enable_low;

  // Reset synchroniser
  logic rst_meta, rst_n;

  always_ff @(posedge clk_run or posedge rst)
    if (rst) {rst_meta, rst_n} <= 2'b00;
    else     {rst_meta, rst_n} <= {1'b1, rst_meta};

  // Rate pins
  // rate comes from the core with no relation to CLK_C, so it is synchronised
  // before the phase counter and the scale see it.
  logic [1:0] rate_meta, rate_sync, rate_now;
  logic       rate_change;

  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n) {rate_meta, rate_sync, rate_now} <= '0;
    else        {rate_meta, rate_sync, rate_now} <= {rate, rate_meta, rate_sync};

  assign rate_change = rate_sync != rate_now;

  // Sample strobe: one sample per DRDY rising edge
  logic drdy_last, take;

  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n) drdy_last <= 1'b0;
    else        drdy_last <= drdy;

  assign take = drdy & ~drdy_last;

  // Sample clock
  // The filter's registers change only on a sample or a rate change, one CLK_C
  // period in 16 at most, so their clock is gated by the same kind of latch:
  // the clock tree and the 200 or so flip-flops behind it are still between
  // samples.
  logic sample_enable, sample_low, clk_sample;

  assign sample_enable = take | rate_change;

  always_latch
    if (!clk_run) sample_low = sample_enable;

  assign clk_sample = clk_run & sample_low;

  // Word phase
  logic [7:0] phase, last_phase;
  logic       word;

  assign last_phase = 8'((32 << rate_now) - 1);
  assign word       = take && phase == last_phase;

  always_ff @(posedge clk_sample or negedge rst_n)
    if (!rst_n)           phase <= '0;
    else if (rate_change) phase <= '0;
    else if (take)        phase <= word ? 8'd0 : phase + 8'd1;

  // Integrators at the input rate
  // Modulo arithmetic: the combs undo any wrap, because the true output
  // needs 28 bits. A rate change clears the integrators and the combs, because
  // the comb delays hold sums taken at the old spacing; zero state then stands
  // for zero input, and the third word at the new rate is exact.
  logic signed [WIDTH-1:0] sample, integ1, integ2, integ3;
  logic signed [WIDTH-1:0] integ1_next, integ2_next, integ3_next;

  assign sample      = WIDTH'(signed'(code));
  assign integ1_next = integ1 + sample;
  assign integ2_next = integ2 + integ1_next;
  assign integ3_next = integ3 + integ2_next;

  always_ff @(posedge clk_sample or negedge rst_n)
    if (!rst_n)           {integ1, integ2, integ3} <= '0;
    else if (rate_change) {integ1, integ2, integ3} <= '0;
    else if (take) begin
      integ1 <= integ1_next;
      integ2 <= integ2_next;
      integ3 <= integ3_next;
    end

  // Combs at the output rate
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;

  assign comb1 = integ3_next - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk_sample or negedge rst_n)
    if (!rst_n)           {delay1, delay2, delay3} <= '0;
    else if (rate_change) {delay1, delay2, delay3} <= '0;
    else if (word) begin
      delay1 <= integ3_next;
      delay2 <= comb1;
      delay3 <= comb2;
    end

  // Scale to 24 bits
  // A constant code of 8 gives 8 R^3 = 2^(3 + 3 log2 R); the shift brings every
  // rate to 2^23, which saturates to 2^23 - 1. Right shifts round down.
  logic signed [WIDTH+4:0] scaled;
  logic signed [FULL:0]    limited;

  always_comb begin
    case (rate_now)
      2'd0:    scaled = (WIDTH+5)'(comb3) <<< 5;
      2'd1:    scaled = (WIDTH+5)'(comb3) <<< 2;
      2'd2:    scaled = (WIDTH+5)'(comb3) >>> 1;
      default: scaled = (WIDTH+5)'(comb3) >>> 4;
    endcase
    if (scaled > (2 ** FULL) - 1)  limited = 24'sh7fffff;
    else if (scaled < -(2 ** FULL)) limited = 24'sh800000;
    else                           limited = (FULL+1)'(scaled);
  end

  // Samples behind a word
  // The count restarts when VALID is low, on a rate change and in reset, so a
  // valid word never holds a sample from before a wake or from the old rate.
  logic [9:0] clean_count, window;
  logic       clean_next;

  assign window     = 10'(3 * (32 << rate_now) - 2);
  assign clean_next = clean_count + 10'd1 >= window;

  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n)                                 clean_count <= '0;
    else if (!valid || rate_change)             clean_count <= '0;
    else if (take && clean_count < window)      clean_count <= clean_count + 10'd1;

  // Word out
  always_ff @(posedge clk_sample or negedge rst_n)
    if (!rst_n) begin
      dout       <= '0;
      dout_valid <= 1'b0;
    end else if (word && !rate_change) begin
      dout       <= limited;
      dout_valid <= valid && clean_next;
    end

  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n) dout_rdy <= 1'b0;
    else        dout_rdy <= word && !rate_change;

endmodule
