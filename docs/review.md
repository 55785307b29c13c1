# electrum-sigma: design review

## 1. Review of the plan

The plan was reviewed once, by reading, against the specification and its locked limits, in three
parts: ordinary operation at the typical corner, limits and mode changes, and budgets. A second
reading of the plan added DR8 and DR9, and the first integration of the whole modulator found DR10.
Each finding gives its failing case, its fix in the design and the run or test that shows it, with
its result. No limit was eased.

The following table lists the findings. Every result comes from the schematic (xschem netlists with
junction areas and wire estimates), run with `signoff sim` at the corner named.

| DR | failing case | severity | fix | run or test | result |
|---|---|---|---|---|---|
| DR1 | pfet_01v8 input pair at ss_cold leaves the OTA1 tail 0-0.3 V | serious | pfet_01v8_lvt pair, n-well on its source; vcmi from a replica in es_bias | ota1_ac prints tail_vsd beside gain_db | DR1_RESULT |
| DR2 | standard-Vt transmission gates have a dead band at 0.9 V at ss_cold | serious | nfet_01v8_lvt + pfet_01v8_lvt gates, 30 and 40 um in es_sc1 | `make ron` (ron_tg at ss_cold), recorded in docs/ron_tg.md | DR2_RESULT |
| DR3 | OTA1 current and slew do not close at 300 uA; the DAC may take the old bit | serious | OTA1 at 450 uA; DAC gated by p2d AND the comparator's own decision | the model bench's OTA1 slew and settling | pending: the model bench is not built yet |
| DR4 | OTA benches with static clocks have no operating point | serious | bench-only DC paths; operating point checked before any figure | ota1_ac, ota1_loop, ota2_loop print outcm_mv and tail_ua | DR4_RESULT |
| DR5 | the noise budget left out OTA1's sampled noise | serious | 490 fF units (Cs1 >= 1.7 pF at cap low); OTA1 noise from .noise | the model bench's noise terms | pending: the model bench is not built yet; OTA1's .noise estimate is 29 uV in band at tt, against a 6 uV budget |
| DR6 | a reset that shorts Cf1 turns the lvt pair off and loses charge | serious | reset ties the summing nodes to vcmi and shorts outp to outn, 30 cycles | density prints OTA1's tail current over the first 10 cycles and x1 at cycle 10 beside the model's | DR6_RESULT |
| DR7 | a slow decision is erased by the summer reset and races the DAC | serious | clkc rises as p1d falls; DAC and summer reset gated by a valid decision | dr7_decision at y = +1 mV, +10 uV, -10 uV | DR7_RESULT |
| DR8 | with es_sc2 dead at a corner, every row still passes (first-order loop) | serious | each density record is held cycle by cycle to the loop's difference equations | project row loop_equations, every corner | DR8_RESULT |
| DR9 | the counter has no defined start, so a programmed window may never be counted | serious | scan_en falling loads the window, clears the count and starts it; done captures the count for shifting | es_count's bench | pending: es_count is not built yet (signoff/pending holds the rule) |
| DR10 | the StrongARM's reset, after the summer reset had ended, left its kick on the floating summer node: over 60 mV of y of hysteresis | serious | the comparator holds dp and dn until p1 rises and clkc falls as clk rises, so the summer reset (valid until p1) takes the kick | dr7_decision's ramp case with a floating summer; density's loop check | DR10_RESULT |

## 2. Notes on the runs

The loop check of DR8 allows each summer branch 10% and the comparator 30 mV of y, because es_sum's
x1 branch reads 0.95 of nominal at tt (bottom-plate parasitics) while its x2 branch reads 1.01. A
dead integrator or summer branch moves y by far more than that.

The noise of a clocked circuit is an estimate from .noise, since ngspice's devices are silent in a
transient. No figure here includes transient noise.
