* ron_tg.sp
*-------------------------------------------------------------------------------
* ron_tg.sp   transmission-gate resistance over the signal range
*-------------------------------------------------------------------------------
* Each gate is the one inside its cell, closed by static phases. One side is
* swept from 0.55 to 1.25 V and the capacitor side is held 1 mV below it by a
* source on the cell's inner net, so the source current gives Ron.

vdd      vdd     0  {vdd}
vcm      vcm     0  {vcm}
vcmi     vcmi    0  0.55
vrefp    vrefp   0  {vcm+vref/2}
vrefn    vrefn   0  {vcm-vref/2}
vsweep   sweep   0  0.9

*-------------------------------------------------------------------------------
* es_sc1 input gate (p1d, tmode low) and reference gate (p2d and dp)
*-------------------------------------------------------------------------------
xinput sweep vcm vcm vcmi vrefp vrefn 0 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0
+      sum1p sum1n vcm vcm vdd 0 es_sc1
vinput xinput.bottom_p sweep -1m

xdac vcm vcm vcm vcmi sweep vrefn 0 0 vdd 0 0 vdd 0 vdd vdd 0 vdd 0
+    sum2p sum2n vcm vcm vdd 0 es_sc1
vdac xdac.bottom_p sweep -1m

*-------------------------------------------------------------------------------
* es_sc2 input gate (p1d)
*-------------------------------------------------------------------------------
xsecond sweep vcm vcm vcmi 0 vdd 0 vdd 0 0 vdd 0 vdd sum3p sum3n vcm vcm vdd 0 es_sc2
vsecond xsecond.bottom_p sweep -1m

*-------------------------------------------------------------------------------
* es_sum x1 gate (p1d) and top-node reset gate (rs)
*-------------------------------------------------------------------------------
xsum vcm vcm sweep vcm vcm vcm vcm 0 vdd 0 0 vdd sp1 sn1 vdd 0 es_sum
vsum xsum.first_p sweep -1m
xreset vcm vcm vcm vcm vcm vcm sweep 0 0 vdd vdd 0 sp2 sn2 vdd 0 es_sum
vreset sp2 sweep -1m

* DC paths for the summing nodes and floating top plates
rs1p sum1p vcmi 1meg
rs1n sum1n vcmi 1meg
rs2p sum2p vcmi 1meg
rs2n sum2n vcmi 1meg
rs3p sum3p vcmi 1meg
rs3n sum3n vcmi 1meg
rsp1 sp1 vcm 1g
rsn1 sn1 vcm 1g
rsn2 sn2 vcm 1g

.control
dc vsweep 0.55 1.25 0.005
let sc1_input_ron = 1m/abs(i(vinput))
let sc1_dac_ron = 1m/abs(i(vdac))
let sc2_input_ron = 1m/abs(i(vsecond))
let sum_input_ron = 1m/abs(i(vsum))
let sum_reset_ron = 1m/abs(i(vreset))
let sc1_input_ron_max_ohm = vecmax(sc1_input_ron)
let sc1_dac_ron_max_ohm = vecmax(sc1_dac_ron)
let sc2_ron_max_ohm = vecmax(sc2_input_ron)
let sum_ron_max_ohm = vecmax(sum_input_ron)
let sum_reset_ron_max_ohm = vecmax(sum_reset_ron)
print sc1_input_ron_max_ohm sc1_dac_ron_max_ohm sc2_ron_max_ohm sum_ron_max_ohm sum_reset_ron_max_ohm
let sc1_ron_max_ohm = sc1_input_ron_max_ohm
if sc1_dac_ron_max_ohm > sc1_ron_max_ohm
  let sc1_ron_max_ohm = sc1_dac_ron_max_ohm
end
print sc1_ron_max_ohm
.endc

.end
