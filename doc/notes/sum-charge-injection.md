# Summer: channel charge on a floating top node

At ff_hot the density loop check found 7 to 9 cycles at +-0.3 V where the comparator decided
against a y of -0.12 to -0.22 V. The summer's output was right until p1d fell, then the two sides
moved by +53 and +25 mV as the bottom-plate gates turned off: the top node floats, so the gates'
signal-dependent channel charge reaches the comparator, and 28 mV of differential error was left at
its input. Each bottom plate now carries a half-size gate shorted on itself and driven the other
way, which takes that charge back. The same runs then show no failing cycle at ff_hot. The
comparator's clock was also moved to follow the loaded p1d net by two inverters, so the summer's
gates are off before the StrongARM's kickback.

The dummies are not yet the whole fix. ss_cold is clean too, but at tt the sign-off run still
finds 3 to 8 cycles of 256 where the comparator decides against y: there the slower gate edges
send most of a gate's charge to the driven side, and the dummy takes back more than was left on
the plate. The loop-check row stays pending until the summer's top node is held by a switch that
opens before p1d.

Later the comparator was moved instead: it now strobes inside p1, before p1d falls, and the
dummies are gone (cmp-strobe-in-p1.md).
