// =============================================================================
// logic_tb.sv     self-checking testbench of ctrl inside the model
// =============================================================================

`timescale 1ns/1ns

module logic_tb;

  localparam int  COUNT_UNITS  = 64;
  localparam int  SAMPLE_UNITS = 16 * COUNT_UNITS;
  localparam real T_COUNT      = 1.0 / 4.096e6;
  localparam real PI           = 3.141592653589793;

  // k = 0 starts on the third CLK_C rising edge after CLK_S rises, because
  // CLK_S passes two synchroniser flip-flops and an edge detector.
  localparam int  SYNC_EDGES   = 3;
  localparam int  RESET_EDGES  = 2;
  localparam int  HELD_CODES   = 96;

  // Reset timing. The first release comes while CLK_S is high, the second
  // one just before a CLK_S rise that the reset synchroniser must not take.
  // The second reset starts in k = 7, during a run-down and a DAC pulse.
  localparam int  FIRST_RELEASE  = 2 * SAMPLE_UNITS + 200;
  localparam int  SECOND_RESET   = 300 * SAMPLE_UNITS + 653;
  localparam int  SECOND_RELEASE = 303 * SAMPLE_UNITS - 20;
  localparam int  STOP           = 520 * SAMPLE_UNITS;
  localparam int  REPORT_LIMIT   = 20;

  logic       clk_c = 1'b1;
  logic       clk_s = 1'b0;
  logic       rst   = 1'b0;
  logic [4:0] code;
  logic       drdy, valid;

  roaslope_model dut (.*);

  // ctrl's switch controls, from its ports inside the model
  wire integ = dut.logic_core.integ;
  wire rdp   = dut.logic_core.rdp;
  wire rdn   = dut.logic_core.rdn;
  wire latch = dut.logic_core.latch;
  wire dump  = dut.logic_core.dump;
  wire up_even = dut.logic_core.up_even;
  wire up_odd  = dut.logic_core.up_odd;
  wire dn_even = dut.logic_core.dn_even;
  wire dn_odd  = dut.logic_core.dn_odd;
  wire up      = up_even | up_odd;
  wire dn      = dn_even | dn_odd;

  // ---------------------------------------------------------------------------
  // Clocks and stimulus
  // ---------------------------------------------------------------------------

  always #(COUNT_UNITS / 2) clk_c = ~clk_c;

  initial begin
    #(COUNT_UNITS / 2);
    forever begin
      clk_s = 1'b1;
      #(SAMPLE_UNITS / 2);
      clk_s = 1'b0;
      #(SAMPLE_UNITS / 2);
    end
  end

  // A sine of rising amplitude gives the inner codes. Full scale held at
  // +0.8 V before the second reset and at -0.8 V after it gives +-8.
  real    seconds;
  integer period;

  initial begin
    dut.vin = 0.0;
    forever begin
      #2;
      seconds = ($realtime + 2.0) * T_COUNT / COUNT_UNITS;
      period  = $time / SAMPLE_UNITS;
      if (period >= 270 && period < 303)      dut.vin = 0.8;
      else if (period >= 303 && period < 340) dut.vin = -0.8;
      else dut.vin = (0.3 + 0.5 * seconds / (STOP * T_COUNT / COUNT_UNITS))
                     * $sin(2.0 * PI * 1.7e3 * seconds);
      #2;
    end
  end

  // rst rises 1 ns in, as PD does with the supply: ctrl's resets are
  // asynchronous, and in simulation they act on that edge, not on a level
  // present from time 0 (the clock is gated off while rst is high).
  initial begin
    #1                                 rst = 1'b1;
    #(FIRST_RELEASE - 1)               rst = 1'b0;
    #(SECOND_RESET - FIRST_RELEASE)    rst = 1'b1;
    #(SECOND_RELEASE - SECOND_RESET)   rst = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  integer failures = 0;
  integer checks   = 0;

  task automatic check(input bit good, input string what);
    checks = checks + 1;
    if (!good) begin
      failures = failures + 1;
      if (failures <= REPORT_LIMIT)
        $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Scoreboard phase, from the clocks alone
  // ---------------------------------------------------------------------------

  integer edge_count   = 0;    // CLK_C rising edges so far
  integer clock_s_edge = -100; // edge count at the last CLK_S rise
  integer release_edge = -100; // edge at which ctrl leaves reset
  integer reset_falls  = 0;
  integer k            = -1;   // true phase; -1 before the first CLK_S rise
  integer period_start_time = 0;
  bit     active       = 1'b0; // ctrl is converting in step with k

  always @(posedge clk_s) clock_s_edge = edge_count;

  always @(negedge rst) reset_falls = edge_count;

  always @(posedge clk_c) begin
    edge_count = edge_count + 1;
    if (edge_count == reset_falls + RESET_EDGES && !rst) release_edge = edge_count;
    if (edge_count == clock_s_edge + SYNC_EDGES) k = 0;
    else if (k >= 0) k = (k + 1) % 16;
    if (k == 0) period_start_time = $time;

    // The first period after reset begins at a k = 0 whose sampled CLK_S low
    // level came after the release.
    if (rst) active = 1'b0;
    else if (k == 0 && edge_count >= release_edge + SYNC_EDGES + 1 && release_edge > 0) active = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Expected conversion
  // ---------------------------------------------------------------------------

  bit     sign, tripped, running;
  integer magnitude;
  integer code_expected   = 0;   // signed, 0 before the first code
  integer pulse_expected  = 0;   // the code that this period's DAC pulse carries
  integer pulse_size      = 0;
  integer codes_since     = 0;
  bit     valid_expected  = 1'b0;
  integer code_seen [-8:8];
  integer pulse_seen [-8:8];
  bit     decision;

  // Comparator decisions land a few units after each CLK_C falling edge, so
  // the decision of phase j is read early in phase j + 1.
  task automatic update_conversion();
    decision = dut.comp;
    if (k == 0) begin
      pulse_expected = code_expected;
      pulse_size     = code_expected < 0 ? -code_expected : code_expected;
    end
    if (k == 5) begin
      sign      = decision;
      running   = 1'b1;
      tripped   = 1'b0;
      magnitude = 0;
    end else if (k >= 6 && k <= 13 && running) begin
      magnitude = magnitude + 1;
      if (decision != sign) begin
        running = 1'b0;
        tripped = 1'b1;
      end
      if (k == 13) running = 1'b0;
    end
    if (k == 13) begin
      code_expected = sign ? magnitude : -magnitude;
      codes_since   = codes_since + 1;
      if (codes_since > HELD_CODES) valid_expected = 1'b1;
    end
  endtask

  function automatic integer signed_code(input logic [4:0] value);
    return value[4] ? integer'(value) - 32 : integer'(value);
  endfunction

  task automatic check_idle(input string when);
    check({integ, rdp, rdn, latch, dump, up_even, up_odd, dn_even, dn_odd, drdy, valid} === '0
          && code === 5'd0, {"outputs idle ", when});
  endtask

  task automatic check_phase(input bit high_half);
    integer t8, offset;
    bit pulse_on;

    check(integ === (k <= 3), $sformatf("integ at k = %0d", k));
    check(latch === (!high_half && k >= 4 && k <= 12), $sformatf("latch at k = %0d", k));
    check(rdp === (k >= 5 && k <= 12 && running && !sign), $sformatf("rdp at k = %0d", k));
    check(rdn === (k >= 5 && k <= 12 && running && sign), $sformatf("rdn at k = %0d", k));
    check(dump === (k >= 13 && !tripped), $sformatf("dump at k = %0d", k));
    check(drdy === (k >= 14), $sformatf("drdy at k = %0d", k));
    check(signed_code(code) == code_expected,
          $sformatf("code %0d, expected %0d at k = %0d", signed_code(code), code_expected, k));
    check(valid === valid_expected, $sformatf("valid %b after %0d codes", valid, codes_since));

    // DAC pulse of the last code, centred on the edge that starts k = 8
    t8       = period_start_time + 8 * COUNT_UNITS;
    offset   = $time - t8;
    pulse_on = offset >= -COUNT_UNITS / 2 * pulse_size && offset < COUNT_UNITS / 2 * pulse_size;
    check(up === (pulse_on && pulse_expected > 0), $sformatf("up at k = %0d, code %0d", k, pulse_expected));
    check(dn === (pulse_on && pulse_expected < 0), $sformatf("dn at k = %0d, code %0d", k, pulse_expected));
    check((pulse_size % 2 ? {up_even, dn_even} : {up_odd, dn_odd}) === 2'b00,
          $sformatf("strobe of the other parity at k = %0d, code %0d", k, pulse_expected));
  endtask

  // Samples a quarter and three quarters into each counter period
  always @(posedge clk_c) begin
    #(COUNT_UNITS / 4);
    if (rst) check_idle("in reset");
    else if (!active) check_idle("after release, before the first period");
    else begin
      update_conversion();
      check_phase(1'b1);
    end
    #(COUNT_UNITS / 2);
    if (rst) check_idle("in reset");
    else if (!active) check_idle("after release, before the first period");
    else check_phase(1'b0);
  end

  // Reset asserts at once, whatever the phase
  always @(posedge rst) begin
    release_edge   = -100;
    code_expected  = 0;
    pulse_expected = 0;
    pulse_size     = 0;
    codes_since    = 0;
    valid_expected = 1'b0;
    running        = 1'b0;
    tripped        = 1'b1;
    #1 check_idle("one unit after rst rises");
  end

  // Each DAC pulse whole: width |q| counter periods, centre on k = 8
  integer pulse_rise;
  integer width, centre;

  always @(posedge (up | dn)) pulse_rise = $time;

  always @(negedge (up | dn)) if (!rst && active) begin
    width  = $time - pulse_rise;
    centre = (pulse_rise + $time) / 2;
    check(width == COUNT_UNITS * pulse_size,
          $sformatf("pulse of code %0d is %0d units wide", pulse_expected, width));
    check(centre == period_start_time + 8 * COUNT_UNITS,
          $sformatf("pulse of code %0d centred %0d units from k = 8", pulse_expected,
                    centre - period_start_time - 8 * COUNT_UNITS));
    if (pulse_expected >= -8 && pulse_expected <= 8) pulse_seen[pulse_expected]++;
  end

  // One code a period at DRDY, counted for coverage
  always @(posedge drdy) begin
    #1;
    if (signed_code(code) >= -8 && signed_code(code) <= 8) code_seen[signed_code(code)]++;
  end

  // ---------------------------------------------------------------------------
  // Coverage and result
  // ---------------------------------------------------------------------------

  initial begin
    for (int value = -8; value <= 8; value++) begin
      code_seen[value]  = 0;
      pulse_seen[value] = 0;
    end

    #(STOP);
    for (int value = -8; value <= 8; value++) begin
      if (value == 0) continue;
      check(code_seen[value] > 0, $sformatf("code %0d never seen", value));
      check(pulse_seen[value] > 0, $sformatf("no DAC pulse of code %0d checked", value));
    end
    check(valid_expected && valid === 1'b1, "valid high at the end");

    for (int value = -8; value <= 8; value++)
      if (value != 0) $display("code %0d seen %0d times, %0d pulses checked", value, code_seen[value], pulse_seen[value]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
