* electrum-sigma testmode: ones in 256 cycles with the input tied to common mode
* -----------------------------------------------------------------------------
* testmode.sp   es_mod in test mode, mismatch samples from signoff
* -----------------------------------------------------------------------------

.param vin = 0.05
.param amp = 0
.param fin = 1k
.param tmode_v = {vdd}
.param rst_cycles = 30
.param t_stop = '(rst_cycles + 256 + 1.5) * period'

.include $ROOT/spice/es_mod.spice
.include $ROOT/benches/mod_stimulus.spice

* a 50 mV input must not reach the loop in test mode
xmod inp inn vcm vrefp vrefn clk rst_n tmode bs vdd 0 es_mod
cbs bs 0 5f
* differential probe, bench only
bx1 x1 0 v = v(xmod.x1p) - v(xmod.x1n)

.save v(clk) v(bs) v(rst_n) v(x1)
.tran 1n {t_stop} 0 10n
* x1's mean in V, the analog figure beside the count
.meas tran x1_mean_v avg v(x1) from={t_release} to={t_stop}

.control
run
wrdata testmode_bits.txt v(clk) v(bs) v(rst_n)
* quit ends the batch run here: with .tran in the netlist, ngspice -b would run it again
quit
.endc
.end
