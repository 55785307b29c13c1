# Comparator: a held decision cleared at the strobe repeats itself

The first held-decision circuit kept dp and dn on a dynamic node per side, pulled up by a PMOS
whose gate was the latch node (lm or lp) and cleared through an NMOS on the same node in series
with one on clkc, so each node was cleared as the next strobe began. In dr7_decision at tt the
1 mV case (y = +6.25 mV) decided dn in every cycle, and an isolated test with the input stepped
from -1 mV to +1 mV gave dn twice: the comparator repeated its last decision. The StrongARM alone
did not. The node that still held the last decision swung from rail to rail in the first
picoseconds of the strobe and coupled through the gate capacitance of its own devices into the
latch node on that side, more than 1 mV at the input.

Each side now senses its latch node through a small inverter, and the held node is set by an NMOS
on that inverter's output and cleared through two weak PMOS on p2 and clkc, so it is cleared only
in p1, with the latch in reset and its nodes held at vdd by the precharge devices. dp and dn fall
after p2 falls (for the DAC gating with p2d) and the clear never touches a latch node that is
deciding. The 1 mV case then decided dp in 0.38 ns and the slow ramp read 0.08 mV of offset at tt.
