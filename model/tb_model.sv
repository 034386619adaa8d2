// =============================================================================
// tb_model.sv     stimulus and code capture for the real-number model
// =============================================================================

`timescale 1ns/1ns

module tb_model;

  localparam int  COUNT_UNITS  = 64;
  localparam int  SAMPLE_UNITS = 16 * COUNT_UNITS;
  localparam real T_COUNT      = 1.0 / 4.096e6;
  localparam real PI           = 3.141592653589793;

  // Parameter overrides come from the build (-P), one set per run.
  parameter real TAU_IN       = 23 * 43.5e3 * 10e-12;
  parameter real TAU_DAC      = 10 * 43.5e3 * 10e-12;
  parameter real TAU_2        = 84 * 43.5e3 * 10e-12;
  parameter real TAU_31       = 292e3 * 5e-12;
  parameter real TAU_32       = 260e3 * 5e-12;
  parameter real TAU_REF      = 650e3 * 5e-12;
  parameter real GAIN1        = 1e6;
  parameter real GAIN2        = 1e6;
  parameter real GAIN3        = 1e6;
  parameter real FUNITY1      = 1e11;
  parameter real FUNITY2      = 1e11;
  parameter real FUNITY3      = 1e11;
  parameter real SWING        = 1.2;
  parameter real COMP_OFFSET  = 0.0;
  parameter real OFFSET1      = 0.0;
  parameter real DAC_GAIN     = 1.0;
  parameter real WIDTH_EVEN   = 0.0;
  parameter real WIDTH_ODD    = 0.0;
  parameter real SIGN_ERROR   = 0.0;
  parameter real NOISE1       = 0.0;
  parameter int  NOISE_SEED   = 1;
  parameter real SUPPLY_GAIN1 = 0.0;
  parameter real SUPPLY_GAIN2 = 0.0;
  parameter real SUPPLY_GAIN3 = 0.0;

  logic        clk_c    = 1'b1;
  logic        clk_s    = 1'b0;
  logic        rst      = 1'b0;
  logic        words_on = 1'b0;
  logic        clk_decim;
  logic [4:0]  code;
  logic        drdy, valid;
  logic [1:0]  rate     = 2'd0;
  logic [23:0] dout;
  logic        dout_rdy, dout_valid;

  roaslope_model #(
    .TAU_IN(TAU_IN), .TAU_DAC(TAU_DAC), .TAU_2(TAU_2),
    .TAU_31(TAU_31), .TAU_32(TAU_32), .TAU_REF(TAU_REF),
    .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3),
    .FUNITY1(FUNITY1), .FUNITY2(FUNITY2), .FUNITY3(FUNITY3),
    .SWING(SWING), .COMP_OFFSET(COMP_OFFSET), .OFFSET1(OFFSET1),
    .DAC_GAIN(DAC_GAIN), .WIDTH_EVEN(WIDTH_EVEN), .WIDTH_ODD(WIDTH_ODD), .SIGN_ERROR(SIGN_ERROR),
    .NOISE1(NOISE1), .NOISE_SEED(NOISE_SEED),
    .SUPPLY_GAIN1(SUPPLY_GAIN1), .SUPPLY_GAIN2(SUPPLY_GAIN2), .SUPPLY_GAIN3(SUPPLY_GAIN3)
  ) dut (.*);

  decim filter (
    .clk(clk_decim), .rst, .code, .drdy, .valid, .rate,
    .dout, .dout_rdy, .dout_valid
  );

  // Clocks: CLK_S rises on CLK_C falling edges
  always #(COUNT_UNITS / 2) clk_c = ~clk_c;

  // decim's clock runs only in runs that write words, so that the other model
  // runs (mod_dc, the long records) do not pay for simulating it.
  assign clk_decim = clk_c & words_on;

  initial begin
    #(COUNT_UNITS / 2);
    forever begin
      clk_s = 1'b1;
      #(SAMPLE_UNITS / 2);
      clk_s = 1'b0;
      #(SAMPLE_UNITS / 2);
    end
  end

  // Stimulus: DC level, step, or sine, all differential, and supply ripple
  real    dc_volts, step_volts, amplitude, frequency, ripple, ripple_hz, seconds;
  integer periods, release_periods, file, words_file, taken, rate_pin;
  string  path, words_path;

  initial begin
    if (!$value$plusargs("dc=%f", dc_volts))         dc_volts = 0.0;
    if (!$value$plusargs("step=%f", step_volts))     step_volts = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("ripple=%f", ripple))       ripple = 0.0;
    if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 0.0;
    if (!$value$plusargs("periods=%d", periods))     periods = 256;
    if (!$value$plusargs("release=%d", release_periods)) release_periods = 2;
    if (!$value$plusargs("out=%s", path))            path = "codes.txt";
    if (!$value$plusargs("rate=%d", rate_pin))       rate_pin = 0;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot open %s", path);
    if ($value$plusargs("words=%s", words_path)) begin
      words_file = $fopen(words_path, "w");
      if (words_file == 0) $fatal(1, "cannot open %s", words_path);
      words_on = 1'b1;
    end
    if (rate_pin < 0 || rate_pin > 3) $fatal(1, "rate %0d is not 0 to 3", rate_pin);
    rate = 2'(rate_pin);
    dut.vin = 0.0;
    dut.vsupply = 0.0;
  end

  // The input is updated on even units; the model samples it in between.
  initial begin
    forever begin
      #2;
      seconds = ($realtime + 2.0) * T_COUNT / COUNT_UNITS;
      dut.vin = dc_volts + amplitude * $sin(2.0 * PI * frequency * seconds);
      if (!rst) dut.vin = dut.vin + step_volts;
      dut.vsupply = ripple * $sin(2.0 * PI * ripple_hz * seconds);
      #2;
    end
  end

  // rst rises 1 ns in, as PD does with the supply: ctrl's resets are
  // asynchronous, and in simulation they act on that edge, not on a level
  // present from time 0 (the clock is gated off while rst is high).
  initial begin
    #1 rst = 1'b1;
    #(release_periods * SAMPLE_UNITS - 1);
    rst = 1'b0;
  end

  // Words: the signed word and dout_valid, taken mid-pulse
  always @(negedge clk_c)
    if (words_on && dout_rdy) $fdisplay(words_file, "%0d %0d", $signed(dout), dout_valid);

  // One signed code per period, on the rising edge of DRDY
  initial begin
    taken = 0;
    forever begin
      @(posedge drdy);
      $fdisplay(file, "%0d", $signed(code));
      taken = taken + 1;
      if (taken == periods) begin
        $fclose(file);
        if (words_on) $fclose(words_file);
        $finish;
      end
    end
  end

endmodule
