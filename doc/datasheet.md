# electrum-sigma: datasheet

## 1. Description

electrum-sigma is a second-order, one-bit, fully differential switched-capacitor delta-sigma
modulator for the current and voltage channels of a power-meter chip. It is built on SKY130 with
1.8 V devices only and runs from one supply of 1.71 to 1.89 V over -40 to 85 C. The clock is
12.6 MHz, the oversampling ratio 256 and the signal band 24 kHz. A 0.6 V differential reference
sets a full scale of 0.6 V peak differential.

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

With ideal blocks these equations give an SQNR of 100 dB and an SFDR of 105 dB for the 0.4 V,
3.797 kHz tone over 2^18 points (model/es_model.sv with ideal parameters, measure/spectrum.py),
with |x1| <= 0.29 V and |x2| <= 0.47 V differential.

## 2. Pins

The modulator cell es_mod (spice/es_mod.spice) has the following pins.

| pin | direction | function |
|---|---|---|
| inp, inn | input | differential input, common mode vcm, 0.6 V peak differential full scale |
| vcm | input | common mode of input, references and integrator outputs (0.9 V) |
| vrefp, vrefn | input | reference, vcm +- vref/2 (vref = 0.6 V) |
| clk | input | 12.6 MHz clock, 50% duty; p1 is clk high |
| rst_n | input | active-low reset, held for at least 30 clock cycles with clk running |
| tmode | input | test mode: both input branches sample vcm instead of inp and inn |
| bs | output | bitstream: 1 when y > 0; changes 2-5 ns after clk falls, read at clk rising |
| vdd, vss | supply | 1.71 to 1.89 V |

## 3. Operation

Each clock period has two non-overlapping phases. In p1 (clk high) the first integrator's sampling
capacitors take the input on their bottom plates through transmission gates on p1d, with their
top plates on vcmi. The second integrator samples x1 in the same phase, and the summer's bottom
plates follow u, x1 and x2 while its top nodes float. As clk falls the StrongARM comparator is
strobed (clkc), while p1d still holds the summer's bottom plates on their inputs; p1d falls only
after the decision, so the gates' channel charge at its fall does not reach the comparator. In p2
the sampling capacitors move onto the summing nodes, and the first integrator's bottom plates go
to vrefp or vrefn through gates opened by p2d and the held decision.

The comparator holds dp or dn from its decision until p2 has fallen, so the reference gate opens
with p2d and never on an old bit; the StrongARM itself resets as p2d rises. The summer resets to
vcm on rs = p2 AND (dp OR dn OR rst): only after a decision and never while p1d is high, and it
takes the charge that the StrongARM's reset couples onto its inputs. A NAND latch keeps the
decision for bs.

While rst_n is low, switches tie both summing nodes of each integrator to vcmi and short its
outputs, so the loop starts from x1 = x2 = 0, as the model does. The first bit after rst_n rises
is the decision at the end of that p1.

## 4. Blocks

The design is partitioned into the following cells. Every leaf is an xschem schematic drawn by
hand, and the levels above them are hand-written SPICE. es_ota1 and es_sc1 are also drawn in
layout (mag/es_int1.tcl) and simulated from their extraction.

| cell | kind | contents |
|---|---|---|
| es_bias | leaf | constant-gm reference on res_high_po with start-up; 10 uA sinks ib1 and ib2; vcmi from a replica of OTA1's pair and tail, with a follower and 11 pF of decoupling |
| es_ota1 | leaf | folded cascode, pfet_01v8_lvt pair (288/1) with its n-well on the common source, tail 180 uA, long-channel sinks (240/10) and tops (462/4) for flicker noise, switched-capacitor common-mode feedback with a start-up path |
| es_ota2 | leaf | the same topology at 50 uA of tail |
| es_sc1 | leaf | Cs1 = 4 and Cf1 = 12 units of 490 fF a side; lvt transmission gates 30/0.15 and 40/0.35; DAC gating; reset switches |
| es_sc2 | leaf | Cs2 = Cf2 = 4 units of 100 fF a side |
| es_sum | leaf | 3 : 11 : 4 units of 50 fF a side, bottom plates on p1d until after the decision, reset on rs; 46 MOSFETs |
| es_cmp | leaf | StrongARM latch strobed inside p1, sense inverters, decision held until p2 has fallen, rs = p2 AND (dp OR dn OR rst), NAND latch and bs buffer; 45 MOSFETs |
| es_clkgen | leaf | NAND/NOR non-overlap generator, p1d delayed past the decision, p2d, comparator clock NOR(clk, p2d), reset inverter; 38 MOSFETs |
| es_int1, es_int2 | level | OTA with its switches and capacitors |
| es_mod | level | bias, both integrators, summer, comparator and clock generator |

## 5. Characteristics

The following table gives the characteristics. Rows without a mark come from the sign-off run of
a clean clone (`bash .ci/run`, 2026-12-23) with es_ota1 and es_sc1 simulated from their drawn
layout (mag/extract.tcl); rows marked (s) come from per-bench `signoff sim` runs of each corner
(2026-12-23) before the drawn core was merged, so they are schematic figures. doc/es_int1.md gives
the drawn integrator. The corners are those of section 7. None of these figures includes noise,
since ngspice's devices are silent in a transient.

