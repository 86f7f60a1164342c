# Eupnea-drive bias block (ed_bias), placed from the kit's device generators

# MOS sizes: generator, total W (um), L (um), fingers, fingers per placed unit
array set mos_size {
    mirror  {nfet_01v8     16 2    4 2}
    diode   {pfet_01v8     20 1    4 4}
    invp    {pfet_01v8      2 0.25 1 1}
    invn    {nfet_01v8      1 0.25 1 1}
    switch  {nfet_01v8_lvt  8 0.5  2 2}
    clampn  {nfet_01v8      1 0.5  1 1}
    clampp  {pfet_01v8      1 0.5  1 1}
}

# res_high_po size: generator width, L (um)
set res_size {0p69 20}

# cap_mim_m3_1 size: W and L (um)
set cap_size {20 20}

# MOS devices: size, drain, gate, source
array set mos {
    MB1 {mirror vbd   vbd  vss}
    MB2 {mirror vbp   vbn  vss}
    MB3 {diode  vbp   vbp  vdd}
    MIP {invp   pdb   pd   vdd}
    MIN {invn   pdb   pd   vss}
    MSI {switch ibias pdb  vbd}
    MDN {clampn vbn   pd   vss}
    MUP {clampp vbp   pdb  vdd}
}

# Vertical trunks on metal3, left to right; "-" leaves a slot empty, so that
# neighbouring pins on the bottom edge stay 2 um apart
set trunk_order {pd vdd pdb vbd vss - vbn - vbp - ibias}
set bottom_pins {pd pdb vss vbn vbp ibias}
set top_pins {vdd vss}
set right_pins {pd}

# Gaps between rows, counted from the top, that carry the passive links and the right pd pin
array set link_gap {vbd 0 pd 1 vss 2 vbn 3}

# Spacing (um)
set row_gap 2.5
set trunk_pitch 1.25
set side_gap 2.0
set cap_gap 2.0
set edge_margin 0.5

units internal
snap internal
drc off
load ed_bias

source layout/geometry.tcl

# Units and placement patterns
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

proc abba {a b} {
    set n [unit_count $a]
    if {[unit_count $b] != $n || $n % 2} { error "$a and $b do not make an ABBA row" }
    set seq {}
    for {set k 0} {$k < $n / 2} {incr k} { lappend seq $a $b $b $a }
    return $seq
}

# Rows, top to bottom: units, whether the row ends in dummies, and the offset (um) of
# its centre from the trunk axis. MB3 sits in a row and a well of its own, away from
# the NMOS mirror. The mirror row is the widest, so it lies under the passive devices
# and ends just past the trunks.
set rows [list \
    [list MB3 1 0] \
    [list MUP 0 0] \
    [list MIP 0 0] \
    [list {MDN MIN} 0 0] \
    [list MSI 0 0] \
    [list [abba MB1 MB2] 1 -8.0]]

