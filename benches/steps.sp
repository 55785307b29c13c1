* Integrator step maps: es_int1w and es_int2 through a planned sequence
* ------------------------------------------------------------------------------
* steps.sp   the record of the int1_steps and int2_steps benches
* ------------------------------------------------------------------------------
* benches/steps.tcl writes the plan's sources (measure.steps plan) into the run
* folder as steps_stimulus.spice: u a side about vcm_in, the DAC gates dp and
* dn, and rst_n, a reset at the start of each segment of the plan. Each u is
* set three quarters into the cycle before the one that samples it (in p2,
* with Cs1's bottom plates on the reference), dp and dn a quarter into their
* cycle (in p1, where p2d is low), as int1_step.sp sets them. The blocks and
* their loads are those of the first integrator's block deck: es_int2 on x1,
* the summer's three branches with its reset on p2d in place of the
* comparator's p2 AND valid, the comparator-input and DAC-gate estimates and
* es_mod's wire estimates, so both integrators run as in the modulator.

.include $ROOT/spice/es_int1w.spice
.include $ROOT/spice/es_int2.spice
.include steps_stimulus.spice

.param period    = '1/12.6e6'
.param edge      = 0.5n
.param t_stop    = '(steps_cycles - 0.4) * period'

* ------------------------------------------------------------------------------
* Supplies and references: 10 ohm with 100 pF; input 100 ohm a side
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
* the plan's u sources (vinp, vinn) sit on vcm_in
vcmin    vcm_in   0        {vcm}
rinp     inp_s    inp      100
rinn     inn_s    inn      100

* ------------------------------------------------------------------------------
* Clock, reset and DAC gates: 100 ohm, 0.5 ns edges; clk high in the first
* half of each cycle (p1), so cycle n's decision is its fall at (n + 1/2) T
* ------------------------------------------------------------------------------
vclk     clk_s    0        pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
rclk     clk_s    clk      100
rrstn    rstn_s   rst_n    100
rdp      dp_s     dp       100
rdn      dn_s     dn       100
vtm      tmode    0        0

* ------------------------------------------------------------------------------
* Blocks: bias, phases, both integrators and the summer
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

* KLU; the configuration's chgtol (1e-16 C) sets the steps through every edge
* and the 10 ns ceiling only bounds the quiet stretches, as in the block decks
.options klu
bx1      x1       0        v = v(x1p) - v(x1n)
bx2      x2       0        v = v(x2p) - v(x2n)
.save v(clk) v(rst_n) v(x1) v(x2)
.tran 1n {t_stop} 0 10n

.control
run
wrdata steps.txt v(clk) v(rst_n) v(x1) v(x2)
* quit ends the batch run here: with .tran in the netlist, ngspice -b would run it again
quit
.endc
.end
