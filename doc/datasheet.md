# electrum-sigma: datasheet

## 1. Description

electrum-sigma is a second-order, one-bit, fully differential switched-capacitor delta-sigma
modulator for the current and voltage channels of a power-meter chip. It is built on SKY130 with
1.8 V devices only and runs from one supply of 1.71 to 1.89 V over -40 to 85 C. The clock is
12.6 MHz, the oversampling ratio 256 and the signal band 24 kHz. A 0.6 V differential reference
sets a full scale of 0.6 V peak differential. For production test a switch ties the input to
common mode, and the test counter es_count counts the ones of the bitstream over a window loaded
by scan and shifts the count out.

The block diagram below shows the modulator cell es_mod with es_count beside it.

```
                                es_mod
  +------------------------------------------------------------------+
  |    +-------------------- 3 --------------------+                 |         es_count
  |    |                                           v                 |        +--------+
u |----+-> es_int1 --x1--+-> es_int2 --x2-- 4 -> es_sum -> es_cmp -+-|- bs -> | count  |
  |      (b = 1/3)       +---------- 11 -----------^               | |        | window |-> scan_out
  |           ^                                                    | |        |        |-> done
  |           +- DAC: vrefp or vrefn on p2d AND dp, dn ------------+ |        |        |
  |                                                                  |        +--------+
  |  es_bias: ib1 ib2 vcmi    es_clkgen: p1 p1d p2 p2d clkc rst      |          ^
  |                                                                  |       clk rst_n tmode
  +------------------------------------------------------------------+       scan_en scan_in
    ^ inp inn vcm vrefp vrefn clk rst_n tmode
```

The loop is a cascade of two delaying integrators with feed-forward (CIFF). The input reaches the
first integrator through b = 1/3 and also feeds the quantizer's summer directly, so the signal
transfer is unity. Both integrators then carry quantization noise only, which keeps the input's
linearity out of the OTAs. The summer weights u, x1 and x2 as 3 : 11 : 4, which gives the
feed-forward coefficients a1 = 11/3 and a2 = 4/3 and puts the poles of the noise transfer function
at 0.389 +- j0.266 with an out-of-band gain of 2.

    x1[n+1] = x1[n] + b (u[n] - v[n] vref)
    x2[n+1] = x2[n] + x1[n]
    y[n]    = u[n] + a1 x1[n] + a2 x2[n],   v[n] = sign(y[n])
    NTF(z)  = (z - 1)^2 / (z^2 - 7/9 z + 2/9),   STF = 1

With ideal blocks these equations give an SQNR of 100.1 dB and an SFDR of 104.3 dB for the 0.4 V,
3.797 kHz tone over 2^18 points. These are model figures, from
`make model PARAMS=tests/cases/ideal.params`.

### 1.1 Blocks

The design is partitioned into the following cells. Every leaf is an xschem schematic drawn by
hand, and the levels above them are hand-written SPICE. es_ota1 and es_sc1 are also drawn in
layout (mag/es_int1.tcl) and simulated from their extraction. es_count is synthesisable
SystemVerilog (rtl/es_count.sv).

| cell | kind | contents |
|---|---|---|
| es_bias | leaf | constant-gm reference on res_high_po with start-up; sinks ib1 11.25 uA (OTA1) and ib2 10 uA (OTA2); vcmi from a replica of OTA1's pair and tail, with a follower and 11 pF of decoupling |
| es_ota1 | leaf | folded cascode, pfet_01v8_lvt pair (288/1) with its n-well on the common source, tail 202.5 uA (18 units of ib1), long-channel sinks (240/10) and tops (462/4) for flicker noise, switched-capacitor common-mode feedback with a start-up path; MOS capacitors on the cascode gates (about 5 pF on vbnc, 2.5 pF on vbpc) that hold them when a fold node swings at full steering |
| es_ota2 | leaf | the same topology at 50 uA of tail |
| es_sc1 | leaf | Cs1 = 4 and Cf1 = 12 units of 490 fF a side; lvt transmission gates 30/0.15 and 40/0.35; DAC gating; reset switches |
| es_sc2 | leaf | Cs2 = Cf2 = 4 units of 100 fF a side |
| es_sum | leaf | 3 : 11 : 4 units of 50 fF a side, bottom plates on p1d until after the decision, reset on rs; 46 MOSFETs |
| es_cmp | leaf | StrongARM latch strobed inside p1, sense inverters, decision held until p2 has fallen, rs = p2 AND (dp OR dn OR rst), NAND latch and bs buffer; 45 MOSFETs |
| es_clkgen | leaf | NAND/NOR non-overlap generator, p1d delayed past the decision, p2d, comparator clock NOR(clk, p2d), reset inverter; 38 MOSFETs |
| es_int1, es_int2 | level | OTA with its switches and capacitors |
| es_mod | level | bias, both integrators, summer, comparator and clock generator |
| es_count | logic | 16-bit count and scan register, 16-bit window register, done |

