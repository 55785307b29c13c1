* electrum-sigma testmode: es_count counting one sample's bs, then its scan-out
* -----------------------------------------------------------------------------
* testmode_count.sp   es_count as the kit's standard cells, run by
*                     benches/testmode.tcl after benches/testmode.sp
* -----------------------------------------------------------------------------
* bs is the sample's es_mod record relayed: a source that switches in 0.5 ns
* at each time bs crossed mid-supply there (bs_relay.spice, written in the
* run's folder by measure/relay.py). Supply, clock, reset and test mode are
* those of benches/mod_stimulus.spice, so every edge falls where it fell in
* es_mod's run; the scan is benches/power.sp's.

.param rst_cycles = 30
.param window = 256
.param scan_bits = 16
.param t_stop = '(rst_cycles + window + scan_bits + 3) * period'

.include $ROOT/build/synth/es_count.spice
.include $ROOT/benches/scan_stimulus.spice
.include bs_relay.spice

* as in benches/mod_stimulus.spice
.param period = '1/12.6e6'
.param edge   = 0.5n
.param t_release = '(rst_cycles + 0.25) * period'
vsupply vdd    0 {vdd}
vclk    clk_s  0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
vrstn   rstn_s 0 pwl(0 0 {t_release} 0 {t_release + edge} {vdd})
vtm     tm_s   0 {vdd}
rclk    clk_s  clk   100
rrstn   rstn_s rst_n 100
rtm     tm_s   tmode 100
* the relayed bs through the same 100 ohm
rbs     bs_s   bs    100

xcount clk rst_n tmode bs scan_en scan_in scan_out done vdd 0 es_count

.save v(clk) v(bs) v(rst_n) v(scan_en) v(scan_out) v(done)
* chgtol 1e-16: most likely ngspice's default (1e-14 C) leaves the time-step
* error of the flip-flops' inner nodes, a few fF, unchecked, and the counter
* then went wrong under loose settings (wrong counts, done missing) and held
* only by the 2 ns ceiling; with 1e-16 it counted right at 2, 5 and 10 ns
* (doc/notes/counter-time-step.md). KLU, and bypass for the idle cells.
.tran 1n {t_stop} 0 5n
.options klu bypass=1 chgtol=1e-16

.control
run
wrdata count_bits.txt v(clk) v(bs) v(rst_n) v(scan_en) v(scan_out) v(done)
* quit ends the batch run here: with .tran in the netlist, ngspice -b would run it again
quit
.endc
.end
