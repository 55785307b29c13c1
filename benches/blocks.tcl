# -----------------------------------------------------------------------------
# blocks.tcl   block simulations that parameterise the behavioural model
# -----------------------------------------------------------------------------
# Sourced by a command bench, which signoff runs in the project root with the
# SIGNOFF_ variables of one corner set. blocks::run runs every deck of
# benches/blocks/ in $SIGNOFF_DIR, prints each figure as name = value and
# returns them as a dict. Any failure is a Tcl error naming its cause.

namespace eval blocks {
    variable root        [pwd]
    variable period      [expr {1 / 12.6e6}]

    # integrator records: reset cycles (even, so dp falls on even cycles
    # after release) and cycles after release, the last one the large step.
    # The steps and drift are read from skip_cycles after release up to the
    # cycle before the input's edge: the next one moves by 0.45 mV more
    # (int1 at tt), which a window through it took for drift. Read so, 24
    # cycles and 14 give the same drift within 0.5% at tt (-0.347 and
    # -0.348 mV a cycle; -0.367 with the edge's cycle in)
    variable rst_cycles  10
    variable run_cycles  14
    variable skip_cycles 2
    variable b1          [expr {1.0 / 3}]
    # every state is read at the decision instant, the end of p1 (clk falls
    # half a period into the cycle): there the comparator decides and es_int2
    # and the summer take x1
    variable decision_phase 0.5
    # p1 held after the large step: half a period after the decision instant
    # shows what p1 had left there, and the rest of the hold keeps the record's
    # end clear of it. With the hold and the summing nodes saved, int1_step.sp
    # took 17.9 s at tt against 17.1 s before, int2_step.sp 6.7 s against 6.6
    variable hold_cycles 3
    # es_int2's large step: x1 sampled at 0.3 V, the largest x1 of the loop
    variable x1_step     0.3
    # es_int1's large step: u sampled at 0.4 V with the DAC at -vref, 1.0 V of
    # charge; x1 at its decision gives the readout of the sampled input
    variable u_step      0.4
    # es_int2 driven by OTA1 (int2_driven.sp): the first input sample, which
    # starts x1 alternating -0.1, +0.1 V (b1 (u_first - vref) = -0.1 V)
    variable u_first     0.3

    # comparator ramps: {center span cycles} in volts of y
    variable fine_ramp   {0 4e-3 20}
    variable coarse_ramp {0 0.2 20}
    variable spread_ramp {0 0.36 16}
    variable wide_ramp   {0 1.2 16}
    # cycles of each half of the triangle centred on a mismatch draw's
    # threshold (four steps of the ramp that found it: 7.5 mV of y a cycle)
    variable draw_ramp_cycles 12

    # the comparator decks' step ceiling: the configuration's chgtol (1e-16 C)
    # sets the steps through the regeneration, as in the modulator decks.
    # Against 0.5 ns at tt the fine ramp read -1.0 against -0.9 mV offset
    # and 0 against 0.1 mV hysteresis (its resolution is 0.2 mV), in 12.7 s
    # of CPU against 16.8
    variable max_step    10n

    # first seed of the comparator's mismatch spread (make cmp_spread)
    variable spread_seed 1000

    # white-noise search band (Hz)
    variable white_band  {1e4 1e8}

    # design-point checks that failed in a deck run unchecked, printed by run
    variable notes       {}

    # each deck's wall time (s), printed by run
    variable times       {}
}

# -----------------------------------------------------------------------------
# Set-up and running
# -----------------------------------------------------------------------------

proc blocks::fail {message} {
    return -code error "blocks: $message"
}

