# -----------------------------------------------------------------------------
# int1_tone.tcl   the first integrator's in-band step error on the transistors
# -----------------------------------------------------------------------------
# Run by signoff as a command bench at each corner. The loop passes an error
# of the first integrator's step to the bitstream unshaped, as if it were in
# the input, so its harmonics in band add to the model's noise and spurs.
# This bench measures them on es_mod's transistors and sets them beside
# es_model at the same corner:
#   1. the model bench's block simulations and es_model over 2^18 + 1024
#      cycles of the 0.4 V, 3.797 kHz tone: the sndr and sfdr rows' figures;
#   2. es_mod (benches/int1_tone.sp) over 1024 cycles of a 0.4 V tone of one
#      period, x1 read at each decision;
#   3. measure.int1tone: each cycle's step error referred to the input,
#      (x1[n+1] - x1[n]) / b - (u[n] - v[n] vref), its harmonics 2 to 6 (those
#      of 3.797 kHz that lie in the 24 kHz band) by a plain DFT, and SNDR and
#      SFDR with them added to the model's.

set root   [pwd]
source $root/benches/decks.tcl
decks::setup int1_tone {VDD VREF TEMP CORNER}
namespace import decks::fail decks::ngspice decks::figure decks::param decks::python
set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set vref   $env(SIGNOFF_VREF)
set python $decks::interpreter

# the model bench's tone (benches/model.tcl) and the specification's band
set clock_hz   12.6e6
set points     262144
set settle     1024
set tone_bin   79
set model_amp  0.4
set band_hz    24e3

# The deck is the record's one source: its tone, reset and length
set deck [decks::slurp $root/benches/int1_tone.sp]
set amplitude [param $deck amp benches/int1_tone.sp]
set tone_hz   [param $deck fin benches/int1_tone.sp]
set cycles    [expr {int([param $deck cycles benches/int1_tone.sp])}]

# -----------------------------------------------------------------------------
# 1. Block simulations and es_model, as the model bench runs them
# -----------------------------------------------------------------------------

source $root/model/params.tcl
source $root/benches/blocks.tcl
# the comparator as the kit's mismatch draw at the corner's seed, as the
# model bench takes it, so that the model's figures are the sndr row's
if {[catch {model::from_blocks draw $dir $env(SIGNOFF_TEMP) $vref $python $env(SIGNOFF_CORNER)} found]} {
    fail $found
}
lassign $found figures params
set plusargs [model::plusargs $params]
set model_tone_hz [expr {$tone_bin * $clock_hz / $points}]
if {[catch {exec iverilog -g2012 -o $dir/model.vvp $root/model/es_model.sv $root/model/tb_es_model.sv} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $dir/model.vvp +cycles=[expr {$points + $settle}] +amplitude=$model_amp \
        +tone_hz=$model_tone_hz +vref=$vref +bits=$dir/model_bits.txt {*}$plusargs} model_log]} {
    fail "es_model: $model_log"
}
set spectrum [python [list measure.bitstream $dir/model_bits.txt --points $points \
        --tone-bin $tone_bin] "model spectrum"]
set model_sndr [figure $spectrum sndr_db]
set model_sfdr [figure $spectrum sfdr_db]

# -----------------------------------------------------------------------------
# 2. es_mod: the transistor record
# -----------------------------------------------------------------------------

set start [clock milliseconds]
decks::write int1_tone [lindex [split $deck \n] 0] $deck
ngspice int1_tone
puts "record_minutes = [format %.2f [expr {([clock milliseconds] - $start) / 60e3}]]"

# -----------------------------------------------------------------------------
# 3. The step error's harmonics beside the model
# -----------------------------------------------------------------------------

puts [python [list measure.int1tone $dir/int1_tone_bits.txt --vdd $vdd --vref $vref \
        --cycles $cycles --amplitude $amplitude --tone $tone_hz \
        --model-sndr $model_sndr --model-sfdr $model_sfdr \
        --model-tone $model_tone_hz --band $band_hz] "int1_tone post"]
