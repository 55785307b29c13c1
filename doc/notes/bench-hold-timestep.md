# Modulator decks: the solver flipped the comparator's held latch

After es_ota1 and es_sc1 were simulated from mag/extract.tcl's netlists, density at tt and 0 V
found 4 cycles of 256 off the loop's equations: at cycle 6, with y = +237 mV, the bit read 0 and
x1 did not step. A rerun with the comparator saved showed the StrongARM deciding right 0.5 ns after
its strobe, then both latch nodes jumping to mid-supply and the latch flipping 3 ns later, just as
p1d fell, so both DAC gates stood high and the step was lost. Nothing drives the latch there: the
solver had crossed the p1d edge in steps of 280 to 380 ps (KLU, trtol = 10, 5 ns ceiling). The same
cycles with trtol = 1, or a 0.5 ns ceiling, held the decision. trtol = 7 with a 2 ns ceiling still
flipped once in 80 cycles at +0.3 V.

benches/mod_stimulus.spice now uses the solver's own trtol and carries six more pulse sources on
1 Mohm loads whose corners fall every 0.25 ns from 2.4 to 8.4 ns after clk starts to fall (the hold
window, p1d's fall and p2's rise); the modulator decks' .tran has a 2 ns ceiling. No latch flipped
in 100 cycles at 0 V nor in 80 at +0.3 V, and density at tt reads 0 loop errors at all three inputs.
The run time grows by about a third against the old settings.

Since: the marks and the 2 ns ceiling are gone (design review DR22). The cause was the solver's
charge tolerance: at ngspice's default chgtol of 1e-14 C no femtofarad latch node limits a step.
The configurations' spice options now set chgtol = 1e-16, the decks carry a 10 ns ceiling and no
marks, and density reads 0 loop errors at every locked corner and input, also on a second
extraction with the capacitors written in reverse order (`make reversed`).

Since: the modulator records but int1_tone take chgtol 1e-15 in benches/mod_stimulus.spice, the
block and step decks keep 1e-16 (design review DR35, doc/notes/ci-record-chgtol.md).
