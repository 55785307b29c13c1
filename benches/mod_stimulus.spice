* -----------------------------------------------------------------------------
* mod_stimulus.spice   supplies, references, clock and input for es_mod
* -----------------------------------------------------------------------------
* The including deck sets vin (differential DC), amp and fin (tone), tmode_v
* and rst_cycles (clock cycles with rst_n low). rst_n rises a quarter period
* into p1 of cycle 0, so cycle 1's bit is the first decision out of reset.

.param period = '1/12.6e6'
.param edge   = 0.5n
.param t_release = '(rst_cycles + 0.25) * period'

* supply and references: 10 ohm with 100 pF to vss
vsupply vdd  0 {vdd}
vcmsrc  vcm_s  0 {vcm}
vrpsrc  vrp_s  0 {vcm + vref/2}
vrnsrc  vrn_s  0 {vcm - vref/2}
rcm  vcm_s vcm   10
rrp  vrp_s vrefp 10
rrn  vrn_s vrefn 10
ccm  vcm   0 100p
crp  vrefp 0 100p
crn  vrefn 0 100p

* clock and reset: 100 ohm, 0.5 ns edges
vclk  clk_s  0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
vrstn rstn_s 0 pwl(0 0 {t_release} 0 {t_release + edge} {vdd})
vtm   tm_s   0 {tmode_v}
rclk  clk_s  clk   100
rrstn rstn_s rst_n 100
rtm   tm_s   tmode 100

* KLU, the solver's own truncation-error factor (7) and a 2 ns step ceiling
* (on each deck's .tran); the looser trtol = 10 and 5 ns let steps of 0.3 ns
* cross the hold window below
.options klu

* Time marks: breakpoints from 0.3 to 2.4 ns after clk starts to fall, where
* the comparator strobes and regenerates. Without them the solver crossed a
* regeneration at ff_hot in one 0.2 ns step and decided against 43 mV. The
* marks drive only their own loads, so they touch no block.
vmark1 mark1 0 pulse(0 1 {period/2 + 0.3n} 0.1n 0.1n 0.1n {period})
vmark2 mark2 0 pulse(0 1 {period/2 + 0.7n} 0.2n 0.2n 0.2n {period})
vmark3 mark3 0 pulse(0 1 {period/2 + 1.5n} 0.3n 0.3n 0.3n {period})
rmark1 mark1 0 1meg
rmark2 mark2 0 1meg
rmark3 mark3 0 1meg

* Hold marks: corners every 0.25 ns from 2.4 to 8.4 ns after clk starts to
* fall, while the comparator holds its decision and p1d falls. Steps of 0.3 ns
* across the p1d edge let the solver flip the held latch (both DAC gates high,
* a step lost: twice in 100 cycles at tt, vin = 0, and once at +0.3 V even with
* trtol 7 and a 2 ns ceiling); with these marks none, for about a seventh more
* run time. Same loads as above.
vhold0 hold0 0 pulse(0 1 {period/2 + 2.4n} 0.25n 0.25n 0.25n {period})
vhold1 hold1 0 pulse(0 1 {period/2 + 3.4n} 0.25n 0.25n 0.25n {period})
vhold2 hold2 0 pulse(0 1 {period/2 + 4.4n} 0.25n 0.25n 0.25n {period})
vhold3 hold3 0 pulse(0 1 {period/2 + 5.4n} 0.25n 0.25n 0.25n {period})
vhold4 hold4 0 pulse(0 1 {period/2 + 6.4n} 0.25n 0.25n 0.25n {period})
vhold5 hold5 0 pulse(0 1 {period/2 + 7.4n} 0.25n 0.25n 0.25n {period})
rhold0 hold0 0 1meg
rhold1 hold1 0 1meg
rhold2 hold2 0 1meg
rhold3 hold3 0 1meg
rhold4 hold4 0 1meg
rhold5 hold5 0 1meg

* differential input: 100 ohm a side
vinp  inp_s 0 sin({vcm + vin/2}  {amp/2} {fin} {t_release})
vinn  inn_s 0 sin({vcm - vin/2} {-amp/2} {fin} {t_release})
rinp  inp_s inp 100
rinn  inn_s inn 100
