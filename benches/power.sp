* electrum-sigma power: supply power of es_mod and es_count while counting
* -----------------------------------------------------------------------------
* power.sp   supply power while counting, then es_count's scan-out
* -----------------------------------------------------------------------------

.param vin = 0.2
.param amp = 0
.param fin = 1k
.param tmode_v = {vdd}
.param rst_cycles = 30
.param window = 256
.param scan_bits = 16
.param t_stop = '(rst_cycles + window + scan_bits + 3) * period'

.include $ROOT/spice/es_mod.spice
.include $ROOT/build/synth/es_count.spice
.include $ROOT/benches/mod_stimulus.spice
.include $ROOT/benches/scan_stimulus.spice

xmod   inp inn vcm vrefp vrefn clk rst_n tmode bs vdd 0 es_mod
xcount clk rst_n tmode bs scan_en scan_in scan_out done vdd_count 0 es_count

* the counter's own share, through an ammeter on the same supply
vcount vdd     vdd_count 0

.save i(vsupply) i(vcount) v(clk) v(bs) v(rst_n) v(scan_en) v(scan_out) v(done)
.tran 1n {t_stop} 0 10n
* Device bypass skips the idle counter's current evaluation: about a fifth of
* the run time
.options bypass=1

* whole cycles inside the counting window, supply only (references and clock
* are the bench's)
.param t_from = '(rst_cycles + 10) * period'
.param t_to   = '(rst_cycles + window) * period'
.meas tran supply_avg avg i(vsupply) from={t_from} to={t_to}
.meas tran count_avg  avg i(vcount)  from={t_from} to={t_to}
.meas tran power_mw       param='-supply_avg * vdd * 1e3'
.meas tran count_power_mw param='count_avg * vdd * 1e3'

.control
run
wrdata power_bits.txt v(clk) v(bs) v(rst_n) v(scan_en) v(scan_out) v(done)
* quit ends the batch run here: with .tran in the netlist, ngspice -b would run it again
quit
.endc
.end
