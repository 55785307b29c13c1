# Modulator decks: the solver stepped over a regeneration

Once the comparator strobed as clk falls, density at ff_hot found 1 to 3 cycles of 256 where the
bit disagreed with a y of about +267 mV; counts and integrator steps were right. A rerun of the
first 33 cycles with the comparator nodes saved showed 43 mV at its input and lp, not lm, falling:
the solver had crossed the whole regeneration in one 0.2 ns step (KLU, trtol = 10, inside the
0.5 ns clk ramp, where the source itself sets no breakpoint), and its answer was wrong. The same
cycles with breakpoints through the strobe took steps of 10 to 40 ps and decided with the input.

benches/mod_stimulus.spice now carries three pulse sources on 1 Mohm loads whose corners fall
0.3 to 2.4 ns after clk starts to fall, so every modulator deck (density, sine, testmode, power)
resolves the strobe. They cost about a tenth more run time and touch no block.
