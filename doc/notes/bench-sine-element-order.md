# Sine record: one integrator step lost after the extraction's element order changed

mag/extract.tcl was tidied after a passing sign-off run: its extraction options were set once
before the loop over the cells instead of inside it. The netlists held the same devices and
capacitances with other element numbers. The next sign-off run read 51.1 dB SINAD on the sine
record (row 70 dB, 71.2 dB before). In that record x1 stepped by -55.8 mV at cycle 3079 where
+141 mV was due: the first integrator took its input charge and no reference charge, as when both
DAC gates stand open, with y about -10 mV. No other cycle of the 4096 missed its step, and
nothing else in the sine bench or the circuit had changed.

This is the solver effect of doc/notes/bench-hold-timestep.md met again. The decks' time-step
settings keep the comparator's held decision through p1d's fall for one element order and not
for another, so the matrix order alone moved the result. mag/extract.tcl went back to the
settings of the passing run, whose netlists the sine record had already passed with. A deck
setting that holds the decision for any element order (a finer step across the hold window)
is still to be found, and stands in signoff/pending.

Later runs showed that the order was never the tidy's doing: Magic's ext2spice writes the
parasitic capacitors, and the two nodes of each, in an order that changes from one extraction to
the next. Two clean-clone sign-off runs of 2026-12-24 extracted the same 831 capacitors of
es_sc1 and 401 of es_ota1 in other orders and read 72.13 and 71.75 dB on the same sine deck. With the order fixed, the clean-clone run of 6ecdc53 read 70.59 dB.
mag/extract.tcl now writes each capacitor with its nodes in order, sorts them and numbers them in
that order, so two extractions of one layout give the same file, and a result seen in one run is
the result of every run. The hold of the decision itself still depends on the order, which stays
in signoff/pending.

Since: at chgtol 1e-16 (design review DR22) the hold no longer rests on the element order: the
reversed extraction (`make reversed`, density at tt at -0.3, 0 and +0.3 V) reads 0 loop errors
and the model's counts, and the sine bench holds every cycle of its record to the loop's
equations (row sine_loop_equations), so a lost step there fails the sign-off.
