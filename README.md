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
drawn first integrator, and doc/design_review.rst the design review (DR1 to DR31) with the run that
covers each finding. Each design failure met so far has a short note under doc/notes/, and the
crossings outside the locked corners are recorded in doc/crossings.md.

## Results

The figures below come from the sign-off run of a clean clone (`bash .ci/run`, which runs
`make test`, 2026-12-24, commit 6ecdc53, on 8 cores, 85 minutes in all). es_ota1 and es_sc1 are
simulated from their drawn layout, extracted by mag/extract.tcl (capacitance only, parallel
fingers merged); every other leaf from its xschem netlist with junction areas and wire estimates.
Model rows come from es_model with its parameters from block simulations at the same corner,
made in the same run on the same netlists. Every row of electrum_sigma was met, all four faults
were caught, and both configurations ended SIGNOFF PASS. signoff/pending lists what is still
open: the decks' hold of the comparator's decision for one element order only, and the model
bench's run time (about 3 minutes a corner against a one-minute aim). The sign-off run of a clean clone of 84876dc (2026-12-24, 100 minutes, SIGNOFF PASS on both configurations, faults 4 of 4) gave the same value for every figure of its report.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| sndr: model, 0.4 V, 3.797 kHz, Hann, 2^18 points | >= 80 dB | 90.1 dB | 90.8 dB | 89.1 dB | model |
| sfdr: model, the same tone | >= 80 dB | 102.9 dB | 100.7 dB | 101.9 dB | model |
| sfdr_stretch: model (printed, gates nothing) | >= 90 dB | 102.9 dB | 100.7 dB | 101.9 dB | model |
| sine: SINAD after sinc3/64 and a sine fit, 4096 cycles, transistors | >= 70 dB, tt | 70.6 dB | | | sine |
| density: ones error against the model, -0.3, 0, +0.3 V | <= 3 counts | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | density |
| testmode: ones in 256 cycles, 20 mismatch samples (es_mod alone) | 122 to 134 | 126 to 129 | | | testmode |
| power: es_mod and es_count counting, transistors | <= 4 mW, tt | 1.257 mW (counter 0.010 mW) | | | power |
| ota1_gain, extracted | >= 60 dB | 74.0 dB | 74.2 dB | 68.8 dB | ota1_ac |
| ota1_pm_dm, extracted | >= 60 deg | 72.2 deg | 68.0 deg | 73.4 deg | ota1_loop |
| ota1_pm_cm, extracted | >= 60 deg | 81.7 deg | 80.8 deg | 82.8 deg | ota1_loop |
| ota2_pm_dm | >= 60 deg | 83.9 deg | 85.7 deg | 83.1 deg | ota2_loop |
| ota2_pm_cm | >= 60 deg | 73.9 deg | 72.3 deg | 74.8 deg | ota2_loop |
| startup: settling after 1 us and 20 us ramps | <= 50 us | 18.9 us | 19.1 us | 18.8 us | startup |
| bias_on: reference current after the ramps | >= 2 uA | 10.1 uA | 6.9 uA | 14.4 uA | startup |
| logic_bench: es_count's bench and reset test | 0 checks | 0 | | | rtl |
| logic_setup, logic_hold: routed es_count, slow and fast, 5% derate | >= 0 ns | 27.655, 0.239 ns | | | flow |
| logic_route: route and antenna violations | 0 | 0 | | | flow |
| int1_ac (es_int1 configuration), extracted | >= 60 dB | 74.0 dB | 74.2 dB | 68.8 dB | int1_ac |
| es_int1 DRC, LVS, fault 3 | 0, match, caught | pass | | | es_int1 |
| ota1_noise (project row), estimate from .noise, extracted | <= 6 uV | 4.75 uV | 4.50 uV | 4.84 uV | ota1_noise |
| loop_equations (project row), -0.3, 0, +0.3 V | 0 cycles | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | density |
| x1_cycle10 (project row), -0.3, 0, +0.3 V | <= 5 mV | 1.37, 3.45, 1.06 mV | 1.46, 0.43, 1.51 mV | 1.52, 0.03, 1.31 mV | density |
| tg_ron (project row) | <= 500 ohm | 190 ohm | 393 ohm | 138 ohm | ron_tg |
| phase_gap (project row) | 1 to 4 ns | 1.98 ns | 2.52 ns | 1.74 ns | clkgen |
| phase_width, phase_width_p1 (project rows) | >= 34 ns | 36.9, 37.2 ns | 36.2, 36.6 ns | 37.3, 37.6 ns | clkgen |
| decision_before_dac (project row) | >= 0 ns | 4.08 ns | 4.80 ns | 3.61 ns | dr7_decision |
| no_early_reset, no_double_dac, rs_outside_p1d (project rows) | 0 flags | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | dr7_decision |

