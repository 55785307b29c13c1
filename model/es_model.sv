// -----------------------------------------------------------------------------
// es_model.sv   real-number model of the electrum-sigma modulator
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module es_model (
  input  logic clk,
  input  logic rst_n,
  input  real  u,          // differential input, V
  input  real  vref,       // differential reference, V
  output logic bs,
  output real  x1,
  output real  x2,
  output real  y
);

  localparam int SECTIONS = 8;

  // ---------------------------------------------------------------------------
  // Block parameters: ideal unless given as plusargs
  // ---------------------------------------------------------------------------

  // loop coefficients, from the capacitances of the simulated netlist
  real b1, b2, a1, a2;
  // part of each step that the first integrator keeps while reset, release included
  real x1_reset_ratio;
  // OTA DC gain into the integrating load
  real gain1_db, gain2_db;
  // each integrator's own offset, charge injection included, at its input (V)
  real vos1, vos2;
  // closed-loop time constant, slew rate and the time given to settle in p2
  real tau1_ns, tau2_ns, slew1_v_per_us, slew2_v_per_us, t_int_ns;
  // comparator offset and hysteresis, referred to y (V)
  real cmp_offset, cmp_hyst;
  // noise, rms a sample, referred to each integrator's input or to y (V)
  real ktc1_v, ktc2_v, ktc_sum_v, ota1_white_v, ota2_white_v;
  // flicker: first-order sections f[n+1] = a f[n] + g w[n], w unit normal
  real flicker1_a [0:SECTIONS-1], flicker1_g [0:SECTIONS-1];
  real flicker2_a [0:SECTIONS-1], flicker2_g [0:SECTIONS-1];
  real flicker1_state [0:SECTIONS-1], flicker2_state [0:SECTIONS-1];
  // finite-gain terms of both integrators, from the parameters above
  real pole1, pole2, gain_error1, gain_error2;

  // named seeds
  integer seed_ktc1          = 101;
  integer seed_ktc2          = 102;
  integer seed_ktc_sum       = 103;
  integer seed_ota1_white    = 104;
  integer seed_ota2_white    = 105;
  integer seed_ota1_flicker  = 106;
  integer seed_ota2_flicker  = 107;

  function automatic real given(input string name, input real ideal);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) begin
      $display("%s = %g", name, value);
      return value;
    end
    return ideal;
  endfunction

  function automatic integer given_seed(input string name, input integer fixed);
    integer value;
    if ($value$plusargs({name, "=%d"}, value)) fixed = value;
    $display("%s = %0d", name, fixed);
    return fixed;
  endfunction

  initial begin
    b1             = given("b1", 1.0 / 3.0);
    b2             = given("b2", 1.0);
    a1             = given("a1", 11.0 / 3.0);
    a2             = given("a2", 4.0 / 3.0);
    x1_reset_ratio = given("x1_reset_ratio", 0.0);
    gain1_db       = given("gain1_db", 200.0);
    gain2_db       = given("gain2_db", 200.0);
    vos1           = given("vos1", 0.0);
    vos2           = given("vos2", 0.0);
    tau1_ns        = given("tau1_ns", 0.0);
    tau2_ns        = given("tau2_ns", 0.0);
    slew1_v_per_us = given("slew1_v_per_us", 0.0);
    slew2_v_per_us = given("slew2_v_per_us", 0.0);
    t_int_ns       = given("t_int_ns", 34.0);
    cmp_offset     = given("cmp_offset", 0.0);
    cmp_hyst       = given("cmp_hyst", 0.0);
    ktc1_v         = given("ktc1_v", 0.0);
    ktc2_v         = given("ktc2_v", 0.0);
    ktc_sum_v      = given("ktc_sum_v", 0.0);
    ota1_white_v   = given("ota1_white_v", 0.0);
    ota2_white_v   = given("ota2_white_v", 0.0);
    for (int k = 0; k < SECTIONS; k++) begin
      flicker1_a[k] = given($sformatf("flicker1_a%0d", k), 0.0);
      flicker1_g[k] = given($sformatf("flicker1_g%0d", k), 0.0);
      flicker2_a[k] = given($sformatf("flicker2_a%0d", k), 0.0);
      flicker2_g[k] = given($sformatf("flicker2_g%0d", k), 0.0);
      flicker1_state[k] = 0.0;
      flicker2_state[k] = 0.0;
    end
    seed_ktc1         = given_seed("seed_ktc1", seed_ktc1);
    seed_ktc2         = given_seed("seed_ktc2", seed_ktc2);
    seed_ktc_sum      = given_seed("seed_ktc_sum", seed_ktc_sum);
    seed_ota1_white   = given_seed("seed_ota1_white", seed_ota1_white);
    seed_ota2_white   = given_seed("seed_ota2_white", seed_ota2_white);
    seed_ota1_flicker = given_seed("seed_ota1_flicker", seed_ota1_flicker);
    seed_ota2_flicker = given_seed("seed_ota2_flicker", seed_ota2_flicker);
    pole1       = pole(gain1_db, b1);
    pole2       = pole(gain2_db, b2);
    gain_error1 = gain_error(gain1_db, b1);
    gain_error2 = gain_error(gain2_db, b2);
  end

  // ---------------------------------------------------------------------------
  // Non-ideal integrator step
  // ---------------------------------------------------------------------------

  // unit normal draw; $dist_normal works in integers
  `define NORMAL(seed) ($dist_normal(seed, 0, 1000000) * 1.0e-6)

  // finite gain A: x[n+1] = pole x[n] + gain_error * step, with ratio = Cs / Cf
  function automatic real pole(input real gain_db, input real ratio);
    real a;
    a = 10.0 ** (gain_db / 20.0);
    return (1.0 + 1.0 / a) / (1.0 + (1.0 + ratio) / a);
  endfunction

  function automatic real gain_error(input real gain_db, input real ratio);
    real a;
    a = 10.0 ** (gain_db / 20.0);
    return 1.0 / (1.0 + (1.0 + ratio) / a);
  endfunction

  // part of an output step reached in t_int: linear settling with time
  // constant tau, or slewing at sr until the slope falls below it
  function automatic real settled(input real step, input real tau_ns,
                                  input real sr_v_per_us, input real t_ns);
    real size, sr, t_slew;
    if (tau_ns <= 0.0) return step;
    size = (step < 0.0) ? -step : step;
    sr   = sr_v_per_us * 1.0e-3;
    if (sr <= 0.0 || size / tau_ns <= sr)
      return step * (1.0 - $exp(-t_ns / tau_ns));
    t_slew = size / sr - tau_ns;
    if (t_slew >= t_ns)
      return (step < 0.0) ? -sr * t_ns : sr * t_ns;
    return step - ((step < 0.0) ? -1.0 : 1.0) * sr * tau_ns * $exp(-(t_ns - t_slew) / tau_ns);
  endfunction

  // One integrating phase of each integrator from its state before it, the
  // sample u, the decision v and the input-referred error e of this sample
  // (noise; the own offset is added here). int1_steps and int2_steps
  // (tb_es_step.sv) call these for the states of a transistor record.
  function automatic real int1_next(input real x1_now, input real x2_now, input real u_now,
                                    input real v_now, input real e);
    real step;
    step = gain_error1 * b1 * (u_now + vos1 + e - v_now * vref);
    return pole1 * x1_now + settled(step, tau1_ns, slew1_v_per_us, t_int_ns);
  endfunction

  function automatic real int2_next(input real x1_now, input real x2_now, input real u_now,
                                    input real v_now, input real e);
    real step;
    step = gain_error2 * b2 * (x1_now + vos2 + e);
    return pole2 * x2_now + settled(step, tau2_ns, slew2_v_per_us, t_int_ns);
  endfunction

  // section k of an OTA, one step: f[n+1] = a f[n] + g w[n]. The eight
  // sections are written out: with a loop over an index, 2^18 + 1024 cycles
  // at tt took 19 s of CPU in Icarus, written out 13.5 s, the same bits
  `define SECTION(ota, k) flicker``ota``_state[k] = flicker``ota``_a[k] * flicker``ota``_state[k] \
      + flicker``ota``_g[k] * `NORMAL(seed_ota``ota``_flicker)

  function automatic real flicker1();
    `SECTION(1, 0); `SECTION(1, 1); `SECTION(1, 2); `SECTION(1, 3);
    `SECTION(1, 4); `SECTION(1, 5); `SECTION(1, 6); `SECTION(1, 7);
    return flicker1_state[0] + flicker1_state[1] + flicker1_state[2] + flicker1_state[3]
         + flicker1_state[4] + flicker1_state[5] + flicker1_state[6] + flicker1_state[7];
  endfunction

  function automatic real flicker2();
    `SECTION(2, 0); `SECTION(2, 1); `SECTION(2, 2); `SECTION(2, 3);
    `SECTION(2, 4); `SECTION(2, 5); `SECTION(2, 6); `SECTION(2, 7);
    return flicker2_state[0] + flicker2_state[1] + flicker2_state[2] + flicker2_state[3]
         + flicker2_state[4] + flicker2_state[5] + flicker2_state[6] + flicker2_state[7];
  endfunction

  // ---------------------------------------------------------------------------
  // The loop
  // ---------------------------------------------------------------------------

  real v = 1.0;
  real e1, e2, x2_next;

  // Decision at the end of p1 (clk falling), integration in p2
  always @(negedge clk) begin

    // summer and comparator, with memory of the last decision
    y = u + a1 * x1 + a2 * x2 + ktc_sum_v * `NORMAL(seed_ktc_sum);
    v = (y - cmp_offset > -cmp_hyst * v) ? 1.0 : -1.0;
    bs <= (v > 0.0);

    // input-referred noise of each integrator for this sample
    e1 = ktc1_v * `NORMAL(seed_ktc1) + ota1_white_v * `NORMAL(seed_ota1_white) + flicker1();
    e2 = ktc2_v * `NORMAL(seed_ktc2) + ota2_white_v * `NORMAL(seed_ota2_white) + flicker2();

    if (!rst_n) begin
      x1 = x1_reset_ratio * b1 * (u - v * vref);
      x2 = 0.0;
    end else begin
      x2_next = int2_next(x1, x2, u, v, e2);
      x1      = int1_next(x1, x2, u, v, e1);
      x2      = x2_next;
    end
  end

endmodule
