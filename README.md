# electrum-sigma

electrum-sigma is a second-order, one-bit, fully differential switched-capacitor delta-sigma
modulator for the current and voltage channels of a power-meter chip, on SKY130 with 1.8 V devices
only. The loop is a cascade of two delaying integrators with feed-forward (CIFF). The input also
feeds the quantizer's summer directly, so the signal transfer is unity and both integrators carry
quantization noise only. The clock is 12.6 MHz, the oversampling ratio 256 and the band 24 kHz. A
0.6 V differential reference sets a full scale of 0.6 V peak differential.

```
            +--------------------------------------------------------+ 3
            |                                                        v
  u ---+----+-> (b = 1/3) -> es_int1 --x1--+-> es_int2 --x2-- 4 --> es_sum --> es_cmp --> bs
            ^                              +----------------- 11 ----^           |
            |                                                                    |
            +------------------ DAC: -vref or +vref, gated by the decision ------+
```

The datasheet (doc/datasheet.md) gives the blocks, ports, phases and figures, doc/es_int1.md the
drawn first integrator, and doc/design_review.rst the design review (DR1 to DR35) with the run that
covers each finding. Each design failure met so far has a short note under doc/notes/, and the
crossings outside the locked corners are recorded in doc/crossings.md.

## Results

The figures below come from the sign-off run of a clean clone (`bash .ci/run`, which runs
`make test`, 2026-12-25, commit 787f16d, on 8 cores, 105 minutes in all). es_ota1 and
es_sc1 are simulated from their drawn layout, extracted by mag/extract.tcl (capacitance only,
parallel fingers merged); every other leaf from its xschem netlist with junction areas and wire
estimates. Every deck ran at chgtol 1e-16 with no time marks (design review DR22); since, the
modulator records but int1_tone run at chgtol 1e-15 (design review DR35). Model rows
come from es_model with its parameters from block simulations at the same corner, made in the
same run on the same netlists. electrum_sigma_sine and es_int1 ended SIGNOFF PASS;
electrum_sigma ended SIGNOFF OPEN with all four faults caught: every locked row is met, and its
project rows int1_steps_worst and int2_steps_worst are missed and listed in signoff/pending,
with es_int2, which is not built yet. Rows marked (m) come from per-bench `signoff sim` runs of
each corner on 2026-12-26 on the tree that added MOS capacitors on OTA1's cascode gates (design
review DR32), es_ota1 and es_sc1 extracted; the other rows were measured before them.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| sndr: model, 0.4 V, 3.797 kHz, Hann, 2^18 points (m) | >= 80 dB | 90.02 dB | 88.99 dB | 89.07 dB | model |
| sfdr: model, the same tone (m) | >= 80 dB | 102.50 dB | 93.55 dB | 102.15 dB | model |
| sfdr_stretch: model (printed, gates nothing) (m) | >= 90 dB | 102.50 dB | 93.55 dB | 102.15 dB | model |
| int1_tone_sndr (project row): the model's SNDR with the transistors' first-integrator step error, its harmonics 2 to 6 from a 1024-cycle record of es_mod (m) | >= 80 dB | 89.28 dB | 81.51 dB | 88.81 dB | int1_tone |
| int1_tone_sfdr (project row): the same, SFDR (m) | >= 80 dB | 102.12 dB | 82.87 dB | 102.15 dB | int1_tone |
| int1_tone_sfdr_stretch (printed, gates nothing) (m) | >= 90 dB | 102.12 dB | 82.87 dB, missed | 102.15 dB | int1_tone |
| sine: SINAD after sinc3/64 and a sine fit, 4096 cycles, transistors | >= 70 dB, tt | 76.09 dB | | | sine |
| sinad_gap (project row): es_model on the same 4096 cycles, 75.81 dB | <= 2 dB, tt | 0.28 dB | | | sine |
| sine_loop_equations (project row): cycles of the record off the loop's equations | 0, tt | 0 | | | sine |
| density: ones error against the model, -0.3, 0, +0.3 V | <= 3 counts | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | density |
| testmode: ones in 256 cycles, 20 mismatch samples, counted by es_count's RTL | 122 to 134 | 126 to 129 | | | testmode |
| power: es_mod and es_count's kit cells counting an 8-cycle window, transistors | <= 4 mW, tt | 1.392 mW (counter 0.011 mW) | | | power |
| ota1_gain, extracted | >= 60 dB | 73.7 dB | 74.5 dB | 65.3 dB | ota1_ac |
| ota1_pm_dm, extracted (m) | >= 60 deg | 72.1 deg | 67.9 deg | 73.3 deg | ota1_loop |
| ota1_pm_cm, extracted (m) | >= 60 deg | 84.2 deg | 81.2 deg | 85.6 deg | ota1_loop |
| ota2_pm_dm | >= 60 deg | 83.9 deg | 85.7 deg | 83.1 deg | ota2_loop |
| ota2_pm_cm | >= 60 deg | 73.9 deg | 72.3 deg | 74.8 deg | ota2_loop |
| startup: settling after 1 us and 20 us ramps | <= 50 us | 18.9 us | 19.2 us | 18.8 us | startup |
| bias_on: reference current after the ramps | >= 2 uA | 11.5 uA | 8.0 uA | 16.4 uA | startup |
| logic_bench: es_count's bench and reset test | 0 checks | 0 | | | rtl |
| logic_setup, logic_hold: routed es_count, slow and fast, 5% derate | >= 0 ns | 27.655, 0.239 ns | | | flow |
| logic_route: route and antenna violations | 0 | 0 | | | flow |
| int1_ac (es_int1 configuration), extracted | >= 60 dB | 73.7 dB | 74.5 dB | 65.3 dB | int1_ac |
| es_int1 DRC, LVS, fault 3 | 0, match, caught | pass | | | es_int1 |
| ota1_noise (project row), estimate from .noise, extracted | <= 6 uV | 4.67 uV | 4.40 uV | 4.78 uV | ota1_noise |
| loop_equations (project row), -0.3, 0, +0.3 V | 0 cycles | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | density |
| x1_cycle10 (project row), -0.3, 0, +0.3 V (m) | <= 5 mV | 0.88, 4.08, 0.19 mV | 0.25, 0.53, 0.69 mV | 1.01, 0.23, 0.33 mV | density |
| tg_ron (project row) | <= 500 ohm | 190 ohm | 393 ohm | 138 ohm | ron_tg |
| phase_gap (project row) | 1 to 4 ns | 1.98 ns | 2.46 ns | 1.71 ns | clkgen |
| phase_width, phase_width_p1 (project rows) | >= 34 ns | 36.9, 37.3 ns | 36.2, 36.7 ns | 37.3, 37.6 ns | clkgen |
| decision_before_dac (project row) | >= 0 ns | 4.06 ns | 4.80 ns | 3.60 ns | dr7_decision |
| no_early_reset, no_double_dac, rs_outside_p1d (project rows) | 0 flags | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | dr7_decision |
| int1_steps_worst (project row): a step of es_int1, extracted, less es_model's from the same state (m) | <= 20 uV | 63.8 uV, missed | 195.5 uV, missed | 223.8 uV, missed | int1_steps |
| int2_steps_worst (project row): a step of es_int2 less es_model's (m) | <= 20 uV | 54.0 uV, missed | 556.0 uV, missed | 301.0 uV, missed | int2_steps |

