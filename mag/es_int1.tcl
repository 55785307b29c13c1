# ------------------------------------------------------------------------------
# es_int1.tcl   first integrator layout: es_sc1, es_ota1, es_int1
# ------------------------------------------------------------------------------
# Run from the project root by `make layout`; writes build/layout/*.mag and
# es_int1.gds.
# Units are Magic's internal grid (5 nm); kit device generators only.
#
# Plan of each leaf: one row of devices, gates and terminals facing up, body
# taps joined by a rail under the row; above it a routing channel of metal2
# tracks, one a net; each terminal rises to its track on a metal3 stub.
# es_sc1 carries its MIM array above the channel, joined by metal3 trunks on
# the left, where the ports are labelled.

set root [pwd]
file mkdir build/layout
cd build/layout
snap internal
drc off

# ------------------------------------------------------------------------------
# Paint helpers
# ------------------------------------------------------------------------------
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values $x1 $y1 $x2 $y2
    paint $layer
}
# vias with their metals; the lower metal of via1 and via2 runs on in dir
proc V1 {x y {dir v}} {
    if {$dir eq "v"} {set ex 26; set ey 46} else {set ex 46; set ey 26}
    R metal1 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    R metal2 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    R via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}
proc V2 {x y {dir h}} {
    if {$dir eq "h"} {set ex 60; set ey 40} else {set ex 40; set ey 60}
    R metal2 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    R metal3 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    R via2 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
}
proc V3 {x y} {
    R metal3 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    R metal4 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    R via3 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
}
proc even {v} {expr {2 * int(round($v / 2.0))}}
proc mv {inst dx dy} {
    select cell $inst
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# rectangles of the listed layers in a generated cell (its own frame)
proc geom {cell} {
    writeall force $cell
    set f [open $cell.mag]
    set g [dict create]
    set layer ""
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend g $layer [list $a $b $c $d]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set g fb [list $a $b $c $d]
        }
    }
    close $f
    return $g
}
proc span {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# ------------------------------------------------------------------------------
# Device row
# ------------------------------------------------------------------------------
# X: next free x; Y0: the row's rail; STUBS: {net x y layer};
# RAILS: rail -> {net x1 x2 y1 y2 well}
set X 0
set Y0 0
set STUBS {}
set RAILS [dict create]

proc stub {net x y {layer metal3}} {global STUBS; lappend STUBS [list $net $x $y $layer]}

# Start a body rail group: its stub to the net's track sits left of the group.
proc group {rail net} {
    global X RAILS
    incr X 200
    dict set RAILS $rail [list $net $X $X 1e9 -1e9 {}]
    incr X 200
}

# One MOSFET of the row.  d g s b as in SPICE; w is the total width.
# Even diffusion strips are s, odd strips d; the gate contacts face up.
proc mos {name model d g s rail w l nf} {
    global X Y0 RAILS
    box values 0 0 0 0
    magic::gencell sky130::$model $name w [expr {double($w)/$nf}] l $l nf $nf \
        guard 1 topc 1 botc 0 viagb 100 viagt 0 viagl 0 viagr 0
    set cell [instance list celldef $name]
    set gm [geom $cell]
    lassign [dict get $gm fb] fx1 fy1 fx2 fy2
    if {[dict exists $gm ndiffc]} {set dc [dict get $gm ndiffc]; set sub psub} \
    else {set dc [dict get $gm pdiffc]; set sub nsub}
    set dc [lsort -integer -index 0 $dc]
    set ring [span [dict get $gm ${sub}diff]]
    set ringc [lsort -integer -index 1 [dict get $gm ${sub}diffcont]]
    set bot [lindex $ringc 0]
    set pads [dict get $gm polycont]
    lassign [lindex $dc 0] sx1 sy1 sx2 sy2
    set ymid [even [expr {($sy1 + $sy2) / 2.0}]]
    set h [expr {$sy2 - $sy1}]
    set xs {}
    foreach r $dc {lappend xs [even [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]]}
    # stub columns in the device frame
    set x0 [lindex $xs 0]
    set x_s [expr {$x0 - 100}]
    if {$nf == 1} {set x_d [expr {[lindex $xs 1] + 100}]} else {set x_d [expr {$x_s + 180}]}
    set x_g [expr {min([lindex $ring 0] - 100, $x_s - 180)}]
    # place: stack of the gate at X + 60, ring bottom contact centred on y 0
    set cx [expr {$X + 60 - $x_g}]
    set cy [expr {$Y0 - ([lindex $bot 1] + [lindex $bot 3]) / 2}]
    mv $name [expr {$cx + $fx1}] [expr {$cy + $fy1}]
    # source and drain
    if {$nf == 1} {
        set x1 [expr {$cx + [lindex $xs 0]}]; set x2 [expr {$cx + [lindex $xs 1]}]
        set y [expr {$cy + $ymid}]
        V1 $x1 $y
        R metal2 [expr {$x1 - 140}] [expr {$y - 40}] [expr {$x1 + 26}] [expr {$y + 40}]
        V2 [expr {$x1 - 100}] $y
        stub $s [expr {$x1 - 100}] $y
        V1 $x2 $y
        R metal2 [expr {$x2 - 26}] [expr {$y - 40}] [expr {$x2 + 140}] [expr {$y + 40}]
        V2 [expr {$x2 + 100}] $y
        stub $d [expr {$x2 + 100}] $y
    } else {
        set q [even [expr {$h / 4.0}]]
        set ys [expr {$cy + $ymid + $q}]
        set yd [expr {$cy + $ymid - $q}]
        set xa [expr {$cx + $x_s - 40}]
        set xb [expr {max($cx + [lindex $xs end] + 26, $cx + $x_d + 40)}]
        R metal2 $xa [expr {$ys - 40}] $xb [expr {$ys + 40}]
        R metal2 $xa [expr {$yd - 40}] $xb [expr {$yd + 40}]
        set i 0
        foreach x $xs {
            if {$i % 2 == 0} {V1 [expr {$cx + $x}] $ys} else {V1 [expr {$cx + $x}] $yd}
            incr i
        }
        V2 [expr {$cx + $x_s}] $ys
        stub $s [expr {$cx + $x_s}] $ys
        V2 [expr {$cx + $x_d}] $yd
        stub $d [expr {$cx + $x_d}] $yd
    }
    # gate: a metal1 bar over the upper contacts, the lower ones (alternate
    # contacts of short multi-finger gates) joined outside the ring
    set up {}; set dn {}
    foreach p $pads {
        if {[lindex $p 1] > $ymid} {lappend up $p} else {lappend dn $p}
    }
    set gx [expr {$cx + $x_g}]
    lassign [span $up] px1 py1 px2 py2
    set gy [expr {$cy + ($py1 + $py2) / 2}]
    R metal1 [expr {$gx - 30}] [expr {$cy + $py1 - 6}] [expr {$cx + $px2 + 12}] [expr {$cy + $py2 + 6}]
    if {[llength $dn] > 0} {
        lassign [span $dn] qx1 qy1 qx2 qy2
        R metal1 [expr {$gx - 30}] [expr {$cy + $qy1 - 6}] [expr {$cx + $qx2 + 12}] [expr {$cy + $qy2 + 6}]
        R metal1 [expr {$gx - 30}] [expr {$cy + $qy1 - 6}] [expr {$gx + 30}] [expr {$cy + $py2 + 6}]
    }
    V1 $gx $gy h
    R metal2 [expr {$gx - 40}] [expr {$gy - 26}] [expr {$gx + 40}] [expr {$gy + 160}]
    V2 $gx [expr {$gy + 100}] v
    stub $g $gx [expr {$gy + 100}]
    # body rail extent
    lassign [dict get $RAILS $rail] net rx1 rx2 ry1 ry2 well
    set rx2 [expr {$cx + [lindex $ring 2]}]
    set ry1 [expr {$cy + [lindex $bot 1] - 6}]
    set ry2 [expr {$cy + [lindex $bot 3] + 6}]
    if {[dict exists $gm nwell]} {
        lassign [span [dict get $gm nwell]] wx1 wy1 wx2 wy2
        set w [list [expr {$cx + $wx1}] [expr {$cy + $wy1}] [expr {$cx + $wx2}] [expr {$cy + $wy2}]]
        if {$well eq {}} {set well $w} else {set well [span [list $well $w]]}
    }
    dict set RAILS $rail [list $net $rx1 $rx2 $ry1 $ry2 $well]
    # top of the row
    global TOP
    set t [expr {$cy + max([lindex $ring 3], [lindex [span $up] 3] + 240)}]
    if {![info exists TOP] || $t > $TOP} {set TOP $t}
    set X [expr {$cx + max([lindex $ring 2], $fx2) + 120}]
}

# A high-resistance poly resistor standing in the row: ends a (top) and b.
proc res {name model a b rail w l} {
    global X Y0 RAILS TOP
    box values 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l guard 1 viagb 100 viagt 0 viagl 0 viagr 0
    set cell [instance list celldef $name]
    set gm [geom $cell]
    lassign [dict get $gm fb] fx1 fy1 fx2 fy2
    set ring [span [dict get $gm psubdiff]]
    set bot [lindex [lsort -integer -index 1 [dict get $gm psubdiffcont]] 0]
    set ends [lsort -integer -index 1 [dict get $gm xpolycontact]]
    set cx [expr {$X + 100 - [lindex $ring 0] + 200}]
    set cy [expr {$Y0 - ([lindex $bot 1] + [lindex $bot 3]) / 2}]
    mv $name [expr {$cx + $fx1}] [expr {$cy + $fy1}]
    lassign [lindex $ends end] ax1 ay1 ax2 ay2
    lassign [lindex $ends 0] bx1 by1 bx2 by2
    set ya [expr {$cy + ($ay1 + $ay2) / 2}]
    set yb [expr {$cy + ($by1 + $by2) / 2}]
    set xl [expr {$cx + [lindex $ring 0] - 100}]
    set xr [expr {$cx + [lindex $ring 2] + 100}]
    V1 $cx $ya
    R metal2 [expr {$xl - 40}] [expr {$ya - 40}] $cx [expr {$ya + 40}]
    V2 $xl $ya
    stub $a $xl $ya
    V1 $cx $yb
    R metal2 $cx [expr {$yb - 40}] [expr {$xr + 40}] [expr {$yb + 40}]
    V2 $xr $yb
    stub $b $xr $yb
    lassign [dict get $RAILS $rail] net rx1 rx2 ry1 ry2 well
    set rx2 [expr {$cx + [lindex $ring 2]}]
    set ry1 [expr {$cy + [lindex $bot 1] - 6}]
    set ry2 [expr {$cy + [lindex $bot 3] + 6}]
    dict set RAILS $rail [list $net $rx1 $rx2 $ry1 $ry2 $well]
    set t [expr {$cy + [lindex $ring 3]}]
    if {![info exists TOP] || $t > $TOP} {set TOP $t}
    set X [expr {$xr + 160}]
}

# A single MIM unit above the channel, plate's lower left at (x, y); both
# plates fall to the channel (top on metal4).  Returns the next free x.
proc mim {name top bot w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx 1 ny 1
    set cell [instance list celldef $name]
    set gm [geom $cell]
    lassign [span [dict get $gm metal3]] mx1 my1 mx2 my2
    lassign [span [dict get $gm mimcap]] kx1 ky1 kx2 ky2
    lassign [dict get $gm fb] fx1 fy1 fx2 fy2
    set cx [expr {$x - $mx1}]
    set cy [expr {$y - $my1}]
    mv $name [expr {$cx + $fx1}] [expr {$cy + $fy1}]
    set bx [expr {$cx + $kx2 + 330}]
    R metal3 [expr {$bx - 50}] $y [expr {$bx + 50}] [expr {$y + 200}]
    stub $bot $bx $y
    set tx [expr {$cx + ($kx1 + $kx2) / 2}]
    stub $top $tx [expr {$cy + ($ky1 + $ky2) / 2}] metal4
    return [expr {$cx + $mx2 + 500}]
}

# Body rails: metal1 under the rings, a stub at the left end, wells merged.
proc rails {} {
    global RAILS
    dict for {rail v} $RAILS {
        lassign $v net x1 x2 y1 y2 well
        set xv [expr {$x1 - 100}]
        R metal1 [expr {$xv - 60}] $y1 $x2 $y2
        R metal1 [expr {$xv - 60}] [expr {$y1 - 20}] [expr {$xv + 60}] [expr {$y2 + 20}]
        set y [expr {($y1 + $y2) / 2}]
        V1 $xv $y h
        R metal2 [expr {$xv - 40}] [expr {$y - 26}] [expr {$xv + 40}] [expr {$y + 160}]
        V2 $xv [expr {$y + 100}] v
        stub $net $xv [expr {$y + 100}]
        if {$well ne {}} {
            lassign $well wx1 wy1 wx2 wy2
            R nwell [expr {$xv - 200}] $wy1 $wx2 $wy2
        }
    }
    set RAILS [dict create]
}

# ------------------------------------------------------------------------------
# Channel: one metal2 track a net; stubs rise on metal3 to their track
# ------------------------------------------------------------------------------
# TRACK: net -> y; EXT: net -> {x1 x2} forced extent (labels, trunks)
proc channel {nets y0} {
    global TRACK
    set TRACK [dict create]
    set i 0
    foreach n $nets {dict set TRACK $n [expr {$y0 + 120 * $i}]; incr i}
    return [expr {$y0 + 120 * ($i - 1)}]
}
# Each inner net's track carries its name, so that the extraction names the
# net as the schematic does (benches probe tail, vbcm and vcms); the ports are
# labelled by pin.
proc route {ext {ports {}}} {
    global STUBS TRACK
    set xr [dict create]
    foreach s $STUBS {
        lassign $s net x y layer
        if {![dict exists $TRACK $net]} {error "no track for net $net"}
        set ty [dict get $TRACK $net]
        R $layer [expr {$x - 50}] [expr {min($y, $ty) - 50}] [expr {$x + 50}] [expr {max($y, $ty) + 50}]
        if {$layer eq "metal4"} {V3 $x $ty}
        V2 $x $ty
        dict lappend xr $net $x
    }
    dict for {net xe} $ext {foreach x $xe {dict lappend xr $net $x}}
    dict for {net xl} $xr {
        set ty [dict get $TRACK $net]
        set xl [lsort -integer $xl]
        R metal2 [expr {[lindex $xl 0] - 60}] [expr {$ty - 40}] [expr {[lindex $xl end] + 60}] [expr {$ty + 40}]
        if {[lsearch -exact $ports $net] < 0} {
            box values [expr {[lindex $xl 0] - 40}] [expr {$ty - 40}] [expr {[lindex $xl 0] + 40}] [expr {$ty + 40}]
            label $net c metal2
        }
    }
    set STUBS {}
}
proc pin {net x layer} {
    global TRACK
    set y [dict get $TRACK $net]
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    label $net c $layer
}

# ------------------------------------------------------------------------------
# es_sc1: switches, gating and the Cs1 / Cf1 array
# ------------------------------------------------------------------------------
load es_sc1 -quiet
box values 0 0 0 0
set X 0
unset -nocomplain TOP

# NMOS, body on vss
group vss vss
# input, test-mode and reference TGs, n side (lvt, 30 / 0.15 nf 6)
mos MINPN  sky130_fd_pr__nfet_01v8_lvt bottom_p input_on inp   vss 30 0.15 6
mos MTMPN  sky130_fd_pr__nfet_01v8_lvt bottom_p test_on  vcm   vss 30 0.15 6
mos MRHPN  sky130_fd_pr__nfet_01v8_lvt bottom_p dac_p    vrefp vss 30 0.15 6
mos MRLPN  sky130_fd_pr__nfet_01v8_lvt bottom_p dac_n    vrefn vss 30 0.15 6
# top-plate switches (lvt, 10 / 0.15 nf 2), 5 um apart: each one's drain
# strap ends beside the next one's gate stub, and the gap keeps that phase
# off the top plate (the same for each plate)
incr X 1000
mos MTSP   sky130_fd_pr__nfet_01v8_lvt top_p    p1       vcmi  vss 10 0.15 2
incr X 1000
mos MTTP   sky130_fd_pr__nfet_01v8_lvt top_p    p2       sumn  vss 10 0.15 2
incr X 1000
mos MTTN   sky130_fd_pr__nfet_01v8_lvt top_n    p2       sump  vss 10 0.15 2
incr X 1000
mos MTSN   sky130_fd_pr__nfet_01v8_lvt top_n    p1       vcmi  vss 10 0.15 2
incr X 1000
mos MRLNN  sky130_fd_pr__nfet_01v8_lvt bottom_n dac_n    vrefp vss 30 0.15 6
mos MRHNN  sky130_fd_pr__nfet_01v8_lvt bottom_n dac_p    vrefn vss 30 0.15 6
mos MTMNN  sky130_fd_pr__nfet_01v8_lvt bottom_n test_on  vcm   vss 30 0.15 6
mos MINNN  sky130_fd_pr__nfet_01v8_lvt bottom_n input_on inn   vss 30 0.15 6
# reset switches
mos MRSP   sky130_fd_pr__nfet_01v8_lvt sump     rst      vcmi  vss 2 0.15 1
mos MRSN   sky130_fd_pr__nfet_01v8_lvt sumn     rst      vcmi  vss 2 0.15 1
mos MRON   sky130_fd_pr__nfet_01v8_lvt outp     rst      outn  vss 2 0.15 1
# gating logic, n side
mos MRIN   sky130_fd_pr__nfet_01v8 rst_b rst vss vss 0.5 0.15 1
mos MTIN   sky130_fd_pr__nfet_01v8 tmode_b tmode vss vss 0.5 0.15 1
mos MINANA sky130_fd_pr__nfet_01v8 input_on_b p1d input_on_b_stack vss 4 0.15 1
mos MINANB sky130_fd_pr__nfet_01v8 input_on_b_stack tmode_b vss vss 4 0.15 1
mos MININ  sky130_fd_pr__nfet_01v8 input_on input_on_b vss vss 2 0.15 1
mos MTMANA sky130_fd_pr__nfet_01v8 test_on_b p1d test_on_b_stack vss 4 0.15 1
mos MTMANB sky130_fd_pr__nfet_01v8 test_on_b_stack tmode vss vss 4 0.15 1
mos MTMIN  sky130_fd_pr__nfet_01v8 test_on test_on_b vss vss 2 0.15 1
mos MDPANA sky130_fd_pr__nfet_01v8 dac_p_b p2d dac_p_b_stack vss 4 0.15 1
mos MDPANB sky130_fd_pr__nfet_01v8 dac_p_b_stack dp vss vss 4 0.15 1
mos MDPIN  sky130_fd_pr__nfet_01v8 dac_p dac_p_b vss vss 2 0.15 1
mos MDNANA sky130_fd_pr__nfet_01v8 dac_n_b p2d dac_n_b_stack vss 4 0.15 1
mos MDNANB sky130_fd_pr__nfet_01v8 dac_n_b_stack dn vss vss 4 0.15 1
mos MDNIN  sky130_fd_pr__nfet_01v8 dac_n dac_n_b vss vss 2 0.15 1
incr X 400

# PMOS, body on vdd
group vdd vdd
mos MDNIP  sky130_fd_pr__pfet_01v8 dac_n dac_n_b vdd vdd 4 0.15 1
mos MDNAPB sky130_fd_pr__pfet_01v8 dac_n_b dn vdd vdd 4 0.15 1
mos MDNAPA sky130_fd_pr__pfet_01v8 dac_n_b p2d vdd vdd 4 0.15 1
mos MDPIP  sky130_fd_pr__pfet_01v8 dac_p dac_p_b vdd vdd 4 0.15 1
mos MDPAPB sky130_fd_pr__pfet_01v8 dac_p_b dp vdd vdd 4 0.15 1
mos MDPAPA sky130_fd_pr__pfet_01v8 dac_p_b p2d vdd vdd 4 0.15 1
mos MTMIP  sky130_fd_pr__pfet_01v8 test_on test_on_b vdd vdd 4 0.15 1
mos MTMAPB sky130_fd_pr__pfet_01v8 test_on_b tmode vdd vdd 4 0.15 1
mos MTMAPA sky130_fd_pr__pfet_01v8 test_on_b p1d vdd vdd 4 0.15 1
mos MINIP  sky130_fd_pr__pfet_01v8 input_on input_on_b vdd vdd 4 0.15 1
mos MINAPB sky130_fd_pr__pfet_01v8 input_on_b tmode_b vdd vdd 4 0.15 1
mos MINAPA sky130_fd_pr__pfet_01v8 input_on_b p1d vdd vdd 4 0.15 1
mos MTIP   sky130_fd_pr__pfet_01v8 tmode_b tmode vdd vdd 1 0.15 1
mos MRIP   sky130_fd_pr__pfet_01v8 rst_b rst vdd vdd 1 0.15 1
mos MROP   sky130_fd_pr__pfet_01v8_lvt outp rst_b outn vdd 4 0.35 1
# TGs, p side (lvt, 40 / 0.35 nf 8)
mos MINPP  sky130_fd_pr__pfet_01v8_lvt bottom_p input_on_b inp   vdd 40 0.35 8
mos MTMPP  sky130_fd_pr__pfet_01v8_lvt bottom_p test_on_b  vcm   vdd 40 0.35 8
mos MRHPP  sky130_fd_pr__pfet_01v8_lvt bottom_p dac_p_b    vrefp vdd 40 0.35 8
mos MRLPP  sky130_fd_pr__pfet_01v8_lvt bottom_p dac_n_b    vrefn vdd 40 0.35 8
mos MRLNP  sky130_fd_pr__pfet_01v8_lvt bottom_n dac_n_b    vrefp vdd 40 0.35 8
mos MRHNP  sky130_fd_pr__pfet_01v8_lvt bottom_n dac_p_b    vrefn vdd 40 0.35 8
mos MTMNP  sky130_fd_pr__pfet_01v8_lvt bottom_n test_on_b  vcm   vdd 40 0.35 8
mos MINNP  sky130_fd_pr__pfet_01v8_lvt bottom_n input_on_b inn   vdd 40 0.35 8
rails
set rowx2 $X


# ------------------------------------------------------------------------------
# MIM array: Cs1 4 and Cf1 12 units a side, common centroid, dummy ring
# ------------------------------------------------------------------------------
# Rows 1-4, columns 1-8 are the core (point-symmetric about the centre: every
# group's centroid is the array's); row 0, row 5 and columns 0, 9 are dummies
# with both plates on vss.  Each unit's top plate rises on metal4 to the
# channel above its row, its bottom plate falls on metal3 to the channel below.
set CORE {
    {Fp Fn Fp Fn Fn Fp Fn Fp}
    {Fn Fp Sp Sn Sn Sp Fp Fn}
    {Fn Fp Sp Sn Sn Sp Fp Fn}
    {Fp Fn Fp Fn Fn Fp Fn Fp}
}
# group -> top net, bottom net (the top plate comes first in the netlist)
set PLATES {Sp {top_p bottom_p} Sn {top_n bottom_n} Fp {sumn outp} Fn {sump outn} D {vss vss}}
# the summing nodes on the channel's two edges, apart
set ANETS {sumn top_p bottom_p outp vss outn bottom_n top_n sump}

proc mimunit {name} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 15.5 l 15.5 nx 1 ny 1
    return [instance list celldef $name]
}

