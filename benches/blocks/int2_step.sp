* Second integrator: drift and the largest step
* ------------------------------------------------------------------------------
* int2_step.sp   es_int2 drift, slew, settling and p1 recovery
* ------------------------------------------------------------------------------
* The including script sets rst_cycles, run_cycles, hold_cycles and x1_step.
* rst_n rises a quarter period into p1 of cycle rst_cycles; x1 is then held
* at zero differential, so x2 moves by the integrator's own offset only. The
* last cycle samples x1 = x1_step differential (0.3 V, the largest step of
* x2). clk then stays high for hold_cycles periods, as in int1_step.sp, and
* the record holds the summing nodes' difference beside x2.

.include $ROOT/spice/es_int2.spice

.param period    = '1/12.6e6'
.param edge      = 0.5n
.param t_release = '(rst_cycles + 0.25) * period'
.param t_input   = '(rst_cycles + run_cycles - 2 + 0.75) * period'
* clk stays high from t_hold, two edges into the last cycle, to the end
.param t_hold    = '(rst_cycles + run_cycles) * period + 2 * edge'
.param t_stop    = '(rst_cycles + run_cycles + hold_cycles) * period'

* ------------------------------------------------------------------------------
* Supplies, vcm, and x1 from the bench: 100 ohm a side
* ------------------------------------------------------------------------------
vsupply  vdd      0        {vdd}
vcmsrc   vcm_s    0        {vcm}
rcm      vcm_s    vcm      10
ccm      vcm      0        100p
vx1p     x1p_s    0        pwl(0 {vcm} {t_input} {vcm} {t_input + edge} {vcm + x1_step/2})
vx1n     x1n_s    0        pwl(0 {vcm} {t_input} {vcm} {t_input + edge} {vcm - x1_step/2})
rx1p     x1p_s    x1p      100
rx1n     x1n_s    x1n      100

* ------------------------------------------------------------------------------
* Clock and reset: 100 ohm, 0.5 ns edges
* ------------------------------------------------------------------------------
vclk     clk_p    0        pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
bclk     clk_s    0        v = time > {t_hold} ? {vdd} : v(clk_p)
vrstn    rstn_s   0        pwl(0 0 {t_release} 0 {t_release + edge} {vdd})
rclk     clk_s    clk      100
rrstn    rstn_s   rst_n    100
vtm      tmode    0        0

* ------------------------------------------------------------------------------
* Blocks: bias, phases, the second integrator and its load (the summer's x2
* branch, reset on p2d in place of the comparator's p2 AND valid); es_int1's
* gate load on the phases is an estimate
* ------------------------------------------------------------------------------
xbias    vdd 0 ib1 ib2 vcmi es_bias
xclk     clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db clkc rst vdd 0 es_clkgen
xint2    x1p x1n vcm vcmi rst ib2 p1 p1b p1d p1db p2 p2b p2d p2db x2p x2n vdd 0 es_int2
xsum     vcm vcm x1p x1n x2p x2n vcm tmode p1d p1db p2d p2db sp sn vdd 0 es_sum
csp      sp       0        10f
csn      sn       0        10f
rib1     vdd      ib1      10k

* es_int1's switch gates and wire estimates of es_mod
cgp1     p1       0        100f
cgp1b    p1b      0        100f
cgp1d    p1d      0        150f
cgp1db   p1db     0        150f
cgp2     p2       0        100f
cgp2b    p2b      0        100f
cgp2d    p2d      0        100f
cgp2db   p2db     0        100f
cwx2p    x2p      0        20f
cwx2n    x2n      0        20f

* KLU; the configuration's chgtol (1e-16 C) sets the steps through every
* edge, and the 10 ns ceiling, as in the modulator decks, only bounds the
* quiet stretches. Against a 0.5 ns ceiling at tt: slew 54.8 against
* 55.6 V/us, drift under 1 uV a cycle either way, in 9.9 s of CPU against 13.4
.options klu
bx2      x2       0        v = v(x2p) - v(x2n)
* the summing nodes, inner nets of es_int2 (OTA2's inputs)
bsum     sum2     0        v = v(xint2.sump) - v(xint2.sumn)
.save v(x2) v(p2) v(sum2)
.tran 1n {t_stop} 0 10n

.control
run
wrdata int2_step.txt v(x2) v(p2) v(sum2)
quit
.endc
.end
