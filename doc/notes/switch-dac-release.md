# Reference gate released before the top plate

A step test of es_sc1 showed an extra 4 mV on x1 every cycle, with the sign of the decision. The stimulus dropped dp at the rising edge of clk, while p2 was still high. The reference gate opened while Cs1's top plate was still on the summing node, so its signal-dependent channel charge was integrated.

dp and dn return to zero only when clkc falls, and clkc falls after p2d (1.6 ns later at tt, 1.4 ns at ff_hot). The benches now drop dp and dn 3.5 ns after clk rises, as the comparator does, and the extra step is gone. The gating p2d AND dp must never be replaced by dp alone for this reason.