# array origin (lower left of the bottom dummy row's plates) and pitches
proc mimarray {ax0 ay0} {
    global CORE PLATES ANETS ASTUBS ATRACKS
    # capm keeps 1.34 um from any other metal3: stubs leave the plates at
    # their right edge, channels keep clear of the capm edges
    set px [expr {3472 + 500}]
    set chh 1580
    set py [expr {3180 + $chh}]
    set n 0
    set ATRACKS {}
    for {set r 0} {$r < 6} {incr r} {
        # channel under row r (rows counted from the top)
        set uy [expr {$ay0 + (5 - $r) * $py + $chh + 1590}]
        set cy0 [expr {$uy - 1900 - 960}]
        lappend ATRACKS $cy0
        for {set c 0} {$c < 10} {incr c} {
            set ux [expr {$ax0 + $c * $px + 1736}]
            if {$r == 0 || $r == 5 || $c == 0 || $c == 9} {
                set grp D
            } else {
                set grp [lindex $CORE [expr {$r - 1}] [expr {$c - 1}]]
            }
            set name [format "C%s%d_%d" $grp $r $c]
            set cell [mimunit $name]
            # unit placed with its plate centre on (ux, uy)
            mv $name [expr {$ux - 1736}] [expr {$uy - 1590}]
            lassign [dict get $PLATES $grp] tnet bnet
            # bottom plate: metal3 down to its track in the channel below
            set ty [expr {$cy0 + 120 * [lsearch $ANETS $bnet]}]
            set bx [expr {$ux + 1730}]
            R metal3 [expr {$bx - 50}] [expr {$ty - 50}] [expr {$bx + 50}] [expr {$uy - 1500}]
            V2 $bx $ty
            lappend ASTUBS [list $bnet $bx $r]
            if {$grp eq "D"} {
                # dummy: top plate strapped to the bottom plate's metal4 edge
                R metal4 [expr {$ux - 1657 + 1736 - 1736}] [expr {$uy - 1511}] [expr {$ux + 1732}] [expr {$uy + 1511}]
            } else {
                # top plate: metal4 up to its track in the channel above
                set tty [expr {$cy0 + $py + 120 * [lsearch $ANETS $tnet]}]
                set tx [expr {$ux - 800}]
                R metal4 [expr {$tx - 50}] [expr {$uy + 1000}] [expr {$tx + 50}] [expr {$tty + 50}]
                V3 $tx $tty
                V2 $tx $tty
                lappend ASTUBS [list $tnet $tx [expr {$r - 1}]]
            }
        }
    }
    return [list [expr {$ax0 + 10 * $px}] [expr {$ay0 + 6 * $py}]]
}

