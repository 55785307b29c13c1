# Transmission-gate resistance

## 1. Design

Every mid-rail switch in the modulator is a transmission gate of nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um, the shortest length the kit bins for that device). A standard-Vt gate has a dead band around 0.9 V at ss_cold, so low-Vt devices are used throughout. The PMOS sets the peak near 0.95 V, which is why it is wider than the NMOS in every gate.

The following table lists the gates and their sizes.

| Gate | Cell | NMOS W (nf) | PMOS W (nf) | Load |
|---|---|---|---|---|
| input, test and reference | es_sc1 | 30 um (6) | 40 um (8) | Cs1, 1.96 pF |
| input and vcm | es_sc2 | 6 um (2) | 10 um (2) | Cs2, 400 fF |
| bottom plates and their reset | es_sum | 2 um (1) | 4 um (1) | up to 550 fF |
| top-node reset | es_sum | 4 um (1) | 8 um (2) | 900 fF |

## 2. Result

The testbench benches/ron_tg.sp closes each gate inside its own cell with static phases, sweeps the signal side from 0.55 to 1.25 V in 5 mV steps and holds the capacitor side 1 mV below it. The run recorded here is `make ron`, which is `signoff sim` of that deck at ss_cold (ss, 1.71 V, -40 C, resistor and capacitor corners high) on the schematic. The sweep points between the maxima come from the same deck run in ngspice with the header that signoff writes for that corner.

The following table gives the resistance in ohms at ss_cold.

| Gate | 0.55 V | 0.7 V | 0.9 V | 1.0 V | 1.25 V | Maximum | at |
|---|---|---|---|---|---|---|---|
| es_sc1 input (sc1_input_ron_max_ohm) | 45 | 71 | 302 | 372 | 192 | 393 | 0.965 V |
| es_sc1 reference (sc1_dac_ron_max_ohm) | 45 | 71 | 302 | 372 | 192 | 393 | 0.965 V |
| es_sc2 input (sc2_ron_max_ohm) | 241 | 386 | 1663 | 1537 | 770 | 1812 | 0.935 V |
| es_sum x1 (sum_ron_max_ohm) | 751 | 1226 | 4748 | 3939 | 1963 | 4898 | 0.920 V |
| es_sum top reset (sum_reset_ron_max_ohm) | 350 | 552 | 2035 | 1937 | 979 | 2229 | 0.940 V |

The es_sc1 gates meet the 500 ohm limit with 21% margin. The same deck gives a maximum of 200 ohm at tt, 148 ohm at ff_hot and 282 ohm at ss with 85 C, so ss_cold is the worst case. The es_sc2 and es_sum gates have no resistance limit of their own: their time constants (0.7 ns on Cs2, 2.7 ns on the 11-unit summer group, 2 ns for the top reset) are small against the 34 ns phase.
