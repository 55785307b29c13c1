# Sine record: a second harmonic with es_ota1 and es_sc1 both extracted

With the exact solver (chgtol 1e-16, no time marks) the sine bench at tt reads, on the tree of
e142147 (`signoff sim signoff/electrum_sigma_sine.toml sine --corner tt`, 2026-12-25, one
thread each, side by side):

| record | sinad_db | model_sinad_db | sinad_gap_db | loop_errors | record time |
|---|---|---|---|---|---|
| es_ota1 and es_sc1 extracted | 70.18 dB | 75.19 dB | 5.02 dB | 0 | 57.5 min |
| schematic (`--schematic`) | 75.07 dB | 77.55 dB | 2.48 dB | 0 | 41.8 min |

No cycle of either record is off the loop's equations, so the loss is not a lost step: the
exact solver left the extracted record's loss at 5 dB. Fitting the second and third harmonics
with the tone to the extracted record's 62 decimated samples lifts it from 70.18 to 74.77 dB (the
schematic's from 75.07 to 75.61, the model's by 0.05 dB): the extracted record carries a second
harmonic at -72 dBc, and its fit residual is 14 dB larger in the lowest quarter of the band.

A least-squares fit of each cycle's first-integrator step error, x1[n+1] - x1[n] - b (u - v
vref), on 1, u, v, u^2, u v, x1, x1^2 and x1 v (cycles 50 on) finds the even-order term. On the
4096-cycle records its u^2 coefficient is 508 uV/V^2 extracted and 38 uV/V^2 on the schematic;
508 uV/V^2 a step is 1.5e-3 V^-1 referred to the input, a second harmonic at -70 dBc for the
0.4 V tone, as seen. Four 1024-cycle records of the same deck with a 30.4 kHz tone (632 cycles in
2^18; one thread each, outside the repository) place it:

| es_ota1 | es_sc1 | u^2 coefficient | second harmonic from it | loop errors |
|---|---|---|---|---|
| schematic | schematic | 26 uV/V^2 | -96 dBc | 0 |
| extracted | schematic | -12 uV/V^2 | below -100 dBc | 0 |
| schematic | extracted | -60 uV/V^2 | -89 dBc | 0 |
| extracted | extracted | 589 uV/V^2 | -69 dBc | 0 |

Neither drawn leaf alone bends the step; the two together do. Each alone shifts the linear terms
(the u coefficient reads -942 uV/V with es_ota1 extracted and +2196 uV/V with es_sc1 extracted),
so the even-order error needs an asymmetry in one leaf and a nonlinearity in the other: the
summing nodes' wiring in es_sc1 (526 and 511 fF a side, design review DR26) turning a
common-mode swing of drawn es_ota1's inputs into a differential charge is the first suspect, not
yet shown.

The model's SINAD on this record also moves with its noise draw: the schematic run's parameters
with eight other sets of named seeds give 74.4 to 78.2 dB (mean 75.6 dB), against 77.55 dB at the
bench's seeds, and 78.23 dB with every noise term off. A 2 dB gap between two single records of
62 samples is therefore within the spread of the reference itself.

Fix: not made. sinad_gap stays on signoff/pending with these figures. The trace goes on by
mending the even-order error in the drawn es_int1 (symmetric summing-node wiring first) and
rerunning the 1024-cycle trace, then the record; the sine row, met at 70.18 dB, has 0.18 dB of
margin until then.