# Array channel tracks run left to one metal3 trunk a net, which falls to the
# main channel's track of that net.
proc arrayroute {xt0} {
    global ASTUBS ATRACKS ANETS TRACK
    set xr [dict create]
    foreach s $ASTUBS {
        lassign $s net x ch
        dict lappend xr "$ch $net" $x
    }
    set ext [dict create]
    set k 0
    foreach net $ANETS {
        set xt [expr {$xt0 - 200 * $k}]
        dict set ext $net [list $xt]
        set ys [list [dict get $TRACK $net]]
        for {set ch 0} {$ch < 6} {incr ch} {
            if {![dict exists $xr "$ch $net"]} continue
            set ty [expr {[lindex $ATRACKS $ch] + 120 * [lsearch $ANETS $net]}]
            set xl [lsort -integer [dict get $xr "$ch $net"]]
            R metal2 [expr {$xt - 60}] [expr {$ty - 40}] [expr {[lindex $xl end] + 60}] [expr {$ty + 40}]
            V2 $xt $ty
            lappend ys $ty
        }
        set ys [lsort -integer $ys]
        R metal3 [expr {$xt - 50}] [expr {[lindex $ys 0] - 50}] [expr {$xt + 50}] [expr {[lindex $ys end] + 50}]
        V2 $xt [lindex $ys 0]
        incr k
    }
    set ASTUBS {}
    return $ext
}

