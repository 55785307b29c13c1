# -----------------------------------------------------------------------------
# params.tcl   model parameters from block figures at one corner
# -----------------------------------------------------------------------------
# Every noise term is an estimate: ngspice's devices are silent in a transient,
# so the sampled noise comes from .noise densities and the closed-loop noise
# bandwidth, and kT/C from the netlist's capacitances at the corner's
# temperature.

namespace eval model {
    variable boltzmann 1.380649e-23
}

proc model::need {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "block figure $name is missing"
    }
    return [dict get $figures $name]
}

# A block figure over another, which must be a positive number
proc model::ratio {figures name over} {
    set denominator [need $figures $over]
    if {!($denominator > 0)} {
        error "block figure $over is $denominator, not positive"
    }
    return [expr {[need $figures $name] / double($denominator)}]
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

    # loop coefficients. b1 and b2 are the integrators' measured steps
    # (benches/blocks/int1_step.sp: the alternating DAC steps over vref, 0.3%
    # over Cs1 / Cf1 at tt with es_sc1 drawn, from the plates' wiring;
    # int2_driven.sp: es_int2's steps with x1 from OTA1 alternating about
    # zero, less OTA2's finite-gain leak on x2, over the x1 they took); es_model
    # solves the charge gains whose own steps equal them. a1 and a2 from the
    # summer's capacitances
    set step_pos [expr {[need $figures int1_step_pos_mv] * 1e-3}]
    set step_neg [expr {[need $figures int1_step_neg_mv] * 1e-3}]
    set b1 [expr {($step_pos - $step_neg) / (2.0 * $vref)}]
    # x2 moves by (pole2 - 1) x2 + b2 (x1 + vos2) a cycle, pole2 - 1 =
    # -(g / A) / (1 + ng / A) with g about Cs2 / Cf2
    set a2_gain [expr {pow(10.0, [need $figures ota2_gain_db] / 20.0)}]
    set leak2 [expr {-($cs2 / $cf2 / $a2_gain) / (1.0 + [need $figures int2_noise_gain] / $a2_gain)}]
    foreach side {pos neg} {
        set x1_$side [expr {[need $figures int2_driven_x1_${side}_mv] * 1e-3}]
        set moved_$side [expr {([need $figures int2_driven_step_${side}_mv]
                                - $leak2 * [need $figures int2_driven_x2_${side}_mv]) * 1e-3}]
    }
    if {!($x1_pos > 0 && $x1_neg < 0)} {
        error "block figures int2_driven_x1_pos_mv and int2_driven_x1_neg_mv do not straddle zero"
    }
    set b2 [expr {($moved_pos - $moved_neg) / ($x1_pos - $x1_neg)}]
    dict set p b1 $b1
    dict set p b1_at_v $vref
    dict set p b2 $b2
    dict set p b2_at_v [expr {($x1_pos - $x1_neg) / 2.0}]
    # the ideal-driven large step over the x1 it took, printed beside it
    dict set p int2_large_step_ratio [ratio $figures int2_held_step_mv int2_input_mv]
    dict set p a1 [expr {$sx1 / $su}]
    dict set p a2 [expr {$sx2 / $su}]
    dict set p int1_step_ratio [expr {$b1 / ($cs1 / $cf1)}]
    dict set p int2_step_ratio [expr {$b2 / ($cs2 / $cf2)}]
    # x1 just after reset is released, over the last reset cycle's step (the
    # block deck's last reset step is +b1 vref): the reset leaves part of each
    # step, and its release injects charge in proportion
    dict set p x1_reset_ratio [expr {[need $figures int1_release_mv] * 1e-3 / ($b1 * $vref)}]

    # finite gain (ota1_ac.sp, ota2_ac.sp) and own offsets: each integrator's
    # drift a cycle at zero input, referred to its input; a difference between
    # the two DAC steps is the same constant, so it is here
    dict set p gain1_db       [need $figures ota1_gain_db]
    dict set p gain2_db       [need $figures ota2_gain_db]
    dict set p vos1           [expr {[need $figures int1_drift_mv] * 1e-3 / $b1}]
    # es_int2's own offset with x1 from OTA1 (int2_driven.sp): the mean of
    # its two leak-free steps over b2, less the mean x1 they took
    dict set p vos2           [expr {($moved_pos + $moved_neg) / (2.0 * $b2) - ($x1_pos + $x1_neg) / 2.0}]
    # ... and with x1 from int2_step.sp's source, printed beside it
    dict set p vos2_ideal_source [expr {[need $figures int2_drift_mv] * 1e-3 / $b2}]
    # the sampled input's readout: x1 at the decision moves by readout1 a volt
    # of the u that its p1 samples (int1_step.sp's large-step cycle, after
    # cycles at 0 V: its step less the alternating step of its sign; the
    # drawn es_sc1's bottom plates couple to the summing nodes). The charge
    # state does not keep it: p2 takes the plates back to the reference
    dict set p readout1       [expr {[need $figures int1_readout_mv_per_v] * 1e-3}]

    # the integrating phase, from the same records (measure.blocks transfer
    # and step): the noise gain 1 + (Cs + Cp) / Cf, the kick at the phase's
    # start over the travel, the time from it to the phase's end, the
    # approach's tail time constant and the slew of the recovery; the DAC
    # steps' means for es_int1, the large step for es_int2. ota1_closed.sp
    # and ota2_closed.sp give the AC time constants beside them (tau1_ns,
    # tau2_ns figures), for the noise bandwidths only
    # the large step that es_model solves es_int1's slew rate for:
    # int1_step.sp's held step, charge u_step + vref (a dn cycle), from x1 at
    # the decision before less the readout of u_step and less what p1 left of
    # the alternating step into it
    set readout1 [dict get $p readout1]
    set u_large [expr {[need $figures int1_input_mv] * 1e-3}]
    set left1 [expr {[need $figures int1_left_mv] / [need $figures int1_held_step_mv]}]
    dict set p large1_step [expr {[need $figures int1_held_step_mv] * 1e-3}]
    dict set p large1_q    [expr {$u_large + $vref}]
    dict set p large1_x1   [expr {[need $figures int1_large_from_mv] * 1e-3 - $readout1 * $u_large
                                  - $left1 * [need $figures int1_step_neg_mv] * 1e-3}]

    foreach n {1 2} {
        dict set p noise_gain$n     [need $figures int${n}_noise_gain]
        dict set p kick$n           [need $figures int${n}_kick]
        dict set p window${n}_ns    [need $figures int${n}_window_ns]
        dict set p tau${n}_ns       [need $figures int${n}_tail_tau_ns]
        # the step records' slopes; es_model starts its solve for es_int1's
        # large step here
        dict set p slew${n}_v_per_us [need $figures slew${n}_v_per_us]
        # p1 held after the large step: what p1 had left at the decision
        # instant, over that step
        dict set p left$n [expr {[need $figures int${n}_left_mv]
                                 / [need $figures int${n}_held_step_mv]}]
    }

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

# Block simulations at one corner (benches/blocks.tcl, sourced by the caller)
# and es_model's parameters from them, written to DIR/model.params; returns
# {figures params}. Any failure is an error naming its cause
proc model::from_blocks {comparator dir temp_c vref python corner} {
    if {[catch {blocks::run $comparator} figures]} {
        error "block simulations: $figures"
    }
    set p [params $figures $temp_c $vref $python]
    write_params $dir/model.params $p "es_model parameters from block simulations at $corner"
    return [list $figures $p]
}

# es_model's plusargs: the parameters that it reads, as +name=value
proc model::plusargs {p} {
    set result {}
    dict for {key value} $p {
        if {[known $key]} {
            lappend result +$key=$value
        }
    }
    return $result
}

# Names that es_model reads
proc model::known {name} {
    set names {b1 b2 b1_at_v b2_at_v a1 a2 x1_reset_ratio gain1_db gain2_db vos1 vos2
               noise_gain1 noise_gain2 kick1 kick2 window1_ns window2_ns tau1_ns tau2_ns
               slew1_v_per_us slew2_v_per_us left1 left2 readout1 large1_step large1_q large1_x1
               cmp_offset cmp_hyst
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
