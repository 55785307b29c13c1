# CI: over 120 minutes on a slower machine

The CI of 4960a9a ran 131 minutes on a slower 8-core machine and failed on time-outs, with no row
failing that had passed before. The sine bench ran past its 95 minutes, int1_tone at tt past its
40, dr7_decision at tt past its 10, and fault 2 past the 60 minutes that signoff gives a fault.

Cause. es_mod runs at 1.26 s a cycle alone on that machine (a 100-cycle sine record after 30
cycles of reset, 166 s: 36665 accepted and 12027 rejected steps, two thirds of the time in device
loads), against 1.05 s on the machine of the earlier runs, and 1.4 to 2 times slower with the
machine full (four such records side by side took 228 s each; int1_step.sp took 53 s in the CI run
and 27 s alone). The sine record alone then takes about 87 minutes. Fault 2, as fails =
"spec:density", reran all nine density runs, and with four faults on seven workers signoff gave
it one core: nine runs one after another, each slower than a clean one because the stuck loop
takes more steps (113 minutes of thread time in the run of 787f16d). dr7_decision had no step
ceiling, so ngspice capped its steps at tstep, 0.05 ns, over 41 cycles. Gear integration on the
same 100-cycle record took 318 s against 228 s beside it, so the solver settings stay.

Fix. Fault 2 is a command fault: `make typical BENCH=density AT=vin=0.3`, one density run at tt and
+0.3 V, must print "row density, missed" and exit with an error, after the same command has passed
on a clean copy (at -0.3 and 0 V the faulty transistors gave 0 and 256 ones against the model's 64
and 128). dr7_decision has the modulator decks' 10 ns ceiling: 1.3 minutes at tt against 5.2, the
same flags, and decision margins of 4.08, 4.79 and 3.61 ns against 4.06, 4.80 and 3.60 at tt,
ss_cold and ff_hot. The sine configuration runs on four workers, so that the int1_tone corners run
side by side, and the other configurations run at nice 10, so that the records keep their cores.
The sine bench starts its record before the block simulations, which run beside it, and has 110
minutes. The aim of 75 minutes stays missed: the record alone takes 72 to 87 minutes.
