// =============================================================================
// decim_tb.sv     self-checking testbench of decim against a direct sinc3 sum
// =============================================================================

`timescale 1ns/1ps

module decim_tb;

  localparam real    T_COUNT      = 1e9 / 4.096e6;
  localparam int     HISTORY      = 1 << 14;
  localparam int     MOST_TAPS    = 3 * 256 - 2;
  localparam int     MOST_WORDS   = 64;
  localparam int     REPORT_LIMIT = 20;
  localparam longint TOP          = (64'sd1 << 23) - 1;
  localparam longint BOTTOM       = -(64'sd1 << 23);

  logic        clk   = 1'b0;
  logic        rst   = 1'b0;
  logic [4:0]  code  = '0;
  logic        drdy  = 1'b0;
  logic        valid = 1'b0;
  logic [1:0]  rate  = 2'd0;
  wire  [23:0] dout;
  wire         dout_rdy, dout_valid;

  decim dut (.*);

  always #(T_COUNT / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  integer failures = 0;
  integer checks   = 0;
  integer words    = 0;

  task automatic check(input bit good, input string what);
    checks = checks + 1;
    if (!good) begin
      failures = failures + 1;
      if (failures <= REPORT_LIMIT)
        $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Reference: direct sum over the sinc3 impulse response
  // ---------------------------------------------------------------------------

  integer ratio = 32;
  integer taps  = 94;
  longint impulse [0:MOST_TAPS-1];
  longint twice   [0:MOST_TAPS-1];

  // Samples since the last reset or rate change; earlier ones count as zero.
  integer samples [0:HISTORY-1];
  bit     clean   [0:HISTORY-1];
  integer taken = 0;
  integer word_count = 0;

  longint expect_value;
  longint total, total_sum;
  bit     expect_valid;
  bit     expect_rdy = 1'b0;
  bit     valid_seen [0:MOST_WORDS-1];

  // h = boxcar * boxcar * boxcar, each R long
  task automatic load_impulse(input integer new_ratio);
    ratio = new_ratio;
    taps  = 3 * ratio - 2;
    for (int index = 0; index < MOST_TAPS; index++) begin
      twice[index]   = 0;
      impulse[index] = 0;
    end
    for (int index = 0; index < 2 * ratio - 1; index++)
      for (int shift = 0; shift < ratio; shift++)
        if (index - shift >= 0 && index - shift < ratio) twice[index] += 1;
    for (int index = 0; index < taps; index++)
      for (int shift = 0; shift < ratio; shift++)
        if (index - shift >= 0 && index - shift < 2 * ratio - 1) impulse[index] += twice[index - shift];
  endtask

  function automatic longint floor_divide(input longint value, input longint divisor);
    longint quotient;
    quotient = value / divisor;
    if (value % divisor != 0 && value < 0) quotient = quotient - 1;
    return quotient;
  endfunction

  // A constant 8 sums to 8 R^3, which must read 2^23.
  task automatic reference_word(input integer last);
    bit full;
    total = 0;
    full  = last + 1 >= taps;
    for (int index = 0; index < taps; index++)
      if (last - index >= 0) begin
        total += impulse[index] * samples[last - index];
        if (!clean[last - index]) full = 1'b0;
      end
    expect_value = floor_divide(total * (64'sd1 << 23), 8 * longint'(ratio) ** 3);
    if (expect_value > TOP)    expect_value = TOP;
    if (expect_value < BOTTOM) expect_value = BOTTOM;
    expect_valid = full;
  endtask

  task automatic clear_reference();
    taken      = 0;
    word_count = 0;
    for (int index = 0; index < MOST_WORDS; index++) valid_seen[index] = 1'b0;
  endtask

  task automatic take(input integer value, input bit flag);
    if (taken >= HISTORY) $fatal(1, "more than %0d samples since the last clear", HISTORY);
    samples[taken] = value;
    clean[taken]   = flag;
    taken = taken + 1;
    if (taken % ratio == 0) begin
      reference_word(taken - 1);
      total_sum  = total_sum + total;
      expect_rdy = 1'b1;
      word_count = word_count + 1;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Word checks, half a clock after each edge
  // ---------------------------------------------------------------------------

  always @(posedge clk) expect_rdy <= 1'b0;

  always @(negedge clk) begin
    check(dout_rdy === expect_rdy, $sformatf("dout_rdy %b, expected %b", dout_rdy, expect_rdy));
    if (expect_rdy) begin
      words = words + 1;
      check($signed(dout) == expect_value,
            $sformatf("word %0d at R = %0d is %0d, expected %0d", word_count - 1, ratio, $signed(dout), expect_value));
      check(dout_valid === expect_valid,
            $sformatf("word %0d at R = %0d: dout_valid %b, expected %b", word_count - 1, ratio, dout_valid, expect_valid));
      if (word_count <= MOST_WORDS) valid_seen[word_count - 1] = dout_valid;
    end
    if (rst) check(dout_rdy === 1'b0 && dout_valid === 1'b0, "dout_rdy or dout_valid high in reset");
  end

  // ---------------------------------------------------------------------------
  // Stimulus as ctrl drives it
  // ---------------------------------------------------------------------------

  // code and VALID change on the edge that starts k = 13, DRDY is high for
  // k = 14 and 15, and decim takes the sample on the edge that starts k = 15.
  task automatic send(input integer value, input bit flag);
    for (int k = 0; k < 16; k++) begin
      @(posedge clk);
      #1;
      drdy = k >= 14;
      if (k == 13) begin
        code  = 5'(value);
        valid = flag;
      end
      if (k == 15) take(value, flag);
    end
  endtask

  task automatic assert_reset(input integer new_rate);
    rst   = 1'b1;
    drdy  = 1'b0;
    valid = 1'b0;
    clear_reference();
    #1;
    check(dout_rdy === 1'b0 && dout_valid === 1'b0, "outputs low 1 ns after rst rises");
    rate = 2'(new_rate);
    load_impulse(32 << new_rate);
  endtask

  task automatic reset_pulse(input integer clocks, input integer new_rate);
    @(posedge clk);
    #1;
    assert_reset(new_rate);
    repeat (clocks) @(posedge clk);
    #1 rst = 1'b0;
  endtask

  // rst rises while DRDY is high, before decim takes the sample
  task automatic send_cut(input integer value, input integer clocks);
    for (int k = 0; k < 15; k++) begin
      @(posedge clk);
      #1;
      drdy = k >= 14;
      if (k == 13) code = 5'(value);
    end
    #(T_COUNT / 4);
    assert_reset(rate);
    repeat (clocks) @(posedge clk);
    #1 rst = 1'b0;
  endtask

  task automatic change_rate(input integer new_rate);
    @(posedge clk);
    #1;
    rate = 2'(new_rate);
    clear_reference();
    load_impulse(32 << new_rate);
  endtask

  // ---------------------------------------------------------------------------
  // Codes
  // ---------------------------------------------------------------------------

  integer seed = 20261;

  function automatic integer random_code();
    integer draw, size;
    draw = $random(seed);
    size = 1 + (draw & 7);
    return draw[3] ? -size : size;
  endfunction

  function automatic integer alternating(input integer size);
    return taken % 2 ? -size : size;
  endfunction

  task automatic send_alternating(input integer count, input integer size, input bit flag);
    repeat (count) send(alternating(size), flag);
  endtask

  task automatic send_constant(input integer count, input integer value);
    repeat (count) send(value, 1'b1);
  endtask

  task automatic send_random(input integer count, input bit flag);
    repeat (count) send(random_code(), flag);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // Impulse, step, +-8 and alternating +-8 at one rate. Each constant run is
  // 4R long, so the last word's window lies inside it and has a closed form.
  task automatic known_answers(input integer rate_index);
    integer size;
    reset_pulse(6, rate_index);
    send_alternating(8, 1, 1'b0);

    // Impulse of 7 on alternating +-1, whose full windows sum to zero at even R
    send_alternating(3 * ratio, 1, 1'b1);
    check(expect_value == 0, $sformatf("alternating +-1 at R = %0d gives %0d", ratio, expect_value));
    while (taken % ratio != ratio / 2) send_alternating(1, 1, 1'b1);
    total_sum = 0;
    size = alternating(8);
    send(size, 1'b1);
    send_alternating(3 * ratio, 1, 1'b1);
    check(total_sum == (size > 0 ? 7 : -7) * ratio * ratio,
          $sformatf("impulse at R = %0d sums to %0d over its words", ratio, total_sum));

    // Step to +5, then +8, -8 and alternating +-8
    send_constant(4 * ratio, 5);
    check(expect_value == 5 * (1 << 20), $sformatf("+5 at R = %0d gives %0d", ratio, expect_value));
    send_constant(4 * ratio, 8);
    check(expect_value == TOP, $sformatf("+8 at R = %0d gives %0d", ratio, expect_value));
    send_constant(4 * ratio, -8);
    check(expect_value == BOTTOM, $sformatf("-8 at R = %0d gives %0d", ratio, expect_value));
    send_alternating(4 * ratio, 8, 1'b1);
    check(expect_value == 0, $sformatf("alternating +-8 at R = %0d gives %0d", ratio, expect_value));

    // Random codes with one sample of VALID low
    send_random(2 * ratio, 1'b1);
    send_random(1, 1'b0);
    send_random(4 * ratio, 1'b1);
    check(expect_valid, $sformatf("no valid word at R = %0d after VALID returned", ratio));
  endtask

  // The third word after each change is the first valid one.
  task automatic rate_changes();
    reset_pulse(6, 1);
    send_random(8, 1'b0);
    send_random(5 * ratio + ratio / 2, 1'b1);

    change_rate(0);
    send_random(4 * ratio + ratio / 2, 1'b1);
    check(!valid_seen[1] && valid_seen[2], "R = 64 to 32 mid-word: words 1 and 2 not invalid and valid");

    change_rate(3);
    send_constant(4 * ratio + 100, -8);
    check(!valid_seen[1] && valid_seen[2], "R = 32 to 256 mid-word: words 1 and 2 not invalid and valid");

    change_rate(2);
    send_random(4 * ratio, 1'b1);
    check(!valid_seen[1] && valid_seen[2], "R = 256 to 128 mid-word: words 1 and 2 not invalid and valid");
  endtask

  // Resets between samples, across a DRDY pulse and over several periods
  task automatic resets();
    reset_pulse(6, 2);
    send_random(8, 1'b0);
    send_random(3 * ratio + ratio / 2, 1'b1);

    reset_pulse(5, 2);
    send_random(8, 1'b0);
    send_random(4 * ratio, 1'b1);
    check(!valid_seen[2] && valid_seen[3], "R = 128 after a reset mid-word and 8 samples of VALID low: words 2 and 3 not invalid and valid");

    send_cut(7, 3);
    send_random(4 * ratio, 1'b1);
    check(!valid_seen[1] && valid_seen[2], "R = 128 after a reset on DRDY: words 1 and 2 not invalid and valid");

    reset_pulse(40, 0);
    send_random(5 * ratio + 3, 1'b1);
    reset_pulse(3, 0);
    send_random(4 * ratio, 1'b1);
    check(!valid_seen[1] && valid_seen[2], "R = 32 after a reset mid-word: words 1 and 2 not invalid and valid");
  endtask

  // VALID rises on sample rise_at at R = 256; words end at 255, 511, ...
  task automatic late_valid(input integer rise_at, input integer first_valid);
    reset_pulse(6, 3);
    for (int index = 0; index < (first_valid + 2) * ratio; index++) send(random_code(), index >= rise_at);
    check(!valid_seen[first_valid - 1] && valid_seen[first_valid],
          $sformatf("VALID from sample %0d: word %0d is the first valid one", rise_at, first_valid));
  endtask

  initial begin
    #1 rst = 1'b1;
    for (int rate_index = 0; rate_index < 4; rate_index++) known_answers(rate_index);
    rate_changes();
    resets();

    // On the last sample of word 0, one before it, and at 766 and 765 samples
    // from the end of word 3
    late_valid(255, 3);
    late_valid(254, 3);
    late_valid(258, 3);
    late_valid(259, 4);

    $display("words = %0d", words);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
