* electrum-sigma testmode: ones in 256 cycles with the input tied to common mode, counted by es_count
* -----------------------------------------------------------------------------
* testmode.sp   es_mod in test mode as transistors, es_count's RTL counting its
*               bs in Icarus (d_cosim), mismatch samples from signoff
* -----------------------------------------------------------------------------
* es_count (rtl/es_count.sv, compiled by make netlists into
* build/cosim/es_count.vvp) counts its default 256-cycle window from the first
* rising clock edge after reset, then shifts the count out
* (benches/scan_stimulus.spice). measure.post scan prints it as count once it
* equals the ones of bs at the same clock edges.

.param vin = 0.05
.param amp = 0
.param fin = 1k
.param tmode_v = {vdd}
.param rst_cycles = 30
.param load_bits = 0
.param window_bits = 0
.param last_edge = 256
.param scan_bits = 16
.param t_stop = '(rst_cycles + last_edge + scan_bits + 1) * period'

.include $ROOT/spice/es_mod.spice
.include $ROOT/benches/mod_stimulus.spice
.include $ROOT/benches/scan_stimulus.spice

* a 50 mV input must not reach the loop in test mode
xmod inp inn vcm vrefp vrefn clk rst_n tmode bs vdd 0 es_mod
* the counter's input load on bs
cbs bs 0 5f
* differential probe, bench only
bx1 x1 0 v = v(xmod.x1p) - v(xmod.x1n)

* es_count's RTL between bridges: inputs read at vdd/2, 10 ps on every input.
* d_cosim's output delay (12 ns) is longer than the 10 ns step ceiling, so an
* output of the RTL never cuts back an accepted step: at 0.1 ns a cut step
* that the solver shortened again left ngspice behind Icarus ("time reversal",
* one mismatch sample of 20, doc/notes/bench-cosim-time-reversal.md). The
* outputs change 12.5 ns after the rising edge and are read a quarter period
* before the next one, 47 ns later
.model es_in  adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 10p fall_delay = 10p)
.model es_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 0.5n t_fall = 0.5n)
.model es_rtl d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/cosim/es_count.vvp"] delay = 12n
* ports in the module's order: its inputs, then its outputs
ain    [clk rst_n tmode bs scan_en scan_in] [d_clk d_rst_n d_tmode d_bs d_scan_en d_scan_in] es_in
acount [d_clk d_rst_n d_tmode d_bs d_scan_en d_scan_in] [d_scan_out d_done] es_rtl
aout   [d_scan_out d_done] [scan_out done] es_out

.save v(clk) v(bs) v(rst_n) v(x1) v(scan_en) v(scan_out) v(done)
.tran 1n {t_stop} 0 10n
* x1's mean in V over the counted window, the analog figure beside the count
.param t_first = '(rst_cycles + 1) * period'
.param t_last  = '(rst_cycles + last_edge) * period'
.meas tran x1_mean_v avg v(x1) from={t_first} to={t_last}

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an
* XSPICE device; xtrtol keeps the 7 of every other modulator deck, so es_mod
* is solved as there (at 1 a run took about twice the CPU time,
* doc/notes/bench-xspice-trtol.md)
set xtrtol=7
run
wrdata testmode_bits.txt v(clk) v(bs) v(rst_n) v(scan_en) v(scan_out) v(done)
* quit ends the batch run here: with .tran in the netlist, ngspice -b would run it again
quit
.endc
.end
