# -----------------------------------------------------------------------------
# levels.tcl   dynamic-range sweep: es_model over input levels at each corner
# -----------------------------------------------------------------------------
# Runs benches/model.tcl --params FILE --amplitude V for each corner's block
# parameters and for the ideal loop, at each input level, the same coherent
# tone (bin 79 of 2^18 at 12.6 MHz), cycles and post as the model bench. The
# corners' parameters are the model bench's records (FOLDER/CORNER/model.params,
# as `signoff sim signoff/electrum_sigma.toml model --out X` writes them under
# X/spec/model). JOBS runs go side by side, one thread each. Every run's
# folder is OUT/RUN/LEVEL; OUT/levels.txt lists them for measure.levels and is
# written only when every run has ended well.
#
#   tclsh benches/levels.tcl --blocks FOLDER --out FOLDER ?--jobs N?
#       ?--corners "tt ss_cold ff_hot"? ?--levels "L1 L2 ..."?

set root   [pwd]
set usage  "usage: tclsh benches/levels.tcl --blocks FOLDER --out FOLDER ?--jobs N? ?--corners LIST? ?--levels LIST?"

# 0 dBFS is the full scale, 0.6 V peak differential (the reference)
set full_scale_v 0.6
set ideal_params [file join $root tests cases ideal.params]

# 10 dB steps where the SNDR rises 1 dB a dB, 2 dB towards the peak, 0.5 dB
# over the top 5.5 dB, where the loop overloads (measure.levels fails when
# the top level is still on the trend)
set levels {}
for {set level -100} {$level <= -20} {incr level 10} { lappend levels $level }
for {set level -18} {$level <= -6} {incr level 2} { lappend levels $level }
for {set step 11} {$step >= 0} {incr step -1} { lappend levels [expr {-0.5 * $step}] }

set corners {tt ss_cold ff_hot}
set blocks  ""
set out     ""
set jobs    4

proc fail {message} {
    puts stderr "levels: $message"
    exit 1
}

if {[llength $argv] % 2} { fail $usage }
foreach {option value} $argv {
    switch -- $option {
        --blocks  { set blocks $value }
        --out     { set out $value }
        --jobs    { set jobs $value }
        --corners { set corners $value }
        --levels  { set levels $value }
        default   { fail $usage }
    }
}
if {$blocks eq "" || $out eq ""} { fail $usage }
if {![string is integer -strict $jobs] || $jobs < 1} { fail "--jobs $jobs is not a number of runs" }
foreach level $levels {
    if {![string is double -strict $level] || $level > 0} {
        fail "level $level is not a level in dBFS at or below full scale"
    }
}
if {[llength $levels] < 3} { fail "three levels at least" }

# -----------------------------------------------------------------------------
# The runs: each corner's block parameters, and the ideal loop
# -----------------------------------------------------------------------------

set runs {}
foreach corner $corners {
    set params [file join $blocks $corner model.params]
    if {![file isfile $params]} {
        fail "no block parameters for $corner ($params): run the model bench at $corner first"
    }
    lappend runs $corner [file normalize $params]
}
lappend runs ideal $ideal_params

set queue {}
dict for {run params} $runs {
    foreach level $levels {
        set amplitude [format %.9g [expr {$full_scale_v * pow(10.0, $level / 20.0)}]]
        lappend queue [list $run [format %.1f [expr {$level + 0.0}]] $amplitude $params]
    }
}

file mkdir $out
file delete [file join $out levels.txt]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set started [clock seconds]
puts "levels: [llength $queue] runs ([dict size $runs] loops by [llength $levels] levels), $jobs side by side"

# -----------------------------------------------------------------------------
# Side by side, JOBS at a time, each run's output into its folder's command.log
# -----------------------------------------------------------------------------

set running  0
set failures {}
set next     0

proc launch {} {
    global queue next running out root
    set job [lindex $queue $next]
    incr next
    lassign $job run level amplitude params
    set dir [file join $out $run $level]
    file delete -force $dir
    file mkdir $dir
    set log [open [file join $dir command.log] w]
    set chan [open [list | tclsh [file join $root benches model.tcl] --params $params \
        --dir $dir --amplitude $amplitude 2>@1] r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list collect $chan $log $job]
    incr running
}

proc collect {chan log job} {
    global running failures next queue jobs
    puts -nonewline $log [read $chan]
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    set failed [catch {close $chan} message]
    close $log
    incr running -1
    lassign $job run level
    if {$failed} {
        # the run's own last words (model.tcl writes them to stderr, here in its log)
        set handle [open [file join $::out $run $level command.log]]
        set said [lindex [split [string trim [read $handle]] \n] end]
        close $handle
        lappend failures "$run at $level dBFS: $said ($message)"
    }
    if {$next < [llength $queue]} {
        launch
    } elseif {$running == 0} {
        set ::done 1
    }
}

while {$running < $jobs && $next < [llength $queue]} { launch }
vwait done

if {[llength $failures]} {
    fail "[llength $failures] runs failed:\n[join $failures \n]"
}

# -----------------------------------------------------------------------------
# The list of runs for measure.levels
# -----------------------------------------------------------------------------

set manifest [open [file join $out levels.txt] w]
puts $manifest "# es_model over input levels: run, level (dBFS), tone amplitude (V peak"
puts $manifest "# differential; 0 dBFS = $full_scale_v V), folder, parameter file"
puts $manifest "date = $date"
foreach job $queue {
    lassign $job run level amplitude params
    puts $manifest [format "%-8s %6s %-12s %s %s" $run $level $amplitude [file join $run $level] $params]
}
close $manifest
puts [format "levels: %d runs in %.1f min, listed in %s" [llength $queue] \
    [expr {([clock seconds] - $started) / 60.0}] [file join $out levels.txt]]