proc blocks::environment {} {
    variable settings
    # signoff sets SIGNOFF_SEED on mismatch samples only: at a corner the
    # comparator's spread starts from the fixed seed above
    if {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""} {
        dict set settings seed $::blocks::spread_seed
    }
    foreach name {DIR HEADER NETLIST VDD VREF VCM CORNER} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            fail "SIGNOFF_$name is not set"
        }
        dict set settings [string tolower $name] $::env(SIGNOFF_$name)
    }
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        dict set settings seed $::env(SIGNOFF_SEED)
    }
    foreach path [list [dict get $settings header] [dict get $settings netlist]] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }
    if {![file isdirectory [dict get $settings dir]]} {
        fail "no run folder [dict get $settings dir]"
    }
    # ngspice starts with signoff's own start-up file (one thread, the kit's
    # compatibility mode), found through SPICE_USERINIT_DIR
    if {![info exists ::env(SPICE_USERINIT_DIR)]
            || ![file readable $::env(SPICE_USERINIT_DIR)/.spiceinit]} {
        fail "signoff's ngspice start-up file (SPICE_USERINIT_DIR/.spiceinit) is missing"
    }
    set python python3
    if {[info exists ::env(PYTHON)]} {
        set python $::env(PYTHON)
    }
    dict set settings python $python
}

proc blocks::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc blocks::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A deck from a body in benches/blocks: its title, the header, the cells,
# the parameters, then the body without its title line. {$ROOT} is the
# project's root and {$NAME} the run's name (its deck, log and records).
proc blocks::deck {body name {parameters {}} {header ""}} {
    variable root
    variable settings
    if {$header eq ""} {
        set header [dict get $settings header]
    }
    set lines [split [slurp $root/benches/blocks/$body.sp] \n]
    set text "[lindex $lines 0]\n.include $header\n.include [dict get $settings netlist]\n"
    dict for {key value} $parameters {
        append text ".param $key = $value\n"
    }
    append text [string map [list {$ROOT} $root {$NAME} $name] [join [lrange $lines 1 end] \n]]
    spit [dict get $settings dir]/$name.sp $text
}

# A deck's failed operating point check is fatal, unless the deck prints its
# figures as found or the caller runs it unchecked (0): then it is a note
proc blocks::ngspice {name {checked 1}} {
    variable settings
    variable notes
    variable times
    set dir [dict get $settings dir]
    set started [clock milliseconds]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b $name.sp" >& $dir/$name.log}]} {
        fail "ngspice failed on $name.sp: see $dir/$name.log"
    }
    lappend times $name [expr {([clock milliseconds] - $started) / 1e3}]
    set log [slurp $dir/$name.log]
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        fail "$name.sp: $line"
    }
    if {[regexp -line {^operating point check failed.*$} $log line]} {
        if {$checked && ![string match "*figures as found" $line]} {
            fail "$name.sp: $line"
        }
        lappend notes "$name.sp: [regsub {: no figures$} $line {: figures as found}]"
    }
    return $log
}

# name = value lines of a text, as a dict of numbers; every name asked for
# must be there
proc blocks::figures {text names source} {
    set found {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
                || ![string is double -strict $value]} {
            fail "$source gave no figure $name"
        }
        dict set found $name $value
    }
    return $found
}

proc blocks::measure {arguments} {
    variable settings
    variable root
    set command [list [dict get $settings python] -m {*}$arguments]
    if {[catch {exec sh -c "cd '$root' && exec \"\$@\"" sh {*}$command} output]} {
        fail "[lindex $arguments 0] [lindex $arguments 1]: $output"
    }
    return $output
}

# The seed that signoff gives the corner (or the sample) in its header
proc blocks::header_seed {} {
    variable settings
    set text [slurp [dict get $settings header]]
    if {[regexp -all -line {^\.options?\s.*\mseed\s*=\s*\d+} $text] != 1
            || ![regexp -line {^\.options?\s.*\mseed\s*=\s*(\d+)} $text -> seed]} {
        fail "the header holds no one seed option"
    }
    return $seed
}

