# Eupnea-drive resistor network (ed_rnet), one row of res_high_po units

# Unit: generator width, L (um)
set unit_size {1p41 16.2}

# Resistors: net on the bottom head, net on the top head
array set res {
    RIN1 {vim  inp}
    RIN2 {vip  inm}
    RF1A {outp f1a}
    RF1B {f1b  f1a}
    RF1C {f1b  f1c}
    RF1D {vim  f1c}
    RF2A {outm f2a}
    RF2B {f2b  f2a}
    RF2C {f2b  f2c}
    RF2D {vip  f2c}
}

# Row, left to right
# Each side is the mirror image of the other with RF1 and RF2 swapped, so both
# feedback centroids sit at the centre and both summing nodes are joined next to their inputs.
set row {dummy RIN2 RF2D RF1A RF1B RF2C RF1C RF2B RF2A RF1D RIN1 dummy}

# Pins on the bottom edge (um), where the core's metal3 trunks arrive
array set pin_x {outp -8 vip -1 vim 1 outm 8}
set ports {inp inm vip vim outp outm vss}

# Channels (um from the bottom and top of the row)
set sum_drop 1.2
set out_drop 2.4
set bottom_drop 3.2
set input_rise 1.0
set top_rise 1.7
set left_reach 1.0

units internal
snap internal
drc off
load ed_rnet

source layout/geometry.tcl

# metal3 pin reaching the edge at (x, y); side is the direction of the edge
proc pin {net x y side} {
    switch $side {
        s { set b [list [expr {$x - 30}] $y [expr {$x + 30}] [expr {$y + 200}]] }
        n { set b [list [expr {$x - 30}] [expr {$y - 200}] [expr {$x + 30}] $y] }
        w { set b [list $x [expr {$y - 30}] [expr {$x + 200}] [expr {$y + 30}]] }
    }
    rect m3 {*}$b
    box values {*}$b
    label $net FreeSans 60 0 0 0 c m3
    port make
}

# Every resistor placed exactly once, dummies at both ends
foreach name [array names res] { set placed($name) 0 }
foreach unit $row {
    if {$unit eq "dummy"} { continue }
    if {![info exists res($unit)]} { error "$unit in the row is no resistor of the network" }
    incr placed($unit)
}
foreach name [array names res] {
    if {$placed($name) != 1} { error "$name placed $placed($name) times" }
}
if {[lindex $row 0] ne "dummy" || [lindex $row end] ne "dummy"} {
    error "the row does not end in dummies"
}

# Each unit faces its twin across the centre, with the same heads on the other side's nets
set twin {RIN1 RIN2 RIN2 RIN1 RF1 RF2 RF2 RF1 vip vim vim vip outp outm outm outp inp inm inm inp f1 f2 f2 f1}
foreach unit $row mirror [lreverse $row] {
    if {[string map $twin $unit] ne $mirror} { error "$unit faces $mirror across the centre" }
    if {$unit ne "dummy" && [string map $twin $res($unit)] ne $res($mirror)} {
        error "$unit and $mirror have heads on nets that are no mirror image"
    }
}

# Units
lassign $unit_size width length
set count [llength $row]
set options {guard 1 viagl 100 viagr 100}
set pitch 0
set x 0
set k 0
foreach unit $row {
    set name u${k}_$unit
    box values $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$width $name l $length {*}$options
    lassign [instance list abutment $name] x1 y1 x2 y2
    if {$pitch == 0} { set pitch [expr {$x2 - $x1}] }
    if {$x2 - $x1 != $pitch} { error "$name: generated width differs from the first unit" }
    lappend names $name
    set x $x2
    incr k
}
set row_top $y2

# centre the row on x = 0
select clear
foreach name $names { select more cell $name }
move w [expr {$x / 2}]
select clear

set row_left [expr {-$x / 2}]
proc unit_x {k} {
    global row_left pitch
    return [expr {$row_left + $k * $pitch + $pitch / 2}]
}

# Head rows: contact centres, and the two strap tracks over each head
set head_y(bottom) 330
set head_y(top) [expr {$row_top - 330}]
set track_step 110

# Dummies: both heads on the ring sides
foreach k [list 0 [expr {$count - 1}]] {
    set x1 [expr {$row_left + $k * $pitch}]
    foreach end {bottom top} {
        hwire m1 [expr {$x1 - 23}] [expr {$x1 + $pitch + 23}] $head_y($end) 100
    }
}

