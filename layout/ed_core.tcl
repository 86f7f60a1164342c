# Eupnea-drive amplifier core (ed_core), placed from the kit's device generators

# MOS sizes: generator, total W (um), L (um), fingers, fingers per placed unit
array set mos_size {
    pair      {nfet_01v8_lvt  64 0.5  16  4}
    cascode   {nfet_01v8_lvt  64 0.35 16  4}
    load      {pfet_01v8      80 1    16  4}
    replica   {pfet_01v8      20 1     4  2}
    diode     {nfet_01v8       1 0.5   1  1}
    lpswitch  {nfet_01v8       4 0.15  1  1}
    tail      {nfet_01v8     288 2    72 18}
    bleed     {pfet_01v8_lvt  50 0.85 10  5}
    output    {pfet_01v8_lvt 200 0.85 40  5}
    outload   {nfet_01v8      36 0.5   6  3}
    otapair   {nfet_01v8_lvt  32 2     8  2}
    otamirror {pfet_01v8_lvt  16 2     2  1}
    otatail   {nfet_01v8      32 2     8  4}
    otacascode {nfet_01v8_lvt  8 0.5   2  1}
    otadiode  {nfet_01v8       1 1.1   1  1}
    otasource {pfet_01v8       5 1     1  1}
    pullup    {pfet_01v8       1 0.5   1  1}
    header    {pfet_01v8      40 0.25  8  4}
    pulldown  {nfet_01v8       1 0.5   1  1}
}

# res_high_po sizes: generator width, total L (um), segments in series
array set res_size {
    degeneration {5p73   7.8 1}
    zero         {1p41   6.84 1}
    detector     {0p35 107   7}
    cmzero       {0p69  20   1}
}

# cap_mim_m3_1 sizes: W and L (um), units in parallel
array set cap_size {
    miller   {26.3  26.3  1}
    detector {14    14    1}
    cmzero   {15.75 15.75 4}
}

# MOS devices: size, drain, gate, source
array set mos {
    M1  {pair      d1    vip   tail}
    M2  {pair      d2    vim   tail}
    M1c {cascode   vo1m  vcn   d1}
    M2c {cascode   vo1p  vcn   d2}
    M3  {load      vo1m  vbp   vdd}
    M4  {load      vo1p  vbp   vdd}
    M5  {replica   vcn   vbp   vdd}
    M6a {diode     vcn   vcn   tail}
    M6b {diode     vcn   vcn   ncs}
    MLS {lpswitch  ncs   lpb   tail}
    M0  {tail      tail  vbn   vss}
    MC1 {bleed     tail  vo1p  vdd}
    MC2 {bleed     tail  vo1m  vdd}
    M11 {output    outm  vo1p  vddo}
    M13 {output    outp  vo1m  vddo}
    M12 {outload   outm  vcmfb s12}
    M14 {outload   outp  vcmfb s14}
    MA1 {otapair   d1a   vcmd  ns}
    MA2 {otapair   d2a   vocm  ns}
    MA1c {otacascode nd  vcc   d1a}
    MA2c {otacascode vcmfb vcc d2a}
    MA3 {otamirror nd    nd    va}
    MA4 {otamirror vcmfb nd    va}
    MA5 {otatail   ns    vbn   vss}
    MA6 {otadiode  vcc   vcc   ns}
    MA7 {otasource vcc   vbp   vdd}
    MU1 {pullup    vo1p  pdb   vdd}
    MU2 {pullup    vo1m  pdb   vdd}
    MH  {header    va    pd    vdd}
    MD  {pulldown  vcmfb pd    vss}
}

# Vertical trunks on metal3, left to right, mirrored about tail. The port trunks that the
# macro reaches from above sit outside outp and outm, so no strap crosses vip, vim or the
# outputs: vocm and the supplies on the left, the switched lines and the bias lines on
# the right with vss between them. The slots from outp to outm are fixed by the pins of
# ed_rnet, so the nets of the lower rows share the slots of nets that end higher up.
# vcc spans the core and takes the far right, which also keeps the vss trunk clear of
# the vcmfb end of RZC.
set trunk_order {
    vocm vdd vddo
    outp s14 vo1m d1/d1a vcn va/ncs ns vip tail vim nd vcmfb vcmd d2/d2a vo1p s12 outm
    lpb pd pdb vss vbn vbp vcc
}
set ports {vdd vddo vss vip vim outp outm vocm vbn vbp pd pdb lpb}

