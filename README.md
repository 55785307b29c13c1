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

The datasheet (docs/datasheet.md) gives the blocks, ports, phases and every figure with the run
that made it. The design review of the plan and its runs are in docs/review.md, and each design
failure met so far has a short note under docs/notes/.

## Results

RESULTS_TABLE

## Set-up and use

The project needs the tools of this machine kind: ngspice, xschem, Icarus Verilog, tclsh, Python 3
with numpy, and `signoff`, the project's sign-off command. `signoff run` prints one verdict as its
last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending, which `make test` prints first.

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the netlists from the xschem leaves and runs the main job: the modulator's transistors at the typical corner with the 0.4 V, 3.797 kHz tone, then the spectrum of its bitstream (docs/plots/sine_tt_spectrum.png) and its figures |
| `make test` | the tests of the measurement code, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages in requirements.txt and runs `make test`. While designing,
`make typical BENCH=density` (also `slow`, `fast`) runs one bench at one corner, `make mc` the
mismatch samples of the test mode, `make ron` the transmission-gate sweep at ss_cold, and
`make schematics` rewrites the xschem leaves from their scripts in xschem/gen/.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (es_bias, es_ota1, es_ota2, es_sc1, es_sc2, es_sum, es_cmp, es_clkgen), written by the scripts in xschem/gen/ |
| spice/ | levels above the leaves: es_int1, es_int2, es_mod |
| benches/ | ngspice decks and the density command bench |
| model/ | real-number SystemVerilog model and its bench |
| measure/ | counts, sinc3, sine fit, spectrum and the loop check (numpy) |
| tests/ | tests of the measurement code; tests/faults holds the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
