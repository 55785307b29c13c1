# -----------------------------------------------------------------------------
# decks.tcl   transistor decks of a command bench: write, run, read figures
# -----------------------------------------------------------------------------
# Sourced by the command bench that simulates es_mod's transistor decks
# (density.tcl), which signoff runs in the project root with
# the SIGNOFF_ variables of one corner or sample set. Each deck is the
# header (models, seed, temperature, parameters), the cells, then a body.

namespace eval decks {
    namespace export fail ngspice start finish figure param python
    variable root [pwd]
    variable bench ""
    variable dir ""
    variable header ""
    variable cells ""
    # ngspice runs started in the background and not yet finished
    variable running {}
    # the Python that runs the project's measure modules
    variable interpreter [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
}

proc decks::fail {message} {
    variable bench
    variable running
    # a run left in the background would outlive the bench
    foreach run $running {
        catch {exec kill {*}[pid $run]}
    }
    puts stderr "$bench: $message"
    exit 1
}

# The run folder, header and cells from signoff, and its ngspice start-up
# file (one thread a run), found through SPICE_USERINIT_DIR; required names
# further SIGNOFF_ variables that the bench reads and that must be set
proc decks::setup {name {required {}}} {
    variable bench $name
    variable dir
    variable header
    variable cells
    foreach variable [list DIR HEADER NETLIST {*}$required] {
        if {![info exists ::env(SIGNOFF_$variable)] || $::env(SIGNOFF_$variable) eq ""} {
            fail "SIGNOFF_$variable is not set"
        }
    }
    set dir    $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set cells  $::env(SIGNOFF_NETLIST)
    if {![info exists ::env(SPICE_USERINIT_DIR)]
            || ![file readable $::env(SPICE_USERINIT_DIR)/.spiceinit]} {
        fail "signoff's ngspice start-up file (SPICE_USERINIT_DIR/.spiceinit) is missing"
    }
}

proc decks::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc decks::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# $dir/NAME.sp from a title and a bench body: the header, the cells, then the
# body without its title line, {$ROOT} standing for the project's root
proc decks::write {name title body} {
    variable root
    variable dir
    variable header
    variable cells
    set lines [lrange [split $body \n] 1 end]
    set text "$title\n.include $header\n.include $cells\n"
    append text [string map [list {$ROOT} $root] [join $lines \n]]
    spit $dir/$name.sp $text
}

# ngspice on $dir/NAME.sp; its log, which must hold no error
proc decks::ngspice {name} {
    return [finish $name [start $name]]
}

# ngspice on $dir/NAME.sp in the background, so that the bench can go on
# while it runs; finish waits for it and returns its log
proc decks::start {name} {
    variable dir
    variable running
    set run [open "|sh -c {cd '$dir' && exec ngspice -b $name.sp >$name.log 2>&1}" r]
    lappend running $run
    return $run
}

proc decks::finish {name run} {
    variable dir
    variable running
    set running [lsearch -all -inline -not -exact $running $run]
    if {[catch {close $run}]} {
        fail "ngspice failed on $name.sp: see $dir/$name.log"
    }
    set log [slurp $dir/$name.log]
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        fail "$name.sp: $line"
    }
    return $log
}

# The value of `.param NAME = value` in a deck's text, a number or an
# arithmetic expression of numbers; source names the deck in the failure
proc decks::param {deck name source} {
    if {![regexp -line "^\\.param $name = '?(\[-+*/.0-9e \]+)'?\\s*$" $deck -> value]
            || [catch {expr "double($value)"} number]} {
        fail "$source: no .param $name that is a number"
    }
    return $number
}

# python -m MODULE ARGS in the project's root, with the interpreter above; its
# output, or a failure naming what was run
proc decks::python {arguments what} {
    variable root
    variable interpreter
    if {[catch {exec sh -c "cd '$root' && exec \"\$@\"" sh $interpreter -m {*}$arguments} output]} {
        fail "$what: $output"
    }
    return $output
}

# The number printed as NAME = value in a log
proc decks::figure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "no figure $name"
    }
    return $value
}
