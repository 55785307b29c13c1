# Model bench: the integrators' drift read through the input's edge

The first integrator's block deck alternates the DAC steps with the input at common mode, then
steps the input by 0.4 V three quarters into the second last cycle, for the slew. The drift a
cycle (the model's vos1) was the mean of the alternating steps over every cycle after the first
two, the last one included. Sampled cycle by cycle at tt (10 reset cycles, 24 after release),
every step was -200.92 or +200.22 mV to within 0.03 mV except the last, -201.36 mV: the input's
edge falls between its two samples and moves x1 by a further 0.45 mV. With it in the window
the drift read -0.367 mV a cycle; without it, -0.346 to -0.348 mV over 9 to 15 steps of that
record, and -0.348 over 10 steps of a record 14 cycles long. The second integrator's last step is
4 uV against 0.1 uV as well.

benches/blocks.tcl now reads the steps up to the last cycle sampled before the edge
(blocks::step_window, tested in tests/test_blocks_tcl.py). The drift no longer depends on the
window's length, so the decks run 14 cycles after release in place of 24: the model bench's
first-integrator deck takes 18 s in place of 24 (`signoff sim signoff/electrum_sigma.toml model
--corner tt -j 1`, 2026-12-25, commit a394b94, extracted es_ota1 and es_sc1).
