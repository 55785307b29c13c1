# Crossings

## 1. Cases

Each block's shortest bench was run once, outside CI, by `make crossings` on 2026-12-23
(configuration signoff/crossings/crossings.toml, which adds four corners to the modulator's own).
es_ota1 and es_sc1 were simulated from their extracted layout, every other leaf from its schematic.
The run shared the machine with a whole sign-off run, and its benches ran at the lowest priority.

The following table gives the four crossings.

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 C | typical |
| fast_hot_low | ff | 1.71 V | 85 C | typical |
| ss_rc_low | ss | 1.71 V | -40 C | low |
| ff_rc_high | ff | 1.89 V | 85 C | high |

## 2. Results

The following table gives every figure that the run printed (build/crossings/BENCH.txt).

| row | limit | slow_cold | fast_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| startup (us) | <= 50 | 19.13 | 18.77 | 19.12 | 18.77 |
| bias_on (uA) | >= 2 | 8.38 | 10.86 | 10.66 | 9.28 |
| ota1_gain (dB) | >= 60 | 74.51 | 69.95 | 74.48 | 72.90 |
| ota1_pm_dm (deg) | >= 60 | 67.73 | 73.39 | 67.82 | 72.86 |
| ota1_pm_cm (deg) | >= 60 | 81.24 | 81.56 | 80.67 | 80.82 |
| ota2_pm_dm (deg) | >= 60 | 85.25 | 83.72 | 84.66 | 84.09 |
| ota2_pm_cm (deg) | >= 60 | 72.54 | 74.46 | 73.18 | 74.61 |
| tg_ron (ohm) | <= 500 | 392.8 | 175.5 | 392.8 | 138.4 |
| phase_gap (ns) | 1 to 4 | 2.03 | 1.70 | 2.03 | 1.44 |
| phase_width, phase_width_p1 (ns) | >= 34 | 37.15, 37.34 | 37.54, 37.73 | 37.15, 37.34 | 37.79, 38.11 |
| decision_before_dac (ns) | >= 0 | 4.80 | 4.22 | 4.80 | 3.61 |
| no_early_reset, no_double_dac, rs_outside_p1d (flags) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| density, ones error at -0.3, 0, +0.3 V (rerun) | <= 3 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| loop_equations (cycles, rerun) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| x1_cycle10, worst of the three inputs (mV, rerun) | <= 5 at tt | 10.8 | 4.9 | 15.7 | 4.2 |

Every block works at every crossing. dr7_decision did not finish within its 10 minutes at
slow_cold and fast_hot_low in that run, where it ran beside the sign-off run at the lowest
priority; rerun afterwards beside a single sine record (`signoff sim signoff/crossings/crossings.toml dr7_decision
--corner slow_cold,fast_hot_low`, 2026-12-23) it gave the figures in the table. The x1_cycle10
figures repeat the miss that the sign-off run showed at tt with the extracted core
(signoff/pending); the row itself holds at tt only.

The rows marked rerun come from `signoff sim signoff/crossings/crossings.toml density --corner
slow_cold,fast_hot_low,ss_rc_low,ff_rc_high` (2026-12-23, beside a sign-off run, at the lowest
priority), after es_sc1's channel was redrawn (doc/notes/layout-sc1-offset.md) and the modulator
decks took their hold-window time marks (doc/notes/bench-hold-timestep.md); es_ota1 and es_sc1 from
mag/extract.tcl. The other rows are from the first run. The OTA, start-up and dr7_decision decks
hold no drawn es_sc1, so the redrawing does not touch them; clkgen and ron_tg load the phases and
gates with the extracted es_sc1, so their figures here are of the earlier drawing. At the locked
corners the redrawn channel moved the shortest phase gap from 1.44 to 1.74 ns (ff_hot) and left
tg_ron at 393 ohm (sign-off run of a clean clone, 2026-12-23).