| parameter | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| SINAD, sinc3/64 and sine fit | 0.4 V, 3.797 kHz, 4096 cycles | 71.2 dB (74.7 dB (s)) | 77.5 dB (s) | 74.4 dB (s) | >= 70 dB at tt |
| ones error against the model | -0.3, 0, +0.3 V, 256 cycles | 0 | 0 | 0 | <= 3 |
| test-mode ones | tmode, 20 mismatch samples | 126 to 129 | | | 122 to 134 |
| supply power | es_mod, 12.6 MHz | 1.25 mW | | | <= 4 mW with the counter |
| OTA1 DC gain, integrating load | at rest and +-0.35 V out, worst | 74.0 dB | 74.2 dB | 68.8 dB | >= 60 dB |
| OTA1 tail Vsd (s) | worst of the three points | 0.70 V | 0.49 V | 0.94 V | >= 0.2 V |
| OTA1 phase margin, differential | worse of p1 and p2 | 72.2 deg | 68.0 deg | 73.4 deg | >= 60 deg |
| OTA1 phase margin, common mode | worse of p1 and p2 | 81.7 deg | 80.8 deg | 82.8 deg | >= 60 deg |
| OTA1 input noise, 1 Hz to 24 kHz | p2 load, .noise (an estimate) | 4.75 uV | 4.50 uV | 4.84 uV | <= 6 uV |
| OTA2 phase margin, differential | worse of p1 and p2 | 83.9 deg | 85.7 deg | 83.1 deg | >= 60 deg |
| OTA2 phase margin, common mode | worse of p1 and p2 | 73.9 deg | 72.3 deg | 74.8 deg | >= 60 deg |
| bias settling | 1 us and 20 us ramps | 18.9 us | 19.1 us | 18.8 us | <= 50 us |
| bias reference current | after the ramps | 10.1 uA | 6.9 uA | 14.4 uA | >= 2 uA |
| vcmi (s) | | 0.559 V | 0.504 V | 0.554 V | |
| es_sc1 gate resistance | 0.55 to 1.25 V | 190 ohm | 393 ohm | 138 ohm | <= 500 ohm |
| phase gap | with the switch loads | 1.98 ns | 2.52 ns | 1.74 ns | 1 to 4 ns |
| p1, p2 width | | 37.2, 36.9 ns | 36.6, 36.2 ns | 37.6, 37.3 ns | >= 34 ns |
| p1d after p1 falls (s) | | 1.53 ns | 1.79 ns | 1.39 ns | |
| comparator strobe (s) | clkc rise after clk falls | 0.25 ns | 0.35 ns | 0.18 ns | |
| comparator decision, 1 mV at its input (s) | from clkc | 0.37 ns | 0.61 ns | 0.28 ns | before p2d |
| comparator decision, 10 uV of y (s) | from clkc | 0.43 ns | 0.74 ns | 0.31 ns | |
| decision before p2d rises | 1 mV at its input | 4.08 ns | 4.80 ns | 3.61 ns | >= 0 |
| p1d falls after the 10 uV decision (s) | | 1.66 ns | 1.70 ns | 1.59 ns | > 0 |
| summer reset during p1d | four cases | 0 | 0 | 0 | 0 flags |
| comparator offset, referred to y (s) | slow ramp | -0.52 mV | -2.02 mV | -0.37 mV | |
| loop-check failures | -0.3, 0, +0.3 V, 256 cycles | 0 | 0 | 0 | 0 |
| x1 at cycle 10 less the model's | -0.3, 0, +0.3 V | 4.0, 5.0, 2.9 mV (0.3, 1.1, 0.3 mV (s)) | 5.7, 13.4, 11.8 mV | 5.1, 4.1, 2.7 mV | <= 5 mV at tt |

The model rows (SNDR and SFDR at 80 dB) are not built yet. OTA1's in-band input noise by .noise
is 4.8 uV at most (the first OTA1's was 29 uV), led by its NMOS sinks and its pair.

## 6. Test mode

With tmode high both input branches (es_sc1's sampling gates and es_sum's u branch) take vcm, so
the loop sees a zero input and its ones density is 128 of 256 less the input-referred offset of the
first integrator. The test-mode counter es_count, which counts ones over a window loaded by scan
and shifts the count out, is not built yet. Its start is defined as follows: scan_en falling loads
the window, clears the count and starts counting, and done captures the count into the shift
register. Window and count are 16 bits and are shifted most significant bit first.

## 7. Verification

Each bench is a plain ngspice deck under benches/, run by `signoff` at the corners of the locked
limits (tt; ss, 1.71 V, -40 C with resistors and capacitors high; ff, 1.89 V, 85 C with them low).
Inputs and clk are driven through 100 ohm a side with 0.5 ns edges, and the references through
10 ohm with 100 pF. Devices are silent in an ngspice transient, so no transistor figure includes
noise, and the noise of the clocked circuit is an estimate from .noise.

| bench | what it runs |
|---|---|
| ota1_ac | OTA1 in its integrating load, open-loop gain at rest and at +-0.35 V out, tail Vsd, operating-point checks |
| ota1_noise | OTA1 in its integrating load with es_bias, open loop: input-referred .noise from 1 Hz to 24 kHz and its five largest contributors |
| ota1_loop, ota2_loop | differential and common-mode loop gain by injection, in p1 and in p2 |
| startup | es_bias from 0 V on 1 us and 20 us ramps |
| ron_tg | on-resistance of every transmission gate from 0.55 to 1.25 V |
| clkgen | phase gaps, widths and delays with the switches as load |
| dr7_decision | es_sum and es_cmp from es_clkgen: decision time, reset order, summer reset against p1d, offset with floating summer nodes |
| density | 256 cycles of es_mod at -0.3, 0 and +0.3 V against the model with OTA1's gain and offset from its own run, and the loop check |
| testmode | 256 cycles with tmode high, 20 mismatch samples |
| power | supply power over 256 cycles |
| sine | 4096 cycles of the 0.4 V, 3.797 kHz tone, sinc3 by 64 and a three-parameter sine fit |