# Head nets, by row and position
foreach end {bottom top} { set heads($end) {} }
set k 0
foreach unit $row {
    if {$unit ne "dummy"} {
        lassign $res($unit) bottom top
        lappend heads(bottom) $bottom $k
        lappend heads(top) $top $k
    }
    incr k
}

# Series straps on metal2, one track per strap, joining the heads of each net along its row
foreach end {bottom top} {
    array unset spots
    foreach {net k} $heads($end) { lappend spots($net) $k }
    set spans {}
    foreach net [array names spots] {
        set ks [lsort -integer $spots($net)]
        if {[lsearch $ports $net] < 0 && [llength $ks] < 2} {
            error "$net has one head and no port"
        }
        set where($end,$net) $ks
        if {[llength $ks] > 1} { lappend spans [list [lindex $ks 0] [lindex $ks end] $net] }
    }
    set busy {-1 -1}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span first last net
        set track 0
        while {$track < 2 && [lindex $busy $track] >= $first} { incr track }
        if {$track > 1} { error "$end row: $net finds no free strap track" }
        lset busy $track $last
        set y [expr {$head_y($end) + (2 * $track - 1) * $track_step}]
        set strap_y($end,$net) $y
        foreach k $where($end,$net) { via1 [unit_x $k] $y }
        hwire m2 [expr {[unit_x $first] - 26}] [expr {[unit_x $last] + 26}] $y 60
    }
}
foreach end {bottom top} {
    foreach {net k} $heads($end) {
        if {[info exists strap_y($end,$net)]} { continue }
        set single($net) [list $end $k]
    }
}

# Pin rows
set bottom_y [expr {-[i $bottom_drop]}]
set top_y [expr {$row_top + [i $top_rise]}]
set left_x [expr {$row_left - [i $left_reach]}]

# Summing nodes: down from the inner head to the channel, across to the pin
foreach sum {vip vim} {
    set ks $where(bottom,$sum)
    set inner [expr {$pin_x($sum) < 0 ? [lindex $ks end] : [lindex $ks 0]}]
    set x [unit_x $inner]
    set y [expr {-[i $sum_drop]}]
    set px [i $pin_x($sum)]
    vwire m2 $x $y $strap_y(bottom,$sum) 60
    hwire m2 [expr {min($x, $px) - 30}] [expr {max($x, $px) + 30}] $y 60
    via2 $px $y
    vwire m3 $px $bottom_y $y 60
    pin $sum $px $bottom_y s
}

# Outputs: a metal3 trunk over their own unit from the bottom pin to the top edge
foreach out {outp outm} {
    lassign $single($out) end k
    if {$end ne "bottom"} { error "$out is not on a bottom head" }
    set x [unit_x $k]
    set y [expr {-[i $out_drop]}]
    set px [i $pin_x($out)]
    via1 $x $head_y(bottom)
    via2 $x $head_y(bottom)
    vwire m3 $x $y $top_y 60
    hwire m3 [expr {min($x, $px) - 30}] [expr {max($x, $px) + 30}] $y 60
    vwire m3 $px $bottom_y $y 60
    pin $out $px $bottom_y s
    pin $out $x $top_y n
}

# Inputs to the left edge, inm along its head row and inp over the top of the row
lassign $single(inm) end k
if {$end ne "top"} { error "inm is not on a top head" }
set y [expr {$head_y(top) + $track_step}]
via1 [unit_x $k] $y
hwire m2 [expr {$left_x + 30}] [expr {[unit_x $k] + 26}] $y 60
via2 [expr {$left_x + 38}] $y
pin inm $left_x $y w

lassign $single(inp) end k
if {$end ne "top"} { error "inp is not on a top head" }
set y [expr {$row_top + [i $input_rise]}]
via1 [unit_x $k] [expr {$head_y(top) + $track_step}]
vwire m2 [unit_x $k] [expr {$head_y(top) + $track_step}] [expr {$y + 30}] 60
hwire m2 [expr {$left_x + 30}] [expr {[unit_x $k] + 30}] $y 60
via2 [expr {$left_x + 38}] $y
pin inp $left_x $y w

# Ground: from the ring side at the centre up to the top edge
set y [expr {$row_top - 70}]
via1 0 $y
via2 0 $y
vwire m3 0 $y $top_y 60
pin vss 0 $top_y n

# Write
select top cell
file mkdir build/layout
gds write build/layout/ed_rnet.gds
quit -noprompt
