# CI: over 120 minutes on a slower machine

The CI of 4960a9a ran 131 minutes on a slower 8-core machine and failed on time-outs, with no row
failing that had passed before. The sine bench ran past its 95 minutes, int1_tone at tt past its
40, dr7_decision at tt past its 10, and fault 2 past the 60 minutes that signoff gives a fault.

Cause. es_mod runs at 1.26 s a cycle alone on that machine (a 100-cycle sine record after 30 cycles
of reset, 166 s: 36665 accepted and 12027 rejected steps, two thirds of the time in device loads),
against 1.05 s on the machine of the earlier runs, and 1.4 to 2 times slower with the machine full
(four such records side by side took 228 s each; int1_step.sp took 53 s in the CI run and 27 s
alone). The sine record alone then takes about 87 minutes. Fault 2, as fails = "spec:density",
reran all nine density runs, and with four faults on seven workers signoff gave it one core: nine
runs one after another, each slower than a clean one because the stuck loop takes more steps (113
minutes of thread time in the run of 787f16d). dr7_decision had no step ceiling, so ngspice capped
its steps at tstep, 0.05 ns, over 41 cycles. Gear integration on the same 100-cycle record took 318
s against 228 s beside it, so the solver settings stay.

Fix. Fault 2 is a command fault: `make typical BENCH=density AT=vin=0.3`, one density run at tt and
+0.3 V, must print "row density, missed" and exit with an error, after the same command has passed
on a clean copy (at -0.3 and 0 V the faulty transistors gave 0 and 256 ones against the model's 64
and 128). dr7_decision has the modulator decks' 10 ns ceiling: 1.3 minutes at tt against 5.2, the
same flags, and decision margins of 4.08, 4.79 and 3.61 ns against 4.06, 4.80 and 3.60 at tt,
ss_cold and ff_hot. The other configurations run at nice 10, so that the records keep their cores.
The sine bench starts its record before the block simulations, which run beside it.

A CI of that first cut (da70e3a) also ran the int1_tone corners side by side, so the sine
configuration had four workers at normal priority and the main configuration's seven had half a
core each for the first half hour: it ran 115 minutes and failed on time-outs alone, the sine bench
past its 110 minutes and density at ss_cold (three runs) past 30. Fault 2 was caught, in a faults
check of 22 minutes, and dr7_decision met its rows at every corner. Since, int1_tone's corners run
one after another again, power, density and testmode have 45 minutes a run, the step maps 25, and
the sine bench 115, which the CI's 120 minutes bound. On that machine the record alone takes about
87 minutes and over 110 with the machine full, so the CI stays close to 120 minutes there; the aim
of 75 minutes stays missed.

Since: the CI of 764a2c9 ran 117 minutes and failed, by its length the sine bench past its 115;
doc/notes/ci-record-chgtol.md has the cause and the fix.