# Spacing (um)
set row_gap 2.5
set trunk_pitch 1.0
set side_gap 4.0

units internal
snap internal
drc off
load ed_core

source layout/geometry.tcl
source layout/rows.tcl

# metal1 up to metal4, with metal2 and metal3 pads large enough for their area rules
proc stack {net x y} {
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 60}] [expr {$y - 60}] [expr {$x + 60}] [expr {$y + 60}]
    via3 $x $y
    track $net [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}

# metal4 shapes are recorded with their nets and checked for shorts at the end,
# because a short between two routes is no DRC error
set metal4 {}

proc track {net x1 y1 x2 y2} {
    global metal4
    lappend metal4 [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc hwire4 {net x1 x2 y width} {
    hwire m4 $x1 $x2 $y $width
    set h [expr {$width / 2}]
    track $net $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire4 {net x y1 y2 width} {
    vwire m4 $x $y1 $y2 $width
    set h [expr {$width / 2}]
    track $net [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Units and placement patterns
proc abba {a b {n ""}} {
    if {$n eq ""} {
        set n [unit_count $a]
        if {[unit_count $b] != $n} { error "$a and $b differ in unit count" }
    }
    set seq {}
    for {set k 0} {$k < $n / 2} {incr k} { lappend seq $a $b $b $a }
    if {$n % 2} { set seq [centre $seq [list $a $b]] }
    return $seq
}

proc centre {seq middle} {
    set half [expr {[llength $seq] / 2}]
    return [concat [lrange $seq 0 [expr {$half - 1}]] $middle [lrange $seq $half end]]
}

# a and b interdigitated with c and d at the centre, split over rows that mirror
# one another, so every row holds its share of each device
proc centre_rows {a b c d rows} {
    if {[unit_count $a] != [unit_count $b] || [unit_count $c] != [unit_count $d]} {
        error "$a and $b, or $c and $d, differ in unit count"
    }
    if {[unit_count $a] % $rows || [unit_count $c] % $rows} {
        error "$a, $b, $c and $d do not share $rows rows evenly"
    }
    set outer [abba $a $b [expr {[unit_count $a] / $rows}]]
    set row [centre $outer [abba $c $d [expr {[unit_count $c] / $rows}]]]
    set result {}
    for {set k 0} {$k < $rows} {incr k} {
        lappend result [expr {$k % 2 ? [lreverse $row] : $row}]
    }
    return $result
}

# big split over rows, each row with its share of small at the centre
proc share_rows {big small rows} {
    set nb [unit_count $big]
    set ns [unit_count $small]
    if {$nb % (2 * $rows) || $ns % $rows} {
        error "$big and $small do not share $rows rows evenly"
    }
    set side [lrepeat [expr {$nb / (2 * $rows)}] $big]
    set middle [lrepeat [expr {$ns / $rows}] $small]
    return [lrepeat $rows [concat $side $middle $side]]
}

# Rows, top to bottom
# The lp switch MLS has a row of its own under the pair, because no other row has its
# finger width, and above the pair it would lengthen vip and vim. So do the power-down
# switches: the vo1 pull-ups under the loads, the OTA header above its mirror and the
# vcmfb pull-down under the OTA cascodes. MA7 shares the loads' finger and sits between
# the halves of M5.
set rows [list \
    {*}[centre_rows M13 M11 MC1 MC2 2] \
    [centre [abba M3 M4] {M5 MA7 M5}] \
    [abba MU1 MU2] \
    [lrepeat [unit_count MH] MH] \
    [abba MA3 MA4] \
    [abba M1c M2c] \
    [abba M1 M2] \
    MLS \
    {*}[share_rows M0 MA5 2] \
    [abba MA1 MA2] \
    [abba MA1c MA2c] \
    MD \
    [abba M14 M12]]

# Rows beside the stack: unit, offset (um) and the device of the stack row above its gap.
# Their bands run along the gap, so two rows on one gap must have their nets' trunks in
# the same left-to-right order as the rows. The vcn diodes sit beside the pair and the
# OTA cascodes, and the OTA's vcc diode beside the cascodes too.
set side_rows {
    {M6a -24.0 M1}
    {M6b -14.0 MA1c}
    {MA6 16.0 MA1c}
}

# Every finger placed exactly once
foreach dev [array names mos] { set placed($dev) 0 }
foreach row $rows { foreach dev $row { incr placed($dev) } }
foreach row $side_rows { incr placed([lindex $row 0]) }
foreach dev [array names mos] {
    if {$placed($dev) != [unit_count $dev]} {
        error "$dev: $placed($dev) units placed, [unit_count $dev] needed"
    }
}


# Transistor rows
set top 0
set row_spans {}
set core_left 0
set core_right 0
set index 0
foreach row $rows {
    lassign [draw_row $index $row 1 0 $top] left right bottom
    lappend row_spans [list $top $bottom [expr {max(-$left, $right)}]]
    set core_left [expr {min($core_left, $left)}]
    set core_right [expr {max($core_right, $right)}]
    set top [expr {$bottom - [i $row_gap]}]
    incr index
}
set core_top 0
set core_bottom [expr {$top + [i $row_gap]}]

foreach side $side_rows {
    lassign $side dev offset above
    set k 0
    while {$above ni [lindex $rows $k]} { incr k }
    set gap [expr {[lindex $row_spans $k 1] - [i $row_gap] / 2}]
    set clear [expr {max([lindex $row_spans $k 2], [lindex $row_spans [expr {$k + 1}] 2]) + [i 1.0]}]
    set top [expr {$gap + [unit_height $dev] / 2}]
    lassign [draw_row $index [list $dev] 0 $offset $top] left right bottom
    if {$left < $clear && $right > -$clear} { error "side row $dev reaches the rows beside its gap" }
    lappend row_spans [list $top $bottom [expr {max(-$left, $right)}]]
    set core_left [expr {min($core_left, $left)}]
    set core_right [expr {max($core_right, $right)}]
    incr index
}

# Trunks and the bands that reach them
place_trunks $trunk_order $trunk_pitch
draw_bands

# Passive devices
# Each side of the axis holds its degeneration, zero and detector resistors in a column
# beside the core, and its Miller and detector capacitors outside them, with the bottom
# plates facing out. The common-mode zero sits below the core.
set res_options {guard 1 viagl 100 viagr 100}
set staging [i 2000]
set res_gap [i 2.0]
set cap_gap [i 2.5]
set plate_gap [i 1.5]

# generated away from the layout, flipped if asked, then moved to reach outward from
# |x| = edge on the given side, centred at y
proc place {inst device side edge y flip args} {
    global staging
    gen $inst $device 0 $staging {*}$args
    if {$flip} {
        select clear
        select cell $inst
        sideways
        select clear
    }
    lassign [instance list abutment $inst] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set x [expr {$side * ($edge + $width / 2)}]
    shift $inst [expr {$x - ($x1 + $x2) / 2}] [expr {$y - ($y1 + $y2) / 2}]
    return [instance list abutment $inst]
}

# res_high_po in series segments; returns its box and both ends, the first end on the outer side
proc resistor {inst size side edge y {anchor centre}} {
    global res_size res_options
    lassign $res_size($size) width length segments
    set bb [place $inst res_high_po_$width $side $edge $y 0 \
        l [expr {$length / double($segments)}] nx $segments {*}$res_options]
    lassign $bb x1 y1 x2 y2
    if {$anchor eq "first"} {
        shift $inst 0 [expr {($y2 - $y1) / 2 - 330}]
        set bb [instance list abutment $inst]
        lassign $bb x1 y1 x2 y2
    }
    set wide [expr {[string map {p .} $width] + 0.0}]
    set pitch [i [expr {$wide + 0.48}]]
    if {$x2 - $x1 != ($segments - 1) * $pitch + [i [expr {$wide + 1.13}]]} {
        error "$inst: generated width does not match its segment pitch"
    }
    set end [expr {($y2 - $y1) / 2 - 330}]
    set cy [expr {($y1 + $y2) / 2}]
    set xs {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend xs [expr {($x1 + $x2) / 2 + $side * (($segments - 1) * $pitch / 2 - $k * $pitch)}]
    }

    # segments joined alternately at the top and the bottom
    for {set k 0} {$k < $segments - 1} {incr k} {
        set ty [expr {$k % 2 ? $cy - $end : $cy + $end}]
        hwire m1 [lindex $xs $k] [lindex $xs [expr {$k + 1}]] $ty 100
    }
    set last [expr {$segments % 2 ? $cy + $end : $cy - $end}]
    return [list $bb [list [lindex $xs 0] [expr {$cy - $end}]] [list [lindex $xs end] $last]]
}

# cap_mim_m3_1 with its bottom-plate strip on the outer side
proc capacitor {inst width length side edge y} {
    place $inst cap_mim_m3_1 $side $edge $y [expr {$side < 0}] w $width l $length
    return [plates $inst $side]
}

proc record_plates {inst side top bottom} {
    lassign [plates $inst $side] box strip plate
    track $top {*}$plate
    track $bottom [expr {$strip - 48}] [expr {[lindex $box 1] + 12}] [expr {$strip + 48}] [expr {[lindex $box 3] - 12}]
}

# box, bottom-plate strip x and top plate box of a placed capacitor
proc plates {inst side} {
    lassign [instance list abutment $inst] x1 y1 x2 y2
    set strip [expr {$side < 0 ? $x1 - 240 : $x2 + 240}]
    set top [list [expr {$x1 + 80}] [expr {$y1 + 80}] [expr {$x2 - 80}] [expr {$y2 - 80}]]
    return [list [list $x1 $y1 $x2 $y2] $strip $top]
}

proc inner_edge {box side} { return [lindex $box [expr {$side < 0 ? 2 : 0}]] }
proc outer_edge {box side} { return [lindex $box [expr {$side < 0 ? 0 : 2}]] }

proc route {net x y} {
    global trunk_x
    hwire4 $net $x $trunk_x($net) $y 100
    via3 $trunk_x($net) $y
    reach $net $y
}

# The columns hang from the top of the core and clear only the rows beside them. Their
# height is estimated from the table, with each capacitor 0.4 um over its plate.
lassign $res_size(detector) width length segments
set reach_down [expr {$length / $segments / 2.0 + 1.0}]
set ccm_height [expr {[lindex $cap_size(detector) 1] + 0.4}]
set cc_height [expr {[lindex $cap_size(miller) 1] + 0.4}]
set above [expr {-$reach_down + $ccm_height / 2 + $plate_gap / 200.0 + $cc_height + 1.0}]
set below [expr {$reach_down + max($ccm_height / 2, 2.65)}]
set column_y [expr {$core_top - [i [expr {$above + 1.0}]]}]
set column_top [expr {$column_y + [i [expr {$above + 0.5}]]}]
set column_bottom [expr {$column_y - [i [expr {$below + 0.5}]]}]
set core_half 0
foreach span $row_spans {
    lassign $span top bottom half
    if {$bottom < $column_top && $top > $column_bottom} { set core_half [expr {max($core_half, $half)}] }
}

foreach side {-1 1} suffix {1 2} out {outp outm} vo1 {vo1m vo1p} zero {zp zm} source {s14 s12} {
    set rs [expr {$side < 0 ? "Rs14" : "Rs12"}]

    # resistor column
    set edge [expr {$core_half + [i $side_gap]}]
    lassign [resistor $rs degeneration $side $edge $column_y] rs_box rs_vss rs_source
    set edge [expr {abs([outer_edge $rs_box $side]) + $res_gap}]
    # Rz hangs below the column centre, so its upper end stays clear of the detector's output route
    lassign [resistor Rz$suffix zero $side $edge [expr {$column_y - [i 1.5]}] first] rz_box rz_vo1 rz_zero
    set edge [expr {abs([outer_edge $rz_box $side]) + $res_gap}]
    lassign [resistor RCM$suffix detector $side $edge $column_y] rcm_box rcm_cmd rcm_out
    set edge [expr {abs([outer_edge $rcm_box $side]) + $cap_gap}]

    # rings joined to one another and to the grounded end of the degeneration resistor
    hwire m1 [outer_edge $rs_box $side] [inner_edge $rz_box $side] $column_y 60
    hwire m1 [outer_edge $rz_box $side] [inner_edge $rcm_box $side] $column_y 60
    hwire m1 [lindex $rs_vss 0] [outer_edge $rs_box $side] [lindex $rs_vss 1] 60

    # capacitor column, the Miller capacitor above the detector one
    lassign $cap_size(detector) width length
    lassign [capacitor CCM$suffix $width $length $side $edge [lindex $rcm_cmd 1]] ccm_box ccm_strip ccm_plate
    lassign $cap_size(miller) width length
    lassign [capacitor Cc$suffix $width $length $side $edge $column_y] cc_box
    shift Cc$suffix 0 [expr {[lindex $ccm_box 3] + $plate_gap - [lindex $cc_box 1]}]
    lassign [plates Cc$suffix $side] cc_box cc_strip cc_plate

    # ends up to metal4
    foreach net [list vss $source $vo1 $zero vcmd $out] point [list $rs_vss $rs_source $rz_vo1 $rz_zero $rcm_cmd $rcm_out] {
        stack $net {*}$point
    }
    record_plates CCM$suffix $side vcmd $out
    record_plates Cc$suffix $side $zero $out

    # routes to the trunks
    route vss {*}$rs_vss
    route $source {*}$rs_source
    route $vo1 {*}$rz_vo1
    route $out {*}$rcm_out
    set plate_inner [expr {$side < 0 ? [lindex $ccm_plate 2] - 200 : [lindex $ccm_plate 0] + 200}]
    route vcmd $plate_inner [lindex $rcm_cmd 1]

    # zero resistor to the Miller top plate
    set zy [lindex $rz_zero 1]
    if {$zy < [lindex $cc_plate 1] + 100 || $zy > [lindex $cc_plate 3] - 100} {
        error "Rz$suffix ends outside the top plate of Cc$suffix"
    }
    set plate_inner [expr {$side < 0 ? [lindex $cc_plate 2] - 200 : [lindex $cc_plate 0] + 200}]
    hwire4 $zero [lindex $rz_zero 0] $plate_inner $zy 100

    # bottom plates: strip to strip below the Miller capacitor, then over it to the trunk
    set link_y [expr {([lindex $ccm_box 3] + [lindex $cc_box 1]) / 2}]
    set over_y [expr {[lindex $cc_box 3] + [i 1.0]}]
    vwire4 $out $ccm_strip [expr {[lindex $ccm_box 1] + 12}] $link_y 100
    hwire4 $out [expr {min($ccm_strip, $cc_strip) - 50}] [expr {max($ccm_strip, $cc_strip) + 50}] $link_y 100
    vwire4 $out $cc_strip $link_y $over_y 100
    route $out $cc_strip $over_y

    if {$over_y > $column_top || [lindex $ccm_box 1] < $column_bottom} {
        error "the side column outgrew its estimate and may overlap the core"
    }
}

# Common-mode zero below the core: RZC across the axis, CZC under it
lassign $res_size(cmzero) width length segments
if {$segments != 1} { error "RZC is drawn as one segment" }
gen RZC res_high_po_$width 0 $staging l $length {*}$res_options
select clear
select cell RZC
clockwise 90
select clear
lassign [instance list abutment RZC] x1 y1 x2 y2
set rzc_y [expr {$core_bottom - [i 3.0] - ($y2 - $y1) / 2}]
shift RZC [expr {-($x1 + $x2) / 2}] [expr {$rzc_y - ($y1 + $y2) / 2}]
lassign [instance list abutment RZC] x1 y1 x2 y2
set rzc_end [expr {($x2 - $x1) / 2 - 330}]
stack nzc [expr {-$rzc_end}] $rzc_y
stack vcmfb $rzc_end $rzc_y
route vcmfb $rzc_end $rzc_y

# ring to the ground trunk where it crosses
via1 $trunk_x(vss) $y2
via2 $trunk_x(vss) $y2

# CZC as a row of its units, bottom plates joined on metal3 between the units and
# top plates on metal4 above them
lassign $cap_size(cmzero) cap_w cap_l count
set czc_top [expr {$y1 - [i 3.0]}]
set x 0
set units {}
for {set k 1} {$k <= $count} {incr k} {
    set side [expr {2 * $k <= $count ? -1 : 1}]
    set name CZC$k
    capacitor $name $cap_w $cap_l $side 0 0
    select clear
    select cell $name
    lassign [select bbox] gx1 gy1 gx2 gy2
    lassign [instance list abutment $name] x1 y1 x2 y2
    shift $name [expr {$x - $gx1}] [expr {$czc_top - $y2}]
    set x [expr {$x + $gx2 - $gx1 + $plate_gap}]
    lappend units $name $side
}
set row_width [expr {$x - $plate_gap}]
foreach {name side} $units { shift $name [expr {-$row_width / 2}] 0 }

set bar_y [expr {$czc_top + [i 1.0]}]
set previous {}
foreach {name side} $units {
    lassign [plates $name $side] box strip plate
    lassign $box x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2}]
    set cx [expr {([lindex $plate 0] + [lindex $plate 2]) / 2}]
    vwire4 nzc $cx [expr {[lindex $plate 3] - 200}] $bar_y 200
    record_plates $name $side nzc vss
    lappend tabs $cx
    if {$previous ne ""} {
        select clear
        select cell $previous
        set left_end [lindex [select bbox] 2]
        select cell $name
        set right_start [lindex [select bbox] 0]
        select clear
        hwire m3 [expr {$left_end - 100}] [expr {$right_start + 100}] $cy 400
    }
    set previous $name
}
set bar_left [expr {min([lindex $tabs 0], -$rzc_end) - 100}]
set bar_right [expr {max([lindex $tabs end], -$rzc_end) + 100}]
hwire4 nzc $bar_left $bar_right $bar_y 100

# top plates to RZC, bottom plates to the ground trunk
vwire4 nzc [expr {-$rzc_end}] $bar_y $rzc_y 100
hwire m3 [expr {min(-[i 3.0], $trunk_x(vss) - [i 1.0])}] [expr {max([i 3.0], $trunk_x(vss) + [i 1.0])}] $czc_top 200
reach vss $czc_top

# No two metal4 shapes of different nets closer than the 0.3 um spacing
foreach a $metal4 {
    foreach b $metal4 {
        lassign $a net1 ax1 ay1 ax2 ay2
        lassign $b net2 bx1 by1 bx2 by2
        if {$net1 eq $net2} { continue }
        if {$ax1 < $bx2 + 60 && $bx1 < $ax2 + 60 && $ay1 < $by2 + 60 && $by1 < $ay2 + 60} {
            error "metal4 of $net1 and $net2 meet near ([expr {$ax1 / 200.0}], [expr {$ay1 / 200.0}]) um"
        }
    }
}

# Trunks and port labels
check_shared_slots $trunk_order 60
foreach net [split [join $trunk_order] " /"] {
    if {$net eq "" || $trunk_lo($net) eq ""} { continue }
    vwire m3 $trunk_x($net) [expr {$trunk_lo($net) - 60}] [expr {$trunk_hi($net) + 60}] 92
}
foreach net $ports {
    set x $trunk_x($net)
    set y $trunk_hi($net)
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    label $net FreeSans 60 0 0 0 c m3
    port make
}

# Write
select top cell
file mkdir build/layout
gds write build/layout/ed_core.gds
quit -noprompt
