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
* No device bypass. With bypass, a device whose terminals moved less than
* the tolerance keeps its last currents and charges: no step of the record
* is lost, but with es_ota1 and es_sc1 extracted each first-integrator step
* erred by an even-order term (589 uV/V^2 of the tone against 26 on the
* schematic) and the record's SINAD fell 5 dB; without it that term reads
* -26 uV/V^2 (doc/notes/sine-second-harmonic.md). Cost: about 1.25 x the
* CPU time (a 500-cycle record: 524 s against 427 s). The configuration's
* reltol of 1e-3 stays: at 2e-3 the record lost two steps and two decisions
* and read 48 dB (doc/notes/ci-record-chgtol.md)
.options bypass=0

.control
run
wrdata sine_bits.txt v(clk) v(bs) v(rst_n) v(x1) v(x2)
* quit ends the batch run here: with .tran in the netlist, ngspice -b would run it again
quit
.endc
.end