set SC1_PORTS {inp inn vcm vcmi vrefp vrefn tmode rst p1 p1b p1d p1db p2 p2b p2d p2db dp dn sump sumn outp outn vdd vss}
# Tracks bottom up.  The phases and gating nearest the devices, so that their
# stubs stay short; they run the whole row (SC1_FULL), so that every plate
# stub rising through them crosses each of them once, p and n alike.  Above
# them the plates, outputs and summing nodes, the p half the mirror image of
# the n half, each plate between two DC nets: no switching net lies beside a
# top plate or a summing node.
set SC1_FULL {input_on_b_stack test_on_b_stack dac_p_b_stack dac_n_b_stack
    rst_b tmode_b input_on input_on_b test_on test_on_b dac_p dac_p_b dac_n dac_n_b
    dp dn p2d p2db p1d p1db p2 p2b p1 p1b rst tmode}
set SC1_NETS [concat $SC1_FULL {
    vrefp inp bottom_p vss top_p vcmi outp sumn
    sump outn vcm top_n vdd bottom_n inn vrefn}]

set chtop [channel $SC1_NETS [expr {$TOP + 300}]]
set ASTUBS {}
lassign [mimarray 0 [expr {$chtop + 400}]] ax1 ay1
set ext [arrayroute -400]
set xlab [expr {-400 - 200 * [llength $ANETS] - 200}]
foreach p $SC1_PORTS {dict lappend ext $p $xlab}
foreach n $SC1_FULL {dict lappend ext $n $xlab $rowx2}
route $ext $SC1_PORTS
set i 1
foreach p $SC1_PORTS {
    pin $p $xlab metal2
    port make $i
    incr i
}
puts "es_sc1: [expr {($rowx2 - $xlab) / 200.0}] x [expr {$ay1 / 200.0}] um"
select top cell
set SC1 [dict create xlab $xlab track $TRACK bb [box values]]
save es_sc1

