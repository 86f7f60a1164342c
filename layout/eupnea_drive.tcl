# Eupnea-drive macro (eupnea_drive): ed_core, ed_rnet and ed_bias placed and strapped

# Floorplan, um. ed_rnet sits over the core, centred on the core's tail trunk, so the
# vip, vim, outp and outm trunks run straight up into it. The bias lines leave the core
# to the right through a channel under ed_rnet and ed_bias, with vss between them and
# the switched lines; vocm and the core supplies leave to the left. ibias, lp and pd
# come up the right side from their pins.
set cell_gap 3.0
set edge_gap 2.0
set rail_width 2.5
set rail_gap 1.0
set strap_width 0.5
set supply_width 2.0
set pin_length 1.0

# channel tracks above the core's top edge, y (um) and width, lowest first
set right_tracks {
    vss  1.75 2.0
    vbp  3.55 0.5
    vbn  4.55 0.5
    vss  5.55 0.5
    pdb  6.55 0.5
    pd   7.55 0.5
    lpb  8.55 0.5
}
set left_tracks {
    vocm 1.75 0.5
    vdd  3.55 2.0
    vddo 6.05 2.0
}
set ibias_track 6.55
set lp_track 7.55
set channel_top 9.8

# rails top and bottom, outermost first
set rails {vddo vdd vss}

units internal
snap internal
drc off
gds noduplicates true
foreach cell {ed_core ed_rnet ed_bias} {
    gds read build/layout/$cell.gds
}
source build/layout/pins.tcl
load eupnea_drive

source layout/geometry.tcl

# Placement: each cell's bounding box put at a lower-left corner; returns its offset
proc place {cell x y} {
    global cell_box offset
    box values $x $y $x $y
    getcell $cell
    lassign $cell_box($cell) x1 y1 x2 y2
    set offset($cell) [list [expr {$x - $x1}] [expr {$y - $y1}]]
}

