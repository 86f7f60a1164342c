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
    lpswitch {nfet_01v8     4 0.25 1 1}
    pulldown {nfet_01v8  0.42 4    1 1}
}

# res_high_po size: generator width, L (um)
set res_size {0p69 20}

# cap_mim_m3_1 size: W and L (um)
set cap_size {20 20}

# MOS devices: size, drain, gate, source
array set mos {
    MB1  {mirror   vbd   vbd  vss}
    MB1b {mirror   vbd   vbd  nlp}
    MB2  {mirror   vbp   vbn  vss}
    MB3  {diode    vbp   vbp  vdd}
    MIP  {invp     pdb   pd   vdd}
    MIN  {invn     pdb   pd   vss}
    MIPD {invp     nlq   pd   vdd}
    MILP {invp     lpb   lp   nlq}
    MILN {invn     lpb   lp   vss}
    MIND {invn     lpb   pd   vss}
    MSI  {switch   ibias pdb  vbd}
    MDN  {clampn   vbn   pd   vss}
    MUP  {clampp   vbp   pdb  vdd}
    MLP  {lpswitch nlp   lp   vss}
    MLD  {pulldown lp    vbn  vss}
}

# Vertical trunks on metal3, left to right. Neighbouring pins on the bottom edge are kept
# 2 um apart, so the slot between two of them is left empty ("-") or holds a net without
# a bottom pin. The lp nets take one slot more at each end, which keeps the older pins
# where they were.
set trunk_order {lpb nlp pd vdd pdb vbd vss nlq vbn - vbp - ibias - lp}
set bottom_pins {lpb pd pdb vss vbn vbp ibias lp}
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
source layout/rows.tcl

# Units and placement patterns
# devices given outermost first, mirrored about the row centre (ABCCBA)
proc centroid {args} {
    set n [unit_count [lindex $args 0]]
    foreach dev $args {
        if {[unit_count $dev] != $n || $n % 2} { error "$args do not make a common-centroid row" }
    }
    set seq {}
    for {set k 0} {$k < $n / 2} {incr k} { lappend seq {*}$args {*}[lreverse $args] }
    return $seq
}

# Rows, top to bottom: units, whether the row ends in dummies, and the offset (um) of
# its centre from the trunk axis. MB3 sits in a row and a well of its own, away from
# the NMOS mirror. The mirror row is the widest, so it lies under the passive devices
# and ends just past the trunks. MB1 and MB2 share its centre and MB1b takes the outer
# units, so both the normal ratio and the lp split keep a common centroid.
set rows [list \
    [list MB3 1 0] \
    [list MUP 0 0] \
    [list {MIP MIPD} 0 0] \
    [list MILP 0 0] \
    [list {MDN MIN} 0 0] \
    [list MSI 0 0] \
    [list MLP 0 0] \
    [list [centroid MB1b MB1 MB2] 1 -11.2]]

# Rows beside the stack, each centred on a gap between two stack rows: units, dummies,
# offset and gap. Their bands run along the gap, so no two share one. A row on the left
# lies under CF and one on the right lies past the trunks, where the cell has room to
# grow, since its height sets the macro's.
set side_rows [list \
    [list MIND 0 -12.5 5] \
    [list MILN 0 11.5 4] \
    [list MLD 0 13.0 6]]

# Every finger placed exactly once
foreach dev [array names mos] { set placed($dev) 0 }
foreach row [concat $rows $side_rows] { foreach dev [lindex $row 0] { incr placed($dev) } }
foreach dev [array names mos] {
    if {$placed($dev) != [unit_count $dev]} {
        error "$dev: $placed($dev) units placed, [unit_count $dev] needed"
    }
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

set side_spans {}
foreach row $side_rows {
    lassign $row devices dummies offset gap
    set top [expr {[lindex $gaps $gap] + [unit_height [lindex $devices 0]] / 2}]
    lassign [draw_row $index $devices $dummies $offset $top] left right bottom
    lappend side_spans [list $top $bottom $left $right]
    incr index
}

# Trunks and the bands that reach them
place_trunks $trunk_order $trunk_pitch
draw_bands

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
set trunk_right 0
foreach net [array names trunk_x] { set trunk_right [expr {max($trunk_right, $trunk_x($net) + [i 1.0])}] }
foreach span $side_spans row $side_rows {
    lassign $span top bottom left right
    if {[lindex $row 2] > 0} {
        if {$left < $trunk_right || [lindex $row 3] == $link_gap(pd)} { error "a side row reaches the trunks or the pd pin" }
    } elseif {$top > $column_bottom || $right > $clear_x} {
        error "a side row reaches the column or the trunks"
    }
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