# ------------------------------------------------------------------------------
# es_ota1: folded cascode, its bias, SC CMFB
# ------------------------------------------------------------------------------
# Matched pairs are split in halves, A B B A, between dummies whose terminals
# all sit on the body net.  Two rows: the sinks below, with their channel;
# the rest above (NMOS, PMOS, the pair in its own well), with theirs.  Every
# net of the lower channel rises to the upper one on a metal3 trunk right of
# the rows; the capacitors stand right of the trunks, and the ports are
# labelled at the upper channel's right end.
load es_ota1 -quiet
box values 0 0 0 0
set X 0
unset -nocomplain TOP
set STUBS {}

group vss vss
# sinks (240 / 10 nf 24 a side)
mos MSD1   sky130_fd_pr__nfet_01v8 vss vss vss vss 10 10 1
mos MSPa   sky130_fd_pr__nfet_01v8 foldp vcmfb vss vss 120 10 12
mos MSNa   sky130_fd_pr__nfet_01v8 foldn vcmfb vss vss 120 10 12
mos MSNb   sky130_fd_pr__nfet_01v8 foldn vcmfb vss vss 120 10 12
mos MSPb   sky130_fd_pr__nfet_01v8 foldp vcmfb vss vss 120 10 12
mos MSD2   sky130_fd_pr__nfet_01v8 vss vss vss vss 10 10 1
rails
set rowxa $X
set netsa {}
foreach st $STUBS {if {[lsearch $netsa [lindex $st 0]] < 0} {lappend netsa [lindex $st 0]}}
set chtopa [channel $netsa [expr {$TOP + 300}]]
set tracka $TRACK
set stubsa $STUBS
set STUBS {}

