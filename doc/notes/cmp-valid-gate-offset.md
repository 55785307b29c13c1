# Comparator: offset from the valid gate

The gate that makes valid (dp or dn) is a NAND of the two latch nodes lm and lp. As a plain
two-transistor stack it loads lm through the upper NMOS and lp through the lower one, whose gate
capacitances differ by the Miller charge of the middle node. At ff_hot the slow-ramp case of
dr7_decision read 0.65 mV of systematic offset (0.02 mV at ss_cold). The pull-down is now two
half-width stacks with the inputs in swapped order, so both latch nodes see the same load, and the
offset reads 0.03 mV (the ramp step) at every corner. The SR latch NANDs take dp and dn on the same
input position for the same reason.
