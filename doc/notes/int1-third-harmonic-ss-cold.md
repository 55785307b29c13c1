# The first integrator's third harmonic at ss_cold: SNDR at the limit on the transistors

Symptom: es_model read 91.04 dB SNDR and 101.88 dB SFDR at ss_cold, but the transistors'
first-integrator steps carried an odd error that es_model does not. The project's int1_tone
bench (benches/int1_tone.tcl: a 1024-cycle record of es_mod with a 0.4 V tone of one period,
each cycle's step error referred to the input, (x1[n+1] - x1[n]) / b - (u[n] - v[n] vref), its
harmonics 2 to 6 added to es_model's noise and spurs) read at ss_cold a third harmonic of
-79.58 dBc and a fifth of -95.00 dBc: SNDR 79.12 dB and SFDR 79.58 dB, both under the
specification's 80 dB (`signoff sim signoff/electrum_sigma_sine.toml int1_tone --corner
ss_cold`, 2026-12-26, tree of b347b74). Fitted by least squares over that record, the error is a compression of
the transferred charge: about -1.24 mV per V^3 of the charge on Cs1, input-referred.

Cause, as far as the runs below go: the error is not the time left in p2 (a transfer that
starts 0.9 ns sooner reads the same) and only partly OTA1's slew current (22% more current
gains 3 dB). It follows the disturbances of two nodes that the large charges kick: OTA1's
NMOS cascode gate vbnc, which a fold node swinging at full steering kicks through the cascodes'
gate capacitance (about 1.1 pF) and which its weak diode (5 uA) restores over tens of ns, and
vcmi, the top plates' level in p1. Held by ideal bench capacitors, vbnc alone gave 2.4 dB and
vcmi alone 3.7 dB; both together 8.2 dB. The path by which these common-mode disturbances reach
the differential step was not traced further.

Runs, each `signoff sim signoff/electrum_sigma_sine.toml int1_tone --corner ss_cold` on the
tree of b347b74 with the change named (2026-12-26); figures H3 and SNDR:

| change | H3 | SNDR | kept? |
|---|---|---|---|
| none | -79.58 dBc | 79.12 dB | the circuit as it stood |
| es_bias's ib1 1.22 times (M5 W 5.5 um) | -82.53 dBc | 81.40 dB | no: ota1_gain at ff_hot 54.1 dB against 60 |
| es_bias's ib1 1.44 times (M5 W 6.5 um) | -83.40 dBc | 82.02 dB | no: ota1_ac at ff_hot loses its operating point |
| OTA1's tail 22 units instead of 18 | not run | | no: ota1_ac at ff_hot fails its operating-point check (output common mode 24.8 mV off) |
| p2d's rising edge 0.9 ns sooner (a NOR in es_clkgen's p2d chain) | -79.57 dBc | 79.04 dB | no: no gain |
| vcmi's follower at 4 and 8 times its current (es_bias M9, M15) | -79.36, -78.30 dBc | 78.62, 77.92 dB | no: worse |
| vcmi with a 30 pF pfet gate capacitor in es_bias | -80.82 dBc | 80.34 dB | no: the 100 pF below gains more |
| vcmi with a 100 pF pfet gate capacitor in es_bias | -82.73 dBc | 81.79 dB | no: int1_steps_worst 280.5 to 556.9 uV, int2_steps_worst 531.3 to 617.8 uV |
| OTA1's cascode gates held by MOS capacitors, drawn (MCBN 5 pF on vbnc, MCBP 2.5 pF on vbpc) | -82.87 dBc | 81.51 dB | yes |

Diagnostic runs with ideal bench elements on the same tree, not circuit changes: 1 nF on vcmi
-83.30 dBc; 5 pF on vbnc and vbpc -81.66 dBc, 20 pF -82.17 dBc, 5 pF on vbnc alone -81.95 dBc;
1 nF on vcmi with 5 pF on vbnc and vbpc -87.74 dBc. With the drawn MOS capacitors and an ideal
100 pF or 30 pF on vcmi: -88.32 and -86.07 dBc.

Fix: es_ota1 gains two gate capacitors, MCBN (nfet_01v8, 60 / 10 in 6 fingers, gate vbnc,
about 5 pF) and MCBP (pfet_01v8, 30 / 10 in 3 fingers, gate vbpc, about 2.5 pF), drawn in the
upper row of mag/es_int1.tcl beside the bias diodes. es_ota1 grows from 657 to 756 um wide and
es_int1 from 222,627 to 245,646 um2; es_int1 signs off (DRC 0, LVS match, fault 3 caught,
int1_ac 65.29 dB worst), and the OTA1 rows read as before (ota1_gain 65.29 dB, ota1_pm_dm
67.9 deg, ota1_pm_cm 81.2 deg, ota1_noise 4.78 uV at their worst corners).

The step rows: int1_steps_worst, the worst of its corners, goes from 280.5 to 223.8 uV and
int2_steps_worst from 531.3 to 556.0 uV (4.6%). At ff_hot alone int1_steps reads 223.8 uV
against 162.3 before, and at tt 63.8 against 108.1 (`signoff sim signoff/electrum_sigma.toml
int1_steps int2_steps --corner tt,ss_cold,ff_hot`, and 162.34 uV at ff_hot on the tree without
the capacitors).

The vcmi capacitor is the larger lever left (-88.3 dBc with both), but the 100 pF tried moved
the step maps away from es_model at tt and ss_cold (int1_steps 140.0 and 556.9 uV, int2_steps
59.4 and 617.8 uV), so it was left out; why was not traced.
