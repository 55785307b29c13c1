# -----------------------------------------------------------------------------
# cmp_spread.tcl   the comparator's mismatch spread, referred to y
# -----------------------------------------------------------------------------
# Run by signoff as a command bench at one corner (`make cmp_spread`), outside
# the sign-off: es_cmp through the summer without mismatch for its hysteresis,
# then one slow ramp for each of 16 mismatch draws (seeds 1001 to 1016), and
# the mean and sigma of their thresholds. The model bench takes one draw, at
# the corner's seed, in place of this spread.

set root [pwd]
set samples 16

source $root/benches/blocks.tcl

proc fail {message} {
    puts stderr "cmp_spread: $message"
    exit 1
}

if {[catch {
    blocks::environment
    set nominal [blocks::comparator]
    set spread [blocks::comparator_spread $samples [dict get $nominal cmp_hysteresis_mv]]
} message]} {
    fail $message
}

puts "cmp_offset_mv = [dict get $nominal cmp_offset_mv]"
puts "cmp_hysteresis_mv = [dict get $nominal cmp_hysteresis_mv]"
set index 0
foreach draw [dict get $spread cmp_draws_mv] {
    puts [format "cmp_draw_%02d_mv = %s" [incr index] $draw]
}
foreach name {cmp_mean_mv cmp_sigma_mv cmp_wide_samples cmp_spread_resolution_mv} {
    puts "$name = [dict get $spread $name]"
}
foreach {name seconds} $blocks::times {
    puts [format "# time: %s.sp %.1f s" $name $seconds]
}
