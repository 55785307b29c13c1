# es_count's cells count wrong under loose time steps

benches/testmode_count.sp runs es_count's kit cells (build/synth/es_count.spice) apart from es_mod,
fed with one mismatch sample's bs. Settings meant to make that run cheaper were tried on one
input: tt sample 1's bs, relayed by measure/relay.py (128 ones in the window), ngspice by hand
with signoff's start-up lines, three to eight runs at once on 8 cores, 2026-12-24. Edges are
those of the clock, reset, scan and relayed bs; the ceiling is the .tran step ceiling.

| edges | ceiling | other options | time points | time | result |
|---|---|---|---|---|---|
| 0.5 ns | 2 ns | KLU, bypass (as benches/power.sp) | 22,663 | 669 s | 128 |
| 0.5 ns | 2 ns | and method=gear | 24,440 | 703 s | 128 |
| 0.5 ns | 2 ns | no bypass | 22,672 | 765 s | 128 |
| 0.5 ns | 2 ns | and trtol=1 | 30,487 | 903 s | 128 |
| 0.5 ns | 2 ns | and reltol=1e-2 | 20,459 | 545 s | 120: 8 ones lost |
| 0.5 ns | 3 ns | | 19,264 | 564 s | done never rose |
| 0.5 ns | 5 ns | no bypass | 16,484 | 644 s | done never rose |
| 0.5 ns | 5 ns | and trtol=1 | 24,276 | 768 s | 128 |
| 0.5 ns | 2 ns | and chgtol=1e-16 | 44,361 | 1260 s | 128 |
| 0.5 ns | 5 ns | and chgtol=1e-16 | 37,788 | 1092 s | 128 |
| 0.5 ns | 10 ns | and chgtol=1e-16 | 36,028 | 1094 s | 128 |
| 2 ns | 2, 3 and 5 ns | | 13,280 to 19,396 | 361 to 506 s | done rose 17 cycles late |
| 0.5 ns | 5 ns | clk through a clkbuf_8 | 17,505 | 554 s | done never rose |
| 2 ns | 2 ns | clk through a clkbuf_8 | 19,370 | 508 s | done never rose |
| 0.5 ns | 2 ns | clk through a clkbuf_8 | 23,504 | 634 s | 128 |

Cause, as the table reads: every run with the solver's error control tightened (trtol = 1 or
chgtol = 1e-16) counted right at any ceiling, and every looser one failed, while a clock
buffer in front of the counter changed nothing. Most likely ngspice's default chgtol, 1e-14 C,
leaves the time-step error of the flip-flops' inner nodes (a few fF, about 1e-15 C) unchecked:
the default settings held only through the 2 ns ceiling, with no margin (3 ns already failed).
A hold race in the unplaced netlist (no clock tree, no hold buffers) was the other candidate;
the clock buffer's null result speaks against it, but the flip-flops' inner nodes were not read.

Fix: every deck now runs at chgtol 1e-16, from the configurations' spice options (design review
DR22). The separate counter deck is gone: benches/power.sp runs es_count's kit cells beside the
transistor es_mod at those settings with a 10 ns ceiling, over an 8-cycle window loaded by scan,
and its post holds the scanned count to the ones of bs at the same clock edges; benches/testmode.sp
counts with es_count's RTL through d_cosim (doc/notes/bench-xspice-trtol.md).

Since: benches/power.sp runs at chgtol 1e-15 (benches/mod_stimulus.spice); its count check held
at tt, the scanned count equal to the ones of bs (doc/notes/ci-record-chgtol.md).
