* electrum-sigma power: supply power of es_mod over 300 clock cycles
* -----------------------------------------------------------------------------
* power.sp   average supply current from a transient
* -----------------------------------------------------------------------------

.param vin = 0.2
.param amp = 0
.param fin = 1k
.param tmode_v = 0
.param rst_cycles = 30
.param t_stop = '(rst_cycles + 300) * period'

.include $ROOT/spice/es_mod.spice
.include $ROOT/benches/mod_stimulus.spice

xmod inp inn vcm vrefp vrefn clk rst_n tmode bs vdd 0 es_mod
cbs bs 0 5f

.save i(vsupply)
.tran 1n {t_stop} 0 2n

* whole cycles after the release, supply only (references and clock are the bench's)
.meas tran supply_avg avg i(vsupply) from={t_release + 10 * period} to={t_release + 266 * period}
.meas tran power_mw param='-supply_avg * vdd * 1e3'
.end
