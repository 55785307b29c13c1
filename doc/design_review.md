# electrum-sigma: design review

## 1. Review of the plan

The plan was reviewed once, by reading, against the specification and its locked limits, in three
parts: ordinary operation at the typical corner, limits and mode changes, and budgets. A second
reading of the plan added DR8 and DR9, and the first integration of the whole modulator found DR10.
Each finding gives its failing case, its fix in the design and the run or test that shows it, with
its result. No limit was eased.

The following table lists the findings. Every result comes from the schematic (xschem netlists with
junction areas and wire estimates), from the sign-off run that `make test` makes (2026-12-23),
except DR2's sweep points, which doc/ron_tg.md gives with their run.

| DR | failing case | severity | fix | run or test | result |
|---|---|---|---|---|---|
| DR1 | pfet_01v8 input pair at ss_cold leaves the OTA1 tail 0-0.3 V | serious | pfet_01v8_lvt pair, n-well on its source; vcmi from a replica in es_bias | ota1_ac prints tail_vsd beside gain_db | tail_vsd 0.70 V (tt), 0.49 V (ss_cold), 0.94 V (ff_hot) beside gain_db 68.0, 68.7, 62.9 dB |
| DR2 | standard-Vt transmission gates have a dead band at 0.9 V at ss_cold | serious | nfet_01v8_lvt + pfet_01v8_lvt gates, 30 and 40 um in es_sc1 | `make ron` (ron_tg at ss_cold), recorded in doc/ron_tg.md | es_sc1 input and reference gates 393 ohm at most (limit 500); es_sc2 1.8 kohm, es_sum 4.9 kohm, no limit of their own |
| DR3 | OTA1 current and slew do not close at 300 uA; the DAC may take the old bit | serious | OTA1 at 450 uA; DAC gated by p2d AND the comparator's own decision | the model bench's OTA1 slew and settling | pending: the model bench is not built yet |
| DR4 | OTA benches with static clocks have no operating point | serious | bench-only DC paths; operating point checked before any figure | ota1_ac, ota1_loop, ota2_loop print outcm_mv and tail_ua | outcm_mv -2.4 (tt), -3.9 (ss_cold), -0.9 (ff_hot); tail 179, 123, 257 uA, each within 10% of 18 x its own reference |
| DR5 | the noise budget left out OTA1's sampled noise | serious | 490 fF units (Cs1 >= 1.7 pF at cap low); OTA1 noise from .noise | the model bench's noise terms | pending: the model bench is not built yet; OTA1's .noise estimate is 29 uV in band at tt, against a 6 uV budget |
| DR6 | a reset that shorts Cf1 turns the lvt pair off and loses charge | serious | reset ties the summing nodes to vcmi and shorts outp to outn, 30 cycles | density prints OTA1's tail current over the first 10 cycles and x1 at cycle 10 beside the model's (x1_cycle10_error_mv) | OTA1 tail at least 193, 133 and 273 uA (tt, ss_cold, ff_hot) over the first 10 cycles; x1 at cycle 10 for -0.3, 0, +0.3 V differs from the model's by 0.31, 1.11, 0.29 mV at tt (row x1_cycle10, <= 5 mV), 8.4, 16.4, 8.4 mV at ss_cold and 0.8, 0.0, 0.8 mV at ff_hot; counts agree everywhere |
| DR7 | a slow decision is erased by the summer reset and races the DAC | serious | DAC gated by p2d AND the held decision; summer reset rs = p2 AND (dp OR dn OR rst) | dr7_decision at y = +1 mV, +10 uV, -10 uV | 1 mV at the comparator (6.25 mV of y) decided in 0.37, 0.61 and 0.28 ns (tt, ss_cold, ff_hot), 4.08, 4.80 and 3.61 ns before p2d rises; at +-10 uV of y no summer reset before valid and never dp and dn together, at every corner |
| DR8 | with es_sc2 dead at a corner, every row still passes (first-order loop) | serious | each density record is held cycle by cycle to the loop's difference equations | project row loop_equations, every corner | no failing cycle of 256 at -0.3, 0 and +0.3 V at tt, ss_cold and ff_hot (after DR12's fix and the strobe time marks of docs/notes/bench-strobe-timestep.md) |
| DR9 | the counter has no defined start, so a programmed window may never be counted | serious | scan_en falling loads the window, clears the count and starts it; done captures the count for shifting | es_count's bench | pending: es_count is not built yet (signoff/pending holds the rule) |
| DR10 | the StrongARM's reset, after the summer reset had ended, left its kick on the floating summer node: over 60 mV of y of hysteresis | serious | the StrongARM resets as p2d rises, inside rs = p2 AND valid, and dp and dn are held by es_cmp until p2 has fallen, so the summer reset takes the kick | dr7_decision's ramp case with a floating summer; density's loop check | dr7_decision's ramp reads -0.52, -2.02 and -0.37 mV of y (tt, ss_cold, ff_hot); no repeated decisions in the density records |
| DR12 | the comparator decided against y: es_sum's top node floated as p1d fell and its gates' channel charge reached the StrongARM | serious | strobe as clk falls, inside p1, while the bottom plates still hold u, x1, x2; p1d falls after the decision; summer dummies removed | density's loop check and x1 at cycle 10; dr7_decision.p1d_after_decision_ns | loop_equations met at every corner (0 cycles); p1d falls 1.66, 1.70 and 1.59 ns after the 10 uV decision |
| DR20 | a strobe inside p1 with the old reset would reset the summer while it samples | serious | rs = p2 AND (dp OR dn OR rst); p2 waits for p1d to fall | project row rs_outside_p1d (dr7_decision.rs_in_p1d) | 0 flags at tt, ss_cold and ff_hot |

## 2. Notes on the runs

The loop check of DR8 allows each summer branch 10% and the comparator 30 mV of y, because es_sum's
x1 branch reads 0.95 of nominal at tt (bottom-plate parasitics) while its x2 branch reads 1.01. A
dead integrator or summer branch moves y by far more than that.

The noise of a clocked circuit is an estimate from .noise, since ngspice's devices are silent in a
transient. No figure here includes transient noise.
