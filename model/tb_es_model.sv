// -----------------------------------------------------------------------------
// tb_es_model.sv   model run: DC or tone in, bitstream out
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_es_model;

  localparam real PI = 3.14159265358979;

  // Run settings
  integer cycles, reset_cycles, probe_cycle, fd, n;
  real    period_ns, vin, amplitude, tone_hz, tone_lead_ns, vref;
  real    x1_peak, x2_peak, y_peak;
  string  bits_file;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real  u;
  logic bs;
  real  x1, x2, y;

  es_model dut (
    .clk(clk), .rst_n(rst_n), .u(u), .vref(vref),
    .bs(bs), .x1(x1), .x2(x2), .y(y)
  );

  initial begin
    if (!$value$plusargs("cycles=%d", cycles))       cycles = 256;
    if (!$value$plusargs("reset_cycles=%d", reset_cycles)) reset_cycles = 4;
    if (!$value$plusargs("probe_cycle=%d", probe_cycle)) probe_cycle = 10;
    if (!$value$plusargs("vin=%f", vin))             vin = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("tone_hz=%f", tone_hz))     tone_hz = 0.0;
    // the tone's time at cycle 0's decision: a deck's tone starts as rst_n
    // rises, a quarter period before that decision
    if (!$value$plusargs("tone_lead_ns=%f", tone_lead_ns)) tone_lead_ns = 0.0;
    if (!$value$plusargs("vref=%f", vref))           vref = 0.6;
    if (!$value$plusargs("bits=%s", bits_file))      bits_file = "bits.txt";
    period_ns = 1.0e9 / 12.6e6;

    fd = $fopen(bits_file, "w");
    if (fd == 0) $fatal(1, "cannot write %s", bits_file);
    x1_peak = 0.0;
    x2_peak = 0.0;
    y_peak  = 0.0;

    // Reset, then release in p1 of cycle 0
    u = vin;
    repeat (reset_cycles) begin
      #(period_ns / 2.0) clk = 1'b1;
      #(period_ns / 2.0) clk = 1'b0;
    end

    // One bit a cycle: v[n] decided as clk falls, written at the next rise
    for (n = 0; n < cycles; n = n + 1) begin
      u = vin + amplitude * $sin(2.0 * PI * tone_hz * (n * period_ns + tone_lead_ns) * 1.0e-9);
      clk = 1'b1;
      if (n == probe_cycle) $display("x1_probe_v = %.6f", x1);
      #(period_ns / 4.0) rst_n = 1'b1;
      #(period_ns / 4.0) clk = 1'b0;
      #(period_ns / 4.0);
      $fwrite(fd, "%0d\n", bs);
      if ((x1 > 0 ? x1 : -x1) > x1_peak) x1_peak = (x1 > 0 ? x1 : -x1);
      if ((x2 > 0 ? x2 : -x2) > x2_peak) x2_peak = (x2 > 0 ? x2 : -x2);
      if ((y > 0 ? y : -y) > y_peak) y_peak = (y > 0 ? y : -y);
      #(period_ns / 4.0);
    end
    $fclose(fd);
    $display("x1_peak_v = %.5f", x1_peak);
    $display("x2_peak_v = %.5f", x2_peak);
    $display("y_peak_v = %.5f", y_peak);
    $finish;
  end

endmodule