# upper row, above the lower channel
set X 0
set Y0 [expr {$chtopa + 700}]
unset -nocomplain TOP
group vss vss
# bias
mos MNB    sky130_fd_pr__nfet_01v8 vbn vbn vss vss 2 1 1
mos MNB2   sky130_fd_pr__nfet_01v8 vbpc vbn vss vss 2 1 1
mos MNC    sky130_fd_pr__nfet_01v8 vbnc vbnc vss vss 1.4 8 1
# vbnc's gate capacitor (60 / 10 nf 6, about 5 pF): holds the cascodes' gate
# when a fold node swings at full steering
mos MCBN   sky130_fd_pr__nfet_01v8 vss vbnc vss vss 60 10 6
mos MRC    sky130_fd_pr__nfet_01v8 vbcm vbnc rf vss 5 1 1
mos MRS    sky130_fd_pr__nfet_01v8 rf vbcm vss vss 10 10 1
# NMOS cascodes (100 / 1 nf 20 a side)
mos MCD1   sky130_fd_pr__nfet_01v8 vss vss vss vss 5 1 1
mos MCPa   sky130_fd_pr__nfet_01v8 outp vbnc foldp vss 50 1 10
mos MCNa   sky130_fd_pr__nfet_01v8 outn vbnc foldn vss 50 1 10
mos MCNb   sky130_fd_pr__nfet_01v8 outn vbnc foldn vss 50 1 10
mos MCPb   sky130_fd_pr__nfet_01v8 outp vbnc foldp vss 50 1 10
mos MCD2   sky130_fd_pr__nfet_01v8 vss vss vss vss 5 1 1
# CMFB switches, n side
mos MS1    sky130_fd_pr__nfet_01v8_lvt cap_ap p2 vcm vss 1 0.15 1
mos MS7    sky130_fd_pr__nfet_01v8_lvt outp p1 cap_ap vss 1 0.15 1
mos MS5    sky130_fd_pr__nfet_01v8 cap_bp p2 vbcm vss 1 0.15 1
mos MS11   sky130_fd_pr__nfet_01v8 vcms p1 cap_bp vss 1 0.15 1
mos MS12   sky130_fd_pr__nfet_01v8 vcms p1 cap_bn vss 1 0.15 1
mos MS6    sky130_fd_pr__nfet_01v8 cap_bn p2 vbcm vss 1 0.15 1
mos MS9    sky130_fd_pr__nfet_01v8_lvt outn p1 cap_an vss 1 0.15 1
mos MS3    sky130_fd_pr__nfet_01v8_lvt cap_an p2 vcm vss 1 0.15 1
# CMFB start-up path
mos MSU1   sky130_fd_pr__nfet_01v8 vcmfb outp su vss 1 0.5 1
mos MSU2   sky130_fd_pr__nfet_01v8 su outn vbcm vss 1 0.5 1
res RCM    sky130_fd_pr__res_high_po_1p41 vcmfb vcms vss 1.41 2
incr X 400

