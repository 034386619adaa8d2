// =============================================================================
// ctrl.sv         conversion control: phases, run-down count, code, DAC pulse
// =============================================================================

module ctrl (
  input  logic       clk_c,
  input  logic       clk_s,
  input  logic       rst,
  input  logic       comp,
  output logic       integ,
  output logic       rdp,
  output logic       rdn,
  output logic       latch,
  output logic       dump,
  output logic       up_even,
  output logic       up_odd,
  output logic       dn_even,
  output logic       dn_odd,
  output logic [4:0] code,
  output logic       drdy,
  output logic       valid
);

  // Run clock
  // While rst is high ctrl holds every register in reset, so CLK_C is gated
  // off there: in power-down the clock tree and its wiring draw no current.
  // The gate's latch takes !rst while CLK_C is low, so clk_run neither
  // glitches nor loses a partial pulse when rst rises or falls.
  logic clk_run;

  clock_gate run_gate (.clk(clk_c), .enable(!rst), .gated(clk_run));

  // Reset synchroniser
  // rst comes from PD and the bias monitor, with no relation to CLK_C, so it
  // asserts at once and releases on the second CLK_C rising edge.
  logic rst_meta, rst_n;

  always_ff @(posedge clk_run or posedge rst)
    if (rst) {rst_meta, rst_n} <= 2'b00;
    else     {rst_meta, rst_n} <= {1'b1, rst_meta};

  // Sampling clock synchroniser
  // Set in reset, so that a release while CLK_S is high is not taken for its
  // rising edge.
  logic       sync_meta, sync_now, sync_last;
  logic       period_start;

  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n) {sync_meta, sync_now, sync_last} <= '1;
    else     {sync_meta, sync_now, sync_last} <= {clk_s, sync_meta, sync_now};

  assign period_start = sync_now & ~sync_last;

  // Phase counter
  // After reset the counter waits at phase 13, where every output is idle,
  // for the first CLK_S rising edge, so the first conversion is a whole period.
  logic [3:0] phase, phase_next;
  logic       started;

  assign phase_next = period_start ? 4'd0 : (started ? phase + 4'd1 : phase);

  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n) begin
      phase   <= 4'd13;
      started <= 1'b0;
    end else begin
      phase   <= phase_next;
      started <= started | period_start;
    end

  // Integrate window and comparator strobe
  logic strobe_on;

  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n) begin
      integ     <= 1'b0;
      strobe_on <= 1'b0;
    end else begin
      integ     <= phase_next <= 4'd3;
      strobe_on <= phase_next >= 4'd4 && phase_next <= 4'd12;
    end

  // The comparator regenerates on the rising edge of latch, which is a
  // CLK_C falling edge; strobe_on changes only while CLK_C is high.
  assign latch = strobe_on & ~clk_run;

  // Sign and run-down
  logic       sign, running, tripped;
  logic [3:0] count;
  logic       run_start, run_step, run_stop, trip;

  assign run_start = phase == 4'd4 && phase_next == 4'd5;
  assign run_step  = running;
  assign trip      = comp != sign;
  assign run_stop  = running && (trip || phase == 4'd12);

  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n) begin
      sign    <= 1'b0;
      running <= 1'b0;
      tripped <= 1'b0;
      count   <= 4'd0;
    end else if (run_start) begin
      sign    <= comp;
      running <= 1'b1;
      tripped <= 1'b0;
      count   <= 4'd0;
    end else if (run_step) begin
      count   <= count + 4'd1;
      running <= !run_stop;
      tripped <= tripped | trip;
    end

  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n) begin
      rdp <= 1'b0;
      rdn <= 1'b0;
    end else if (run_start) begin
      rdp <= !comp;
      rdn <= comp;
    end else if (run_stop) begin
      rdp <= 1'b0;
      rdn <= 1'b0;
    end

  // DAC magnitude and sign, held-code count and VALID, once a period behind a
  // clock gate. VALID rises with the first code after HELD_CODES. The slowest
  // wake of the model with block parameters (+-0.8 V, every RC 25% low or
  // high) takes 53 codes at ff_hot, 44 at ss_cold and 42 at tt until its
  // 16-code mean stays within a quarter level of the final one, so 96 leaves
  // 43 codes of margin.
  localparam logic [6:0] HELD_CODES = 7'd96;

  logic       code_clk, code_load;
  logic [3:0] last_count;
  logic       last_trip;
  logic [3:0] pulse_count;
  logic       pulse_sign;
  logic [6:0] held_codes;

  // At phase 12 a run-down still going takes one more period at this edge.
  assign code_load  = phase == 4'd12;
  assign last_count = count + {3'd0, running};
  assign last_trip  = tripped | (running & trip);

  clock_gate code_gate (.clk(clk_run), .enable(code_load), .gated(code_clk));

  always_ff @(posedge code_clk or negedge rst_n)
    if (!rst_n) begin
      pulse_count <= 4'd0;
      pulse_sign  <= 1'b0;
      held_codes  <= 7'd0;
      valid       <= 1'b0;
    end else begin
      pulse_count <= last_count;
      pulse_sign  <= sign;
      held_codes  <= held_codes + {6'd0, !valid};
      valid       <= valid | held_codes == HELD_CODES;
    end

  // The code is the DAC's magnitude and sign in two's complement; it settles
  // one counter period before DRDY rises.
  assign code = pulse_sign ? {1'b0, pulse_count} : -{1'b0, pulse_count};

  // A run-down that never tripped leaves the quantizer integrator beyond
  // its range; dump shorts C3 in phases 13 to 15 so it cannot wind up.
  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n)                    dump <= 1'b0;
    else if (code_load)         dump <= !last_trip;
    else if (phase_next < 4'd13) dump <= 1'b0;

  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n) drdy <= 1'b0;
    else     drdy <= phase_next >= 4'd14;

  // DAC pulse centred on phase 8: even counts on rising edges, odd counts on
  // falling edges, half a period wider on each side. Each strobe goes to the
  // DAC on its own, so both edges of a pulse come from one flip-flop. The odd
  // strobes run on a gated inverse of CLK_C of their own, and the flow keeps
  // falling-edge cells out of its library (flow/ctrl.mk), so odd and even
  // pulses come from the same rising-edge flip-flop with the same delays.
  logic [3:0] half;
  logic       even_window, odd_window;
  logic       clk_odd;

  clock_gate_inverse odd_gate (.clk(clk_c), .enable(!rst), .gated(clk_odd));

  assign half        = pulse_count >> 1;
  assign even_window = !pulse_count[0] && phase_next >= 4'd8 - half && phase_next < 4'd8 + half;
  assign odd_window  = pulse_count[0] && phase >= 4'd7 - half && phase <= 4'd7 + half;

  always_ff @(posedge clk_run or negedge rst_n)
    if (!rst_n) begin
      up_even <= 1'b0;
      dn_even <= 1'b0;
    end else begin
      up_even <= even_window & pulse_sign;
      dn_even <= even_window & ~pulse_sign;
    end

  always_ff @(posedge clk_odd or negedge rst_n)
    if (!rst_n) begin
      up_odd <= 1'b0;
      dn_odd <= 1'b0;
    end else begin
      up_odd <= odd_window & pulse_sign;
      dn_odd <= odd_window & ~pulse_sign;
    end

endmodule

// Latch-based clock gate: enable is captured while the clock is low.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_low;

  always_latch
    if (!clk) enable_low = enable;

  assign gated = clk & enable_low;

endmodule

// The same gate for the inverse clock: enable is captured while the clock is
// high, and gated rises on the clock's falling edges.
module clock_gate_inverse (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_high;

  always_latch
    if (clk) enable_high = enable;

  assign gated = !clk & enable_high;

endmodule
