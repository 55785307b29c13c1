# Test-mode deck: ngspice fell behind Icarus in one mismatch sample

In the sign-off run of a clean clone of 585db4b (2026-12-25), 19 of the 20 testmode samples
counted right and sample 4 at tt gave no value. Its ngspice log reads "XSPICE time is behind
vtime" (XSPICE 22.698727986 us, Icarus 22.698735843 us) and then, twice, "Error: time reversal
... in Icarus Shim VPI!"; signoff takes a run with an error as no value. Icarus can't step back,
so once ngspice's time is behind it, es_count's RTL is out of step with es_mod.

Cause, from reading the source of ngspice's d_cosim code model: d_cosim hands an
output of the RTL straight to its dac_bridge when the accepted analog step ends no later than its
`delay` after the output's time; otherwise it cuts the step back to the output's time plus a
third of `delay` (33 ps here) and lets ngspice redo it. With delay = 0.1 ns and a 10 ns step
ceiling almost every output cut a step back. At chgtol 1e-16 about a quarter of the time points
are rejected; a redone step that the solver shortened once more ends before the output's time,
and the log fits that: the accepted point lay 7.9 ps behind the time Icarus had reached.

Fix: delay = 12 ns in benches/testmode.sp, longer than the step ceiling, so an output never cuts
a step back and ngspice's accepted time cannot fall behind Icarus. The counter's outputs change
12.5 ns after a rising clock edge (with the bridge's 0.5 ns edge) and are read a quarter period
before the next edge, 47 ns later; the count is still held to the ones of bs at the same edges.
In the sign-off run of a clean clone of 8542764 (2026-12-25) every one of the 20 samples ran to
its end with no such message; sample 4 scanned 129, the ones of its bs, with x1's mean over the
window 1.229122 mV, the same to seven digits as in the failed run, so the cut steps had moved only
the RTL's time, not es_mod's record. (A rerun of sample 4's deck by hand with plain `ngspice -b`
read 126 and 2.53 mV: it ran without the hs and a compatibility modes that signoff's runs select,
so it is not the same simulation and is not used.)