## 2. Pins

### 2.1 es_mod

The modulator cell es_mod (spice/es_mod.spice) has the following pins.

| pin | direction | function |
|---|---|---|
| inp, inn | input | differential input, common mode vcm, 0.6 V peak differential full scale; the SNDR and SFDR rows hold driven through 100 ohm a side with no capacitance at the pins beyond es_mod's own; with 1 pF at each pin, SNDR at ss_cold is below the specification's 80 dB |
| vcm | input | common mode of input, references and integrator outputs (0.9 V) |
| vrefp, vrefn | input | reference, vcm +- vref/2 (vref = 0.6 V) |
| clk | input | 12.6 MHz clock, 50% duty; p1 is clk high |
| rst_n | input | active-low reset, held for at least 30 clock cycles with clk running |
| tmode | input | test mode; both input branches sample vcm instead of inp and inn |
| bs | output | bitstream, 1 when y > 0; changes once the comparator has decided after clk falls (section 3), and is read at the next rising edge of clk |
| vdd, vss | supply | 1.71 to 1.89 V |

### 2.2 es_count

The test counter es_count (rtl/es_count.sv) has the following pins. Its parameters are WIDTH = 16
and DEFAULT_WINDOW = 256.

| pin | direction | function |
|---|---|---|
| clk | input | the modulator's 12.6 MHz clock; every register works on its rising edge |
| rst_n | input | active-low asynchronous reset; clears the count and done and sets the window to 256 |
| tmode | input | high to count; with tmode low the count and the window hold |
| bs | input | es_mod's bitstream, sampled at clk rising |
| scan_en | input | high to shift the count register by one place at each clk rising edge; the first rising edge after its fall loads the window |
| scan_in | input | serial window, most significant bit first, into the count register's least significant bit |
| scan_out | output | the count register's most significant bit, so the count leaves most significant bit first |
| done | output | high from the edge that counts the window's last cycle until the next load of a non-zero window or reset |

## 3. Operation and phases

Each clock period (79.4 ns) has two non-overlapping phases, p1 while clk is high and p2 while it
is low. es_clkgen makes p1 = clk AND NOT p2d and p2 = NOT clk AND NOT p1d, so each phase waits for
the other's delayed copy to fall. The delayed phases p1d and p2d fall after p1 and p2, so the
top-plate switch opens first and sampling is on the bottom plate.

In p1 the first integrator's sampling capacitors take the input on their bottom plates through
transmission gates on p1d, with their top plates on vcmi. The second integrator samples x1 in the
same phase, and the summer's bottom plates follow u, x1 and x2 while its top nodes float.

As clk falls the comparator clock clkc rises and strobes the StrongARM latch, while p1d still holds
the summer's bottom plates on their inputs. p1d falls only after the decision, so the gates'
channel charge at its fall does not reach the comparator. clkc is NOT clk AND NOT p2d, so it falls
again as p2d rises.

In p2 the sampling capacitors move onto the summing nodes. The first integrator's bottom plates go
to vrefp or vrefn through gates opened by p2d AND the held decision (dp or dn). The comparator
holds dp or dn from its decision until p2 has fallen, so the reference gate opens with p2d and
never on an old bit. The StrongARM itself resets as p2d rises.

The summer resets to vcm on rs = p2 AND (dp OR dn OR rst). It therefore resets only after a
decision and never while p1d is high, and it takes the charge that the StrongARM's reset couples
onto its inputs. A NAND latch keeps the decision for bs, which changes once the comparator has
decided after clk falls, and is read at the next rising edge of clk.

While rst_n is low, switches tie both summing nodes of each integrator to vcmi and short its
outputs, so the loop starts from x1 = x2 = 0, as the model does. The summer is reset in every p2
of that time. rst_n must stay low for at least 30 clock cycles with clk running. The first bit
after rst_n rises is the decision at the end of that p1.

The following table gives the phase timing. Figures without a mark come from the sign-off run of a
clean clone (`bash .ci/run`, 2026-12-25, commit 787f16d) with es_ota1 and es_sc1 simulated from
their extracted layout. Figures marked (s) come from per-bench `signoff sim` runs of each corner (2026-12-23)
before the drawn core was merged, so they are schematic figures.

