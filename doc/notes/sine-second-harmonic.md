# Sine record: a second harmonic from device bypass with es_ota1 and es_sc1 extracted

Cause: the sine deck ran with `.options bypass=1`, which lets ngspice keep a device's last
currents and charges while its terminal voltages move less than the convergence tolerance. With
es_ota1 and es_sc1 both extracted, that left an even-order error in every first-integrator step
and a second harmonic at -72 dBc in the record; no step was lost, so the loop check saw nothing.
Fix: benches/sine.sp runs without bypass (`.options bypass=0`), at about 1.25 times the CPU time.

## Records

The sine bench at tt, `signoff sim CONFIG sine --corner tt`, one thread each, run side by side
(sinad_db the transistors, model_sinad_db es_model over the same cycles with the corner's block
parameters, both through sinc3/64 and the three-parameter fit):

| record | configuration | tree | sinad_db | model_sinad_db | sinad_gap_db | loop_errors | record |
|---|---|---|---|---|---|---|---|
| both leaves extracted, bypass | electrum_sigma_sine.toml | e142147 | 70.18 dB | 75.19 dB | 5.02 dB | 0 | 57.5 min |
| schematic, bypass | electrum_sigma_sine.toml `--schematic` | e142147 | 75.07 dB | 77.55 dB | 2.48 dB | 0 | 41.8 min |
| es_ota1 extracted alone, bypass | trace/sine_es_ota1.toml (`make sine_leaf LEAF=es_ota1`) | 0d8ab8b | 73.56 dB | 75.14 dB | 1.58 dB | 0 | 46.8 min |
| es_sc1 extracted alone, bypass | trace/sine_es_sc1.toml (`make sine_leaf LEAF=es_sc1`) | 0d8ab8b | 74.73 dB | 77.01 dB | 2.27 dB | 0 | 52.1 min |
| both leaves extracted, no bypass | electrum_sigma_sine.toml | 4334f11 | 76.92 dB | 75.19 dB | 1.72 dB | 0 | 72.5 min |
| schematic, no bypass | electrum_sigma_sine.toml `--schematic` | 4334f11 | 76.42 dB | 77.55 dB | 1.13 dB | 0 | 50.9 min |
| both leaves extracted, no bypass, es_bias's ib1 at 11.25 uA (sign-off run of a clean clone, beside the main configuration) | electrum_sigma_sine.toml | 787f16d | 76.09 dB | 75.81 dB | 0.28 dB | 0 | 82.8 min |

The exact solver (chgtol 1e-16, no time marks; e142147) came first and left the loss at 5 dB.
Each leaf extracted alone lost 1.5 and 0.3 dB against the schematic, both together 4.9 dB: the
loss needed both drawn leaves. Without bypass the extracted record reads 76.92 dB, 0.5 dB above
the schematic's, and the sine row has 6.9 dB of margin. The last two records ran es_model with
settled() (tree of 4334f11); es_model's charge-sharing step (doc/notes/model-step-charge.md,
tree of 7044c2b, parameters from the block simulations of `signoff sim
signoff/electrum_sigma.toml int1_steps --corner tt`) reads 76.33 dB over the same cycles through
the same post, a gap of 0.59 dB to the extracted record. In the sign-off run of 787f16d, with es_bias's ib1 at
11.25 uA and es_model's step carrying the readout of the sampled input, es_int2's driven gain
and es_int1's solved slew rate (doc/notes/model-step-attempts.md), the extracted record read
76.09 dB and es_model 75.81 dB, a gap of 0.28 dB.

## Trace

A least-squares fit of each cycle's first-integrator step error, x1[n+1] - x1[n] - b (u - v
vref), on 1, u, v, u^2, u v, x1, x1^2 and x1 v (cycles 50 on) gives the even-order term. On the
4096-cycle records its u^2 coefficient was 508 uV/V^2 extracted and 38 uV/V^2 on the schematic;
508 uV/V^2 a step is 1.5e-3 V^-1 referred to the input, a second harmonic near -70 dBc for the
0.4 V tone, as seen (fitting the 2nd and 3rd harmonics out of the extracted record's 62 decimated
samples lifted it to 74.77 dB). 1024-cycle records of the same deck with a 30.4 kHz tone (632
cycles in 2^18), one thread each, outside the repository, on the extractions of e142147:

| es_ota1 | es_sc1 | deck change | u^2 coefficient | fit residual | loop errors |
|---|---|---|---|---|---|
| schematic | schematic | none | 26 uV/V^2 | 52 uV | 0 |
| extracted | schematic | none | -12 uV/V^2 | | 0 |
| schematic | extracted | none | -60 uV/V^2 | | 0 |
| extracted | extracted | none | 589 uV/V^2 | 96 uV | 0 |
| extracted | extracted | es_ota1's coupling capacitors set to the mean of each p/n pair | 486 uV/V^2 | 91 uV | 0 |
| extracted | extracted | both leaves' coupling capacitors so | 392 uV/V^2 | 97 uV | 0 |
| extracted | extracted | CMFB start-up pair removed (and capacitors as above) | 577 uV/V^2 | 97 uV | 10 |
| extracted | extracted | no device bypass | -26 uV/V^2 | 11 uV | 0 |

The drawn es_ota1's routing channel is not symmetric (outp lies beside vcm, 55 fF, outn does not;
foldp and foldn see 365 and 315 fF), but making every coupling symmetric removed only a third of
the term. A mirrored channel order (drawn in a scratch copy of mag/es_int1.tcl, DRC and LVS
clean) read -7 uV/V^2 with bypass on, but with a fit residual of 208 uV; its 4096-cycle record
was stopped once the no-bypass trace had found the cause, and the order was not kept. Without
bypass the extracted core's steps carry the schematic's even-order term and a fit residual of
11 uV, a ninth of that with bypass. Why bypass errs on the drawn leaves and hardly on their
schematics was not traced further.

benches/power.sp keeps bypass: its figure is an average current, which moved 0.5% with it
(benches/power.sp's comment), and no step of a record is judged there.

The model's SINAD on the 4096-cycle record also moves with its noise draw: the schematic run's
parameters with eight other sets of named seeds gave 74.4 to 78.2 dB (mean 75.6 dB), against
77.55 dB at the bench's seeds, and 78.23 dB with every noise term off. A 2 dB gap between two
single records of 62 samples is therefore within the spread of the reference itself.