With the transistors' first-integrator step error beside the model (int1_tone, a 1024-cycle record
of es_mod at each corner, inputs driven through 100 ohm a side with no added capacitance at the
pins), the worst corner is ss_cold: 81.51 dB SNDR and 82.87 dB SFDR, 1.5 and 2.9 dB over the
specification's 80 dB, set by the step error's third harmonic (-82.87 dBc), which es_model does not
carry; es_model alone reads 88.99 and 93.55 dB there (m).
(doc/notes/int1-third-harmonic-ss-cold.md).

The sine record ran without device bypass, whose even-order error in the extracted first
integrator's steps had cost about 5 dB (doc/notes/sine-second-harmonic.md); the schematic reads
76.42 dB at the same settings (`signoff sim signoff/electrum_sigma_sine.toml sine --corner tt
--schematic`, tree of 4334f11). The step rows compare each drawn integrator's steps with es_model's
over a map of states and charges; they are missed after three recorded attempts and stay on
signoff/pending with their best figures (doc/notes/model-step-attempts.md).

The faults check caught fault 1 (es_bias's sink for OTA1 at about a tenth of its width: the model
reads -25.1 to 23.8 dB SNDR over the three corners, the worst at ss_cold, and SFDR -19.4 to 24.1 dB),
fault 2 (dp and dn exchanged at es_int1: density 64 to 128 counts over the nine runs that the
check then ran; it now runs tt at +0.3 V alone), fault 3 (one Cf1 unit on the
other side in the layout script, lvs) and fault 4 (the counter's window compare one cycle late,
rtl: 42 failed checks). The model's spectrum at its worst corner, its NTF, OTA1's Bode plot and
the transistor record's spectrum (doc/plots/sine_tt_spectrum.png) are in doc/plots/, drawn by
`make plots` from this run's records.

