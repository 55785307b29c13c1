# -----------------------------------------------------------------------------
# es_count.tcl   es_count through stock ORFS, then slack and violations
# -----------------------------------------------------------------------------
# Run from the project's root (signoff runs it as the command bench flow);
# with the argument report it reads the work folder of the last run again.
# Prints setup_slack_ns and hold_slack_ns, the worst of the slow and the fast
# corner with 5% derates, and route_violations (detailed route and antenna).

set root   [pwd]
set work   $root/build/flow
set design es_count
set cores  2

set corners {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} { fail "missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the stock flow needs FLOW_HOME; the report reads the work folder alone
proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

# -----------------------------------------------------------------------------
# Stock flow, its work folder emptied first
# -----------------------------------------------------------------------------

if {$argv ne "report"} {
    set flow_home [need FLOW_HOME]
    need PDK_ROOT
    file delete -force $work
    file mkdir $work
    set start [clock seconds]
    if {[catch {exec make -C $flow_home DESIGN_CONFIG=$root/flow/config.mk \
                    WORK_HOME=$work NUM_CORES=$cores finish >& $work/make.log}]} {
        puts [join [lrange [split [slurp $work/make.log] \n] end-30 end] \n]
        fail "the stock flow failed (see $work/make.log)"
    }
    set minutes [expr {([clock seconds] - $start) / 60.0}]
    puts [format "flow: %.1f minutes" $minutes]
}

set results $work/results/sky130hd/$design/base
set logs    $work/logs/sky130hd/$design/base
set reports $work/reports/sky130hd/$design/base
foreach file {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists $results/$file]} { fail "the flow left no $file" }
}

# -----------------------------------------------------------------------------
# Detailed route: the last iteration's count and the marker report
# -----------------------------------------------------------------------------

set log [slurp $logs/5_2_route.log]
if {![regexp -line {DRT-0198\] Complete detail routing} $log]} { fail "5_2_route.log: routing not complete" }
set counts [regexp -all -line -inline {DRT-0199\]\s+Number of violations = (\d+)\.} $log]
if {[llength $counts] == 0} { fail "5_2_route.log: no violation count" }
set route_violations [lindex $counts end]
set markers [regexp -all -line {^\s*violation type:} [slurp $reports/5_route_drc.rpt]]
if {$markers > $route_violations} { set route_violations $markers }
puts "detailed route: $route_violations violations"

# -----------------------------------------------------------------------------
# Timing, one corner a session, on the flow's extraction
# -----------------------------------------------------------------------------

set lib_dir [need PDK_ROOT]/sky130A/libs.ref/sky130_fd_sc_hd/lib
set setup_slack {}
set hold_slack  {}
set antenna_violations {}
foreach {corner lib} $corners {
    if {![file exists $lib_dir/$lib]} { fail "missing $lib_dir/$lib" }
    spit $work/timing_$corner.tcl [join [list \
        "read_db $results/6_final.odb" \
        "read_liberty $lib_dir/$lib" \
        "read_sdc $root/flow/$design.sdc" \
        "read_spef $results/6_final.spef" \
        "set_propagated_clock \[all_clocks\]" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late  1.05" \
        "puts \"check_setup begin\"" \
        "check_setup -verbose" \
        "puts \"check_setup end\"" \
        "report_worst_slack -max -digits 3" \
        "report_worst_slack -min -digits 3" \
        "check_antennas" \
        "report_checks -path_delay min_max -digits 3" \
        ] \n]\n
    if {[catch {exec openroad -exit -no_init $work/timing_$corner.tcl >& $work/timing_$corner.log}]} {
        fail "openroad failed at $corner (see $work/timing_$corner.log)"
    }
    set text [slurp $work/timing_$corner.log]
    if {[regexp -line {^.*(\[ERROR|Error:).*$} $text line]} { fail "$corner: $line" }
    if {![regexp {check_setup begin\n(.*)check_setup end\n} $text -> warnings]} { fail "$corner: no check_setup" }
    if {[string trim $warnings] ne ""} { fail "$corner: check_setup: [string trim $warnings]" }
    foreach {check list} {max setup_slack min hold_slack} {
        if {![regexp -line "^worst slack $check (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            fail "$corner: no worst $check slack"
        }
        lappend $list $value
    }
    if {![regexp -line {ANT-0002\] Found (\d+) net violations} $text -> nets]} { fail "$corner: no antenna count" }
    lappend antenna_violations $nets
    puts [format "%s: setup slack %.3f ns, hold slack %.3f ns, antenna nets %d" \
              $corner [lindex $setup_slack end] [lindex $hold_slack end] $nets]
}

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_slack]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold_slack]]
puts "route_violations = [expr {$route_violations + [tcl::mathfunc::max {*}$antenna_violations]}]"
