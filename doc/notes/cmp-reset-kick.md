# Comparator: reset kick kept on the summer node

The first whole-modulator run at tt matched the model's counts, but 10 to 34 cycles of each density
record broke the loop check: the comparator repeated its last decision for y up to -66 mV (about
11 mV at its input). The StrongARM was reset when p1d rose, after the summer reset (p2 AND valid)
had already ended with p2. The winning side's drain node then swung back to vdd and kicked the
floating summer node through the input pair's gate-drain capacitance, and the next sample carried
that charge. The decision is now held in es_cmp by a NOR latch that p1 clears, so clkc falls as clk
rises, while p2d still gates the DAC. The summer reset is that held valid, so it lasts from the
decision until p1 rises and takes the reset kick. dr7_decision now drives a real es_sum with
floating nodes, and its ramp reads 0.08 mV of y at tt; the density loop check is clean at tt and
ss_cold.
