* electrum-sigma int1_tone: 1024 cycles of a 0.4 V tone of one period on es_mod
* -----------------------------------------------------------------------------
* int1_tone.sp   transistor record for the first integrator's in-band step
*                error, written and run by benches/int1_tone.tcl, which reads
*                amp, fin, rst_cycles and cycles from the .param lines below
* -----------------------------------------------------------------------------
* The tone is exactly one period over the record (fs / 1024, 12.30 kHz), so a
* plain DFT of each cycle's step error puts the tone's k-th harmonic in bin k
* with no window. Its third harmonic (36.9 kHz) lies outside the band; the
* step error is a function of each cycle's charge on Cs1, so its harmonics in
* dBc are those of the 3.797 kHz tone, whose harmonics 2 to 6 lie in band.

.param vin = 0
.param amp = 0.4
.param fin = '12.6e6 / 1024'
.param tmode_v = 0
.param rst_cycles = 32
.param cycles = 1024
.param t_stop = '(rst_cycles + cycles + 1.5) * period'

.include $ROOT/spice/es_mod.spice
.include $ROOT/benches/mod_stimulus.spice

xmod inp inn vcm vrefp vrefn clk rst_n tmode bs vdd 0 es_mod
* counter flip-flop input estimate
cbs bs 0 5f
* differential probe, bench only
bx1 x1 0 v = v(xmod.x1p) - v(xmod.x1n)

.save v(clk) v(bs) v(rst_n) v(x1)
.tran 1n {t_stop} 0 10n
* no device bypass, as in the sine record (doc/notes/sine-second-harmonic.md),
* and the configuration's chgtol of 1e-16 C back over mod_stimulus.spice's
* 1e-15: these harmonics are microvolts of each step, and at 1e-15 the third
* read -85.70 dBc at ss_cold against -82.87 (doc/notes/ci-record-chgtol.md)
.options bypass=0 chgtol=1e-16

.control
run
wrdata int1_tone_bits.txt v(clk) v(bs) v(rst_n) v(x1)
* quit ends the batch run here: with .tran in the netlist, ngspice -b would run it again
quit
.endc
.end