# The header with the kit's mismatch switch on and its own seed
proc blocks::mismatch_header {seed} {
    variable settings
    set text [slurp [dict get $settings header]]
    set switched [regsub -line {^(\.param\s+MC_MM_SWITCH\s*=\s*)0\s*$} $text {\11} text]
    set seeded [regsub -line {^(\.options?\s.*\mseed\s*=\s*)\d+} $text "\\1$seed" text]
    if {$switched != 1 || $seeded != 1} {
        fail "the header holds no MC_MM_SWITCH = 0 or no seed option to set"
    }
    set path [dict get $settings dir]/header_seed$seed.spice
    spit $path $text
    return $path
}

# -----------------------------------------------------------------------------
# Block simulations
# -----------------------------------------------------------------------------

proc blocks::noise {} {
    variable settings
    variable white_band
    set dir [dict get $settings dir]
    set result {}
    foreach ota {1 2} {
        deck ota${ota}_noise ota${ota}_noise
        figures [ngspice ota${ota}_noise] [list ota${ota}_noise_points] ota${ota}_noise.sp
        set table $dir/ota${ota}_noise_density.txt
        set found [figures [measure [list measure.blocks noise $table \
            --low [lindex $white_band 0] --high [lindex $white_band 1]]] {white_nv white_hz} noise]
        dict set result ota${ota}_noise_file $table
        dict set result ota${ota}_white_nv [dict get $found white_nv]
        dict set result ota${ota}_white_hz [dict get $found white_hz]
    }
    return $result
}

proc blocks::closed_loop {} {
    variable settings
    set dir [dict get $settings dir]
    set result {}
    foreach ota {1 2} {
        deck ota${ota}_closed ota${ota}_closed
        figures [ngspice ota${ota}_closed] [list ota${ota}_closed_points] ota${ota}_closed.sp
        set found [figures [measure [list measure.blocks closed $dir/ota${ota}_closed_transfer.txt]] \
            {noise_gain f3db_mhz tau_ns nbw_mhz} closed]
        dict set result tau${ota}_ns [dict get $found tau_ns]
        dict set result nbw${ota}_mhz [dict get $found nbw_mhz]
        dict set result f3db${ota}_mhz [dict get $found f3db_mhz]
        dict set result noise_gain${ota} [dict get $found noise_gain]
    }
    return $result
}

# First cycle and count of the alternating steps in an integrator record:
# from skip_cycles after release to the last cycle sampled before the input's
# edge (three quarters into cycle rst_cycles + run_cycles - 2). The steps
# between them are the integrating phases of the first count - 1 cycles.
proc blocks::step_window {} {
    variable rst_cycles
    variable run_cycles
    variable skip_cycles
    set first [expr {$rst_cycles + $skip_cycles}]
    set count [expr {$run_cycles - $skip_cycles - 1}]
    if {$count < 5} {
        fail "the step window holds $count cycles: four steps need 5"
    }
    return [list $first $count]
}

# Kick, window, noise gain and tail time constant of an integrator's phases
# (means over count cycles from first), and the step into the held cycle
# with what its p1 had left at the decision instant (measure.blocks transfer);
# nominal is the step of those phases' charge with the design's capacitances,
# which the kick is taken over
proc blocks::transfer {record first count nominal} {
    variable settings
    variable period
    variable rst_cycles
    variable run_cycles
    variable decision_phase
    return [figures [measure [list measure.blocks transfer $record --vdd [dict get $settings vdd] \
        --period $period --first $first --count $count --phase $decision_phase \
        --held [expr {$rst_cycles + $run_cycles}] --nominal $nominal]] \
        {kick window_ns noise_gain tail_tau_ns held_step_mv left_mv} transfer]
}

