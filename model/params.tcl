# -----------------------------------------------------------------------------
# params.tcl   model parameters from block figures at one corner
# -----------------------------------------------------------------------------
# Every noise term is an estimate: ngspice's devices are silent in a transient,
# so the sampled noise comes from .noise densities and the closed-loop noise
# bandwidth, and kT/C from the netlist's capacitances at the corner's
# temperature.

namespace eval model {
    variable boltzmann 1.380649e-23
    # the p2 time the integrators are given to settle: the phase_width row's floor
    variable t_int_ns  34.0
}

proc model::need {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "block figure $name is missing"
    }
    return [dict get $figures $name]
}

# The flicker sections of one OTA, fitted by measure.flicker
proc model::flicker {python table white_nv name} {
    if {[catch {exec $python -m measure.flicker $table --white-nv $white_nv --name $name} out]} {
        error "flicker fit of $table: $out"
    }
    set result {}
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

# Parameters of es_model from the block figures (see benches/blocks.tcl)
proc model::params {figures temp_c vref python} {
    variable boltzmann
    variable t_int_ns
    set kt [expr {$boltzmann * ($temp_c + 273.15)}]
    set p {}

    # capacitances of the simulated netlist
    set cs1 [expr {[need $figures cs1_ff] * 1e-15}]
    set cf1 [expr {[need $figures cf1_ff] * 1e-15}]
    set cs2 [expr {[need $figures cs2_ff] * 1e-15}]
    set cf2 [expr {[need $figures cf2_ff] * 1e-15}]
    set su  [expr {[need $figures sum_u_ff] * 1e-15}]
    set sx1 [expr {[need $figures sum_x1_ff] * 1e-15}]
    set sx2 [expr {[need $figures sum_x2_ff] * 1e-15}]

    # loop coefficients from the capacitances. The first integrator's own
    # steps (x1 falls by b1 vref for a one, rises for a zero) are printed
    # beside b1 vref: with es_sc1 drawn they are 0.3% larger at tt, from the
    # plates' wiring, and a slow OTA makes them short, which the model's own
    # settling and slew terms carry
    set step_pos [expr {[need $figures int1_step_pos_mv] * 1e-3}]
    set step_neg [expr {[need $figures int1_step_neg_mv] * 1e-3}]
    set b1 [expr {$cs1 / $cf1}]
    dict set p b1 $b1
    dict set p b2 [expr {$cs2 / $cf2}]
    dict set p a1 [expr {$sx1 / $su}]
    dict set p a2 [expr {$sx2 / $su}]
    # x1 just after reset is released, over the last reset cycle's step (the
    # block deck's last reset step is +b1 vref): the reset leaves part of each
    # step, and its release injects charge in proportion
    dict set p x1_reset_ratio [expr {[need $figures int1_release_mv] * 1e-3 / ($b1 * $vref)}]
    dict set p int1_step_ratio [expr {($step_pos - $step_neg) / (2.0 * $b1 * $vref)}]

    # finite gain, own offsets, settling and slew
    dict set p gain1_db       [need $figures ota1_gain_db]
    dict set p gain2_db       [need $figures ota2_gain_db]
    # each integrator's drift a cycle at zero input, referred to its input; a
    # difference between the two DAC steps is the same constant, so it is here
    dict set p vos1           [expr {[need $figures int1_drift_mv] * 1e-3 / $b1}]
    dict set p vos2           [expr {[need $figures int2_drift_mv] * 1e-3 / [dict get $p b2]}]
    dict set p tau1_ns        [need $figures tau1_ns]
    dict set p tau2_ns        [need $figures tau2_ns]
    dict set p slew1_v_per_us [need $figures slew1_v_per_us]
    dict set p slew2_v_per_us [need $figures slew2_v_per_us]
    dict set p t_int_ns       $t_int_ns

    # comparator, referred to y (the summer's input scale), as its block
    # simulation found it: the kit's mismatch draw at the corner's seed in
    # the model bench, without mismatch in the density bench, whose
    # transistors run without it
    dict set p cmp_offset [expr {[need $figures cmp_offset_mv] * 1e-3}]
    dict set p cmp_hyst   [expr {[need $figures cmp_hysteresis_mv] * 1e-3}]

    # kT/C: both sides, sampling and integrating phase (4 kT / Cs differential);
    # the summer's top node at reset (2 kT / C differential), referred to y
    dict set p ktc1_v    [expr {sqrt(4.0 * $kt / $cs1)}]
    dict set p ktc2_v    [expr {sqrt(4.0 * $kt / $cs2)}]
    dict set p ktc_sum_v [expr {sqrt(2.0 * $kt / ($su + $sx1 + $sx2)) * ($su + $sx1 + $sx2) / $su}]

    # OTA noise: the white density sampled through the closed-loop noise
    # bandwidth (an estimate), and flicker as sections fitted to .noise
    foreach ota {1 2} {
        if {![dict exists $figures ota${ota}_noise_file]} {
            error "block figure ota${ota}_noise_file is missing"
        }
        set white [need $figures ota${ota}_white_nv]
        set nbw   [need $figures nbw${ota}_mhz]
        dict set p ota${ota}_white_v [expr {$white * 1e-9 * sqrt($nbw * 1e6)}]
        set p [dict merge $p [flicker $python [dict get $figures ota${ota}_noise_file] $white flicker$ota]]
    }
    return $p
}

# Names that es_model reads
proc model::known {name} {
    set names {b1 b2 a1 a2 x1_reset_ratio gain1_db gain2_db vos1 vos2 tau1_ns tau2_ns
               slew1_v_per_us slew2_v_per_us t_int_ns cmp_offset cmp_hyst
               ktc1_v ktc2_v ktc_sum_v ota1_white_v ota2_white_v}
    return [expr {$name in $names || [regexp {^flicker[12]_[ag][0-7]$} $name]
                  || [regexp {^seed_(ktc1|ktc2|ktc_sum|ota[12]_(white|flicker))$} $name]}]
}

# A parameter file: name = value lines, # comments
proc model::read_params {path} {
    set handle [open $path]
    set p {}
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> key value] || ![string is double -strict $value]} {
            close $handle
            error "$path:$number: not a 'name = number' line: $line"
        }
        if {![known $key]} {
            close $handle
            error "$path:$number: es_model has no parameter $key"
        }
        dict set p $key $value
    }
    close $handle
    return $p
}

proc model::write_params {path p header} {
    set handle [open $path w]
    puts $handle "# $header"
    # figures that es_model does not read stay as comments
    dict for {key value} $p {
        set line [format "%-22s = %s" $key $value]
        puts $handle [expr {[known $key] ? $line : "# $line"}]
    }
    close $handle
}