# Every finger placed exactly once
foreach dev [array names mos] { set placed($dev) 0 }
foreach row $rows { foreach dev [lindex $row 0] { incr placed($dev) } }
foreach dev [array names mos] {
    if {$placed($dev) != [unit_count $dev]} {
        error "$dev: $placed($dev) units placed, [unit_count $dev] needed"
    }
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
        if {($count - 1) * $step > 2 * $half_w - [i 0.5]} {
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

# Transistor rows
set top 0
set row_spans {}
set gaps {}
set index 0
foreach row $rows {
    lassign $row devices dummies offset
    lassign [draw_row $index $devices $dummies $offset $top] left right bottom
    lappend row_spans [list $top $bottom $left $right]
    set top [expr {$bottom - [i $row_gap]}]
    lappend gaps [expr {$bottom - [i $row_gap] / 2}]
    incr index
}
set gaps [lrange $gaps 0 end-1]

# Trunk positions
set count [llength $trunk_order]
set k 0
foreach net $trunk_order {
    if {$net ne "-"} {
        set trunk_x($net) [expr {[i $trunk_pitch] * $k - [i $trunk_pitch] * ($count - 1) / 2}]
        set trunk_lo($net) {}
        set trunk_hi($net) {}
    }
    incr k
}

proc reach {net y} {
    global trunk_lo trunk_hi
    if {$trunk_lo($net) eq "" || $y < $trunk_lo($net)} { set trunk_lo($net) $y }
    if {$trunk_hi($net) eq "" || $y > $trunk_hi($net)} { set trunk_hi($net) $y }
}

# Bands on metal2, each reaching the trunk of its net
foreach band $bands {
    lassign $band index net y left right width
    if {![info exists trunk_x($net)]} { error "no trunk for $net" }
    set x $trunk_x($net)
    hwire m2 [expr {min($left, $x - 40)}] [expr {max($right, $x + 40)}] $y $width
    via2 $x $y [expr {$width < 80 ? "wide" : "tall"}]
    reach $net $y
}

# a metal2 link along the net's gap from x to its trunk
proc link {net x} {
    global link_gap gaps trunk_x
    set y [lindex $gaps $link_gap($net)]
    hwire m2 [expr {min($x, $trunk_x($net)) - 40}] [expr {max($x, $trunk_x($net)) + 40}] $y 80
    via2 $trunk_x($net) $y
    reach $net $y
    return $y
}

# Passive devices
# RF stands upright left of the rows, with its vbd end on the vbd gap and its vbn end
# taken up to the vbn gap. CF stands left of RF between the vss and vbn gaps, flipped
# so that the generator's metal4 strip on its bottom plate faces out and its top plate
# faces RF. Both clear only the rows beside them.
set staging [i 2000]
set res_options {guard 1 viagl 100 viagr 100}
set vbd_gap [lindex $gaps $link_gap(vbd)]
set vss_gap [lindex $gaps $link_gap(vss)]
set vbn_gap [lindex $gaps $link_gap(vbn)]

lassign $res_size width length
gen RF res_high_po_$width 0 $staging l $length {*}$res_options
lassign [instance list abutment RF] x1 y1 x2 y2
set rf_end [expr {($y2 - $y1) / 2 - 330}]
set rf_y [expr {$vbd_gap - $rf_end}]
shift RF 0 [expr {$rf_y - ($y1 + $y2) / 2}]
lassign [extent RF] rf_x1 rf_y1 rf_x2 rf_y2

lassign $cap_size cap_w cap_l
gen CF cap_mim_m3_1 0 $staging w $cap_w l $cap_l
select clear
select cell CF
sideways
select clear
lassign [extent CF] gx1 gy1 gx2 gy2
set cf_y [expr {($vss_gap + $vbn_gap) / 2}]
shift CF 0 [expr {$cf_y - ($gy1 + $gy2) / 2}]
lassign [extent CF] cf_x1 cf_y1 cf_x2 cf_y2
foreach gap_y [list $vss_gap $vbn_gap] {
    if {$gap_y > $cf_y2 - [i 1.0] || $gap_y < $cf_y1 + [i 1.0]} { error "CF does not span the vss and vbn gaps" }
}

# clear the rows beside the column, their bands and the trunks
set column_top [expr {max($rf_y2, $cf_y2) + [i 1.0]}]
set column_bottom [expr {min($rf_y1, $cf_y1) - [i 1.0]}]
set clear_x 0
foreach net [array names trunk_x] { set clear_x [expr {min($clear_x, $trunk_x($net) - [i 0.5])}] }
foreach span $row_spans {
    lassign $span top bottom left right
    if {$bottom < $column_top && $top > $column_bottom} { set clear_x [expr {min($clear_x, $left)}] }
}
set rf_x [expr {$clear_x - [i $side_gap] - ($rf_x2 - $rf_x1) / 2}]
shift RF [expr {$rf_x - ($rf_x1 + $rf_x2) / 2}] 0
lassign [instance list abutment RF] rf_ring_left y1 rf_ring_right y2
set rf_left [lindex [extent RF] 0]
shift CF [expr {$rf_left - [i $cap_gap] - $cf_x2}] 0
lassign [extent CF] cf_x1 cf_y1 cf_x2 cf_y2

# RF ends to their gaps, the vbn end passing no other link on the way
if {$rf_y - $rf_end > $vss_gap - [i 1.0]} { error "the vbn end of RF lies above the vss gap" }
foreach net {vbd vbn} y [list [expr {$rf_y + $rf_end}] [expr {$rf_y - $rf_end}]] {
    via1 $rf_x $y
    set gap_y [link $net $rf_x]
    vwire m2 $rf_x [expr {min($y, $gap_y) - 40}] [expr {max($y, $gap_y) + 40}] 80
}

# Top plate out on metal4, down to the vbn link past the bottom plate. The stack keeps
# 1.2 um from the bottom plate and 1.34 um from the MIM layer, which is 0.2 um inside it.
set stack_x [expr {$cf_x2 + [i 1.7]}]
hwire m4 [expr {$cf_x2 - [i 1.5]}] [expr {$stack_x + 40}] $vbn_gap 100
via3 $stack_x $vbn_gap
rect m3 [expr {$stack_x - 60}] [expr {$vbn_gap - 60}] [expr {$stack_x + 60}] [expr {$vbn_gap + 60}]
via2 $stack_x $vbn_gap
link vbn $stack_x

# bottom plate out on a metal3 tab to the vss link, which also ties the RF ring
set tab_x [expr {$cf_x2 + [i 0.5]}]
rect m3 [expr {$cf_x2 - [i 0.2]}] [expr {$vss_gap - 60}] [expr {$tab_x + 60}] [expr {$vss_gap + 60}]
via2 $tab_x $vss_gap
link vss $tab_x
via1 $rf_ring_left $vss_gap
via1 $rf_ring_right $vss_gap

# Cell edges before the pins
select top cell
lassign [select bbox] edge_x1 edge_y1 edge_x2 edge_y2
select clear
set edge_bottom [expr {$edge_y1 - [i $edge_margin]}]
set edge_top [expr {$edge_y2 + [i $edge_margin]}]
set edge_right [expr {$edge_x2 + [i $edge_margin]}]

# pd out to the right edge along its gap
foreach net $right_pins {
    set y [lindex $gaps $link_gap($net)]
    set x [expr {$edge_right - 80}]
    hwire m2 [expr {$trunk_x($net) - 40}] [expr {$x + 40}] $y 80
    via2 $trunk_x($net) $y
    via2 $x $y
    reach $net $y
    rect m3 [expr {$x - 60}] [expr {$y - 60}] $edge_right [expr {$y + 60}]
}

# Trunks, stretched to the edges that carry their pins
foreach net [array names trunk_x] {
    if {$trunk_lo($net) eq ""} { error "trunk $net reaches nothing" }
    set lo [expr {$trunk_lo($net) - 60}]
    set hi [expr {$trunk_hi($net) + 60}]
    if {[lsearch $bottom_pins $net] >= 0} { set lo $edge_bottom }
    if {[lsearch $top_pins $net] >= 0} { set hi $edge_top }
    vwire m3 $trunk_x($net) $lo $hi 92
}

# Port labels, each on metal3 at the cell edge
proc pin {net x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $net FreeSans 60 0 0 0 c m3
    port make
}
foreach net $bottom_pins {
    set x $trunk_x($net)
    pin $net [expr {$x - 46}] $edge_bottom [expr {$x + 46}] [expr {$edge_bottom + 92}]
}
foreach net $top_pins {
    set x $trunk_x($net)
    pin $net [expr {$x - 46}] [expr {$edge_top - 92}] [expr {$x + 46}] $edge_top
}
foreach net $right_pins {
    set y [lindex $gaps $link_gap($net)]
    pin $net [expr {$edge_right - 92}] [expr {$y - 46}] $edge_right [expr {$y + 46}]
}

# Write
select top cell
file mkdir build/layout
gds write build/layout/ed_bias.gds
quit -noprompt