## Set-up and use

The project needs the tools of this machine kind: ngspice, xschem, Magic, netgen, KLayout, Icarus
Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts ($FLOW_HOME), tclsh, Python 3 with
numpy and matplotlib, and `signoff`, the project's sign-off command. `signoff run` prints one verdict as its
last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending, which `make test` prints first.

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the netlists and the drawn core's extraction, then runs the main job: the model bench at the typical corner (block simulations, then es_model over 2^18 + 1024 cycles of the 0.4 V, 3.797 kHz tone), which prints SNDR, SFDR and every parameter used, and draws its spectrum and NTF into build/ (110 s at tt beside two other runs, 2026-12-25, tree of 787f16d: 8 s of signoff's own checks of the drawn cells, 82 s of block simulations, over the architecture's 60 s (design review DR27), 18 s of es_model and its spectrum) |
| `make test` | the tests of the measurement code and the model, then `signoff run` on every configuration in signoff/ |

Other targets: `make model PARAMS=FILE` runs es_model alone from a parameter file of `name = value`
lines (tests/cases/ideal.params gives the ideal loop; a model bench's run folder holds the
model.params of its corner), `make sine` keeps the transistor record of the tone at tt (72.5
minutes on one thread), `make sine_leaf LEAF=es_ota1` (or es_sc1) runs the same record with that
drawn leaf extracted and the other from its schematic (signoff/trace/), `make levels` runs es_model
at each corner and on the ideal loop over input levels from -100 dBFS to full scale and draws SNDR
against level (doc/plots/levels.png; JOBS runs side by side, 9 minutes with JOBS=8), `make rtl` and `make flow` run the counter's bench and its OpenROAD flow, and `make plots`
draws the datasheet's plots from the records of the last `make test`. The model bench takes the
comparator as the kit's mismatch draw at the corner's seed; `make cmp_spread` (CORNER=tt) runs 16
seeded draws and prints their mean and sigma. `make reversed` extracts es_ota1 and es_sc1 again
with the parasitic capacitors in reverse order (EXTRACT_ORDER=reversed, build/pex_reversed/) and
runs density at tt on that extraction (`-D pex=pex_reversed`; JOBS runs side by side).

`.ci/run` installs the Python packages in requirements.txt and runs `make test`, which runs the
three configurations side by side: electrum_sigma_sine on four workers (the sine record on one,
the int1_tone records of the three corners side by side on the others), electrum_sigma on seven
and es_int1 on one (JOBS_* in the Makefile). The sine record is the longest chain, so the other two
configurations run at a lower priority (NICE_OTHERS) and take the cores that the records leave;
their long runs (power, density, testmode) have 45 minutes and the step maps 25.
Fault 2 is caught by one density run at tt and +0.3 V (`make typical BENCH=density AT=vin=0.3`,
with a clean run of the same command) instead of the density row's nine runs, and dr7_decision
runs with the modulator decks' 10 ns step ceiling (1.3 minutes at tt beside three other runs,
5.2 with its old 0.05 ns ceiling, with the same flags and decision margins within 0.02 ns at the
three corners).

