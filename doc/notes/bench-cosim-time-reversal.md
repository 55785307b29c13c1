# Test-mode deck: ngspice fell behind Icarus in one mismatch sample

In the sign-off run of a clean clone of 585db4b (2026-12-25), 19 of the 20 testmode samples
counted right and sample 4 at tt gave no value. Its ngspice log reads "XSPICE time is behind
vtime" (XSPICE 22.698727986 us, Icarus 22.698735843 us) and then, twice, "Error: time reversal
... in Icarus Shim VPI!"; signoff takes a run with an error as no value. Icarus can't step back,
so once ngspice's time is behind it, es_count's RTL is out of step with es_mod.

Cause: d_cosim hands an output of the RTL straight to its dac_bridge when the accepted analog step
ends no later than its `delay` after the output's time; otherwise it cuts the step back to the
output's time plus a third of `delay` and lets ngspice redo it. With delay = 0.1 ns and a 10 ns
step ceiling almost every output cut a step back. At chgtol 1e-16 about a quarter of the time
points are rejected, and once the redone step was shortened again, 7.9 ps short of the output's
time, so the next accepted point lay behind the time Icarus had reached.

Fix: delay = 12 ns in benches/testmode.sp, longer than the step ceiling, so an output never cuts
a step back and ngspice's accepted time cannot fall behind Icarus. The counter's outputs change
12.5 ns after a rising clock edge (with the bridge's 0.5 ns edge) and are read a quarter period
before the next edge, 47 ns later; the count is still held to the ones of bs at the same edges.
Sample 4's deck from that run, rerun alone with delay = 12 ns (ngspice -b in a folder outside
the repository, 2026-12-25), ran to its end with no such message and scanned 126, the ones of its
bs. The failed run had scanned 129, also equal to its own bs: with the cut steps gone es_mod's
record itself moved by 3 counts (x1's mean over the window 2.53 against 1.23 mV), as a decision
taken at a y near zero goes the other way when the time points differ. Both counts lie inside
the row's 122 to 134; the README gives the whole set from the next sign-off run.
