# -----------------------------------------------------------------------------
# model.tcl   behavioural model with block parameters, SNDR and SFDR
# -----------------------------------------------------------------------------
# Run by signoff at each corner: the block simulations of benches/blocks.tcl
# set the parameters of es_model, which then runs 2^18 + 1024 cycles of the
# coherent 3.797 kHz, 0.4 V tone. Outside signoff, `tclsh benches/model.tcl
# --params FILE` runs the model from a parameter file alone (into build/model
# unless --dir is given). --amplitude V sets the tone's peak differential
# amplitude (default 0.4 V), as the dynamic-range sweep does (benches/levels.tcl).

set root   [pwd]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

set clock_hz   12.6e6
set points     262144
set settle     1024
set tone_bin   79
set amplitude  0.4

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

source $root/model/params.tcl

# -----------------------------------------------------------------------------
# Parameters: from a file, or from block simulations at this corner
# -----------------------------------------------------------------------------

set usage "usage: tclsh benches/model.tcl ?--params FILE? ?--dir FOLDER? ?--amplitude V?"
set params_file ""
set dir [file join $root build model]
if {[llength $argv] % 2} {
    fail $usage
}
foreach {option value} $argv {
    switch -- $option {
        --params    { set params_file $value }
        --dir       { set dir $value }
        --amplitude {
            if {![string is double -strict $value] || $value < 0} {
                fail "--amplitude $value is not a peak amplitude in V"
            }
            set amplitude $value
        }
        default     { fail $usage }
    }
}

if {$params_file ne ""} {
    file mkdir $dir
    set vref 0.6
    if {[catch {model::read_params $params_file} params]} {
        fail $params
    }
    set origin "from $params_file"
} else {
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VREF SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            fail "$name is not set: run under signoff, or give --params FILE"
        }
    }
    set dir  $env(SIGNOFF_DIR)
    set vref $env(SIGNOFF_VREF)
    source $root/benches/blocks.tcl
    # the comparator as the kit's mismatch draw at the corner's seed
    if {[catch {blocks::run draw} figures]} {
        fail "block simulations: $figures"
    }
    if {[catch {model::params $figures $env(SIGNOFF_TEMP) $vref $python} params]} {
        fail $params
    }
    set origin "from block simulations at $env(SIGNOFF_CORNER)"
}
model::write_params $dir/model.params $params "es_model parameters $origin"

# -----------------------------------------------------------------------------
# The model over 2^18 + 1024 cycles
# -----------------------------------------------------------------------------

set plusargs [model::plusargs $params]
set tone_hz [expr {$tone_bin * $clock_hz / $points}]

if {[catch {exec iverilog -g2012 -o $dir/model.vvp $root/model/es_model.sv $root/model/tb_es_model.sv} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $dir/model.vvp +cycles=[expr {$points + $settle}] +amplitude=$amplitude \
        +tone_hz=$tone_hz +vref=$vref +bits=$dir/model_bits.txt {*}$plusargs} model_log]} {
    fail "es_model: $model_log"
}
if {[catch {exec $python -m measure.bitstream $dir/model_bits.txt --points $points \
        --tone-bin $tone_bin --spectrum $dir/model_spectrum.txt} spectrum]} {
    fail "spectrum: $spectrum"
}

# -----------------------------------------------------------------------------
# Figures and every parameter used
# -----------------------------------------------------------------------------

puts "# es_model parameters $origin (noise terms are estimates from .noise and kT/C)"
dict for {key value} $params {
    puts [format "%s = %s" $key $value]
}
foreach line [split $model_log \n] {
    if {[regexp {^(x1_peak_v|x2_peak_v|y_peak_v) = } $line]} {
        puts $line
    }
}
puts $spectrum
