# Test-mode deck: XSPICE devices tighten the whole circuit's time step

benches/testmode.sp runs es_count's RTL in Icarus through ngspice's d_cosim, between adc_bridge
and dac_bridge instances, beside the transistor es_mod. Its first run at tt without mismatch
(`signoff sim signoff/electrum_sigma.toml testmode --corner tt --samples 0 -j 1`, 2026-12-25,
machine loaded) counted right (128, the ones of bs at the same edges) but took 14.1 minutes of
CPU time for its 303 cycles, where es_mod alone took 0.9 s of CPU a cycle at the same settings
(a 62-cycle run of the power deck's stimulus without es_count), about 4.6 minutes for 303.

Cause: ngspice-45 lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE
device (its log: "Reducing trtol to 1 for xspice 'A' devices"), so every analog node's truncation
error was held seven times tighter than in the other decks.
Only the control variable xtrtol changes that; it is not an .options entry.

Fix: the deck's control block sets `xtrtol=7` before run (its log: "Override trtol to 7 for
xspice 'A' devices"), so es_mod is solved as in every other modulator deck (chgtol 1e-16 and
trtol 7). Two mismatch samples then took about 6.7 minutes of CPU each (`--samples 2 -j 2`,
same machine, 12.1 minutes of wall time side by side) and counted 128 and 128, each the ones of
its bs.

Since: the modulator records, testmode.sp among them, run at chgtol 1e-15
(doc/notes/ci-record-chgtol.md).
