# Step-map benches: the first plan left states off the map

The int1_steps and int2_steps benches (benches/steps.tcl, benches/steps.sp, measure/steps.py)
drive es_int1w and es_int2 through a planned sequence of u and DAC gates and hold each step to
es_model's step from the same states. Three faults of the first plan, each met at tt or ss_cold
while the benches were written (`signoff sim signoff/electrum_sigma.toml int1_steps --corner C`,
2026-12-25):

- Power-on. With 3 reset cycles from the operating point, x2's first steps missed the plan by
  0.9 to 3.7 mV. Fix: the first reset lasts 10 cycles (3 between later segments).
- Release. The offset that x1 keeps at the release followed the u sampled in the release cycle,
  up to +-4 mV at ss_cold; x2 then ran up to 115 mV off the plan and one cell of the map stayed
  empty. Fix: the reset cycles sample u = v vref (no charge), the release cycle samples u = 0,
  the coverage margins grow with the cycles since the release, and steps over 0.3 V are planned
  only where a cell needs them. x2 now stays within 17 mV of the plan at ss_cold.
- Negative figures. A block figure such as -1.2e-08 passed on a command line was read by
  argparse as an option. Fix: the bench passes `--name=value`.

Every cell of both maps is visited at least twice at tt, ss_cold and ff_hot; the bench fails if
one is empty.

Left open, and the reason both rows miss 20 uV (signoff/pending): the x1 read at the decision
moves by -1.1 mV per V of the u sampled in that p1 (the drawn es_sc1's bottom plates couple about
7 fF net to the opposite summing nodes), and the map changes u across the full scale from one
cycle to the next, which the modulator's own input never does; es_model has no such term. x2
gains +0.12 mV a cycle at tt with OTA1 driving x1, which int2_step.sp, with x1 from an ideal
source, does not show. measure/loopcheck.py reads the states 0.3 of a period into p1, where x1 is
still up to about 115 uV and x2 up to about 720 uV from their values at the decision; the step
benches read at the decision. tb_es_step.sv passes the x1 read at the decision to int1_next,
while the model's loop passes the state less p1's remainder (left1, 9.3e-5 of a step at tt), so
the map does not see that term.

What the map asks of es_model, from a least-squares fit of each step's difference (transistor
less model) over the tables of the sign-off run of a clean clone of d831d19 (`bash .ci/run`,
2026-12-25):

| corner | int1 worst | with a term in u[n+1] - u[n] | int2 worst | with an offset and a gain on x1 |
|---|---|---|---|---|
| tt | 1363 uV | -1172 uV/V: 19 uV rms, 57 uV worst | 464 uV | +113 uV, +1223 uV/V: 16 uV rms, 59 uV worst |
| ss_cold | 1584 uV | -828 uV/V: 272 uV rms, 2154 uV worst | 737 uV | +46 uV, +1848 uV/V: 78 uV rms, 323 uV worst |
| ff_hot | 1511 uV | -1361 uV/V: 34 uV rms, 94 uV worst | 518 uV | +203 uV, +860 uV/V: 77 uV rms, 203 uV worst |

So a readout term for the sampled input (from a one-step deck that changes u with the DAC held)
and es_int2's gain and offset with OTA1 driving x1 would take tt to about 60 uV; ss_cold's large
steps, where OTA1's slew rate falls during the step, need more than the single-rate recovery.
Both were built next, with es_int1's slew rate solved for its held large step; the three
attempts and their figures are in doc/notes/model-step-attempts.md.
