# Benches: interpolated output

The first density run at tt failed its loop check on 467 of 256 x 3 equations, with x1 steps
16% short and clk reaching 87 V in the record. `.options interp` had resampled the output onto the
1 ns grid from internal steps of up to 5 ns, and its interpolation overshoots by tens of volts
around every edge. The same deck without the option gives x1 steps of -0.0999 and +0.2997 V
(ideal -0.1 and +0.3) and x2 within 0.7 mV of x1. The option is gone from every deck; the records
keep ngspice's own time points and the measurement code interpolates linearly between them.
