# CI: the records at chgtol 1e-15, the sine record also at reltol 2e-3

The CI of 764a2c9 failed after 7027 s (117 minutes). The part of its log on record ends with
electrum_sigma SIGNOFF OPEN on its pending rows alone (faults 4 of 4 in 1203 s) and es_int1
SIGNOFF PASS; the sine configuration's lines are not in it. 7027 s is the build and the sine
bench's 115 minutes, so by its length the sine record ran past its time-out. The same tree's
predecessor 9877946 had passed in 108 minutes on the same kind of machine, its record 106.

Cause. The modulator records are set by the solver's steps, and the machine's pace varies. On the
machine of 2026-12-27 a 100-cycle sine record (benches/sine.sp at 100 cycles after 30 of reset,
tt, ngspice by hand with signoff's start-up lines, one thread) took 255 s beside one other run,
against 166 s alone on the machine of 2026-12-26, so the 4096-cycle record would take over two
hours at the configuration's settings (reltol 1e-3, chgtol 1e-16). Two thirds of each run is
device loads, and the steps crowd into the 8 ns after each clock edge (about 100 and 130 of the
283 of a cycle).

The 100-cycle record under other settings, four or five runs side by side (`rusage all`; loop
errors from measure.loopcheck; fit residual: the rms left of each cycle's first-integrator step
error after a least-squares fit on 1, u, v, x1 and u^2):

| settings over bypass=0 | accepted steps | rejected | iterations | loop errors | fit residual |
|---|---|---|---|---|---|
| the configuration's (chgtol 1e-16, reltol 1e-3) | 48,692 | 12,027 | 178,096 | 0 | 14.1 uV |
| trtol 3 | 89,101 | 25,010 | 300,182 | 0 | 14.3 uV |
| chgtol 3e-16 | 41,092 | 9,998 | 156,089 | 0 | 15.9 uV |
| chgtol 5e-16 | 38,852 | 9,829 | 149,993 | 0 | 17.8 uV |
| chgtol 1e-15 | 34,909 | 8,902 | 138,457 | 0 | 22.4 uV |
| chgtol 2e-15 | 30,479 | 7,816 | 123,128 | 0 | 22.3 uV |
| chgtol 1e-15, trtol 10 | 27,545 | 6,841 | 112,787 | 0 | 23.0 uV |
| chgtol 1e-15, reltol 2e-3 | 22,807 | 4,985 | 97,631 | 0 | 22.6 uV |
| chgtol 1e-14 (ngspice's default) | 19,740 | 4,504 | 90,448 | 1: an x1 step lost | |

A fit residual of 22 uV a step is 66 uV referred to the input, about 3 uV in band: 100 dB below
the tone, where the record's SINAD, after sinc3 and the fit, sits near 77 dB on shaped
quantization noise. It is not small beside int1_tone's harmonics, which are microvolts of each
step: at chgtol 1e-15 (every deck, `signoff sim signoff/electrum_sigma_sine.toml int1_tone
--corner ss_cold`, 2026-12-27) the third read -85.70 dBc, SNDR 83.70 dB and SFDR 85.70 dB,
against -82.87 dBc, 81.51 and 82.87 dB at 1e-16 in the CI of 9877946.

Fix. benches/mod_stimulus.spice, which the density, testmode, power, sine and int1_tone decks
include, sets chgtol 1e-15; benches/int1_tone.sp sets the configuration's 1e-16 back;
benches/sine.sp adds reltol 2e-3. The block and step decks keep the configuration's settings,
so es_model's parameters, dr7_decision and the step maps are as before. int1_tone's corners run
side by side on three of the sine configuration's four workers.

Runs at chgtol 1e-15, 2026-12-27, `signoff sim signoff/electrum_sigma.toml BENCH --corner C`
(at tt also the block decks at 1e-15; at ss_cold and ff_hot the tree as committed):

| bench | corner | result |
|---|---|---|
| density | tt, ss_cold, ff_hot | 0 counts off the model's and 0 loop errors at -0.3, 0 and +0.3 V; x1 at cycle 10 within 3.94, 0.55 and 1.03 mV |
| testmode | tt, 20 samples | 126 to 130 counts, as at 1e-16 |
| power | tt | 1.388 mW; the scanned count equal to the ones of bs |

The sine record at chgtol 1e-15 and reltol 2e-3 was run in full only by the CI.