The faults check caught fault 1 (es_bias's sink for OTA1 at about a tenth of its width: the model
reads 41.0, 16.7 and 55.2 dB SNDR at tt, ss_cold and ff_hot, and the same SFDR within 0.1 dB),
fault 2 (dp and dn exchanged at es_int1: density 64 to 128 counts), fault 3 (one Cf1 unit on the
other side in the layout script, lvs) and fault 4 (the counter's window compare one cycle late,
rtl: 42 failed checks). The model's spectrum at its worst corner, its NTF and OTA1's Bode plot are
in doc/plots/, drawn by `make plots` from this run's records, and doc/plots/sine_tt_spectrum.png
is this run's transistor record of the tone (measure.report sine on it).

## Set-up and use

The project needs the tools of this machine kind: ngspice, xschem, Magic, netgen, KLayout, Icarus
Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts ($FLOW_HOME), tclsh, Python 3 with
numpy and matplotlib, and `signoff`, the project's sign-off command. `signoff run` prints one verdict as its
last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending, which `make test` prints first.

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the netlists and the drawn core's extraction, then runs the main job: the model bench at the typical corner (block simulations, then es_model over 2^18 + 1024 cycles of the 0.4 V, 3.797 kHz tone), which prints SNDR, SFDR and every parameter used, and draws its spectrum and NTF into build/ (74 s at tt on a shared machine, 2026-12-25: 19 s of signoff's own checks of the drawn cells, 42 s of block simulations, 11 s of es_model) |
| `make test` | the tests of the measurement code and the model, then `signoff run` on every configuration in signoff/ |

Other targets: `make model PARAMS=FILE` runs es_model alone from a parameter file of `name = value`
lines (tests/cases/ideal.params gives the ideal loop; a model bench's run folder holds the
model.params of its corner), `make sine` keeps the transistor record of the tone at tt (about 50
minutes), `make rtl` and `make flow` run the counter's bench and its OpenROAD flow, and `make plots`
draws the datasheet's plots from the records of the last `make test`. The model bench takes the
comparator as the kit's mismatch draw at the corner's seed; `make cmp_spread` (CORNER=tt) runs 16
seeded draws and prints their mean and sigma. `make reversed` extracts es_ota1 and es_sc1 again
with the parasitic capacitors in reverse order (EXTRACT_ORDER=reversed, build/pex_reversed/) and
runs density at tt on that extraction (`-D pex=pex_reversed`; JOBS runs side by side).

`.ci/run` installs the Python packages in requirements.txt and runs `make test`; the whole run took
85 minutes on 8 cores in the run above and 100 minutes in that of 84876dc, whose sine record took
54 minutes (the two configurations side by side; the sine record and the power run with the
counter as transistors, 44 to 54 and about 38 minutes on one thread each, set it), over the plan's 30-minute aim. `make crossings` runs each block's
shortest bench at four crossings outside CI. While designing,
`make typical BENCH=density` (also `slow`, `fast`) runs one bench at one corner, `make mc` the mismatch samples of the test mode (es_mod as transistors, es_count's RTL counting
in Icarus through ngspice's d_cosim), `make ron` the transmission-gate sweep at ss_cold,
`make layout` draws es_int1 with Magic (mag/es_int1.tcl) and extracts es_ota1 and es_sc1 for
the benches (mag/extract.tcl, build/pex/), and `make layout_png` draws its picture.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (es_bias, es_ota1, es_ota2, es_sc1, es_sc2, es_sum, es_cmp, es_clkgen), each drawn by hand |
| spice/ | levels above the leaves: es_int1, es_int2, es_mod |
| benches/ | ngspice decks, the model, density and rtl command benches (decks.tcl writes and runs their transistor decks), and the model's block decks (benches/blocks/, run by benches/blocks.tcl) |
| model/ | real-number SystemVerilog model, its bench, and the derivation of its parameters from block figures (params.tcl) |
| rtl/ | es_count, its self-checking bench around es_model and its reset test |
| flow/ | es_count's stock OpenROAD flow script and its synthesis into the kit's cells for the transistor benches |
| measure/ | counts, sinc3, sine fit, spectrum, the loop check, block figures, capacitances, flicker fit and plots (numpy) |
| tests/ | tests of the measurement code and the model; tests/faults holds the planted faults, tests/cases the project's own inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