# a pin of a placed cell, in the macro's coordinates, picked by the edge it touches
proc pin {cell net side} {
    global pins offset cell_box
    lassign $offset($cell) dx dy
    lassign $cell_box($cell) bx1 by1 bx2 by2
    foreach rect $pins($cell,$net) {
        lassign $rect x1 y1 x2 y2
        set touches [dict create left [expr {$x1 == $bx1}] right [expr {$x2 == $bx2}] \
            bottom [expr {$y1 == $by1}] top [expr {$y2 == $by2}] any 1]
        if {[dict get $touches $side]} {
            set x [expr {($x1 + $x2) / 2 + $dx}]
            set y [expr {($y1 + $y2) / 2 + $dy}]
            return [list $x $y [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    error "$cell has no pin $net on its $side edge"
}

# a metal3 stub from a pin on a side edge out to a via point one um beyond the cell,
# which keeps the via clear of whatever the cell has beside its pin
proc stub {cell net side} {
    lassign [pin $cell $net $side] x y x1 y1 x2 y2
    set out [expr {$side eq "left" ? $x1 - [i 1.0] : $x2 + [i 1.0]}]
    hwire m3 [expr {min($out, $x) - 42}] [expr {max($out, $x) + 42}] $y [expr {max($y2 - $y1, 60)}]
    via3 $out $y
    return [list $out $y]
}

# Cells
place ed_core {*}[lrange $cell_box(ed_core) 0 1]
set core_top [lindex $cell_box(ed_core) 3]
set core_bottom [lindex $cell_box(ed_core) 1]
set core_left [lindex $cell_box(ed_core) 0]
set core_right [lindex $cell_box(ed_core) 2]
set row_bottom [expr {$core_top + [i $channel_top]}]

# ed_rnet with its own axis on the tail trunk, half-way between the vip and vim trunks
set axis [expr {([lindex [pin ed_core vip any] 0] + [lindex [pin ed_core vim any] 0]) / 2}]
lassign $cell_box(ed_rnet) x1 y1 x2 y2
place ed_rnet [expr {$axis + $x1}] $row_bottom
set rnet_right [expr {$axis + $x2}]
set rnet_top [expr {$row_bottom + $y2 - $y1}]

lassign $cell_box(ed_bias) x1 y1 x2 y2
set bias_left [expr {$rnet_right + [i $cell_gap]}]
place ed_bias $bias_left $row_bottom
set bias_right [expr {$bias_left + $x2 - $x1}]
set bias_top [expr {$row_bottom + $y2 - $y1}]

# Trunks into ed_rnet: vip and vim from the lower of their two ports, so both are the
# same length on metal3, and outp and outm from the core's top edge
set low [expr {min([lindex [pin ed_core vip any] 1], [lindex [pin ed_core vim any] 1])}]
foreach net {vip vim outp outm} {
    lassign [pin ed_core $net any] x y
    lassign [pin ed_rnet $net bottom] rx ry
    if {$rx != $x} { error "ed_rnet's $net pin is not over the core's $net trunk" }
    set from [expr {$net in {vip vim} ? $low : $y}]
    vwire m3 $x [expr {$from - 40}] $ry 60
}

# Channel: each port trunk runs up to its track and turns outward on metal4
proc turn {net track_y width} {
    global core_top
    lassign [pin ed_core $net any] x y
    set ty [expr {$core_top + [i $track_y]}]
    vwire m3 $x [expr {$y - 40}] [expr {$ty + 40}] 92
    via3 $x $ty
    return [list $x $ty [i $width]]
}

set ends {}
foreach {net track width} [concat $right_tracks $left_tracks] {
    lappend ends [list $net {*}[turn $net $track $width]]
}

# Side columns on metal3: left, the core supplies joining the rails and vocm going down;
# right, vss joining the rails and ibias, lp and pd coming up from their pins
set x_vocm [expr {$core_left - [i $edge_gap]}]
set x_vdd [expr {$x_vocm - [i 2.5]}]
set x_vddo [expr {$x_vdd - [i 3.0]}]
set macro_left [expr {$x_vddo - [i 1.5]}]
set x_ibias [expr {max($core_right, $bias_right) + [i $edge_gap]}]
set x_lp [expr {$x_ibias + [i 1.5]}]
set x_pd [expr {$x_lp + [i 1.5]}]
set x_vss [expr {$x_pd + [i 2.5]}]
set macro_right [expr {$x_vss + [i 1.5]}]

# outputs above the row, then the rails
set row_top [expr {max($rnet_top, $bias_top)}]
set y_outm [expr {$row_top + [i 1.5]}]
set y_outp [expr {$y_outm + [i 1.5]}]
set pitch [expr {[i $rail_width] + [i $rail_gap]}]
set first_top [expr {$y_outp + [i 1.0] + $pitch / 2}]
set first_bottom [expr {$core_bottom - [i $edge_gap] - $pitch / 2}]
foreach net [lreverse $rails] k {0 1 2} {
    set rail_top($net) [expr {$first_top + $k * $pitch}]
    set rail_bottom($net) [expr {$first_bottom - $k * $pitch}]
}
set macro_bottom [expr {$rail_bottom([lindex $rails 0]) - [i $rail_width] / 2}]

foreach net $rails {
    hwire m4 $macro_left $macro_right $rail_top($net) [i $rail_width]
    hwire m4 $macro_left $macro_right $rail_bottom($net) [i $rail_width]
}

# supply columns joining top and bottom rails
foreach net {vdd vddo vss} x [list $x_vdd $x_vddo $x_vss] {
    vwire m3 $x [expr {$rail_bottom($net) - [i 1.0]}] [expr {$rail_top($net) + [i 1.0]}] [i $supply_width]
    via3 $x $rail_top($net) [i 1.6]
    via3 $x $rail_bottom($net) [i 1.6]
}

# channel tracks to their columns and pins
lassign [pin ed_bias ibias bottom] ibias_x ibias_y
foreach end $ends {
    lassign $end net x y width
    switch $net {
        vocm {
            hwire m4 $x_vocm $x $y $width
            via3 $x_vocm $y
            vwire m3 $x_vocm $macro_bottom [expr {$y + 40}] 100
        }
        vdd - vddo {
            set column [expr {$net eq "vdd" ? $x_vdd : $x_vddo}]
            hwire m4 $column $x $y $width
            via3 $column $y [expr {min($width, [i 1.6])}]
        }
        default {
            if {$width > [i 1.0]} {
                # the lower vss track runs on to the right-hand vss column
                hwire m4 $x $x_vss $y $width
                via3 $x_vss $y [i 1.6]
                continue
            }
            lassign [pin ed_bias $net bottom] px py
            if {$px >= $ibias_x} { error "ed_bias's $net pin is not left of its ibias pin" }
            hwire m4 $x [expr {$px + 40}] $y $width
            via3 $px $y
            vwire m3 $px [expr {$y - 40}] $py 100
        }
    }
}

# ibias, lp and pd from the bottom edge up the right side
foreach net {ibias lp} column [list $x_ibias $x_lp] track [list $ibias_track $lp_track] {
    lassign [pin ed_bias $net bottom] bx by
    set ty [expr {$core_top + [i $track]}]
    vwire m3 $column $macro_bottom [expr {$ty + 40}] 100
    via3 $column $ty
    hwire m4 [expr {$bx - 40}] $column $ty [i $strap_width]
    via3 $bx $ty
    vwire m3 $bx [expr {$ty - 40}] $by 100
}

lassign [stub ed_bias pd right] px py
vwire m3 $x_pd $macro_bottom [expr {$py + 40}] 100
via3 $x_pd $py
hwire m4 [expr {$px - 40}] $x_pd $py [i $strap_width]

# Inputs from the left edge into ed_rnet
foreach net {inp inm} {
    lassign [stub ed_rnet $net left] px py
    hwire m4 $macro_left [expr {$px + 40}] $py [i $strap_width]
}

# Outputs from the top of ed_rnet to the right edge, outp above outm
foreach net {outp outm} y [list $y_outp $y_outm] {
    lassign [pin ed_rnet $net top] px py
    vwire m3 $px $py [expr {$y + 40}] 100
    via3 $px $y
    hwire m4 [expr {$px - 40}] $macro_right $y [i $strap_width]
}

# Supplies of ed_rnet and ed_bias up to their rails
foreach {cell net} {ed_rnet vss ed_bias vdd ed_bias vss} {
    lassign [pin $cell $net top] px py
    vwire m3 $px $py [expr {$rail_top($net) + 40}] 100
    via3 $px $rail_top($net)
}

# Pins: signals on the macro's edges, rails at both ends
proc port_at {net layer x1 y1 x2 y2 class use} {
    rect $layer $x1 $y1 $x2 $y2
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $net FreeSans 60 0 0 0 c $layer
    port make
    port class $class
    port use $use
}

set edge [i $pin_length]
foreach net {inp inm} {
    lassign [pin ed_rnet $net left] px py
    port_at $net m4 $macro_left [expr {$py - 50}] [expr {$macro_left + $edge}] [expr {$py + 50}] input signal
}
foreach net {outp outm} y [list $y_outp $y_outm] {
    port_at $net m4 [expr {$macro_right - $edge}] [expr {$y - 50}] $macro_right [expr {$y + 50}] output signal
}
foreach net {vocm ibias lp pd} x [list $x_vocm $x_ibias $x_lp $x_pd] {
    port_at $net m3 [expr {$x - 50}] $macro_bottom [expr {$x + 50}] [expr {$macro_bottom + $edge}] input signal
}
foreach net $rails {
    set use [expr {$net eq "vss" ? "ground" : "power"}]
    foreach y [list $rail_top($net) $rail_bottom($net)] {
        port_at $net m4 $macro_left [expr {$y - [i $rail_width] / 2}] $macro_right [expr {$y + [i $rail_width] / 2}] inout $use
    }
}

# Write: the GDS, and the abstract with every other shape as an obstruction
select top cell
file mkdir build/layout build/lef
gds write build/layout/eupnea_drive.gds
lef write build/lef/eupnea_drive.lef -hide
set handle [open build/lef/eupnea_drive.lef]
set abstract [read $handle]
close $handle
set handle [open build/lef/eupnea_drive.lef w]
puts -nonewline $handle "# Generated by layout/eupnea_drive.tcl in Magic (make layout lef)\n$abstract"
close $handle
quit -noprompt
