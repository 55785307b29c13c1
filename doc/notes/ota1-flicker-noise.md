# OTA1: flicker noise of the sinks and tops

Cause: the first cut's NMOS sinks (W 60, L 1, 200 uA) and PMOS tops (W 82.5, L 1, 110 uA) gave
20.1 uV and 3.9 uV each of OTA1's 29.1 uV in-band input noise (ota1_noise, tt). In strong
inversion a current source's flicker, referred to the input, goes as I / L^2 whatever its width,
so length is the knob; width only sets the saturation voltage. The sinks' gm was also 1.9 x the
pair's at ss_cold (moderate inversion), which made them worse.

Fix: longer sinks and tops, each at the W that keeps its saturation voltage inside the headroom of
the architecture's DR1, with the tops' width set so that their current at L 4 matches the 5/6-unit
replica (a PMOS at L 4 carries 16% less than the same W/L at L 1, so the tops are not a plain
multiple of the L 1 reference unit). The replica sink stays one finger of the sinks (W 10, L 10).
Wider NMOS cascodes (W 100) bring back the differential phase margin that the larger fold-node
capacitance took.

Attempts (ota1_noise.noise_uv; output CM from ota1_ac; all at tt unless named):

| # | sinks W/L | tops W/L | noise uV | output CM mV | note |
|---|---|---|---|---|---|
| 0 | 60/1 | 82.5/1 | 29.1 (ss_cold 27.6, ff_hot 29.8) | -2.4 | first cut |
| 1 | 240/4 | 330/4 | 7.6 | -65 | earlier trial, replica not rescaled |
| 2 | 120/4 | 82.5/1 | 10.1 | -3.2 | sinks only: sinks 20.1 -> 5.7 uV each |
| 3 | 160/8 | 82.5/1 | 7.4 | -4.0 | sinks only: sinks 3.0 uV each, tops 3.9 uV each now lead |
| 4 | 160/8 | 82.5/4 from an own L 4 reference, replica split in two | not taken | -17.8 | the narrow replica pieces (W 2.8, 3.4, in other width bins than the unit) missed their ratios: dropped |
| 5 | 160/8 | 195/2 (nf 22) | 5.80 (ss_cold 5.49, ff_hot 5.98) | -6.0 (ss_cold -6.5, ff_hot -4.2) | met, with no margin at ff_hot |
| 6 | 240/10 | 462/4 (nf 22) | 4.73 (ss_cold 4.48, ff_hot 4.82) | -1.5 (ss_cold -5.1, ff_hot +4.1) | kept |

Kept, with NMOS cascodes W 100 (nf 20, L 1), the CMFB start-up path and no wire estimates in
es_ota1: 4.76 uV at tt, 4.50 at ss_cold, 4.85 at ff_hot. The largest contributors are now the
sinks (2.5 uV each), the pair (1.9 uV each, the lvt pair's own flicker at W 288, L 1) and the
tops (1.2 uV each).
Rows 2 and 3 changed the sinks alone to measure their length law; rows 5 and 6 are the complete
sizings. Chopping (architecture section 8) is not needed for this figure.

Side effect: the sinks' gate area (2 x 2400 um2) loads the CMFB node, so the common-mode loop
crosses at 2.5 to 4.9 MHz instead of 68 to 156 MHz (phase margin 80 deg). Its settling within a
clock period is fine once started; its start-up needed a path of its own (OTA1: common-mode feedback
start-up with long sinks).
