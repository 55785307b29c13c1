# -----------------------------------------------------------------------------
# testmode.tcl   ones in a 256-cycle window as es_count scans them out
# -----------------------------------------------------------------------------
# signoff's command bench testmode_counter (`make mc_counter`), run once for
# each mismatch sample; not yet the bench of the testmode_count row (see
# signoff/pending). Two transistor runs with this sample's header (models,
# seed, temperature):
#   1. es_mod in test mode, its input 50 mV off (benches/testmode.sp);
#   2. es_count as the kit's standard cells (benches/testmode_count.sp),
#      counting run 1's bs, relayed at the times it crossed mid-supply, then
#      shifting its count out.
# count is the scanned count, once the relayed bits equal run 1's bit for bit
# and the count equals their ones (measure.post testmode).
#
# The runs are apart because one circuit with both took 37 minutes a sample
# on one thread against 4 for es_mod alone: es_count's 2104 transistors were
# evaluated at each of es_mod's 75,000 time points. Apart, es_count's run
# takes about 18 (chgtol 1e-16, benches/testmode_count.sp). benches/power.sp
# keeps them in one circuit, where es_count loads bs and shares the supply.

set root   [pwd]
source $root/benches/decks.tcl
decks::setup testmode
namespace import decks::fail decks::ngspice decks::figure
set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

set window 256
set counter_netlist $root/build/synth/es_count.spice
if {![file readable $counter_netlist]} {
    fail "no $counter_netlist: make netlists writes it"
}

# a deck file of benches/ with its own title line
proc bench_deck {name file} {
    global root
    set body [decks::slurp $root/benches/$file]
    decks::write $name [lindex [split $body \n] 0] $body
}

# 1. es_mod in test mode
bench_deck testmode_mod testmode.sp
set log [ngspice testmode_mod]
puts "x1_mean_v = [format %.6f [figure $log x1_mean_v]]"

# 2. es_count, counting that run's bs
if {[catch {exec $python -m measure.relay $dir/testmode_bits.txt --columns clk,bs,rst_n \
        --column bs --vdd $vdd --edge 0.5e-9 --name vbs --node bs_s --out $dir/bs_relay.spice} message]} {
    fail "relay of bs: $message"
}
bench_deck testmode_count testmode_count.sp
ngspice testmode_count

# 3. the scanned count, held to the bits of run 1
if {[catch {exec env SIGNOFF_DIR=$dir SIGNOFF_VDD=$vdd $python -m measure.post testmode \
        testmode_bits.txt count_bits.txt $window} figures]} {
    fail "count: $figures"
}
puts $figures
