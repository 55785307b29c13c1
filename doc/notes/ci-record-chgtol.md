# CI: the modulator records at chgtol 1e-15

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
include, sets chgtol 1e-15; benches/int1_tone.sp sets the configuration's 1e-16 back. The block
and step decks keep the configuration's settings,
so es_model's parameters, dr7_decision and the step maps are as before. int1_tone's corners run
side by side on three of the sine configuration's four workers.

Runs at chgtol 1e-15, 2026-12-27, `signoff sim signoff/electrum_sigma.toml BENCH --corner C`
(density at tt, testmode, power and sine with every deck at 1e-15, the block decks too; density
at ss_cold and ff_hot on the tree as committed):

| bench | corner | result |
|---|---|---|
| density | tt, ss_cold, ff_hot | 0 counts off the model's and 0 loop errors at -0.3, 0 and +0.3 V; x1 at cycle 10 within 3.94, 0.55 and 1.03 mV of the model's |
| testmode | tt, 20 samples | 126 to 130 counts, as at 1e-16 |
| power | tt | 1.388 mW; the scanned count equal to the ones of bs |
| sine (`electrum_sigma_sine.toml`) | tt | 77.07 dB SINAD against 77.25 at 1e-16 in the CI of 9877946; 0 loop errors; sinad_gap 0.54 dB (es_model's parameters from block decks at 1e-15 in that run; with the configuration's, es_model reads 76.76 dB, a gap of 0.31); record 104.6 minutes; each step error's u^2 term -6.8 against -5.5 uV/V^2, fit residual (also on x1^2, u v, x1 v) 14.2 against 8.8 uV |

The sine record at chgtol 1e-15 with reltol 2e-3 as well (the CI of 57f2924, 52.5 minutes of
record) lost two first-integrator steps and two decisions (loop errors 4), and read 48.04 dB
SINAD against es_model's 76.76 dB: its 0 loop errors and unchanged fit residual over 100 cycles
had not shown it. The record keeps the configuration's reltol of 1e-3.
In the same CI (clean clone, `bash .ci/run`, 75 minutes) the main configuration ran its records
at chgtol 1e-15 on the tree as committed: power 1.3876 mW, density 0 counts and 0 loop errors at
all nine points, x1 at cycle 10 within 4.04 mV, testmode 126 to 130 counts, faults 4 of 4 in 878
s, every row met but the two pending step rows, in 73 minutes; int1_tone at 1e-16, its corners
side by side in about 30 minutes each, read SNDR 81.51 dB and SFDR 82.87 dB at ss_cold, as before.