proc blocks::integrators {} {
    variable settings
    variable period
    variable rst_cycles
    variable run_cycles
    variable skip_cycles
    variable b1
    variable decision_phase
    variable hold_cycles
    variable x1_step
    variable u_step
    variable u_first
    if {$rst_cycles % 2} {
        fail "rst_cycles must be even"
    }
    set dir [dict get $settings dir]
    set vdd [dict get $settings vdd]
    set parameters [dict create rst_cycles $rst_cycles run_cycles $run_cycles \
        hold_cycles $hold_cycles]
    lassign [step_window] first count
    set nominal [expr {$b1 * [dict get $settings vref]}]
    set result {}

    deck int1_step int1_step [dict merge $parameters [dict create u_step $u_step]]
    ngspice int1_step
    set found [figures [measure [list measure.blocks step $dir/int1_step.txt --vdd $vdd]] \
        {step_mv slew_v_per_us settle_ns last_2ns_uv} step]
    dict set result slew1_v_per_us [dict get $found slew_v_per_us]
    dict set result settle1_ns [dict get $found settle_ns]
    dict set result settle1_last_2ns_uv [dict get $found last_2ns_uv]
    dict set result step1_large_mv [dict get $found step_mv]
    set found [figures [measure [list measure.blocks integrator $dir/int1_step.txt \
        --period $period --first $first --count $count --phase $decision_phase \
        --alternate $nominal --gain $b1 --release $rst_cycles --readout $u_step]] \
        {step_pos_mv step_neg_mv drift_mv offset_mv release_mv readout_mv_per_v large_from_mv} \
        integrator]
    dict for {name value} $found {
        dict set result int1_$name $value
    }
    # the alternating steps' phases, all wholly before the input's edge
    set found [transfer $dir/int1_step.txt $first [expr {$count - 1}] $nominal]
    dict for {name value} $found {
        dict set result int1_$name $value
    }

    deck int2_step int2_step [dict merge $parameters [dict create x1_step $x1_step]]
    ngspice int2_step
    set found [figures [measure [list measure.blocks step $dir/int2_step.txt --vdd $vdd]] \
        {step_mv slew_v_per_us settle_ns} step]
    dict set result slew2_v_per_us [dict get $found slew_v_per_us]
    dict set result settle2_ns [dict get $found settle_ns]
    set found [figures [measure [list measure.blocks integrator $dir/int2_step.txt \
        --period $period --first $first --count $count --phase $decision_phase]] \
        {drift_mv offset_mv} integrator]
    dict for {name value} $found {
        dict set result int2_$name $value
    }
    # the large step alone (x1 is zero in every other cycle); Cs2 = Cf2 by
    # design, so its nominal step is x1 itself
    set found [transfer $dir/int2_step.txt [expr {$rst_cycles + $run_cycles - 1}] 1 $x1_step]
    dict for {name value} $found {
        dict set result int2_$name $value
    }
    dict set result int2_input_mv [expr {$x1_step * 1e3}]
    dict set result int1_input_mv [expr {$u_step * 1e3}]

    # es_int2 with x1 from OTA1 alternating about zero: its gain and offset
    # as the loop has them (es_model's b2 and vos2, model/params.tcl)
    deck int2_driven int2_driven [dict create rst_cycles $rst_cycles run_cycles $run_cycles \
        u_first $u_first]
    ngspice int2_driven
    set found [figures [measure [list measure.blocks driven $dir/int2_driven.txt \
        --period $period --first $first --count [expr {$count + 1}] --phase $decision_phase]] \
        {x1_pos_mv x2_pos_mv step_pos_mv x1_neg_mv x2_neg_mv step_neg_mv} driven]
    dict for {name value} $found {
        dict set result int2_driven_$name $value
    }
    return $result
}

# One triangle through summer and comparator; a threshold outside the ramp
# is an error
proc blocks::comparator_ramp {name ramp header} {
    variable settings
    variable period
    variable max_step
    lassign $ramp center span cycles
    deck cmp_offset $name [dict create ramp_center $center ramp_span $span ramp_cycles $cycles \
        ramp_halves 2 max_step $max_step] $header
    ngspice $name
    return [figures [measure [list measure.blocks comparator [dict get $settings dir]/$name.txt \
        --vdd [dict get $settings vdd] --period $period --first 3 --cycles $cycles]] \
        {cmp_offset_mv cmp_hysteresis_mv} comparator]
}