group vdd vdd
mos MS2    sky130_fd_pr__pfet_01v8_lvt cap_ap p2b vcm vdd 2 0.35 1
mos MS8    sky130_fd_pr__pfet_01v8_lvt outp p1b cap_ap vdd 2 0.35 1
mos MS10   sky130_fd_pr__pfet_01v8_lvt outn p1b cap_an vdd 2 0.35 1
mos MS4    sky130_fd_pr__pfet_01v8_lvt cap_an p2b vcm vdd 2 0.35 1
# bias
mos MREF   sky130_fd_pr__pfet_01v8 refc ib vdd vdd 7.5 1 1
mos MREFC  sky130_fd_pr__pfet_01v8 ib vbpc refc vdd 7.5 0.5 1
mos MB1    sky130_fd_pr__pfet_01v8 vbn ib vdd vdd 3.75 1 1
mos MPC    sky130_fd_pr__pfet_01v8 vbpc vbpc vdd vdd 1 2.5 1
# vbpc's gate capacitor (30 / 10 nf 3, about 2.5 pF)
mos MCBP   sky130_fd_pr__pfet_01v8 vdd vbpc vdd vdd 30 10 3
mos MB2    sky130_fd_pr__pfet_01v8 b2c ib vdd vdd 3.75 1 1
mos MB2C   sky130_fd_pr__pfet_01v8 vbnc vbpc b2c vdd 3.75 0.5 1
mos MB3    sky130_fd_pr__pfet_01v8 b3c ib vdd vdd 6.25 1 1
mos MB3C   sky130_fd_pr__pfet_01v8 vbcm vbpc b3c vdd 6.25 0.5 1
# tail
mos MTAIL  sky130_fd_pr__pfet_01v8 tail ib vdd vdd 135 1 18
# tops (462 / 4 nf 22 a side)
mos MTD1   sky130_fd_pr__pfet_01v8 vdd vdd vdd vdd 21 4 1
mos MTPa   sky130_fd_pr__pfet_01v8 topp ib vdd vdd 231 4 11
mos MTNa   sky130_fd_pr__pfet_01v8 topn ib vdd vdd 231 4 11
mos MTNb   sky130_fd_pr__pfet_01v8 topn ib vdd vdd 231 4 11
mos MTPb   sky130_fd_pr__pfet_01v8 topp ib vdd vdd 231 4 11
mos MTD2   sky130_fd_pr__pfet_01v8 vdd vdd vdd vdd 21 4 1
# PMOS cascodes (82.5 / 0.5 nf 11 a side: halves of 6 and 5 fingers)
mos MPD1   sky130_fd_pr__pfet_01v8 vdd vdd vdd vdd 7.5 0.5 1
mos MPCPa  sky130_fd_pr__pfet_01v8 outp vbpc topp vdd 45 0.5 6
mos MPCNa  sky130_fd_pr__pfet_01v8 outn vbpc topn vdd 45 0.5 6
mos MPCNb  sky130_fd_pr__pfet_01v8 outn vbpc topn vdd 37.5 0.5 5
mos MPCPb  sky130_fd_pr__pfet_01v8 outp vbpc topp vdd 37.5 0.5 5
mos MPD2   sky130_fd_pr__pfet_01v8 vdd vdd vdd vdd 7.5 0.5 1
incr X 400

# input pair (288 / 1 nf 32 a side), n-well on the common source
group tail tail
mos M0D1   sky130_fd_pr__pfet_01v8_lvt tail tail tail tail 9 1 1
mos M1a    sky130_fd_pr__pfet_01v8_lvt foldn inp tail tail 144 1 16
mos M2a    sky130_fd_pr__pfet_01v8_lvt foldp inn tail tail 144 1 16
mos M2b    sky130_fd_pr__pfet_01v8_lvt foldp inn tail tail 144 1 16
mos M1b    sky130_fd_pr__pfet_01v8_lvt foldn inp tail tail 144 1 16
mos M0D2   sky130_fd_pr__pfet_01v8_lvt tail tail tail tail 9 1 1
rails
set rowxb $X

set OTA1_PORTS {inp inn outp outn vcm ib p1 p1b p2 p2b vdd vss}
# tracks bottom up; the inputs on the channel's two edges, apart
set OTA1_NETS {inn outp vcm ib p1 p1b p2 p2b vdd vss refc vbpc vbn b2c vbnc b3c vbcm rf tail
    foldn foldp topp topn vcmfb vcms cap_ap cap_bp cap_an cap_bn su outn inp}
