# Geometry helpers of the layout scripts, internal units (0.005 um)

proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# a wide via has its metal2 extension along x, for thin bands at a tight pitch
proc via1 {x y {shape tall}} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect m1 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
    if {$shape eq "wide"} {
        rect m2 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
    } else {
        rect m2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    }
}

proc via2 {x y {shape tall}} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    if {$shape eq "wide"} {
        rect m2 [expr {$x - 38}] [expr {$y - 28}] [expr {$x + 38}] [expr {$y + 28}]
    } else {
        rect m2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    }
    rect m3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
}

# a cut area larger than one via is filled with an array when the GDS is written
proc via3 {x y {size 64}} {
    set h [expr {$size / 2}]
    rect via3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m3 [expr {$x - $h - 10}] [expr {$y - $h}] [expr {$x + $h + 10}] [expr {$y + $h}]
    rect m4 [expr {$x - $h - 8}] [expr {$y - $h - 8}] [expr {$x + $h + 8}] [expr {$y + $h + 8}]
}

# one of the kit's devices, generated in the edit cell at (x, y); returns its box
proc gen {inst device x y args} {
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$device $inst {*}$args
    return [instance list abutment $inst]
}

# moves a placed instance by (dx, dy)
proc shift {inst dx dy} {
    select clear
    select cell $inst
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# an instance's box with everything it draws, guard rings included
proc extent {inst} {
    select clear
    select cell $inst
    set bb [select bbox]
    select clear
    return $bb
}
