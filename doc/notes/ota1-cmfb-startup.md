# OTA1: common-mode feedback start-up with long sinks

With the sinks at W 240, L 10 (for flicker noise), the density deck at tt and +0.3 V missed by
15 counts and 88 loop-check cycles, x1 read 0 mV at cycle 10 and OTA1's tail fell to 0.3 uA.
Cause: the sinks' gates put about 27 pF on the CMFB node against 0.8 pF of sense capacitors. The
operating point leaves that node near 0.06 V, the sinks off and both outputs at vdd; with the
outputs railed, each p1 refresh (0.1 pF) moves the node by well under 1%, so it took more than 50
cycles, longer than the 30-cycle reset, to reach its 0.8 V. In small signal the loop is only slower
(crossover 2.5 to 4.9 MHz, phase margin near 80 deg) and its refresh still corrects 20% a cycle,
independent of the gate capacitance.
Fix: a start-up path inside es_ota1, two series nfet_01v8 (W 1, L 0.5) from vcmfb to vbcm gated by
outp and outn. Only with both outputs above about vbcm + 0.6 V (never in operation: at most
vcm + 0.2 V) does it tie the CMFB node to the replica's gate voltage, which is the sinks' right
bias; it then lets go as the outputs come down. The density deck then met at tt and +0.3 V
(0 counts; x1 steps within 0.8 mV; 4 loop-check cycles, the comparator's known misses), and the
AC, loop and noise figures did not move.
