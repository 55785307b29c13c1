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

* KLU. The solver's error control sets every step, with chgtol under the
* charge of a latch node, so that no regeneration or held latch is crossed in
* one step (at ngspice's default 1e-14 C a DAC step was lost); the decks carry
* no time marks, and their .tran ceiling of 10 ns, an eighth of the period,
* only bounds the quiet stretches (design review DR22,
* doc/notes/bench-hold-timestep.md). These records take chgtol 1e-15 C over
* the configuration's 1e-16, which the block and step decks keep for their
* microvolt steps: 0.72 times the time points of a 100-cycle sine record, its
* loop equations held (design review DR35, doc/notes/ci-record-chgtol.md)
.options klu chgtol=1e-15

* differential input: 100 ohm a side
vinp  inp_s 0 sin({vcm + vin/2}  {amp/2} {fin} {t_release})
vinn  inn_s 0 sin({vcm - vin/2} {-amp/2} {fin} {t_release})
rinp  inp_s inp 100
rinn  inn_s inn 100
