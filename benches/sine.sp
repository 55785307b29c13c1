* electrum-sigma sine: 4096 cycles of the 0.4 V, 3.797 kHz tone on es_mod
* -----------------------------------------------------------------------------
* sine.sp   transistor record for the sinc3 and sine-fit SINAD, written and
*           run by benches/sine.tcl, which reads vin, amp, fin, rst_cycles
*           and cycles from the .param lines below for the model's run
* -----------------------------------------------------------------------------

.param vin = 0
.param amp = 0.4
.param fin = '79 * 12.6e6 / 262144'
.param tmode_v = 0
.param rst_cycles = 30
.param cycles = 4096
.param t_stop = '(rst_cycles + cycles + 1.5) * period'

.include $ROOT/spice/es_mod.spice
.include $ROOT/benches/mod_stimulus.spice

xmod inp inn vcm vrefp vrefn clk rst_n tmode bs vdd 0 es_mod
* counter flip-flop input estimate
cbs bs 0 5f
* differential probes, bench only
bx1 x1 0 v = v(xmod.x1p) - v(xmod.x1n)
bx2 x2 0 v = v(xmod.x2p) - v(xmod.x2n)

.save v(clk) v(bs) v(rst_n) v(x1) v(x2)
.tran 1n {t_stop} 0 10n
* Device bypass: a 500-cycle record of this deck at tt (chgtol 1e-16, one
* thread) took 427 s of CPU with it and 524 s without, both with no cycle
* off the loop equations (worst x1 step error 1.26 and 0.95 mV); kept while
* the whole record's loop check shows no lost step
.options bypass=1

.control
run
wrdata sine_bits.txt v(clk) v(bs) v(rst_n) v(x1) v(x2)
* quit ends the batch run here: with .tran in the netlist, ngspice -b would run it again
quit
.endc
.end