| parameter | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| phase gap | with the switch loads | 1.98 ns | 2.46 ns | 1.71 ns | 1 to 4 ns |
| p1, p2 width | | 37.3, 36.9 ns | 36.7, 36.2 ns | 37.6, 37.3 ns | >= 34 ns |
| p1d after p1 falls (s) | | 1.53 ns | 1.79 ns | 1.39 ns | |
| comparator strobe (s) | clkc rise after clk falls | 0.25 ns | 0.35 ns | 0.18 ns | |
| comparator decision, 1 mV at its input (s) | from clkc | 0.37 ns | 0.61 ns | 0.28 ns | before p2d |
| comparator decision, 10 uV of y (s) | from clkc | 0.43 ns | 0.74 ns | 0.31 ns | |
| decision before p2d rises | 1 mV at its input | 4.06 ns | 4.80 ns | 3.60 ns | >= 0 |
| p1d falls after the 10 uV decision (s) | | 1.66 ns | 1.70 ns | 1.59 ns | > 0 |
| summer reset during p1d | four cases | 0 | 0 | 0 | 0 flags |

## 4. Test mode and the scan protocol

### 4.1 Test mode

With tmode high both input branches (es_sc1's sampling gates and es_sum's u branch) take vcm
instead of inp and inn. The loop then sees a zero input, and its ones density is 128 of 256 less
the input-referred offset of the first integrator. The specification's limit is 128 +- 6 ones in
256 cycles, untrimmed, and section 5 gives the count over 20 mismatch samples. While tmode is high
es_count counts the ones of bs over a programmed window and holds the count for the scan. In the
testmode bench each sample's count is es_count's own: its RTL runs in Icarus beside the
transistor es_mod (ngspice's d_cosim), counts the default window and shifts the count out, and
the count stands only where it equals the ones of bs at the same clock edges (section 8).

### 4.2 es_count

es_count has one 16-bit register that holds the count and also serves as the scan shift register, a
16-bit register that holds the cycles left in the window, the done flag and a copy of scan_en from
the last edge. bs is counted at the rising edge of clk, about half a period after the decision that
set it. After reset the window is 256 cycles, and the first rising edge with tmode high after rst_n
rises is its first cycle.

The following table gives what es_count does, reset first and then at a rising edge of clk in order
of priority.

| condition | action |
|---|---|
| rst_n low (asynchronous) | count 0, window 256, done low |
| scan_en high | count register shifts one place toward its most significant bit and takes scan_in into its least significant bit; window and done hold |
| scan_en low, high at the last edge | load: the register's content becomes the window, the count clears, done rises for a window of 0 and falls otherwise; bs is not counted |
| tmode high, done low | bs is added to the count and one cycle is taken from the window; done rises when the window's last cycle is counted |
| otherwise | nothing changes |

Edges with tmode low neither count nor shorten the window, so dropping tmode stretches the window
in time. Once done has risen the count holds until it is scanned out. A scan reads the count
while the next window shifts in, and both are 16 bits, most significant bit first. scan_en must be
high for exactly 16 rising edges to read the whole count and load a whole window. With fewer or
more edges the window is whatever the register holds when scan_en falls.

A window changed while counting ends the old one at once. When scan_en rises before done,
counting stops, the scan reads the ones counted so far and the rest of the old window is dropped.
The load then starts the new window from a zero count.

A test runs in the following steps:

1. Hold rst_n low, then release it with tmode high. es_count counts the default window of 256
   cycles and raises done.
2. Raise scan_en for 16 cycles. Before each rising edge read scan_out and set scan_in to the next
   bit of the new window, most significant bit first.
3. Drop scan_en. The next rising edge loads the window and clears the count, and counting starts
   at the edge after it.
4. Wait for done and scan again, which reads this window's count.

### 4.3 Scan timing

The following table gives the timing of the scan protocol as constrained in flow/es_count.sdc, in
ns and in cycles of the 79.37 ns clock. The tester's inputs are launched on the rising edge of
clk, and bs on its falling edge.

| item | constraint | ns | cycles |
|---|---|---|---|
| clock period | 12.6 MHz | 79.37 | 1 |
| clock uncertainty | setup, hold | 0.2, 0.05 | 0.0025, 0.0006 |
| rst_n, tmode, scan_en, scan_in change | after clk rises, input delay min to max | 1.0 to 15.87 | 0.013 to 0.2 |
| rst_n, tmode, scan_en, scan_in setup | before the next clk rising edge | 63.50 | 0.8 |
| rst_n, tmode, scan_en, scan_in hold | after clk rises | 1.0 | 0.013 |
| bs change | after clk falls, input delay min to max | 0 to 5.0 | 0 to 0.063 |
| bs setup | before the next clk rising edge | 34.69 | 0.437 |
| bs hold | after clk rises | 39.69 | 0.500 |
| scan_out, done valid | after clk rises, period less the 0.2-cycle output delay | <= 63.50 | <= 0.8 |
| scan_out, done hold | after the next clk rising edge, output delay min | >= 0 | >= 0 |
| derate | cells and nets, early and late | 5% | |
| drive and load | inputs driven by sky130_fd_sc_hd__buf_2, outputs loaded with 0.01 pF | | |

### 4.4 Results

The following table gives the counter's results. The flow figures come from
`signoff sim signoff/electrum_sigma.toml flow --corner tt`, run on 2026-12-26 with the
constraints of section 4.3, and the bench figures from
`signoff sim signoff/electrum_sigma.toml rtl --corner tt`, run on 2026-12-24. The sign-off run of
section 5 gave the same figures, with bs's minimum input delay then at 2 ns.

| figure | condition | result | limit |
|---|---|---|---|
| cells | routed with the stock OpenROAD flow on sky130hd | 227, of which 34 flip-flops | |
| setup slack | slow corner ss_100C_1v60, 5% derate | 27.655 ns | >= 0 |
| hold slack | fast corner ff_n40C_1v95, 5% derate | 0.239 ns | >= 0 |
| route violations | detailed route | 0 | 0 |
| antenna violations | | 0 | 0 |
| bench failures | against the model at -0.3, 0 and +0.2 V DC and the 0.4 V, 3.797 kHz tone | 0 of 1888 checks at each of the four inputs | 0 |
| reset test | unknown outputs in Icarus | 0 | 0 |
| fault 4 | window compare one cycle late | caught, 42 failures | caught |

## 5. Electrical characteristics

The following table gives the characteristics. Rows without a mark come from the sign-off run of a
clean clone (`bash .ci/run`, 2026-12-25, commit 787f16d) with es_ota1 and es_sc1 simulated from
their drawn layout (mag/extract.tcl), every deck at chgtol 1e-16 with no time marks (the modulator
records but int1_tone now run at chgtol 1e-15: design review DR35). Rows marked
(s) come from per-bench `signoff sim` runs of each corner (2026-12-23) before the drawn core was
merged, so they are schematic figures; the tt (s) figures of the four sine-record rows are the schematic record of
2026-12-25 (`--schematic`, tree of 4334f11, without device bypass as in the sign-off run, with
es_model's settled() step and es_bias's ib1 at 10 uA). Rows marked (m) come from per-bench
`signoff sim` runs of each corner on 2026-12-26 on the tree that added the MOS capacitors on
OTA1's cascode gates (DR32), es_ota1 and es_sc1 extracted; the rows without a mark were measured
before those capacitors. Rows named model come
from the model bench of the run named, whose parameters are taken from block simulations at
the same corner, with es_ota1 and es_sc1 extracted. doc/es_int1.md gives the drawn integrator. The
corners are those of section 8. No transistor figure includes noise, since ngspice's devices are
silent in a transient, and the model's noise terms are estimates from .noise and kT/C.

| parameter | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| SINAD, sinc3/64 and sine fit | 0.4 V, 3.797 kHz, 4096 cycles | 76.09 dB (76.42 dB (s)) | 77.5 dB (s) | 74.4 dB (s) | >= 70 dB at tt |
| SINAD, model | es_model with the corner's block parameters, the same cycles, reset and post | 75.81 dB (77.55 dB (s)) | | | |
| SINAD, model less transistors | | 0.28 dB (1.13 dB (s)) | | | <= 2 dB at tt (project row) |
| cycles off the loop's equations | the same 4096-cycle record | 0 (0 (s)) | | | 0 (project row) |
| ones error against the model (m) | -0.3, 0, +0.3 V, 256 cycles | 0 | 0 | 0 | <= 3 |
| test-mode ones | tmode, 20 mismatch samples, counted by es_count's RTL | 126 to 129 | | | 122 to 134 |
| supply power | es_mod and es_count counting an 8-cycle window in test mode, 12.6 MHz | 1.392 mW | | | <= 4 mW |
| OTA1 DC gain, integrating load (m) | at rest and +-0.35 V out, worst | 73.7 dB | 74.5 dB | 65.3 dB | >= 60 dB |
| OTA1 tail Vsd (m) | worst of the three points | 0.69 V | 0.48 V | 0.92 V | >= 0.2 V |
| OTA1 phase margin, differential (m) | worse of p1 and p2 | 72.1 deg | 67.9 deg | 73.3 deg | >= 60 deg |
| OTA1 phase margin, common mode (m) | worse of p1 and p2 | 84.2 deg | 81.2 deg | 85.6 deg | >= 60 deg |
| OTA1 input noise, 1 Hz to 24 kHz (m) | p2 load, .noise (an estimate) | 4.67 uV | 4.40 uV | 4.78 uV | <= 6 uV |
| OTA2 phase margin, differential | worse of p1 and p2 | 83.9 deg | 85.7 deg | 83.1 deg | >= 60 deg |
| OTA2 phase margin, common mode | worse of p1 and p2 | 73.9 deg | 72.3 deg | 74.8 deg | >= 60 deg |
| bias settling | 1 us and 20 us ramps | 18.9 us | 19.2 us | 18.8 us | <= 50 us |
| bias reference current | after the ramps | 11.5 uA | 8.0 uA | 16.4 uA | >= 2 uA |
| vcmi (s) | | 0.559 V | 0.504 V | 0.554 V | |
| es_sc1 gate resistance | 0.55 to 1.25 V | 190 ohm | 393 ohm | 138 ohm | <= 500 ohm |
| phase gap | with the switch loads | 1.98 ns | 2.46 ns | 1.71 ns | 1 to 4 ns |
| p1, p2 width | | 37.3, 36.9 ns | 36.7, 36.2 ns | 37.6, 37.3 ns | >= 34 ns |
| p1d after p1 falls (s) | | 1.53 ns | 1.79 ns | 1.39 ns | |
| comparator strobe (s) | clkc rise after clk falls | 0.25 ns | 0.35 ns | 0.18 ns | |
| comparator decision, 1 mV at its input (s) | from clkc | 0.37 ns | 0.61 ns | 0.28 ns | before p2d |
| comparator decision, 10 uV of y (s) | from clkc | 0.43 ns | 0.74 ns | 0.31 ns | |
| decision before p2d rises | 1 mV at its input | 4.06 ns | 4.80 ns | 3.60 ns | >= 0 |
| p1d falls after the 10 uV decision (s) | | 1.66 ns | 1.70 ns | 1.59 ns | > 0 |
| summer reset during p1d | four cases | 0 | 0 | 0 | 0 flags |
| comparator offset, referred to y (s) | slow ramp | -0.52 mV | -2.02 mV | -0.37 mV | |
| loop-check failures | -0.3, 0, +0.3 V, 256 cycles | 0 | 0 | 0 | 0 |
| x1 at cycle 10 less the model's (m) | -0.3, 0, +0.3 V | 0.88, 4.08, 0.19 mV | 0.25, 0.53, 0.69 mV | 1.01, 0.23, 0.33 mV | <= 5 mV |
| SNDR, model (m) | 0.4 V, 3.797 kHz, Hann window, 2^18 points, 24 kHz band | 90.0 dB | 89.0 dB | 89.1 dB | >= 80 dB |
| SNDR, model with the transistors' first-integrator step error (m) | the model's SNDR with the harmonics 2 to 6 of each cycle's step error on es_mod added (int1_tone: 1024 cycles, 0.4 V tone of one period) | 89.3 dB | 81.5 dB | 88.8 dB | >= 80 dB (project row) |
| SFDR, model (m) | the same tone | 102.5 dB | 93.6 dB | 102.2 dB | >= 80 dB (90 dB stretch) |
| SFDR, model with the transistors' first-integrator step error (m) | the larger of the model's largest spur and the step error's largest harmonic in band | 102.1 dB | 82.9 dB | 102.2 dB | >= 80 dB (project row; 90 dB stretch, missed at ss_cold) |
| first-integrator step error's third and fifth harmonics (m) | int1_tone, dBc of the 0.4 V tone | -111.1, -102.1 dBc | -82.9, -92.8 dBc | -102.3, -108.9 dBc | |
| OTA1 slew rate, model | recovery after the kick at p2's rise (int1_step.sp); es_model solves it for int1_step.sp's held large step where that step is within its reach | 66.7 V/us | 42.7 V/us, 40.5 V/us solved | 95.5 V/us | |
| x1 readout of the sampled input, model | x1 at the decision per V of the u sampled in that p1 (int1_step.sp) | -1.12 mV/V | -0.99 mV/V | -1.31 mV/V | |
| es_int2 gain and offset with OTA1 driving x1, model | int2_driven.sp, less OTA2's finite-gain leak | 0.99887, 0.113 mV | 1.00092, 0.046 mV | 0.99849, 0.186 mV | |
| first integrator's step less es_model's (m) | int1_steps: 210 steps, u across full scale, both bits, x1 to +-0.3 V | 63.8 uV | 195.5 uV | 223.8 uV | <= 20 uV (project row), missed |
| second integrator's step less es_model's (m) | int2_steps: x1 to +-0.3 V, x2 to +-0.5 V | 54.0 uV | 556.0 uV | 301.0 uV | <= 20 uV (project row), missed |
| OTA1 settling time constant, model | the tail of p2's step (int1_step.sp) | 2.85 ns | 2.93 ns | 2.50 ns | |
| kT/C noise of Cs1, model | 4kT/Cs1 a sample at the input, the corner's temperature | 92 uV | 76 uV | 107 uV | |
| OTA1 sampled white noise, model (estimate) | 10.4, 9.7, 10.6 nV/sqrt(Hz) through 70, 60, 83 MHz, a sample | 87 uV | 75 uV | 96 uV | |
| OTA2 sampled white noise, model (estimate) | at es_int2's input, a sample | 173 uV | 149 uV | 191 uV | |
| flicker noise in band, model (estimate) | OTA1 at the input; OTA2 at es_int2's input, shaped by the first integrator | 4.4, 55.6 uV | 4.1, 52.9 uV | 4.5, 56.6 uV | |
| counter power share | es_count's synthesized cells, counting, 12.6 MHz | 0.011 mW | | | |

The model reads its worst SNDR, 89.0 dB, at ss_cold, 9.0 dB over the specification's 80 dB (m).
With the first integrator's step error from the transistors added (int1_tone), for inputs driven
through 100 ohm a side with no added capacitance at the pins, the worst corner is ss_cold at 81.5 dB
SNDR and 82.9 dB SFDR, 1.5 and 2.9 dB over the specification's 80 dB (m): its third harmonic, -82.9
dBc, which es_model does not carry (doc/notes/int1-third-harmonic-ss-cold.md). The model's
noise terms at tt add to about 9.5 uV in band (kT/C of Cs1 5.7 uV, OTA1's sampled white noise 5.4
uV, OTA1's flicker 4.4 uV and quantization 2.8 uV), which sets about 90 dB. OTA1's in-band input
noise by .noise is 4.8 uV at most (the first OTA1's was 29 uV), led by its NMOS sinks and its
pair. The model's x1 follows the transistors' to within 4.1 mV at cycle 10 (m) once it carries the
first integrator's reset residue and drift from its block simulation.

## 6. Power by block

The following table gives the power budget of each block at the typical corner, as planned in
the architecture, beside the measured figure. The total and the counter's share come from the
power bench of the sign-off run of section 5, with es_count counting in test mode and its supply
on an ammeter of its own. The OTAs' figures are their supply currents at their operating points
(OTA1 from ota1_ac, OTA2 from the model bench's own AC deck), times 1.8 V. The other blocks were not measured one by one,
and their sum is what is left of the total.

| block | budget | measured, tt |
|---|---|---|
| OTA1 (es_ota1) | 0.81 mW | 0.90 mW (502 uA), over its budget |
| OTA2 (es_ota2) | 0.27 mW | 0.26 mW (146 uA) |
| bias, clocks and switches, summer, comparator | 0.38 mW | 0.22 mW together |
| es_mod | about 1.5 mW | 1.382 mW |
| es_count | 0.1 mW | 0.011 mW |
| es_mod and es_count | | 1.392 mW |

The specification's limit is 4 mW for the modulator and the test logic together, at the typical
corner. OTA1 is 0.09 mW over the architecture's budget for it since es_bias's ib1 went from 10 to
11.25 uA, which gives OTA1 the slew rate to recover the loop's largest charges at ss_cold
(doc/notes/ota1-slew-ss-cold.md); es_mod stays 0.12 mW under the architecture's 1.5 mW, and the
total is about a third of the limit.

## 7. Plots

The following table lists the datasheet's plots in doc/plots/ and what made each.

| plot | what made it |
|---|---|
| model_spectrum.png | `make plots` draws the model's spectrum at the worst corner of the corners that the model bench's records of `make test` hold (its title names them). |
| ntf.png | `make plots` draws the noise transfer function of the design's coefficients and of the worst corner's block parameters from the same records. |
| ota1_bode.png | `make plots` draws the Bode plot of es_ota1, extracted, in its integrating load at tt from the ota1_ac record of `make test`. |
| es_int1_layout.png | `make layout_png`, which `make plots` runs, draws es_int1's layout from build/layout/es_int1.gds. |
| sine_tt_spectrum.png | `make plots` draws the spectrum of the bitstream of the transistor record of the 0.4 V, 3.797 kHz tone at tt from the sine bench's record of `make test` (`make sine` draws it from a run of its own). |
| levels.png | `make levels` draws es_model's SNDR against input level at tt, ss_cold and ff_hot and on the ideal loop (section 9). |

The plots of the model, of OTA1 and of the sine record come from the sign-off run of section 5
(the sine plot by measure.report sine on that run's record).

## 8. Verification

Each bench is a plain ngspice deck under benches/ or a command, run by `signoff` at the corners of
the locked limits (tt; ss, 1.71 V, -40 C with resistors and capacitors high; ff, 1.89 V, 85 C with
them low). Inputs and clk are driven through 100 ohm a side with 0.5 ns edges, and the references
through 10 ohm with 100 pF. Devices are silent in an ngspice transient, so no transistor figure
includes noise, and the noise of the clocked circuit is an estimate from .noise.

The following table gives each bench and what it runs.

| bench | what it runs |
|---|---|
| ota1_ac | OTA1 in its integrating load, open-loop gain at rest and at +-0.35 V out, tail Vsd, operating-point checks |
| ota1_noise | OTA1 in its integrating load with es_bias, open loop: input-referred .noise from 1 Hz to 24 kHz and its five largest contributors |
| ota1_loop, ota2_loop | differential and common-mode loop gain by injection, in p1 and in p2 |
| startup | es_bias from 0 V on 1 us and 20 us ramps |
| ron_tg | on-resistance of every transmission gate from 0.55 to 1.25 V |
| clkgen | phase gaps, widths and delays with the switches as load |
| dr7_decision | es_sum and es_cmp from es_clkgen: decision time, reset order, summer reset against p1d, offset with floating summer nodes |
| density | the model bench's block simulations (the comparator without mismatch), then 256 cycles of es_mod at -0.3, 0 and +0.3 V against es_model with those parameters: ones, x1 at cycle 10, and the loop check |
| testmode | es_mod as transistors in test mode, 20 mismatch samples, with es_count's RTL (build/cosim/es_count.vvp) in Icarus through ngspice's d_cosim, its inputs read at vdd/2: es_count counts the default 256-cycle window after reset and shifts its count out, which stands as count only where it equals the ones of bs at the same clock edges; x1's mean over the window beside it |
| cmp_spread | no row's bench (`make cmp_spread`): es_sum and es_cmp through their own phases without mismatch for the hysteresis, then the rising ramp of 16 mismatch draws (seeds 1001 to 1016); mean and sigma of their thresholds, referred to y |
| power | es_mod with es_count as the kit's standard cells (build/synth/es_count.spice) in test mode: right after reset a window of 8 cycles is loaded by scan (8 scan edges, so that counting starts 10 cycles after reset), counted and shifted out, all 16 bits; supply power over the 8 counting cycles, the counter's own share through its own ammeter; the scanned count must equal the ones of bs over the same clock edges |
| sine | signoff/electrum_sigma_sine.toml, tt only: the model bench's block simulations (without the comparator's mismatch spread), then 4096 cycles of the 0.4 V, 3.797 kHz tone on es_mod (benches/sine.sp) and on es_model with those parameters, the same reset and the tone's phase at each decision; both bit records through the same sinc3 by 64 and three-parameter sine fit (measure.sine: sinad_db, model_sinad_db, sinad_gap_db), and the loop check of the transistor record with the tone (benches/sine.tcl) |
| model | block simulations at the corner (AC, .noise, the one-step decks of es_int1 and es_int2 for the step's figures, slew and drift, es_int2 driven by OTA1, the comparator's offset and hysteresis as the kit's mismatch draw at the corner's seed), then es_model over 2^18 + 1024 cycles of the 0.4 V, 3.797 kHz tone and the spectrum code: SNDR, SFDR and the parameters used |
| int1_tone | signoff/electrum_sigma_sine.toml, every corner: the model bench's block simulations and es_model over 2^18 + 1024 cycles of the 0.4 V, 3.797 kHz tone (the sndr and sfdr rows' figures), then 1024 cycles of es_mod with a 0.4 V tone of exactly one period (benches/int1_tone.sp, 12.30 kHz), x1 read at each decision; each cycle's step error referred to the input, (x1[n+1] - x1[n]) / b - (u[n] - v[n] vref), by a plain DFT at the tone's harmonics 2 to 6, which stand for those of the 3.797 kHz tone that lie in band, since the error is a function of each cycle's charge; SNDR and SFDR with them added to es_model's (measure.int1tone) |
| int1_steps, int2_steps | once a corner, never feeding the model: the model bench's block simulations, then es_int1w and es_int2 with es_clkgen's phases and their loads (benches/steps.sp) through a planned sequence of inputs and DAC gates that visits every step size the loop takes from starting states across the swing (x1 to +-0.3 V, x2 to +-0.5 V); each step at the decision beside es_model's step from the same state through model/tb_es_step.sv (measure.steps): the worst difference and the table of every step |
| rtl | es_count's self-checking bench in Icarus against es_model at -0.3, 0 and +0.2 V DC and the 0.4 V, 3.797 kHz tone, and a reset test that fails on any unknown output; no corners |
| flow | es_count through the stock OpenROAD flow on sky130hd (flow/es_count.tcl): setup and hold slack at the slow and fast corners with a 5% derate, detailed-route and antenna violations; no corners |

The faults check applies each planted fault to a copy of the project. Fault 1 puts es_bias's
sink for OTA1 at about a tenth of its width, and must fail the model's SNDR and, in a second
entry, its SFDR. Fault 2 exchanges dp and dn at es_int1 and must fail density in one run at tt
and +0.3 V (`make typical BENCH=density AT=vin=0.3`, which exits with an error and prints the row
missed), after the same command has passed on a clean copy. Fault 3 wires one
Cf1 unit to the other side in the layout script and must fail es_int1's lvs. Fault 4 puts the
counter's window compare one cycle late and must fail rtl. In the sign-off run of section 5 each
was caught: with fault 1 the model read 12.5, -25.1 and 23.8 dB SNDR (tt, ss_cold, ff_hot) and
15.8, -19.4 and 24.1 dB SFDR, with fault 2 density read 64 to 128 counts over its nine runs (the
check ran every corner and input then), fault 3 failed lvs, and fault 4 gave 42 failed checks.

## 9. Dynamic range

The following table gives SNDR against input level at each locked corner and for the ideal loop.
The figures are from es_model with its block parameters from the model bench's block simulations
at each corner (es_bias, es_ota2, es_sc2, es_sum, es_cmp and es_clkgen from their schematics,
es_ota1 and es_sc1 from their extracted layout), and from the difference equations alone
(tests/cases/ideal.params) for the ideal loop. They come from one run of `make levels JOBS=8` on
2026-12-25, tree of 351a14e (es_model's step with the readout of the sampled input, es_int2's
driven gain and es_int1's solved slew rate; es_bias's ib1 at 11.25 uA), 9 minutes on a quiet
machine: the model bench's block
simulations at the three corners, then 112 model runs. Each run is the model bench's: 2^18 + 1024 cycles of the coherent 3.797 kHz tone (bin 79 of
2^18 at 12.6 MHz), Hann window, 24 kHz band (measure.bitstream), with the tone's amplitude set
(benches/model.tcl --amplitude). The levels are -100 to -20 dBFS in 10 dB steps, -18 to -6 dBFS
in 2 dB steps and -5.5 to 0 dBFS in 0.5 dB steps; 0 dBFS is 0.6 V peak differential. The figures
are measure.levels's; doc/plots/levels.png draws the curves.

| run | peak SNDR | at | trend slope | SNDR = 0 dB at | dynamic range | largest input followed | SNDR there | x2 peak there |
|---|---|---|---|---|---|---|---|---|
| tt | 90.32 dB | -2.5 dBFS | 1.018 dB/dB | -92.79 dBFS | 92.8 dB | -1.5 dBFS | 89.28 dB | 0.94 V |
| ss_cold | 91.28 dB | -3.5 dBFS | 1.010 dB/dB | -94.44 dBFS | 94.4 dB | -2.0 dBFS | 88.33 dB | 0.76 V |
| ff_hot | 89.69 dB | -2.0 dBFS | 1.003 dB/dB | -92.61 dBFS | 92.6 dB | -1.0 dBFS | 86.78 dB | 1.32 V |
| ideal loop | 100.73 dB | -4.5 dBFS | 1.043 dB/dB | -102.34 dBFS | 102.3 dB | -2.5 dBFS | 98.89 dB | 0.63 V |

The figures are defined as follows.
- Trend: a straight line fitted to the levels 20 dB or more below the level of peak SNDR, which in
  this run are the eight levels from -100 to -30 dBFS for every run. There the noise does not
  depend on the level and the SNDR rises 1 dB a dB. A fitted slope outside 0.9 to 1.1 fails the
  measurement.
- Dynamic range: full scale over the level at which the trend reads SNDR = 0 dB. The -100 dBFS
  points (-7.5, -5.6 and -7.6 dB at tt, ss_cold and ff_hot) lie below 0 dB, so at the corners the
  zero is between measured levels. Taken from the largest input followed instead of full scale,
  the range is 91.3, 92.4 and 91.6 dB.
- Largest input followed: the highest level at which SNDR, and the SNDR of every level below it,
  is within 6 dB of the trend. A 6 dB shortfall is four times the noise of the low-level floor,
  added by the level itself: quantization noise that rises near full scale, distortion, and then
  the overload, in which the integrator states run away (x2 peaks at 2.2 to 2.3 V at -0.5 dBFS and at 40
  to 45 V at 0 dBFS in every run, where SNDR is 52.3 to 53.2 dB). The figure is the swept level, so it
  is known to the 0.5 dB step. The tone's own amplitude cannot place the overload: es_model's states
  are unbounded, and the bitstream's tone matches the input level within 0.01 dB from -60 dBFS up
  to 0 dBFS.

The ideal loop has no noise but quantization, and quantization noise rises from about -4.5 dBFS,
so it leaves the trend 6 dB sooner than the corners do, whose noise floor is 8 to 10 dB higher. At
ss_cold the SNDR falls off sooner than at tt and ff_hot: there OTA1's slew rate is the lowest (solved
for the held large step of int1_step.sp), its SFDR falls from 102.6 dB at -3.5 dBFS to 83.3 dB at
-1 dBFS, and its SNDR is 81.1 dB at -1 dBFS. At every corner the SNDR is 80 dB or more from -12 to
-1 dBFS. The model does not bound the integrator outputs, and x2's peak at the
largest input followed (0.63 to 1.32 V differential) is to be held against the swing of es_ota2.
