// -----------------------------------------------------------------------------
// tb_es_step.sv   es_model's integrator steps for given states
// -----------------------------------------------------------------------------
// Reads +states=FILE, one step a line: x1 x2 u v u_next x1_last x2_last
// u_last running (volts; v = +1 or -1): x1 and x2 as read at the decision
// before the integrating phase, the u sampled in that p1 and the next one,
// the states and u at the decision before, and running = 1 where that one
// was out of reset. It writes +out=FILE, a line a step: the model's x1 and x2
// as read at the next decision, noise off (the transistor records that the
// steps benches hold it to are noiseless). The charge states that es_model's
// step functions take are the read values less the readout of the sampled u
// and less what p1 left of the last step (its travel taken from the two
// reads), as es_model's loop carries them. Parameters as plusargs, as for
// tb_es_model.sv.

`timescale 1ns/1ps

module tb_es_step;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real  u = 0.0;
  real  vref;
  logic bs;
  real  x1, x2, y;
  string states_file, out_file, line;
  integer fin, fout, got, count;
  real  r1, r2, su, sv, su_next, r1_last, r2_last, su_last, running;
  real  s1, s2, travel1, travel2;

  es_model m (.clk(clk), .rst_n(rst_n), .u(u), .vref(vref), .bs(bs), .x1(x1), .x2(x2), .y(y));

  initial begin
    if (!$value$plusargs("vref=%f", vref)) vref = 0.6;
    if (!$value$plusargs("states=%s", states_file)) $fatal(1, "no +states=FILE");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "no +out=FILE");
    #1;  // es_model's parameters are read at time 0
    fin = $fopen(states_file, "r");
    if (fin == 0) $fatal(1, "cannot read %s", states_file);
    fout = $fopen(out_file, "w");
    if (fout == 0) $fatal(1, "cannot write %s", out_file);
    count = 0;
    while (!$feof(fin)) begin
      got = $fgets(line, fin);
      if (got == 0) break;
      if (line.len() < 2 || line[0] == "#") continue;
      got = $sscanf(line, "%f %f %f %f %f %f %f %f %f", r1, r2, su, sv, su_next, r1_last, r2_last,
                    su_last, running);
      if (got != 9)
        $fatal(1, "%s: not an 'x1 x2 u v u_next x1_last x2_last u_last running' line: %s",
               states_file, line);
      if (sv != 1.0 && sv != -1.0) $fatal(1, "%s: v is %g, not +1 or -1", states_file, sv);
      if (running != 0.0 && running != 1.0) $fatal(1, "%s: running is %g, not 0 or 1", states_file,
                                                   running);
      travel1 = running * ((r1 - m.readout1 * su) - (r1_last - m.readout1 * su_last));
      travel2 = running * (r2 - r2_last);
      s1 = r1 - m.readout1 * su - m.left1 * travel1;
      s2 = r2 - m.left2 * travel2;
      $fwrite(fout, "%.9e %.9e\n", m.int1_next(s1, r2, su, sv, 0.0) + m.readout1 * su_next,
              m.int2_next(r1, s2, su, sv, 0.0));
      count = count + 1;
    end
    $fclose(fin);
    $fclose(fout);
    if (count == 0) $fatal(1, "%s holds no step", states_file);
    $display("steps = %0d", count);
    $finish;
  end

endmodule
