# -----------------------------------------------------------------------------
# density.tcl   DC ones count, transistors against the model
# -----------------------------------------------------------------------------
# Run by signoff as a command bench, once for each corner and vin. The block
# simulations of the model bench set es_model's parameters at this corner;
# then es_mod and the model run 256 cycles at the same input. The transistor
# record is also held to the loop's difference equations.

set root   [pwd]
source $root/benches/decks.tcl
decks::setup density
namespace import decks::fail decks::ngspice decks::figure
set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set vin    $env(SIGNOFF_VIN)
set vref   $env(SIGNOFF_VREF)
set python $decks::interpreter

set cycles       256
set rst_cycles   30
set probe_cycle  10

# OTA1 tail node, through its flattened name (the tail device is drawn, and
# an extracted device cannot be probed)
set tail_node {xmod.xint1.xi.xota.tail}

# -----------------------------------------------------------------------------
# Block simulations and the model's parameters, as the model bench takes them
# -----------------------------------------------------------------------------

source $root/model/params.tcl
source $root/benches/blocks.tcl
# the comparator without mismatch, as these transistors run
if {[catch {model::from_blocks nominal $dir $env(SIGNOFF_TEMP) $vref $python $env(SIGNOFF_CORNER)} found]} {
    fail $found
}
lassign $found figures params
set plusargs [model::plusargs $params]

# -----------------------------------------------------------------------------
# es_mod at this input
# -----------------------------------------------------------------------------

set body "* es_mod at a DC input
.param vin = $vin
.param amp = 0
.param fin = 1k
.param tmode_v = 0
.param rst_cycles = $rst_cycles
.param t_stop = '(rst_cycles + $cycles + 1.5) * period'
.param t_probe = '(rst_cycles + 0.25 + $probe_cycle + 0.125) * period'
.include \$ROOT/spice/es_mod.spice
.include \$ROOT/benches/mod_stimulus.spice
xmod inp inn vcm vrefp vrefn clk rst_n tmode bs vdd 0 es_mod
cbs bs 0 5f
bx1 x1 0 v = v(xmod.x1p) - v(xmod.x1n)
bx2 x2 0 v = v(xmod.x2p) - v(xmod.x2n)
btail tail_vsd 0 v = v(vdd) - v($tail_node)
.save v(clk) v(bs) v(rst_n) v(x1) v(x2) v(tail_vsd)
.tran 1n {t_stop} 0 10n
.meas tran x1_probe find v(x1) at={t_probe}
.meas tran tail_vsd_min min v(tail_vsd) from={t_release} to={t_release + $probe_cycle * period}
.control
run
wrdata density_bits.txt v(clk) v(bs) v(rst_n) v(x1) v(x2)
* quit ends the batch run here: with .tran in the netlist, ngspice -b would run it again
quit
.endc
.end
"
decks::write density_mod "* es_mod density run" $body
set log [ngspice density_mod]
set x1_transistor [figure $log x1_probe]
set tail_vsd_min [figure $log tail_vsd_min]
puts "ota1_tail_vsd_min_v = [format %.3f $tail_vsd_min]"
puts "x1_cycle10_mv = [format %.3f [expr {$x1_transistor * 1e3}]]"

if {[catch {exec $python -m measure.count transistor $dir/density_bits.txt --vdd $vdd --cycles $cycles --columns clk,bs,rst_n,x1,x2} ones_transistor]} {
    fail "transistor count: $ones_transistor"
}

# Loop equations, cycle by cycle
if {[catch {exec $python -m measure.loopcheck $dir/density_bits.txt --vdd $vdd --vin $vin --vref $vref --cycles $cycles} loop_report]} {
    fail "loop check: $loop_report"
}
puts $loop_report

# -----------------------------------------------------------------------------
# Model at the same corner and input
# -----------------------------------------------------------------------------

if {[catch {exec iverilog -g2012 -o $dir/model.vvp $root/model/es_model.sv $root/model/tb_es_model.sv} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $dir/model.vvp +cycles=$cycles +vin=$vin +vref=$vref \
        +probe_cycle=$probe_cycle +bits=$dir/model_bits.txt {*}$plusargs} model_log]} {
    fail "model: $model_log"
}
set x1_model [figure $model_log x1_probe_v]
puts "x1_cycle10_model_mv = [format %.3f [expr {$x1_model * 1e3}]]"
puts "x1_cycle10_error_mv = [format %.3f [expr {abs($x1_transistor - $x1_model) * 1e3}]]"

if {[catch {exec $python -m measure.count model $dir/model_bits.txt --cycles $cycles} ones_model]} {
    fail "model count: $ones_model"
}

puts "ones_transistors = $ones_transistor"
puts "ones_model = $ones_model"
puts "error_counts = [expr {abs($ones_transistor - $ones_model)}]"