set chtop [channel $OTA1_NETS [expr {$TOP + 300}]]
set trackb $TRACK
set stubsb $STUBS
# trunks: one a net of the lower channel, right of both rows
set xt [expr {max($rowxa, $rowxb) + 400}]
set exta [dict create]
set extb [dict create]
foreach net $netsa {
    dict lappend exta $net $xt
    dict lappend extb $net $xt
    set ya [dict get $tracka $net]
    set yb [dict get $trackb $net]
    R metal3 [expr {$xt - 50}] [expr {$ya - 50}] [expr {$xt + 50}] [expr {$yb + 50}]
    V2 $xt $ya
    V2 $xt $yb
    incr xt 200
}
set TRACK $tracka
set STUBS $stubsa
route $exta $OTA1_PORTS
set TRACK $trackb
set STUBS $stubsb
# CMFB and sampling capacitors above the upper channel, right of the trunks
set x [expr {$xt + 400}]
set ycap [expr {$chtop + 600}]
set x [mim CC1 outp vcms 14 14 $x $ycap]
set x [mim CC2 outn vcms 14 14 $x $ycap]
set x [mim CSP cap_ap cap_bp 7 7 $x $ycap]
set x [mim CSN cap_an cap_bn 7 7 $x $ycap]
set xr [expr {$x + 200}]
foreach p $OTA1_PORTS {dict lappend extb $p $xr}
route $extb $OTA1_PORTS
set i 1
foreach p $OTA1_PORTS {
    pin $p $xr metal2
    port make $i
    incr i
}
puts "es_ota1: [expr {$xr / 200.0}] x [expr {($ycap + 3200) / 200.0}] um"
select top cell
set OTA1 [dict create xr $xr track $TRACK bb [box values]]
save es_ota1
set Y0 0

# ------------------------------------------------------------------------------
# es_int1: es_ota1 left, es_sc1 right; the shared nets jog across the gap
# ------------------------------------------------------------------------------
# es_ota1's channel sits below es_sc1's; each shared net leaves the OTA on
# metal2, rises on its own metal3 column and reaches es_sc1's port on metal2.
load es_int1 -quiet
set JOIN {inp sump inn sumn outp outp outn outn vcm vcm p1 p1 p1b p1b p2 p2 p2b p2b vdd vdd vss vss}
set INT1_PORTS {inp inn vcm vcmi vrefp vrefn tmode rst ib p1 p1b p1d p1db p2 p2b p2d p2db dp dn x1p x1n vdd vss}

proc place {cell inst bb x y} {
    box values $x $y $x $y
    getcell $cell
    identify $inst
    # origin of the cell's frame
    return [list [expr {$x - [lindex $bb 0]}] [expr {$y - [lindex $bb 1]}]]
}
set otr [dict get $OTA1 track]
set sct [dict get $SC1 track]
set oy1 [tcl::mathfunc::max {*}[dict values $otr]]
set sy0 [tcl::mathfunc::min {*}[dict values $sct]]
lassign [place es_ota1 xota [dict get $OTA1 bb] 0 0] ox oy
set dy [expr {$oy + $oy1 + 400 - $sy0}]
set xj0 [expr {$ox + [dict get $OTA1 xr] + 600}]
set nj [expr {[llength $JOIN] / 2}]
set sxlab [expr {$xj0 + 200 * $nj + 600}]
set sbb [dict get $SC1 bb]
set sx [expr {$sxlab - [dict get $SC1 xlab]}]
box values [expr {$sx + [lindex $sbb 0]}] [expr {$dy + [lindex $sbb 1]}] [expr {$sx + [lindex $sbb 0]}] [expr {$dy + [lindex $sbb 1]}]
getcell es_sc1
identify xsc
set sy $dy
set k 0
set JX [dict create]
foreach {op sp} $JOIN {
    set xj [expr {$xj0 + 200 * $k}]
    set xo [expr {$ox + [dict get $OTA1 xr]}]
    set yo [expr {$oy + [dict get $otr $op]}]
    set ys [expr {$sy + [dict get $sct $sp]}]
    R metal2 [expr {$xo - 40}] [expr {$yo - 40}] [expr {$xj + 60}] [expr {$yo + 40}]
    V2 $xj $yo
    R metal3 [expr {$xj - 50}] [expr {min($yo, $ys) - 50}] [expr {$xj + 50}] [expr {max($yo, $ys) + 50}]
    V2 $xj $ys
    R metal2 [expr {$xj - 60}] [expr {$ys - 40}] [expr {$sxlab + 40}] [expr {$ys + 40}]
    dict set JX $sp [list $xj [expr {($yo + $ys) / 2}]]
    incr k
}
set i 1
foreach p $INT1_PORTS {
    if {$p eq "ib"} {
        set x [expr {$ox + [dict get $OTA1 xr]}]
        set y [expr {$oy + [dict get $otr ib]}]
        set layer metal2
    } elseif {$p eq "x1p" || $p eq "x1n"} {
        lassign [dict get $JX [expr {$p eq "x1p" ? "outp" : "outn"}]] x y
        set layer metal3
    } elseif {[dict exists $JX $p]} {
        lassign [dict get $JX $p] x y
        set layer metal3
    } else {
        set x $sxlab
        set y [expr {$sy + [dict get $sct $p]}]
        set layer metal2
    }
    R $layer [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    label $p c $layer
    port make $i
    incr i
}
select top cell
puts "es_int1: [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 200.0}] x [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}] um"
# every cell as .mag; one GDS, written once (a second GDS write in one
# session drops the resistor's rpm layer)
writeall force
gds write es_int1.gds

quit -noprompt
