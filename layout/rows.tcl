# Transistor rows of the layout scripts and the metal3 trunks that their bands reach

proc size_of {dev} {
    global mos mos_size
    return $mos_size([lindex $mos($dev) 0])
}

proc unit_count {dev} {
    lassign [size_of $dev] type width length fingers unit
    if {$fingers % $unit} {
        error "$dev: $fingers fingers do not split into units of $unit"
    }
    return [expr {$fingers / $unit}]
}

# Row drawing
# Each unit is one generated device with its own guard ring. Neighbours share the ring
# side, so a row has one ring and one well. The ring carries metal1 only on its sides,
# which leaves the gate contact rows free for the gate straps.
set unit_options {guard 1 viagl 100 viagr 100 viagt 0 viagb 0}
array set band_y {}
array set gate_y {}
set bands {}

proc well_net {type} {
    if {[string index $type 0] eq "p"} { return vdd }
    return vss
}

proc draw_row {index devices dummies offset top} {
    global mos unit_options band_y gate_y bands
    lassign [size_of [lindex $devices 0]] type total length fingers
    set width [expr {$total / double($fingers)}]
    set supply [well_net $type]

    # the bands and the shared ring sides assume one device type and finger width a row
    set short 0
    foreach dev $devices {
        lassign [size_of $dev] dtype dtotal dlength dfingers dunit
        if {$dtype ne $type || abs($dtotal / double($dfingers) - $width) > 1e-9} {
            error "row $index mixes [lindex $devices 0] with $dev of another type or finger width"
        }
        if {$dlength < 0.26 && $dunit > 1} { set short 1 }
    }

    # units, with a dummy finger at each end if asked
    set units $devices
    if {$dummies} { set units [concat [list dummy] $devices [list dummy]] }
    set x 0
    set names {}
    set k 0
    foreach dev $units {
        set model [expr {$dev ne "dummy" ? $dev : ($k ? [lindex $devices end] : [lindex $devices 0])}]
        lassign [size_of $model] dtype total dlength fingers nf
        set finger [expr {$total / double($fingers)}]
        if {$dev eq "dummy"} { set nf 1 }
        set name r${index}_${k}_$dev
        set bb [gen $name $dtype $x $top w $finger l $dlength nf $nf {*}$unit_options]
        lappend names [list $name $dev $dtype $finger $dlength $nf]
        set x [lindex $bb 2]
        incr k
    }

    # centre the row at its offset from the axis and hang it from top
    set height [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set move [expr {$x / 2 - [i $offset]}]
    select clear
    foreach n $names { select more cell [lindex $n 0] }
    move s $height
    if {$move > 0} { move w $move } elseif {$move < 0} { move e [expr {-$move}] }
    select clear

    set cy [expr {$top - $height / 2}]
    set left [expr {-$move}]
    set right [expr {$x - $move}]

    # band heights: source and drain bands over the fingers, gate bands over the contact rows
    set nets [list $supply]
    set gates {}
    foreach dev $devices {
        lassign $mos($dev) size drain gate source
        foreach net [list $source $drain] {
            if {[lsearch $nets $net] < 0} { lappend nets $net }
        }
        if {[lsearch $gates $gate] < 0} { lappend gates $gate }
    }
    if {[llength $gates] > 2} { error "row $index has more than two gate nets: $gates" }
    set half_w [i [expr {$width / 2.0}]]
    set span [expr {2 * ($half_w - [i 0.3])}]
    set count [llength $nets]
    set step [expr {$count > 1 ? $span / ($count - 1) : 0}]
    set contact_row [expr {$height / 2 - [i 0.51]}]

    # A finger too short for all its bands (the 1 um switches) carries thin bands at a
    # fixed pitch for every net but the supply. Sources on the supply are strapped to the
    # ring on metal1, and the supply band takes the contact row that no gate uses.
    set narrow [expr {$count > 1 && $step < [i 0.7]}]
    if {$narrow} {
        if {[llength $gates] > 1} { error "row $index is too narrow for two gate nets" }
        set finger_nets [lrange $nets 1 end]
        set step [i 0.44]
        set count [llength $finger_nets]
        if {$count > 1 && ($count - 1) * $step > 2 * $half_w - [i 0.5]} {
            error "row $index: $count bands do not fit a $width um finger"
        }
        set band_y($index,$supply) [expr {$cy - $contact_row}]
        lappend bands [list $index $supply $band_y($index,$supply) $left $right 80]
        set k 0
        foreach net $finger_nets {
            set y [expr {$cy - ($count - 1) * $step / 2 + $k * $step}]
            set band_y($index,$net) $y
            lappend bands [list $index $net $y $left $right 56]
            incr k
        }
    } else {
        set k 0
        foreach net $nets {
            set y [expr {$cy - $span / 2 + $k * $step}]
            if {$count == 1} { set y $cy }
            set band_y($index,$net) $y
            lappend bands [list $index $net $y $left $right 80]
            incr k
        }
    }
    # Below 0.26 um the generator puts the gate contacts of neighbouring fingers in
    # alternate rows, so a gate that short takes a band on both rows. A single finger
    # has its contacts on both rows and needs no second band.
    set sides [lrange {1 -1} 0 [llength $gates]-1]
    if {$short} {
        if {[llength $gates] > 1 || $narrow} { error "row $index has no second contact row free for its short gates" }
        set sides {{1 -1}}
    }
    foreach gate $gates side $sides {
        set gate_y($index,$gate) {}
        foreach s $side {
            set y [expr {$cy + $s * $contact_row}]
            lappend gate_y($index,$gate) $y
            lappend bands [list $index $gate $y $left $right 80]
        }
    }

    # straps of each unit
    foreach n $names {
        lassign $n name dev dtype finger dlength nf
        lassign [instance list abutment $name] x1 y1 x2 y2
        set pitch [i [expr {$dlength + 0.29}]]
        if {$x2 - $x1 != $nf * $pitch + [i 1.14]} {
            error "$name: generated width [expr {$x2 - $x1}] does not match its finger pitch"
        }
        set ux [expr {($x1 + $x2) / 2}]
        set first [expr {$ux - $nf * $pitch / 2}]

        # ring to its supply band on both sides
        via1 $x1 $band_y($index,$supply)
        via1 $x2 $band_y($index,$supply)

        if {$dev eq "dummy"} {
            # dummy: gate, source and drain all on the ring
            hwire m1 $x1 $first $cy 52
            hwire m1 [expr {$first + $pitch}] $x2 $cy 52
            hwire m1 $x1 $x2 [expr {$cy + $contact_row}] 52
            hwire m1 $x1 $x2 [expr {$cy - $contact_row}] 52
            continue
        }

        lassign $mos($dev) size drain gate source
        for {set f 0} {$f <= $nf} {incr f} {
            set net [expr {$f % 2 ? $drain : $source}]
            set fx [expr {$first + $f * $pitch}]
            if {!$narrow} {
                via1 $fx $band_y($index,$net)
            } elseif {$net ne $supply} {
                via1 $fx $band_y($index,$net) wide
            } elseif {$f == 0} {
                hwire m1 $x1 $fx $cy 52
            } elseif {$f == $nf} {
                hwire m1 $fx $x2 $cy 52
            } else {
                error "$name: an inner source finger has no band in a narrow row"
            }
        }
        set gy $gate_y($index,$gate)
        set g0 [expr {$first + $pitch / 2}]
        set g1 [expr {$first + $pitch / 2 + ($nf - 1) * $pitch}]
        # both contact rows strapped, since a lone contact of a short gate is under the metal1 area rule
        foreach row_y [list [expr {$cy + $contact_row}] [expr {$cy - $contact_row}]] {
            hwire m1 [expr {$g0 - 36}] [expr {$g1 + 36}] $row_y 52
        }
        foreach y $gy {
            for {set f 0} {$f < $nf} {incr f} {
                via1 [expr {$g0 + $f * $pitch}] $y
            }
        }
    }
    return [list $left $right [expr {$top - $height}]]
}

# the height of one generated unit, from a copy placed and deleted at the staging point
proc unit_height {dev} {
    global unit_options
    lassign [size_of $dev] type total length fingers nf
    lassign [gen probe $type 0 [i 2000] w [expr {$total / double($fingers)}] l $length nf $nf {*}$unit_options] x1 y1 x2 y2
    select clear
    select cell probe
    delete
    select clear
    return [expr {$y2 - $y1}]
}

# Vertical metal3 trunks at a fixed pitch, centred on the axis; "-" leaves a slot empty,
# and nets joined by "/" share a slot one above the other
proc place_trunks {order pitch} {
    global trunk_x trunk_lo trunk_hi
    set count [llength $order]
    set k 0
    foreach slot $order {
        foreach net [split $slot /] {
            if {$net eq "-"} { continue }
            set trunk_x($net) [expr {[i $pitch] * $k - [i $pitch] * ($count - 1) / 2}]
            set trunk_lo($net) {}
            set trunk_hi($net) {}
        }
        incr k
    }
}

# the trunks of a shared slot, drawn with their end margin, must keep the metal3 spacing
proc check_shared_slots {order margin} {
    global trunk_lo trunk_hi
    foreach slot $order {
        set nets [split $slot /]
        foreach a $nets {
            foreach b $nets {
                if {$a eq $b || $trunk_lo($a) eq "" || $trunk_lo($b) eq ""} { continue }
                if {$trunk_lo($a) < $trunk_hi($b) + 2 * $margin + 60 && $trunk_lo($b) < $trunk_hi($a) + 2 * $margin + 60} {
                    error "trunks $a and $b share a slot and overlap"
                }
            }
        }
    }
}

proc reach {net y} {
    global trunk_lo trunk_hi
    if {$trunk_lo($net) eq "" || $y < $trunk_lo($net)} { set trunk_lo($net) $y }
    if {$trunk_hi($net) eq "" || $y > $trunk_hi($net)} { set trunk_hi($net) $y }
}

# every band on metal2, reaching the trunk of its net
proc draw_bands {} {
    global bands trunk_x
    foreach band $bands {
        lassign $band index net y left right width
        if {![info exists trunk_x($net)]} { error "no trunk for $net" }
        set x $trunk_x($net)
        hwire m2 [expr {min($left, $x - 40)}] [expr {max($right, $x + 40)}] $y $width
        via2 $x $y [expr {$width < 80 ? "wide" : "tall"}]
        reach $net $y
    }
}
