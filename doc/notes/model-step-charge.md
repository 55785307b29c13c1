# Model bench: the integrator step added the whole p2 shortfall to the state

es_model's int1_next and int2_next took the integrator's step through settled(): linear settling
with the AC closed-loop time constant, or a slew at the recovery rate, over a fixed 34 ns, and the
whole shortfall of the output at the end of p2 went into the next state. Against the drawn
integrators (int1_step.sp and int2_step.sp, the model bench's own decks) it was wrong in four ways:

- Charge. When the OTA has not finished at the end of p2, the charge not yet moved stays on Cs and
  on the summing node. With g = Cs / Cf, the summing node's own capacitance Cp and v the summing
  nodes' difference, x - (1 + g + Cp / Cf) v is constant through p2 and x - (1 + Cp / Cf) v
  through p1 (Cs away). So x, short of its target by e at the end of p2, leaves the state (the
  charge on Cf) short by only g e / (1 + g + Cp / Cf), and returns there in p1. The noise gain
  1 + g + Cp / Cf is the slope of x against v near the end of the approach: 1.588 for es_int1 and
  2.778 for es_int2 at tt (Cp is 0.25 Cf1, OTA1's pair and the extracted summing-node wiring, and
  0.78 Cf2). The state keeps 0.211 and 0.359 of the shortfall, not 1, nor g / (1 + g).
- Kick and window. As the top plates close, x1 jumps away from its target by 1.24 times the step
  (x2 by 0.21) before the OTA acts, so OTA1 recovers from 2.2 times the step, from the jump to the
  end of p2: 32.2 ns at tt and 30.3 ns at ss_cold, not 34 ns.
- Slew. Once slewing filled the phase, settled() returned +-sr t whatever the input. The records
  follow a pair whose current saturates as a tanh, d e / dt = -sr tanh(e / (sr tau)), more closely
  than a slew then an exponential: for a DAC step at tt, 10, 15 and 20 ns into p2, 152, 38 and
  6.5 mV from the final value on the record, 137, 28.5 and 5.4 mV by the tanh law, 112, 21 and
  4.0 mV by slew then exponential (the record's slew rate, 3 ns).
- Coefficients. b1 and b2 came from the capacitances, while the drawn DAC steps are 0.29% larger
  at tt (int1_step_ratio 1.0029, printed and unused) and es_int2's step 0.24% smaller.

The fix: es_model's step (int1_phase, int2_phase) is the tanh law's closed form, sinh(e(t) / a) =
sinh(e(0) / a) exp(-t / tau) with a = sr tau, from e(0) = (1 + kick) times the travel, over the
window; the state is the target less share = g / noise gain of the output's shortfall; p1 leaves
`left` of the travel in x at the decision instant, which the loop takes off the state again. The
terms come from the two step decks (measure.blocks transfer): noise gain, kick (over the design's
step), window and the tail time constant from the phases (the DAC steps for es_int1, the large step
for es_int2), the slew rate as before, and `left` from a p1 held three periods after the large step
(x at the decision instant less x half a period later, over that step). b1 is the DAC steps over
vref and b2 the large step over its x1, and es_model solves the charge gains whose own steps give
them. The time constants are the records' tails (3.02 and 3.52 ns at tt), not the AC decks' (2.95
and 4.15 ns): ota2_closed.sp's hand-written 0.1 pF a side on x2 reads 3.54 ns at 30 fF. The AC
decks still give the noise bandwidths.

`signoff sim signoff/electrum_sigma.toml model --corner CORNER`, 2026-12-25, es_ota1 and es_sc1
extracted (block simulations 51.5, 53.1 and 47.6 s on a shared machine):

| corner | SNDR | SFDR | noise gain 1, 2 | kick 1, 2 | window 1, 2 | tau 1, 2 |
|---|---|---|---|---|---|---|
| tt | 89.57 dB | 99.86 dB | 1.588, 2.778 | 1.237, 0.209 | 32.2, 34.2 ns | 3.02, 3.52 ns |
| ss_cold | 89.14 dB | 95.13 dB | 1.548, 2.747 | 1.335, 0.199 | 30.3, 32.9 ns | 3.01, 4.49 ns |
| ff_hot | 89.06 dB | 101.97 dB | 1.633, 2.990 | 1.140, 0.193 | 33.3, 35.0 ns | 2.63, 3.00 ns |

With settled(), the sign-off run of commit 8542764 read 90.09, 90.74 and 88.97 dB SNDR and 103.02,
100.89 and 101.77 dB SFDR. The settling terms raise the third harmonic from -102.9 to -99.9 dBc
at tt and from -103.2 to -95.2 dBc at ss_cold (each corner's parameters against the same with both
time constants at zero, `tclsh benches/model.tcl --params`). density at tt (`signoff sim ...
density --corner tt`) reads 0, 0, 0 counts, 0 cycles off the loop equations and x1 at cycle 10
1.04, 3.50 and 0.34 mV from the model at -0.3, 0 and +0.3 V.
With fault 1 planted (a patched copy, es_bias netlisted again) the model reads 8.2, -25.1 and
27.1 dB SNDR at tt, ss_cold and ff_hot: caught. At ss_cold the starved integrator's DAC steps
come out the wrong way at the decision instant (b1 = -0.17), and the model's loop runs away.

The large step of int1_step.sp (u = 0.4 V against -vref, from x1 = -204 mV), which no term is taken
from, is 333.921 mV on the transistors and 333.898 mV in the model at tt (-23 uV), -66 uV at
ff_hot, but +542 uV at ss_cold: there the record's recovery rate falls from 42 to 25 V/us through
the large step's slew while the tanh law keeps 37 V/us down to 0.15 V of error, so the model leaves
2.3 mV at the end of p2 where the transistors leave about 5 mV. `left1` at tt (9.3e-5) is mostly
OTA1's slow drift in the held p1 (x1 moves 73 uV over 2.5 periods, its summing nodes 50 uV), not
an unrecovered kick: p1's own kick (58 mV after the large step) has decayed to microvolts by the
decision instant.
