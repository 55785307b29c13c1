* Second integrator driven by the first: es_int2's gain and offset on x1
* ------------------------------------------------------------------------------
* int2_driven.sp   es_int2 taking x1 from OTA1, as in the modulator
* ------------------------------------------------------------------------------
* The including script sets rst_cycles, run_cycles and u_first. rst_n rises a
* quarter period into p1 of cycle rst_cycles; the DAC gates alternate dp, dn
* from that cycle on, as in int1_step.sp. That cycle's input sample is u_first
* (0.3 V), so its dp step is b1 (u_first - vref) = -0.1 V; the input is at
* common mode after, and x1 alternates about zero, -0.1 and +0.1 V. es_int2
* takes x1 at the end of each p1 as the loop has it, from OTA1 with the
* summer's x1 branch beside it: x2 steps by b2 x1 each cycle, plus its own
* offset and OTA2's finite-gain leak, and stays within 0.1 V of zero at tt
* (x1's release offset moves it by up to 0.22 V over the run at ss_cold).
* int2_step.sp drives x1 from an ideal source through 100 ohm; with b2 and
* the offset from it, the step map found es_int2's steps over es_model's by
* about 1.2e-3 of x1 and 0.11 mV at tt (the fit in the step-map plan note).

.include $ROOT/spice/es_int1w.spice
.include $ROOT/spice/es_int2.spice

.param period    = '1/12.6e6'
.param edge      = 0.5n
.param t_release = '(rst_cycles + 0.25) * period'
* u_first is set three quarters into the last reset cycle (in p2, where Cs1's
* bottom plates are on the reference) and taken away a cycle later
.param t_first   = '(rst_cycles - 0.25) * period'
.param t_stop    = '(rst_cycles + run_cycles) * period'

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
vinp     inp_s    0        pwl(0 {vcm} {t_first} {vcm} {t_first + edge} {vcm + u_first/2}
+                          {t_first + period} {vcm + u_first/2} {t_first + period + edge} {vcm})
vinn     inn_s    0        pwl(0 {vcm} {t_first} {vcm} {t_first + edge} {vcm - u_first/2}
+                          {t_first + period} {vcm - u_first/2} {t_first + period + edge} {vcm})
rinp     inp_s    inp      100
rinn     inn_s    inn      100

* ------------------------------------------------------------------------------
* Clock, reset and DAC gates: 100 ohm, 0.5 ns edges
* ------------------------------------------------------------------------------
* dp high in even clock cycles, dn in odd ones. Both change a quarter period
* into p1, where p2d (es_sc1 gates them with it) is surely low: p2d falls
* 1 to 2 ns after clk rises, and a change at clk's rise would swap the
* reference at the end of p2.
vclk     clk_s    0        pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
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

* KLU and the configuration's chgtol, as int1_step.sp
.options klu
bx1      x1       0        v = v(x1p) - v(x1n)
bx2      x2       0        v = v(x2p) - v(x2n)
.save v(x1) v(x2)
.tran 1n {t_stop} 0 10n

.control
run
wrdata int2_driven.txt v(x1) v(x2)
quit
.endc
.end
