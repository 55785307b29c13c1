* First integrator: DAC steps, drift and the largest step
* ------------------------------------------------------------------------------
* int1_step.sp   es_int1w steps, drift, slew, settling and p1 recovery
* ------------------------------------------------------------------------------
* The including script sets rst_cycles, run_cycles, hold_cycles and u_step. rst_n
* rises a quarter period into p1 of cycle rst_cycles; the DAC gates then
* alternate dp, dn from that cycle on with the input at common mode, so x1
* steps -b vref and +b vref in turn. The last cycle is a dn cycle whose input
* sample is u_step (0.4 V): Cs1 carries u - v vref = 1.0 V, the largest charge
* of the integrating phase, and x1 at that cycle's decision also shows how far
* the sampled input moves x1 in p1 (the bottom plates' coupling to the summing
* nodes). clk then stays high for hold_cycles periods: p1 goes on
* past its end, and x1 after the decision instant shows what OTA1, loaded by
* Cs2 and the summer's x1 branch, had not yet recovered there. The record
* holds the summing nodes too: in p2 their difference and x1 keep the charge
* on Cf, Cs1 and the summing node's own capacitance constant.

.include $ROOT/spice/es_int1w.spice
.include $ROOT/spice/es_int2.spice

.param period    = '1/12.6e6'
.param edge      = 0.5n
.param t_release = '(rst_cycles + 0.25) * period'
.param t_input   = '(rst_cycles + run_cycles - 2 + 0.75) * period'
* clk stays high from t_hold, two edges into the last cycle, to the end
.param t_hold    = '(rst_cycles + run_cycles) * period + 2 * edge'
.param t_stop    = '(rst_cycles + run_cycles + hold_cycles) * period'

* ------------------------------------------------------------------------------
* Supplies, references and input: 10 ohm with 100 pF, input 100 ohm a side
* ------------------------------------------------------------------------------
vsupply  vdd      0        {vdd}
vcmsrc   vcm_s    0        {vcm}
vrpsrc   vrp_s    0        {vcm + vref/2}
vrnsrc   vrn_s    0        {vcm - vref/2}
rcm      vcm_s    vcm      10
rrp      vrp_s    vrefp    10
rrn      vrn_s    vrefn    10
ccm      vcm      0        100p
crp      vrefp    0        100p
crn      vrefn    0        100p
vinp     inp_s    0        pwl(0 {vcm} {t_input} {vcm} {t_input + edge} {vcm + u_step/2})
vinn     inn_s    0        pwl(0 {vcm} {t_input} {vcm} {t_input + edge} {vcm - u_step/2})
rinp     inp_s    inp      100
rinn     inn_s    inn      100

* ------------------------------------------------------------------------------
* Clock, reset and DAC gates: 100 ohm, 0.5 ns edges
* ------------------------------------------------------------------------------
* dp high in even clock cycles, dn in odd ones. Both change a quarter period
* into p1, where p2d (es_sc1 gates them with it) is surely low: p2d falls
* 1 to 2 ns after clk rises, and a change at clk's rise would swap the
* reference at the end of p2.
vclk     clk_p    0        pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
bclk     clk_s    0        v = time > {t_hold} ? {vdd} : v(clk_p)
vrstn    rstn_s   0        pwl(0 0 {t_release} 0 {t_release + edge} {vdd})
vdp      dp_s     0        pulse({vdd} 0 {1.25 * period} {edge} {edge} {period - edge} {2 * period})
vdn      dn_s     0        pulse(0 {vdd} {1.25 * period} {edge} {edge} {period - edge} {2 * period})
rclk     clk_s    clk      100
rrstn    rstn_s   rst_n    100
rdp      dp_s     dp       100
rdn      dn_s     dn       100
vtm      tmode    0        0

* ------------------------------------------------------------------------------
* Blocks: bias, phases, the first integrator and its loads (es_int2 and the
* summer's x1 branch, reset on p2d in place of the comparator's p2 AND valid)
* ------------------------------------------------------------------------------
xbias    vdd 0 ib1 ib2 vcmi es_bias
xclk     clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db clkc rst vdd 0 es_clkgen
xint1    inp inn vcm vcmi vrefp vrefn tmode rst ib1 p1 p1b p1d p1db p2 p2b p2d p2db dp dn x1p x1n vdd 0 es_int1w
xint2    x1p x1n vcm vcmi rst ib2 p1 p1b p1d p1db p2 p2b p2d p2db x2p x2n vdd 0 es_int2
xsum     inp inn x1p x1n x2p x2n vcm tmode p1d p1db p2d p2db sp sn vdd 0 es_sum
* comparator input and DAC gating estimates, as in dr7_decision
csp      sp       0        10f
csn      sn       0        10f
cdp      dp       0        25f
cdn      dn       0        25f

* wire estimates of es_mod
cwp1     p1       0        40f
cwp1b    p1b      0        40f
cwp1d    p1d      0        60f
cwp1db   p1db     0        60f
cwp2     p2       0        40f
cwp2b    p2b      0        40f
cwp2d    p2d      0        40f
cwp2db   p2db     0        40f
cwx1p    x1p      0        20f
cwx1n    x1n      0        20f
cwx2p    x2p      0        20f
cwx2n    x2n      0        20f

* KLU; the configuration's chgtol (1e-16 C) sets the steps through every
* edge, and the 10 ns ceiling, as in the modulator decks, only bounds the
* quiet stretches. Against a 0.5 ns ceiling at tt: DAC steps and drift within
* 0.2%, slew within 1.5%, x1 after release 1.52 against 1.59 mV, in three
* quarters of the CPU time
.options klu
bx1      x1       0        v = v(x1p) - v(x1n)
* the summing nodes, inner nets of es_int1w's xi (OTA1's inputs)
bsum     sum1     0        v = v(xint1.xi.sump) - v(xint1.xi.sumn)
.save v(x1) v(p2) v(sum1)
.tran 1n {t_stop} 0 10n

.control
run
wrdata int1_step.txt v(x1) v(p2) v(sum1)
quit
.endc
.end
