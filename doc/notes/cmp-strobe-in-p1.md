# Comparator: strobe while the summer's bottom plates are driven

The sign-off run at tt found 8, 3 and 4 cycles of 256 (vin -0.3, 0, +0.3 V) where the comparator
decided against y by 0.1 to 0.2 V, and x1 at cycle 10 read -197.6 mV against the model's
+199.9 mV. The StrongARM was strobed after p1d fell, so the summer's top node was floating and its
bottom-plate gates' signal-dependent channel charge was part of what it decided on. The half-size
dummies took back the right amount at two corners only.

The strobe now comes as clk falls (clkc = NOT clk AND NOT p2d, 0.25 ns after clk at tt), while
p1 and p1d are still high and the bottom plates still hold u, x1 and x2, which the integrators hold
through p1. p1d falls after the comparator's 10 uV decision: one delay pair of L = 1 inverters in
es_clkgen gives 1.66 ns (tt) and 1.05 ns (ss_cold) between the 10 uV decision and p1d's fall
(dr7_decision.p1d_after_decision_ns). p2 waits for p1d to fall (p2 = NOT clk AND NOT p1d), so the
summer reset rs = p2 AND valid never meets p1d (rs_in_p1d = 0). The dummies are gone. The
comparator resets as p2d rises, while rs still holds the summer, so its reset kick is erased.

At tt, vin = +0.3 V, the density loop check then found no failing cycle, and x1 at cycle 10 read
200.15 mV against the model's 199.93 mV.
