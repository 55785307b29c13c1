* electrum-sigma sine: 4096 cycles of the 0.4 V, 3.797 kHz tone on es_mod
* -----------------------------------------------------------------------------
* sine.sp   transistor record for the sinc3 and sine-fit SINAD
* -----------------------------------------------------------------------------

.param vin = 0
.param amp = 0.4
.param fin = '79 * 12.6e6 / 262144'
.param tmode_v = 0
.param rst_cycles = 30
.param t_stop = '(rst_cycles + 4096 + 1.5) * period'

.include $ROOT/spice/es_mod.spice
.include $ROOT/benches/mod_stimulus.spice

xmod inp inn vcm vrefp vrefn clk rst_n tmode bs vdd 0 es_mod
* counter flip-flop input estimate
cbs bs 0 5f
* differential probes, bench only
bx1 x1 0 v = v(xmod.x1p) - v(xmod.x1n)
bx2 x2 0 v = v(xmod.x2p) - v(xmod.x2n)

.save v(clk) v(bs) v(rst_n) v(x1) v(x2)
.tran 1n {t_stop} 0 5n
* A relative tolerance of 2e-3 runs the 4096 cycles in about 30% less time;
* the density record at tt keeps its worst x1 step within 0.07 mV with it
.options reltol=2e-3

* integrator swings, to set beside the difference equations' 0.29 V and 0.48 V
.meas tran x1_max max v(x1) from={t_release} to={t_stop}
.meas tran x1_min min v(x1) from={t_release} to={t_stop}
.meas tran x2_max max v(x2) from={t_release} to={t_stop}
.meas tran x2_min min v(x2) from={t_release} to={t_stop}
.meas tran x1_peak_v param='max(abs(x1_max), abs(x1_min))'
.meas tran x2_peak_v param='max(abs(x2_max), abs(x2_min))'

.control
run
wrdata sine_bits.txt v(clk) v(bs) v(rst_n)
.endc
.end
