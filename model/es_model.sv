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

  // loop coefficients: b1 and b2 as the integrators' measured steps give them
  // (the DAC step over vref; es_int2's step over the x1 it took), a1 and a2
  // from the summer's capacitances
  real b1, b2, a1, a2;
  // the charge each measured step was taken at (V): the charge gains g1, g2
  // are solved so that the model's own steps there equal the measured ones
  real b1_at_v, b2_at_v, g1, g2;
  // part of each step that the first integrator keeps while reset, release included
  real x1_reset_ratio;
  // OTA DC gain into the integrating load
  real gain1_db, gain2_db;
  // each integrator's own offset, charge injection included, at its input (V)
  real vos1, vos2;
  // the integrating phase: noise gain 1 + (Cs + Cp) / Cf; the output's jump
  // away from its target as the top plates close, a share of its travel;
  // the time from that jump to the phase's end; the time constant and slew
  // rate of the recovery
  real noise_gain1, noise_gain2, kick1, kick2, window1_ns, window2_ns;
  real tau1_ns, tau2_ns, slew1_v_per_us, slew2_v_per_us;
  // share of a step that p1 has not recovered at the decision instant, where
  // the summer and es_int2 take the output
  real left1, left2;
  // the large step that es_int1's slew rate is solved for: from state
  // large1_x1 with charge large1_q (V); no solve where the step is zero
  real large1_step, large1_q, large1_x1;
  // x1 as the summer and es_int2 read it at the decision moves by readout1
  // a volt of the u sampled in that p1 (V/V); the charge state does not
  real readout1;
  // comparator offset and hysteresis, referred to y (V)
  real cmp_offset, cmp_hyst;
  // noise, rms a sample, referred to each integrator's input or to y (V)
  real ktc1_v, ktc2_v, ktc_sum_v, ota1_white_v, ota2_white_v;
  // flicker: first-order sections f[n+1] = a f[n] + g w[n], w unit normal
  real flicker1_a [0:SECTIONS-1], flicker1_g [0:SECTIONS-1];
  real flicker2_a [0:SECTIONS-1], flicker2_g [0:SECTIONS-1];
  real flicker1_state [0:SECTIONS-1], flicker2_state [0:SECTIONS-1];
  // finite-gain terms and charge shares of both integrators, from the
  // parameters above
  real pole1, pole2, gain_error1, gain_error2, share1, share2;
  // what the last call of each step left unrecovered in its output
  real left1_now = 0.0, left2_now = 0.0;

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
    b1_at_v        = given("b1_at_v", 0.0);
    b2_at_v        = given("b2_at_v", 0.0);
    a1             = given("a1", 11.0 / 3.0);
    a2             = given("a2", 4.0 / 3.0);
    x1_reset_ratio = given("x1_reset_ratio", 0.0);
    gain1_db       = given("gain1_db", 200.0);
    gain2_db       = given("gain2_db", 200.0);
    vos1           = given("vos1", 0.0);
    vos2           = given("vos2", 0.0);
    noise_gain1    = given("noise_gain1", 1.0 + b1);
    noise_gain2    = given("noise_gain2", 1.0 + b2);
    kick1          = given("kick1", 0.0);
    kick2          = given("kick2", 0.0);
    // with no window given: the phase_width row's floor
    window1_ns     = given("window1_ns", 34.0);
    window2_ns     = given("window2_ns", 34.0);
    tau1_ns        = given("tau1_ns", 0.0);
    tau2_ns        = given("tau2_ns", 0.0);
    slew1_v_per_us = given("slew1_v_per_us", 0.0);
    slew2_v_per_us = given("slew2_v_per_us", 0.0);
    left1          = given("left1", 0.0);
    left2          = given("left2", 0.0);
    readout1       = given("readout1", 0.0);
    large1_step    = given("large1_step", 0.0);
    large1_q       = given("large1_q", 0.0);
    large1_x1      = given("large1_x1", 0.0);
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
    solve_gains();
  end

  // ---------------------------------------------------------------------------
  // Non-ideal integrator step
  // ---------------------------------------------------------------------------

  // unit normal draw; $dist_normal works in integers
  `define NORMAL(seed) ($dist_normal(seed, 0, 1000000) * 1.0e-6)

  // Finite gain A with charge gain g = Cs / Cf and noise gain ng = 1 + (Cs +
  // Cp) / Cf: the settled state is x[n+1] = pole x[n] + gain_error g q[n],
  // q the charge's voltage. The summing node holds -x / A, and its charge
  // (Cf and Cp) is kept through p1
  function automatic real pole(input real gain_db, input real g, input real ng);
    real a;
    a = 10.0 ** (gain_db / 20.0);
    return (1.0 + (ng - g) / a) / (1.0 + ng / a);
  endfunction

  function automatic real gain_error(input real gain_db, input real ng);
    real a;
    a = 10.0 ** (gain_db / 20.0);
    return 1.0 / (1.0 + ng / a);
  endfunction

  // The error an OTA has left of err after t of the integrating phase. Its
  // output current saturates as the tanh of its input, as a differential
  // pair's does: the slew rate sr for large errors, the time constant tau for
  // small ones. d err / dt = -sr tanh(err / a) with a = sr tau gives
  // sinh(err(t) / a) = sinh(err(0) / a) exp(-t / tau), worked here in
  // logarithms (sinh of a slewed step's err(0) / a overflows)
  function automatic real recover(input real err, input real tau_ns, input real sr_v_per_us,
                                  input real t_ns);
    real a, z, w;
    if (tau_ns <= 0.0 || err == 0.0) return 0.0;
    if (sr_v_per_us <= 0.0) return err * $exp(-t_ns / tau_ns);
    a = sr_v_per_us * 1.0e-3 * tau_ns;
    z = (err < 0.0) ? -err / a : err / a;
    // w = ln(sinh(z)) - t / tau, then z = asinh(exp(w))
    w = z + $ln(1.0 - $exp(-2.0 * z)) - $ln(2.0) - t_ns / tau_ns;
    if (w > 0.0) z = w + $ln(1.0 + $sqrt(1.0 + $exp(-2.0 * w)));
    else         z = $ln($exp(w) + $sqrt(1.0 + $exp(2.0 * w)));
    return (err < 0.0) ? -a * z : a * z;
  endfunction

  // One integrating phase from the state before it and the charge's voltage
  // q (the sampled input less the reference, or x1). The target is where
  // the charge puts the output; as the top plates close the output jumps
  // away from it by kick of its travel, and the OTA recovers over the
  // window. The charge not yet moved at the phase's end stays on Cs and the
  // summing node, so the state (the charge on Cf) falls short by share = g /
  // ng of the output's shortfall, and p1 leaves left of the travel in the
  // output at the decision instant
  function automatic real int1_phase(input real x1_now, input real q);
    real target, travel;
    target    = pole1 * x1_now + gain_error1 * g1 * q;
    travel    = target - x1_now;
    left1_now = left1 * travel;
    return target - share1 * recover((1.0 + kick1) * travel, tau1_ns, slew1_v_per_us, window1_ns)
           + left1_now;
  endfunction

  function automatic real int2_phase(input real x2_now, input real q);
    real target, travel;
    target    = pole2 * x2_now + gain_error2 * g2 * q;
    travel    = target - x2_now;
    left2_now = left2 * travel;
    return target - share2 * recover((1.0 + kick2) * travel, tau2_ns, slew2_v_per_us, window2_ns)
           + left2_now;
  endfunction

  // One integrating phase of each integrator from its state before it, the
  // sample u, the decision v and the input-referred error e of this sample
  // (noise; the own offset is added here). int1_steps and int2_steps
  // (tb_es_step.sv) call these for the states of a transistor record.
  function automatic real int1_next(input real x1_now, input real x2_now, input real u_now,
                                    input real v_now, input real e);
    return int1_phase(x1_now, u_now + vos1 + e - v_now * vref);
  endfunction

  function automatic real int2_next(input real x1_now, input real x2_now, input real u_now,
                                    input real v_now, input real e);
    return int2_phase(x2_now, x1_now + vos2 + e);
  endfunction

  // The mean of the model's alternating DAC steps of q_at from rest, read as
  // int1_step.sp's are (a falling step first, the first two left out), with
  // the states as the loop carries them
  function automatic real dac_steps1(input real q_at);
    real x, s, next, rising, falling;
    x = 0.0; s = 0.0; rising = 0.0; falling = 0.0;
    for (int k = 0; k < 8; k++) begin
      next = int1_phase(s, (k % 2 == 0) ? -q_at : q_at);
      if (k >= 2 && k % 2 == 0) falling = falling + next - x;
      if (k >= 2 && k % 2 == 1) rising  = rising + next - x;
      x = next;
      s = next - left1_now;
    end
    return (rising - falling) / 6.0;
  endfunction

  function automatic void terms();
    pole1       = pole(gain1_db, g1, noise_gain1);
    pole2       = pole(gain2_db, g2, noise_gain2);
    gain_error1 = gain_error(gain1_db, noise_gain1);
    gain_error2 = gain_error(gain2_db, noise_gain2);
    share1      = g1 / noise_gain1;
    share2      = g2 / noise_gain2;
  endfunction

  // b1 and b2 are the measured steps; g1 and g2 the charge gains whose steps,
  // through the phase above, equal them: int1_step.sp's DAC steps of b1_at_v,
  // and one step from rest with x1 = b2_at_v for int2_driven.sp's steps with
  // x1 alternating +-b2_at_v from OTA1 (OTA2's leak taken off in
  // params.tcl). Secant steps from the measured figure; a step of the wrong
  // sign (a starved OTA's) leaves the gain at the measured figure
  function automatic real found_step(input integer n, input real g);
    if (n == 1) g1 = g; else g2 = g;
    terms();
    return (n == 1) ? dac_steps1(b1_at_v) - b1 * b1_at_v : int2_phase(0.0, b2_at_v) - b2 * b2_at_v;
  endfunction

  function automatic real solve_gain(input integer n, input real measured, input real at_v);
    real g_old, g_new, g_next, f_old, f_new;
    if (at_v <= 0.0) return measured;
    g_old = measured;
    f_old = found_step(n, g_old);
    if ((f_old + measured * at_v) * measured <= 0.0) return measured;
    g_new = measured * measured * at_v / (f_old + measured * at_v);
    for (int k = 0; k < 30; k++) begin
      f_new = found_step(n, g_new);
      if (f_new == 0.0 || f_new == f_old) break;
      g_next = g_new - f_new * (g_new - g_old) / (f_new - f_old);
      if (!(g_next * measured > 0.0)) return measured;
      g_old = g_new;
      f_old = f_new;
      g_new = g_next;
    end
    return g_new;
  endfunction

  // why the last solve kept the given slew rate, empty where it solved
  string solve_note = "";

  // The model's large step of es_int1 less the measured one, at slew rate sr
  function automatic real large_miss(input real sr);
    slew1_v_per_us = sr;
    return int1_phase(large1_x1, large1_q + vos1) - large1_x1 - large1_step;
  endfunction

  // The slew rate whose large step equals the measured one: the tanh law
  // takes one rate for a step's whole recovery, and at ss_cold OTA1 loses
  // more of the largest charge than the record's slope gives. Bisection in
  // the logarithm over a factor of 16 each way (the model's step grows with
  // the rate); where the measured step lies outside, the rate stays as given
  function automatic real solve_slew(input real given_sr);
    real lo, hi, mid, f_lo, f_hi, f_mid;
    if (given_sr <= 0.0 || large1_step == 0.0) return given_sr;
    lo = given_sr / 16.0;
    hi = given_sr * 16.0;
    f_lo = large_miss(lo);
    f_hi = large_miss(hi);
    slew1_v_per_us = given_sr;
    if (f_lo * f_hi > 0.0) begin
      solve_note = "the large step lies outside the model's reach";
      return given_sr;
    end
    for (int k = 0; k < 60; k++) begin
      mid = $sqrt(lo * hi);
      f_mid = large_miss(mid);
      if (f_mid * f_lo > 0.0) begin
        lo = mid;
        f_lo = f_mid;
      end else begin
        hi = mid;
      end
    end
    solve_note = "";
    return $sqrt(lo * hi);
  endfunction

  // Charge gains and es_int1's slew rate together: the gains from the small
  // steps (b1 at b1_at_v, b2 at b2_at_v), the slew rate from the large
  // step, each through the other, four rounds
  function automatic void solve_gains();
    real sr1;
    sr1 = slew1_v_per_us;
    g1 = b1;
    g2 = b2;
    terms();
    for (int round = 0; round < 4; round++) begin
      g1 = solve_gain(1, b1, b1_at_v);
      g2 = solve_gain(2, b2, b2_at_v);
      terms();
      slew1_v_per_us = solve_slew(sr1);
    end
    terms();
    left1_now = 0.0;
    left2_now = 0.0;
    $display("g1 = %.12g", g1);
    $display("g2 = %.12g", g2);
    $display("slew1_solved = %.9g", slew1_v_per_us);
    if (solve_note != "") $display("slew1 not solved: %s", solve_note);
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
  real e1, e2, x2_next, x1_read;
  // the charge states: x1 and x2 less what p1 left of their last steps
  real s1 = 0.0, s2 = 0.0;

  // Decision at the end of p1 (clk falling), integration in p2
  always @(negedge clk) begin

    // summer and comparator, with memory of the last decision; x1 as p1
    // shows it with this sample on Cs1's bottom plates
    x1_read = x1 + readout1 * u;
    y = u + a1 * x1_read + a2 * x2 + ktc_sum_v * `NORMAL(seed_ktc_sum);
    v = (y - cmp_offset > -cmp_hyst * v) ? 1.0 : -1.0;
    bs <= (v > 0.0);

    // input-referred noise of each integrator for this sample
    e1 = ktc1_v * `NORMAL(seed_ktc1) + ota1_white_v * `NORMAL(seed_ota1_white) + flicker1();
    e2 = ktc2_v * `NORMAL(seed_ktc2) + ota2_white_v * `NORMAL(seed_ota2_white) + flicker2();

    if (!rst_n) begin
      x1 = x1_reset_ratio * b1 * (u - v * vref);
      x2 = 0.0;
      s1 = x1;
      s2 = x2;
    end else begin
      // es_int2 takes x1 as p1 left it; each phase starts from its charge
      x2_next = int2_next(x1_read, s2, u, v, e2);
      s2      = x2_next - left2_now;
      x1      = int1_next(s1, x2, u, v, e1);
      s1      = x1 - left1_now;
      x2      = x2_next;
    end
  end

endmodule
