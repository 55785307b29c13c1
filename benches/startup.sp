startup: es_bias from 0 V on a 1 us and a 20 us supply ramp
* ------------------------------------------------------------------------------
* startup.sp   bias start-up on two supply ramps
* ------------------------------------------------------------------------------

* Supplies
vfast  supply_fast 0 pwl(0 0 1u {vdd})
vslow  supply_slow 0 pwl(0 0 20u {vdd})
vfeed_fast supply_fast vdd_fast 0
vfeed_slow supply_slow vdd_slow 0

* Bias under test, one per ramp
xfast vdd_fast 0 ib1_fast ib2_fast vcmi_fast es_bias
xslow vdd_slow 0 ib1_slow ib2_slow vcmi_slow es_bias

* OTA ib inputs: PMOS diodes, ib1 through the ammeter
vmeter_fast supply_fast load1_fast 0
xload1_fast ib1_fast ib1_fast load1_fast load1_fast sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xload2_fast ib2_fast ib2_fast supply_fast supply_fast sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vmeter_slow supply_slow load1_slow 0
xload1_slow ib1_slow ib1_slow load1_slow load1_slow sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xload2_slow ib2_slow ib2_slow supply_slow supply_slow sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* Cs1 top plates of both sides on vcmi (estimate)
cload_fast vcmi_fast 0 4p
cload_slow vcmi_slow 0 4p

.tran 10n 80u 0 20n
.save i(vmeter_fast) i(vmeter_slow) i(vfeed_fast) v(vcmi_fast) v(vcmi_slow)

.control
run
let iref_fast = i(vmeter_fast)
let iref_slow = i(vmeter_slow)
let last = length(iref_fast) - 1
let final_fast = iref_fast[last]
let final_slow = iref_slow[last]
let error_fast = abs(iref_fast - final_fast) - 0.02 * abs(final_fast)
let error_slow = abs(iref_slow - final_slow) - 0.02 * abs(final_slow)
meas tran settle_fast when error_fast=0 cross=last
meas tran settle_slow when error_slow=0 cross=last
let settle_us = max(settle_fast, settle_slow) * 1e6
let iref_ua = min(final_fast, final_slow) * 1e6
let vcmi_v = v(vcmi_fast)[last]
let bias_ua = i(vfeed_fast)[last] * 1e6
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
echo "vcmi_v = $&vcmi_v"
echo "bias_ua = $&bias_ua"
* quit ends the batch run here: with .tran in the netlist, ngspice -b would run it again
quit
.endc
.end
