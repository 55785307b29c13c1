# Comparator: summer reset during regeneration

With the summer reset taken straight from the held decision, one density run at tt (vin = +0.3 V,
run at a relative tolerance of 2e-3) had one cycle whose x1 step was 0.2 V off and a count of 193
against the model's 192. The waveforms showed lm falling, dp set, and then lm rising again while lp
fell: rs had reset the summer's top nodes within 0.3 ns of the decision, before the small
cross-coupled pair had finished regenerating, and the moved inputs flipped the latch. Both held
latches were then set, both reference gates opened and the cycle integrated no reference.

rs now rises about 1 ns after valid (two L = 1 um inverters, with an AND so that it still falls at
once when p1 clears the decision), and each held decision blocks the other side's sense NOR. The
same run is clean at both tolerances (worst x1 step 0.36 and 0.43 mV), and the DR7 deck at ss_cold
shows no double decision.

At a relative tolerance of 2e-3 the earlier circuit failed where 1e-3 passed: a race like this one
shows first as a difference between tolerances, so a change of tolerance is worth a density run.
