* electrum-sigma power: supply power of es_mod and es_count while counting
* -----------------------------------------------------------------------------
* power.sp   supply power over a short counting window loaded by scan, then
*            es_count's scan-out
* -----------------------------------------------------------------------------
* es_count is its synthesized kit cells (build/synth/es_count.spice). Right
* after reset, load_bits scan edges load a window of 2^window_bits cycles
* (benches/scan_stimulus.spice); es_count counts bs over it, then its count is
* shifted out, all scan_bits bits. measure.post scan holds that count to the
* ones of bs at the same clock edges, and done's rise to the window's end.
*
* Reset is 2 cycles and counting starts at edge 10 after it, 12 cycles from
* the start. Settling, from es_mod alone at tt (this deck's stimulus without
* es_count, 2 and 30 reset cycles, 62 and 90 cycles, each node's mean over
* each cycle against its mean over the last 10): ib1 and ib2 within 0.5 mV
* from cycle 5, OTA1's CMFB node within 1 mV from cycle 11; x1 and x2 step
* with the bits from the first cycle after reset; only vcmi, the integrators'
* common-mode reference, which the switched capacitors load, takes 20 to 24
* cycles after reset to come within 1 mV however long reset is (up to 14 mV
* off from 10 cycles after a 2-cycle reset, 5 mV after a 30-cycle one).
* es_mod's supply averaged over 8 cycles from edge 10 after reset read
* 1.2527 mW (2 reset cycles) and 1.2492 mW (30), against 1.2499 to 1.2511 mW
* for windows starting 20 or more cycles after reset: 0.2% at most.

.param vin = 0.2
.param amp = 0
.param fin = 1k
.param tmode_v = {vdd}
.param rst_cycles = 2
.param load_bits = 8
.param window_bits = 3
.param window = '2^window_bits'
.param last_edge = 'load_bits + 1 + window'
.param scan_bits = 16
.param t_stop = '(rst_cycles + last_edge + scan_bits + 0.25) * period'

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
* Device bypass skips the evaluation of devices whose terminals did not move,
* most of the time es_count's 2104 transistors. This deck with 4 reset cycles
* at tt, one thread, machine loaded: 9.6 minutes of CPU with bypass, 12.3
* without; power 1.2686 and 1.2626 mW, the scanned count 3 and equal to the
* ones of bs in both; the two runs' bits differ at edges 13 to 16 after reset
* (10 to 17 counted) and agree again from 17 to 30.
.options bypass=1

* the counting cycles, whole: from counted edge load_bits + 2 to one period
* after the last, supply only (references and clock are the bench's)
.param t_from = '(rst_cycles + load_bits + 2) * period'
.param t_to   = '(rst_cycles + last_edge + 1) * period'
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