# The threshold after a 0 on the rising half of a ramp alone (mV); a
# threshold outside it is looked for again on the wide ramp. Returns the
# threshold and the ramp that found it.
proc blocks::rising_threshold {name header} {
    variable settings
    variable period
    variable max_step
    variable spread_ramp
    variable wide_ramp
    set dir [dict get $settings dir]
    foreach ramp [list $spread_ramp $wide_ramp] {
        lassign $ramp center span cycles
        deck cmp_offset $name [dict create ramp_center $center ramp_span $span \
            ramp_cycles $cycles ramp_halves 1 max_step $max_step] $header
        ngspice $name
        if {![catch {measure [list measure.blocks threshold $dir/$name.txt \
                --vdd [dict get $settings vdd] --period $period --first 3 --cycles $cycles]} \
                output]} {
            set found [figures $output {cmp_threshold_mv} threshold]
            return [list [dict get $found cmp_threshold_mv] $ramp]
        }
        if {![outside_ramp $output]} {
            return -code error $output
        }
    }
    fail "$name: the threshold lies outside the wide ramp too"
}

# A ramp whose bits do not open and close on its two values: the threshold
# lies outside it (any other failure is an error)
proc blocks::outside_ramp {message} {
    return [string match "*do not start at*" $message]
}

# Offset and hysteresis of the comparator without mismatch (the density
# bench's transistors run without it)
proc blocks::comparator {} {
    variable fine_ramp
    variable coarse_ramp
    # fine ramp about zero first; when the threshold lies outside it, a
    # coarse ramp finds it and a ramp five times finer is centred on it
    if {[catch {comparator_ramp cmp_fine $fine_ramp ""} found]} {
        if {![outside_ramp $found]} {
            return -code error $found
        }
        set coarse [comparator_ramp cmp_coarse $coarse_ramp ""]
        lassign $coarse_ramp center span cycles
        set step [expr {$span / $cycles}]
        set ramp [list [expr {[dict get $coarse cmp_offset_mv] * 1e-3}] [expr {4 * $step}] $cycles]
        # where the decisions dither over more than the fine ramp (+-20 mV of
        # y at ff_hot), the coarse ramp's threshold stands, at its resolution
        if {[catch {comparator_ramp cmp_centred $ramp ""} found]} {
            if {![outside_ramp $found]} {
                return -code error $found
            }
            set found $coarse
            set ramp $coarse_ramp
        }
    } else {
        set ramp $fine_ramp
    }
    lassign $ramp center span cycles
    dict set found cmp_resolution_mv [format %.4g [expr {$span / $cycles * 1e3}]]
    return $found
}

# Offset and hysteresis of the kit's mismatch draw at the seed of the
# corner's header (the model bench's comparator). A draw's threshold lies
# tens of mV out (67.5 mV of y at tt for seed 1): the rising half of the
# spread's ramp finds it, then a triangle four of its steps wide, centred on
# it, gives offset and hysteresis
proc blocks::comparator_draw {} {
    variable draw_ramp_cycles
    set seed [header_seed]
    set header [mismatch_header $seed]
    lassign [rising_threshold cmp_draw_search $header] threshold search
    lassign $search center span cycles
    set span [expr {4 * $span / $cycles}]
    set cycles $draw_ramp_cycles
    set found [comparator_ramp cmp_draw [list [expr {$threshold * 1e-3}] $span $cycles] $header]
    dict set found cmp_resolution_mv [format %.4g [expr {$span / $cycles * 1e3}]]
    dict set found cmp_draw_seed $seed
    return $found
}

