# -----------------------------------------------------------------------------
# steps.tcl   an integrator's step map against es_model's step function
# -----------------------------------------------------------------------------
# Run by signoff as the command bench int1_steps (argument int1) or
# int2_steps (int2), once a corner. The block simulations of the model bench
# set es_model's parameters at this corner, as the density and sine benches
# take them; then es_int1w, es_int2 and their loads (benches/steps.sp) run a
# planned sequence of u and DAC gates (measure.steps plan), the states at each
# decision go through es_model's int1_next and int2_next
# (model/tb_es_step.sv), and each step of the named integrator is held to the
# model's (measure.steps compare): the worst difference, the table of every
# step in the run folder, and the map's coverage, which fails the bench if a
# cell is empty. The map never feeds the model.

set root   [pwd]
source $root/benches/decks.tcl

set usage "usage: tclsh benches/steps.tcl int1|int2"
if {[llength $argv] != 1 || [lindex $argv 0] ni {int1 int2}} {
    puts stderr "steps: $usage"
    exit 1
}
set which      [lindex $argv 0]
set integrator [string index $which end]
decks::setup ${which}_steps {VDD VREF TEMP CORNER}
namespace import decks::fail decks::ngspice decks::figure decks::python
set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set vref   $env(SIGNOFF_VREF)
set python $decks::interpreter

# -----------------------------------------------------------------------------
# Block simulations and the model's parameters, as the model bench takes them
# -----------------------------------------------------------------------------

source $root/model/params.tcl
source $root/benches/blocks.tcl
# the comparator without mismatch, as the density bench's (es_model's step
# functions do not read it)
if {[catch {model::from_blocks nominal $dir $env(SIGNOFF_TEMP) $vref $python $env(SIGNOFF_CORNER)} found]} {
    fail $found
}
lassign $found figures params
set plusargs [model::plusargs $params]

# -----------------------------------------------------------------------------
# The plan: the block figures predict the states it aims at (the DAC steps'
# ratio to b1 vref, the drifts and the OTAs' gains); the states judged are
# the record's
# -----------------------------------------------------------------------------

# the mean of the two DAC steps over the nominal b1 vref (b1 = 1/3)
set ratio1 [expr {([dict get $figures int1_step_pos_mv] - [dict get $figures int1_step_neg_mv])
                  * 1e-3 / 2.0 / ($vref / 3.0)}]
# (as --name=value: argparse takes a value such as -1.2e-08 for an option)
set planned [python [list measure.steps plan --vref=$vref --vdd=$vdd \
    --plan=$dir/steps_plan.txt --stimulus=$dir/steps_stimulus.spice \
    --ratio1=$ratio1 --drift1=[expr {[dict get $figures int1_drift_mv] * 1e-3}] \
    --gain1-db=[dict get $figures ota1_gain_db] --b2=[dict get $params b2] \
    --drift2=[expr {[dict get $figures int2_drift_mv] * 1e-3}] \
    --gain2-db=[dict get $figures ota2_gain_db]] plan]
puts $planned

# -----------------------------------------------------------------------------
# The transistor record
# -----------------------------------------------------------------------------

set deck [decks::slurp $root/benches/steps.sp]
set start [clock milliseconds]
decks::write steps [lindex [split $deck \n] 0] $deck
ngspice steps
puts "record_minutes = [format %.2f [expr {([clock milliseconds] - $start) / 60e3}]]"

python [list measure.steps states $dir/steps.txt $dir/steps_plan.txt --vdd=$vdd \
    --out=$dir/steps_states.txt] states

# -----------------------------------------------------------------------------
# es_model's step functions on the record's states
# -----------------------------------------------------------------------------

if {[catch {exec iverilog -g2012 -o $dir/step.vvp $root/model/es_model.sv $root/model/tb_es_step.sv} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $dir/step.vvp +states=$dir/steps_states.txt +out=$dir/steps_model.txt \
        +vref=$vref {*}$plusargs} model_log]} {
    fail "model: $model_log"
}
decks::spit $dir/steps_model.log $model_log
set model_steps [figure $model_log steps]

# -----------------------------------------------------------------------------
# Transistor against model, step by step
# -----------------------------------------------------------------------------

puts [python [list measure.steps compare $dir/steps.txt $dir/steps_plan.txt \
    $dir/steps_model.txt --vdd=$vdd --vref=$vref --integrator=$integrator \
    --table=$dir/steps_table.txt] compare]
puts "model_steps = $model_steps"
