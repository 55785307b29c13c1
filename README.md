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

The datasheet (doc/datasheet.md) gives the blocks, ports, phases and every figure with the run
that made it. The design review of the plan and its runs are in doc/review.md, and each design
failure met so far has a short note under doc/notes/.

## Results

The figures below come from the sign-off run that `make test` makes (`signoff run`, in a clean
clone on 2026-12-23) on the schematic: the xschem netlists with junction areas and wire estimates.
The first integrator (es_ota1 and es_sc1 in es_int1) is drawn; its page is doc/es_int1.md.
The behavioural-model rows (SNDR and SFDR) and the counter's rows are not built yet and stand in
signoff/pending.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| sine: SINAD after sinc3/64 and a sine fit, 4096 cycles | >= 70 dB, tt | 74.7 dB | 77.5 dB | 74.4 dB | sine |
| density: ones error against the model, -0.3, 0, +0.3 V | <= 3 counts | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | density |
| testmode: ones in 256 cycles, 20 mismatch samples | 122 to 134 | 127 to 129 | | | testmode |
| power: es_mod alone (counter not built) | <= 4 mW, tt | 1.17 mW | | | power |
| ota1_gain: worst of rest and +-0.35 V out | >= 60 dB | 68.0 dB | 68.7 dB | 62.9 dB | ota1_ac |
| ota1_pm_dm: worse phase | >= 60 deg | 80.4 deg | 82.1 deg | 78.8 deg | ota1_loop |
| ota1_pm_cm: worse phase | >= 60 deg | 61.9 deg | 63.1 deg | 63.3 deg | ota1_loop |
| ota2_pm_dm | >= 60 deg | 83.9 deg | 85.7 deg | 83.1 deg | ota2_loop |
| ota2_pm_cm | >= 60 deg | 73.9 deg | 72.3 deg | 74.8 deg | ota2_loop |
| startup: settling after 1 us and 20 us ramps | <= 50 us | 18.9 us | 19.1 us | 18.8 us | startup |
| bias_on: reference current after the ramps | >= 2 uA | 10.1 uA | 6.9 uA | 14.4 uA | startup |
| tg_ron (project row): es_sc1 gates, 0.55 to 1.25 V | <= 500 ohm | 200 ohm | 393 ohm | 148 ohm | ron_tg |
| phase_gap (project row) | 1 to 4 ns | 1.61 ns | 1.91 ns | 1.41 ns | clkgen |
| phase_width, phase_width_p1 (project rows) | >= 34 ns | 37.8, 37.8 ns | 37.4, 37.4 ns | 37.9, 38.1 ns | clkgen |
| decision_before_dac (project row), 1 mV at the comparator | >= 0 ns | 4.08 ns | 4.80 ns | 3.61 ns | dr7_decision |
| no_early_reset, no_double_dac, rs_outside_p1d (project rows) | 0 flags | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | dr7_decision |
| loop_equations (project row): failing cycles of 256, -0.3, 0, +0.3 V | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | density |
| x1_cycle10 (project row): x1 at cycle 10 less the model's, -0.3, 0, +0.3 V | <= 5 mV, tt | 0.31, 1.11, 0.29 mV | | | density |
| sndr, sfdr: model | >= 80 dB | not built | | | model (pending) |

The spectrum of that run's 4096-bit record is doc/plots/sine_tt_spectrum.png (made by
`python3 -m measure.report`; at 4096 points a bin is 3.1 kHz wide, so the tone is not resolved
from the band edge). In the sine record the sampled integrator states peak at 0.278 V (x1) and 0.404 V (x2), against
0.29 V and 0.47 V from the difference equations. OTA1's in-band input noise is 29 uV rms at tt by
.noise (an estimate, from the OTA's characterisation run), against a budget of 6 uV, so the model's
noise terms will need a quieter OTA1 or chopping before the SNDR row can be met.

## Set-up and use

The project needs the tools of this machine kind: ngspice, xschem, Icarus Verilog, tclsh, Python 3
with numpy, and `signoff`, the project's sign-off command. `signoff run` prints one verdict as its
last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending, which `make test` prints first.

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the netlists from the xschem leaves and runs the main job: the modulator's transistors at the typical corner with the 0.4 V, 3.797 kHz tone, then the spectrum of its bitstream (doc/plots/sine_tt_spectrum.png) and its figures |
| `make test` | the tests of the measurement code, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages in requirements.txt and runs `make test`, which took
44 minutes on 8 cores here; the 4096-cycle sine record alone takes about 28 of them, over the
plan's 30-minute aim for the whole run. While designing,
`make typical BENCH=density` (also `slow`, `fast`) runs one bench at one corner, `make mc` the
mismatch samples of the test mode, `make ron` the transmission-gate sweep at ss_cold,
`make layout` draws es_int1 with Magic (mag/es_int1.tcl) and `make layout_png` its picture.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (es_bias, es_ota1, es_ota2, es_sc1, es_sc2, es_sum, es_cmp, es_clkgen), each drawn by hand |
| spice/ | levels above the leaves: es_int1, es_int2, es_mod |
| benches/ | ngspice decks and the density command bench |
| model/ | real-number SystemVerilog model and its bench |
| measure/ | counts, sinc3, sine fit, spectrum and the loop check (numpy) |
| tests/ | tests of the measurement code; tests/faults holds the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
