# -----------------------------------------------------------------------------
# sine.tcl   the tone's record: transistors and the model through one post
# -----------------------------------------------------------------------------
# Run by signoff as a command bench at one corner. es_mod's record
# (benches/sine.sp) runs while the block simulations of the model bench set
# es_model's parameters at this corner; es_model then runs the same cycles of
# the same tone after the same reset, and both bit records go through the same
# sinc3 by 64 and three-parameter fit (measure.sine). The transistor record is
# also held to the loop's difference equations.

set root   [pwd]
source $root/benches/decks.tcl
decks::setup sine
namespace import decks::fail decks::figure decks::param
set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set vref   $env(SIGNOFF_VREF)
set python $decks::interpreter

# The deck is the record's one source: its input, tone, reset and length
set deck [decks::slurp $root/benches/sine.sp]
set vin        [param $deck vin benches/sine.sp]
set amplitude  [param $deck amp benches/sine.sp]
set tone_hz    [param $deck fin benches/sine.sp]
set rst_cycles [expr {int([param $deck rst_cycles benches/sine.sp])}]
set cycles     [expr {int([param $deck cycles benches/sine.sp])}]

# mod_stimulus.spice starts the tone as rst_n rises, a quarter period into
# cycle 0; the model decides each cycle as clk falls, half a period in
set period_ns     [expr {1e9 / 12.6e6}]
set tone_lead_ns  [expr {0.25 * $period_ns}]

# -----------------------------------------------------------------------------
# es_mod: the transistor record, in the background
# -----------------------------------------------------------------------------

# The record sets the bench's time, so the block simulations below run beside
# it rather than before it
set start [clock milliseconds]
decks::write sine [lindex [split $deck \n] 0] $deck
set record [decks::start sine]

# -----------------------------------------------------------------------------
# Block simulations and the model's parameters, as the model bench takes them
# -----------------------------------------------------------------------------

source $root/model/params.tcl
source $root/benches/blocks.tcl
# the comparator without mismatch: these transistors run without it
if {[catch {model::from_blocks nominal $dir $env(SIGNOFF_TEMP) $vref $python $env(SIGNOFF_CORNER)} found]} {
    fail $found
}
lassign $found figures params
set plusargs [model::plusargs $params]

decks::finish sine $record
puts "record_minutes = [format %.2f [expr {([clock milliseconds] - $start) / 60e3}]]"

# -----------------------------------------------------------------------------
# es_model: the same tone and reset with this corner's block parameters
# -----------------------------------------------------------------------------

if {[catch {exec iverilog -g2012 -o $dir/model.vvp $root/model/es_model.sv $root/model/tb_es_model.sv} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $dir/model.vvp +cycles=$cycles +reset_cycles=$rst_cycles \
        +vin=$vin +amplitude=$amplitude +tone_hz=[format %.12g $tone_hz] \
        +tone_lead_ns=[format %.9g $tone_lead_ns] +vref=$vref \
        +bits=$dir/model_bits.txt {*}$plusargs} model_log]} {
    fail "model: $model_log"
}
puts "model_x1_peak_v = [figure $model_log x1_peak_v]"
puts "model_x2_peak_v = [figure $model_log x2_peak_v]"

# -----------------------------------------------------------------------------
# One post for both records, and the loop equations on the transistors'
# -----------------------------------------------------------------------------

if {[catch {exec $python -m measure.sine $dir/sine_bits.txt $dir/model_bits.txt \
        --vdd $vdd --cycles $cycles --tone $tone_hz} report]} {
    fail "sine post: $report"
}
puts $report

if {[catch {exec $python -m measure.loopcheck $dir/sine_bits.txt --vdd $vdd --vin $vin \
        --vref $vref --cycles $cycles --amplitude $amplitude --tone $tone_hz} loop_report]} {
    fail "loop check: $loop_report"
}
puts $loop_report
