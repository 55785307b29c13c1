# Benches: every transient ran twice

The sine deck did not finish in 30 minutes, and the test-mode log printed its measurements twice,
the second time as "failed". A deck with `.tran` in the netlist and `run` in its `.control` block
is simulated twice by `ngspice -b`: once by `run`, then again as the batch job once the block has
ended. A three-line deck showed the same. Every deck of that form (sine, testmode, density,
startup, dr7_decision) now ends its `.control` block with `quit`, which halves their run time. The
measurements made in the netlist are printed once, during `run`.