# Thresholds of samples mismatch draws, one run each: a deck of sixteen
# copies runs far longer, as every copy's regeneration refines the common
# time step. Each threshold is taken after a 0, less the nominal hysteresis.
proc blocks::comparator_spread {samples hysteresis_mv} {
    variable settings
    variable period
    variable spread_ramp
    variable wide_ramp
    set dir [dict get $settings dir]
    set cycles [lindex $spread_ramp 2]
    set records {}
    set names {cmp_mean_mv cmp_sigma_mv}
    set widened 0
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set seed [expr {[dict get $settings seed] + $sample}]
        set name cmp_sample[format %02d $sample]
        set header [mismatch_header $seed]
        # a threshold outside the ramp is looked for again on a wider one
        foreach ramp [list $spread_ramp $wide_ramp] {
            lassign $ramp center span
            deck cmp_offset $name [dict create ramp_center $center ramp_span $span \
                ramp_cycles $cycles ramp_halves 1 max_step $::blocks::max_step] $header
            ngspice $name
            if {![catch {measure [list measure.blocks threshold $dir/$name.txt \
                    --vdd [dict get $settings vdd] --period $period --first 3 --cycles $cycles]} \
                    message]} {
                break
            }
            if {![outside_ramp $message]} {
                return -code error $message
            }
            incr widened
        }
        lappend records $dir/$name.txt
        lappend names cmp_draw_[format %02d $sample]_mv
    }
    set found [figures [measure [list measure.blocks spread {*}$records \
        --vdd [dict get $settings vdd] --period $period --first 3 --cycles $cycles \
        --hysteresis=[expr {$hysteresis_mv * 1e-3}]]] $names spread]
    set draws {}
    foreach name [lrange $names 2 end] {
        lappend draws [dict get $found $name]
    }
    return [dict create cmp_sigma_mv [dict get $found cmp_sigma_mv] \
        cmp_mean_mv [dict get $found cmp_mean_mv] cmp_draws_mv $draws cmp_wide_samples $widened \
        cmp_spread_resolution_mv [format %.4g [expr {[lindex $spread_ramp 1] / $cycles * 1e3}]]]
}

# Open-loop DC gain of each OTA into its integrating load, worst of rest and
# +-0.35 V out (the ota1_ac row's own deck for OTA1; its gain as found, since
# the model takes OTA1 as it is even off its design point, which is noted)
proc blocks::gains {} {
    set result {}
    deck ../ota1_ac ota1_ac
    dict set result ota1_gain_db \
        [dict get [figures [ngspice ota1_ac 0] {found_gain_db} ota1_ac.sp] found_gain_db]
    deck ota2_ac ota2_ac
    dict set result ota2_gain_db \
        [dict get [figures [ngspice ota2_ac] {found_gain_db} ota2_ac.sp] found_gain_db]
    return $result
}

proc blocks::capacitors {} {
    variable settings
    set names {}
    foreach branch {cs1 cf1 cs2 cf2 sum_u sum_x1 sum_x2} {
        lappend names ${branch}_ff ${branch}_p_ff ${branch}_n_ff
    }
    return [figures [measure [list measure.caps [dict get $settings netlist] \
        [dict get $settings header]]] $names capacitors]
}

# -----------------------------------------------------------------------------
# Every block simulation at this corner
# -----------------------------------------------------------------------------

# comparator: nominal (no mismatch, as es_mod runs in the density bench) or
# draw (the kit's mismatch draw at the corner's seed, the model bench's)
proc blocks::run {{comparator nominal}} {
    variable settings
    variable notes
    variable times
    set notes {}
    set times {}
    switch -- $comparator {
        nominal { set procedure comparator }
        draw    { set procedure comparator_draw }
        default { fail "blocks::run takes nominal or draw, not $comparator" }
    }
    environment
    set started [clock milliseconds]
    set result [capacitors]
    set result [dict merge $result [gains] [noise] [closed_loop] [integrators] [$procedure]]
    dict set result blocks_seconds [format %.1f [expr {([clock milliseconds] - $started) / 1e3}]]
    dict for {name value} $result {
        if {[string match *_file $name] || $name eq "cmp_draw_seed"} {
            puts "# $name: $value"
        } else {
            puts "$name = $value"
        }
    }
    foreach note $notes {
        puts "# note: $note"
    }
    foreach {name seconds} $times {
        puts [format "# time: %s.sp %.1f s" $name $seconds]
    }
    return $result
}
