// =============================================================================
// roaslope_model.sv   real-number model of the modulator around ctrl
// =============================================================================

// One simulator time unit stands for one sixty-fourth of a counter period,
// so that every clock edge and integration step falls on a whole unit.
`timescale 1ns/1ns

module roaslope_model #(
  // RC products, per side (the defaults are the nominal loop)
  parameter real TAU_IN        = 23 * 43.5e3 * 10e-12,
  parameter real TAU_DAC       = 10 * 43.5e3 * 10e-12,
  parameter real TAU_2         = 84 * 43.5e3 * 10e-12,
  parameter real TAU_31        = 292e3 * 5e-12,
  parameter real TAU_32        = 260e3 * 5e-12,
  parameter real TAU_REF       = 650e3 * 5e-12,
  // OTA DC gain and unity-gain frequency of int1, int2 and the quantizer
  parameter real GAIN1         = 1e6,
  parameter real GAIN2         = 1e6,
  parameter real GAIN3         = 1e6,
  parameter real FUNITY1       = 1e11,
  parameter real FUNITY2       = 1e11,
  parameter real FUNITY3       = 1e11,
  // References and clocks
  parameter real VREF          = 0.8,
  parameter real T_COUNT       = 1.0 / 4.096e6,
  // Non-idealities, differential
  parameter real SWING         = 1.2,
  parameter real COMP_OFFSET   = 0.0,
  parameter real OFFSET1       = 0.0,
  parameter real DAC_GAIN      = 1.0,
  parameter real WIDTH_EVEN    = 0.0,
  parameter real WIDTH_ODD     = 0.0,
  parameter real SIGN_ERROR    = 0.0,
  parameter real NOISE1        = 0.0,
  parameter int  NOISE_SEED    = 1,
  parameter real SUPPLY_GAIN1  = 0.0,
  parameter real SUPPLY_GAIN2  = 0.0,
  parameter real SUPPLY_GAIN3  = 0.0
) (
  input  logic       clk_c,
  input  logic       clk_s,
  input  logic       rst,
  output logic [4:0] code,
  output logic       drdy,
  output logic       valid
);

  localparam int  STEPS_PER_COUNT = 64;
  localparam int  SUBSTEP         = 4;
  localparam int  NOISE_STEPS     = STEPS_PER_COUNT / SUBSTEP;
  localparam real DT              = T_COUNT * SUBSTEP / STEPS_PER_COUNT;
  localparam real PI              = 3.141592653589793;
  localparam real NOISE_BAND      = 1e3 - 0.5;

  // Differential input and supply ripple, set by the bench
  real vin;
  real vsupply;

  // Integrator outputs as the next stage sees them, differential
  real v1, v2, v3;

  // Control
  logic comp, integ, rdp, rdn, latch, dump;
  logic up_even, up_odd, dn_even, dn_odd, up, dn;

  assign up = up_even | up_odd;
  assign dn = dn_even | dn_odd;

  ctrl logic_core (
    .clk_c, .clk_s, .rst, .comp,
    .integ, .rdp, .rdn, .latch, .dump, .up_even, .up_odd, .dn_even, .dn_odd,
    .code, .drdy, .valid
  );

  // ---------------------------------------------------------------------------
  // Integrator step
  // ---------------------------------------------------------------------------

  // Each integrator holds its cap voltage q and its OTA output w, with the
  // summing-node error x = q - w. For input paths of conductance g_j = 1/(R_j C):
  //   dq/dt = sum g_j v_j - G x,           G = sum g_j over connected paths
  //   dw/dt = 2 pi FUNITY x - w / tau_a,   tau_a = GAIN / (2 pi FUNITY)
  // (single-pole OTA). The inputs are held over a step, so the step is the exact
  // zero-order-hold solution, s' = E s + F [u 0], with E = exp(M DT) and
  // F = M^-1 (E - I), both from Putzer's formula for the two eigenvalues of M.
  localparam int INT1 = 0, INT2 = 1, INTEGRATE = 2, RUNDOWN = 3, HOLD = 4;
  real e11[5], e12[5], e21[5], e22[5], f11[5], f21[5];

  function automatic real phi(input real lambda);
    return (lambda * DT > -1e-9 && lambda * DT < 1e-9) ? DT : ($exp(lambda * DT) - 1.0) / lambda;
  endfunction

  task automatic discretise(input int index, input real conductance, input real gain, input real funity);
    real a, leak, m11, m12, m21, m22, trace, det, root, lambda1, lambda2, e1, e2, p1, p2, de, dp;
    a    = 2.0 * PI * funity;
    leak = a / gain;
    m11 = -conductance; m12 = conductance;
    m21 = a;            m22 = -(a + leak);
    trace = m11 + m22;
    det   = m11 * m22 - m12 * m21;
    root  = trace * trace - 4.0 * det;
    if (root <= 0.0)
      $fatal(1, "integrator with G = %g, gain %g and %g Hz has no two real poles", conductance, gain, funity);
    lambda1 = (trace - $sqrt(root)) / 2.0;
    lambda2 = det / lambda1;
    e1 = $exp(lambda1 * DT); e2 = $exp(lambda2 * DT);
    p1 = phi(lambda1);       p2 = phi(lambda2);
    de = (e1 - e2) / (lambda1 - lambda2);
    dp = (p1 - p2) / (lambda1 - lambda2);
    e11[index] = e1 + de * (m11 - lambda1); e12[index] = de * m12;
    e21[index] = de * m21;                  e22[index] = e1 + de * (m22 - lambda1);
    f11[index] = p1 + dp * (m11 - lambda1);
    f21[index] = dp * m21;
  endtask

  function automatic real clip(input real value);
    return value > SWING ? SWING : (value < -SWING ? -SWING : value);
  endfunction

  real q1, w1, q2, w2, q3, w3;

  task automatic advance(input int index, input real u, inout real q, inout real w);
    real q_next, w_next;
    q_next = e11[index] * q + e12[index] * w + f11[index] * u;
    w_next = e21[index] * q + e22[index] * w + f21[index] * u;
    q = q_next;
    w = clip(w_next);
  endtask

  // ---------------------------------------------------------------------------
  // Integrators, stepped every SUBSTEP units; switch states are sampled half a
  // step after each edge so that they are constant over the step.
  // ---------------------------------------------------------------------------

  real    v_dac, noise, sigma, w1_before, w2_before, u3;
  integer seed, steps;
  logic   integ_now, rdp_now, rdn_now, dump_now, latch_now, latch_before;
  logic   up_now, dn_now, odd_now, reset_now, pulse_last;

  initial begin
    // Step tables: int1 (Rin and Rdac always connected), int2, and the
    // quantizer integrating, running down and holding
    discretise(INT1, 1.0 / TAU_IN + 1.0 / TAU_DAC, GAIN1, FUNITY1);
    discretise(INT2, 1.0 / TAU_2, GAIN2, FUNITY2);
    discretise(INTEGRATE, 1.0 / TAU_31 + 1.0 / TAU_32, GAIN3, FUNITY3);
    discretise(RUNDOWN, 1.0 / TAU_REF, GAIN3, FUNITY3);
    discretise(HOLD, 0.0, GAIN3, FUNITY3);

    // White noise held for one counter period, sized for NOISE1 rms in band
    sigma = NOISE1 * $sqrt(1.0 / (2.0 * T_COUNT * NOISE_BAND));
    seed  = NOISE_SEED;
    noise = 0.0;
    steps = 0;

    q1 = 0.0; w1 = 0.0; q2 = 0.0; w2 = 0.0; q3 = 0.0; w3 = 0.0;
    v1 = 0.0; v2 = 0.0; v3 = 0.0;
    comp = 1'b0;
    pulse_last = 1'b0;
    latch_before = 1'b0;
    #(SUBSTEP / 2);
    forever begin
      {integ_now, rdp_now, rdn_now, dump_now, latch_now} = {integ, rdp, rdn, dump, latch};
      {up_now, dn_now, odd_now, reset_now} = {up, dn, up_odd | dn_odd, rst};

      // Comparator: decides on the rising edge of latch, on V3 at that edge
      if (latch_now && !latch_before)
        comp = v3 > COMP_OFFSET;
      latch_before = latch_now;

      if (steps % NOISE_STEPS == 0 && NOISE1 > 0.0)
        noise = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      steps = steps + 1;

      // DAC: the pulse's width error (odd and even codes apart) and its
      // sign-dependent part enter as extra DAC voltage over the first DT of a
      // pulse, so their area is exact.
      v_dac = up_now ? DAC_GAIN * VREF : (dn_now ? -DAC_GAIN * VREF : 0.0);
      if ((up_now || dn_now) && !pulse_last)
        v_dac = v_dac + (up_now ? 1.0 : -1.0) * DAC_GAIN * VREF
                * ((odd_now ? WIDTH_ODD : WIDTH_EVEN) + (up_now ? SIGN_ERROR : -SIGN_ERROR)) / DT;
      pulse_last = up_now || dn_now;

      // Chain: each stage takes the step mean of the one before it
      w1_before = w1;
      w2_before = w2;
      advance(INT1, (vin + OFFSET1 + noise) / TAU_IN - v_dac / TAU_DAC, q1, w1);
      advance(INT2, ((w1 + w1_before) / 2 + SUPPLY_GAIN1 * vsupply) / TAU_2, q2, w2);
      if (integ_now) begin
        u3 = ((w1 + w1_before) / 2 + SUPPLY_GAIN1 * vsupply) / TAU_31
           + ((w2 + w2_before) / 2 + SUPPLY_GAIN2 * vsupply) / TAU_32;
        advance(INTEGRATE, u3, q3, w3);
      end else if (rdp_now || rdn_now)
        advance(RUNDOWN, (rdp_now ? VREF : -VREF) / TAU_REF, q3, w3);
      else
        advance(HOLD, 0.0, q3, w3);

      #(SUBSTEP);
      if (reset_now) begin
        q1 = 0.0; w1 = 0.0; q2 = 0.0; w2 = 0.0; q3 = 0.0; w3 = 0.0;
      end else if (dump_now) begin
        q3 = 0.0;
        w3 = 0.0;
      end
      v1 = w1 + SUPPLY_GAIN1 * vsupply;
      v2 = w2 + SUPPLY_GAIN2 * vsupply;
      v3 = w3 + SUPPLY_GAIN3 * vsupply;
    end
  end

endmodule