On the machine of the sign-off run of 787f16d the whole CI took 105 minutes on 8 cores: about two
minutes of build and tests, then the sine record (85 minutes for its bench) beside the main
configuration's benches (44 minutes) and faults (59 minutes, fault 2's nine density runs two at a
time). On a slower machine the CI of 4960a9a ran 131 minutes and failed on time-outs: es_mod ran
at 1.26 s a cycle alone there (a 100-cycle sine record after 30 cycles of reset, 166 s) and 1.4 to
2 times slower with the machine full, the sine record ran past its 95 minutes, and fault 2's nine
runs, one at a time with four faults on seven workers, ran past the 60 minutes that signoff gives
a fault. A CI of this tree's first cut (da70e3a:
the int1_tone corners side by side, the sine bench's 110 minutes, the default 30 minutes a run)
ran 115 minutes there and failed on time-outs alone: the sine bench ran past 110 minutes, and
density at ss_cold past 30 with its runs at half a core each beside four records. The budget is
build + sine record + 15 minutes, within 110; the aim of 75 minutes is missed, because the record
alone takes about 72 to 87 minutes on one thread and over 110 on that machine when full. The CI
of 764a2c9 then ran 117 minutes and failed, by its length the sine bench past its 115. On the
machine of 2026-12-27, slower again (the 100-cycle record 255 s against 166), the record would
take over two hours at the configuration's settings: the density, testmode, power and sine
records now run at chgtol 1e-15, 0.78 times the iterations on a 100-cycle sine record (the sine
record 104.6 minutes there, beside up to seven other runs in its first hour), and int1_tone keeps 1e-16 and runs
its corners side by side (design review DR35, doc/notes/ci-record-chgtol.md). The following table gives each bench's thread time in the run of
787f16d: each run's wall time on its own thread, from the times of its run folder's files, summed
over its runs (no core was shared, so it stands for CPU time), and the span from its first run's
start to its last's end. Fault 2 and dr7_decision have changed since, as above.

| configuration | bench | runs | thread time | span |
|---|---|---|---|---|
| electrum_sigma | testmode (20 mismatch samples) | 20 | 135.2 min | 26.3 min |
| electrum_sigma | fault 2, dp_dn_exchanged (density, all nine runs) | 9 | 113.3 min | 59.3 min |
| electrum_sigma_sine | sine | 1 | 84.6 min | 84.6 min |
| electrum_sigma | density | 9 | 81.6 min | 17.1 min |
| electrum_sigma | int1_steps | 3 | 17.6 min | 8.2 min |
| electrum_sigma | int2_steps | 3 | 17.6 min | 7.5 min |
| electrum_sigma | dr7_decision (0.05 ns ceiling) | 3 | 15.8 min | 5.7 min |
| electrum_sigma | power | 1 | 10.9 min | 10.9 min |
| electrum_sigma | fault 1, bias_mirror_tenth and its SFDR entry (model) | 6 | 16.1 min | 4.8 min |
| electrum_sigma | model | 3 | 5.4 min | 2.3 min |
| electrum_sigma | flow | 1 | 1.9 min | 1.9 min |
| es_int1 | int1_ac | 3 | 1.9 min | 1.0 min |
| electrum_sigma | clkgen, ota1_loop, ron_tg, ota2_loop, ota1_ac, startup, ota1_noise, rtl, fault 4 | 25 | under 1 min together | |

`make crossings` runs each block's shortest bench at four crossings outside CI. While designing,
`make typical BENCH=density` (also `slow`, `fast`; AT=vin=0.3 sets one input) runs one bench at one corner, `make mc` the mismatch samples of the test mode (es_mod as transistors, es_count's RTL counting
in Icarus through ngspice's d_cosim), `make ron` the transmission-gate sweep at ss_cold,
`make layout` draws es_int1 with Magic (mag/es_int1.tcl) and extracts es_ota1 and es_sc1 for
the benches (mag/extract.tcl, build/pex/), and `make layout_png` draws its picture.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (es_bias, es_ota1, es_ota2, es_sc1, es_sc2, es_sum, es_cmp, es_clkgen), each drawn by hand |
| spice/ | levels above the leaves: es_int1, es_int2, es_mod |
| benches/ | ngspice decks, the model, density, sine, step-map (steps.tcl), level-sweep (levels.tcl) and rtl command benches (decks.tcl writes and runs their transistor decks), and the model's block decks (benches/blocks/, run by benches/blocks.tcl) |
| model/ | real-number SystemVerilog model, its bench, and the derivation of its parameters from block figures (params.tcl) |
| rtl/ | es_count, its self-checking bench around es_model and its reset test |
| flow/ | es_count's stock OpenROAD flow script and its synthesis into the kit's cells for the transistor benches |
| measure/ | counts, sinc3, sine fit, spectrum, the loop check, block figures, the step maps, the level sweep's figures, capacitances, flicker fit and plots (numpy) |
| tests/ | tests of the measurement code and the model; tests/faults holds the planted faults, tests/cases the project's own inputs |
| signoff/ | the sign-off configurations, their library and drawn-cell parts, the trace configurations (signoff/trace/), the locked limits and the pending list |
