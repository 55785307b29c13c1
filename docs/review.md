# electrum-sigma: design review

## 1. Review of the plan

The plan was reviewed once, by reading, against the specification and its locked limits, in three
parts: ordinary operation at the typical corner, limits and mode changes, and budgets. A second
reading of the plan added DR8 and DR9, and the first integration of the whole modulator found DR10.
Each finding gives its failing case, its fix in the design and the run or test that shows it, with
its result. No limit was eased.

The following table lists the findings. Every result comes from the schematic (xschem netlists with
junction areas and wire estimates), run with `signoff sim` at the corner named on 2026-12-23.
DR1 and DR4 come from the OTA benches as first built; DR6 at ss_cold comes from the density run
before the last comparator change (DR10), and the sign-off run repeats every row at every corner.

| DR | failing case | severity | fix | run or test | result |
|---|---|---|---|---|---|
| DR1 | pfet_01v8 input pair at ss_cold leaves the OTA1 tail 0-0.3 V | serious | pfet_01v8_lvt pair, n-well on its source; vcmi from a replica in es_bias | ota1_ac prints tail_vsd beside gain_db | tail_vsd 0.70 V (tt), 0.49 V (ss_cold), 0.94 V (ff_hot) beside gain_db 68.0, 68.7, 62.9 dB |
| DR2 | standard-Vt transmission gates have a dead band at 0.9 V at ss_cold | serious | nfet_01v8_lvt + pfet_01v8_lvt gates, 30 and 40 um in es_sc1 | `make ron` (ron_tg at ss_cold), recorded in docs/ron_tg.md | es_sc1 input and reference gates 393 ohm at most (limit 500); es_sc2 1.8 kohm, es_sum 4.9 kohm, no limit of their own |
| DR3 | OTA1 current and slew do not close at 300 uA; the DAC may take the old bit | serious | OTA1 at 450 uA; DAC gated by p2d AND the comparator's own decision | the model bench's OTA1 slew and settling | pending: the model bench is not built yet |
| DR4 | OTA benches with static clocks have no operating point | serious | bench-only DC paths; operating point checked before any figure | ota1_ac, ota1_loop, ota2_loop print outcm_mv and tail_ua | outcm_mv -2.4 (tt), -3.9 (ss_cold), -0.9 (ff_hot); tail 179, 123, 257 uA, each within 10% of 18 x its own reference |
| DR5 | the noise budget left out OTA1's sampled noise | serious | 490 fF units (Cs1 >= 1.7 pF at cap low); OTA1 noise from .noise | the model bench's noise terms | pending: the model bench is not built yet; OTA1's .noise estimate is 29 uV in band at tt, against a 6 uV budget |
| DR6 | a reset that shorts Cf1 turns the lvt pair off and loses charge | serious | reset ties the summing nodes to vcmi and shorts outp to outn, 30 cycles | density prints OTA1's tail current over the first 10 cycles and x1 at cycle 10 beside the model's | OTA1 tail at least 193 uA (tt) and 133 uA (ss_cold) over the first 10 cycles; x1 at cycle 10 for +0.3 V: 200.0 mV against the model's 199.9 mV (tt), 191.5 mV against 199.9 mV (ss_cold) |
| DR7 | a slow decision is erased by the summer reset and races the DAC | serious | clkc rises as p1d falls; DAC and summer reset gated by a valid decision | dr7_decision at y = +1 mV, +10 uV, -10 uV | at ss_cold, 1 mV at the comparator (6.25 mV of y) decided in 1.71 ns, 0.63 ns before p2d rises; at +-10 uV of y no summer reset before valid and never dp and dn together |
| DR8 | with es_sc2 dead at a corner, every row still passes (first-order loop) | serious | each density record is held cycle by cycle to the loop's difference equations | project row loop_equations, every corner | 0 failing cycles at tt at -0.3, 0 and +0.3 V (worst x1 step 0.37 mV off, x2 0.77 mV) |
| DR9 | the counter has no defined start, so a programmed window may never be counted | serious | scan_en falling loads the window, clears the count and starts it; done captures the count for shifting | es_count's bench | pending: es_count is not built yet (signoff/pending holds the rule) |
| DR10 | the StrongARM's reset, after the summer reset had ended, left its kick on the floating summer node: over 60 mV of y of hysteresis | serious | the comparator holds dp and dn until p1 rises and clkc falls as clk rises, so the summer reset (valid until p1) takes the kick | dr7_decision's ramp case with a floating summer; density's loop check | dr7_decision's ramp reads 0.08 mV of y at tt and ss_cold; the density loop check is clean at tt |

## 2. Notes on the runs

The loop check of DR8 allows each summer branch 10% and the comparator 30 mV of y, because es_sum's
x1 branch reads 0.95 of nominal at tt (bottom-plate parasitics) while its x2 branch reads 1.01. A
dead integrator or summer branch moves y by far more than that.

The noise of a clocked circuit is an estimate from .noise, since ngspice's devices are silent in a
transient. No figure here includes transient noise.
