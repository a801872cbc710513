# Ring oscillator layout

# Place a kit transistor with its lower-left corner at x y (um)
proc mos {name type w l nf x y} {
    set params [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf $nf guard 1 topc 1 botc 1]]
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    move to ${x}um ${y}um
    select clear

    set pmos [string match *pfet* $type]
    set pitch [expr {$l < 0.3 ? 0.48 : $l + 0.29}]
    set x0 [expr {$x + 0.69}]
    set y0 [expr {$y + ($pmos ? 1.095 : 1.05)}]
    set y1 [expr {$y0 + $w}]
    set gap [expr {$pmos ? 0.205 : 0.16}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x0 + 0.03 + $k * $pitch}]
    }
    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        set centre [expr {([lindex $strips $k] + 0.23 + [lindex $strips [expr {$k + 1}]]) / 2.0}]
        lappend pads [list [expr {$centre - $half}] [expr {$centre + $half}]]
    }
    set width [expr {$nf * $pitch + 0.29 + 1.38}]
    set height [expr {$w + ($pmos ? 2.19 : 2.1)}]
    return [dict create x $x y $y x0 $x0 y0 $y0 y1 $y1 gap $gap strips $strips pads $pads \
        width $width height $height pmos $pmos]
}

# Paint one layer over a rectangle in um
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Join every gate pad by metal 1 rows above and below, tied on the left
proc gate {dev} {
    set x0 [dict get $dev x0]
    set y0 [dict get $dev y0]
    set y1 [dict get $dev y1]
    set gap [dict get $dev gap]
    set right [lindex [dict get $dev pads] end 1]
    set left [expr {$x0 - 0.45}]
    rect m1 $left [expr {$y0 - $gap - 0.23}] $right [expr {$y0 - $gap}]
    rect m1 $left [expr {$y1 + $gap}] $right [expr {$y1 + $gap + 0.23}]
    rect m1 $left [expr {$y0 - $gap - 0.23}] [expr {$left + 0.28}] [expr {$y1 + $gap + 0.23}]
    return [list $left [expr {$left + 0.28}]]
}

# Take the source (even) or drain (odd) strips up or down to a metal 2 bar
proc strap {dev parity ybar0 ybar1} {
    set y0 [dict get $dev y0]
    set y1 [dict get $dev y1]
    set strips [dict get $dev strips]
    set first {}
    set last {}
    for {set k $parity} {$k < [llength $strips]} {incr k 2} {
        set xs [expr {[lindex $strips $k] - 0.015}]
        rect m1 $xs $y0 [expr {$xs + 0.26}] $y1
        rect via1 $xs [expr {$y0 + 0.05}] [expr {$xs + 0.26}] [expr {$y1 - 0.05}]
        rect m2 $xs [expr {min($y0, $ybar0)}] [expr {$xs + 0.26}] [expr {max($y1, $ybar1)}]
        if {$first eq {}} {set first $xs}
        set last [expr {$xs + 0.26}]
    }
    rect m2 $first $ybar0 $last $ybar1
    return [list $first $last]
}

# Tie the guard ring to metal 1 along its lower or upper side
proc tie {dev side} {
    set x [dict get $dev x]
    set y [dict get $dev y]
    set right [expr {$x + [dict get $dev width] - 0.18}]
    if {$side eq "bottom"} {
        set yr [expr {$y + 0.18}]
    } else {
        set yr [expr {$y + [dict get $dev height] - 0.35}]
    }
    rect mcon [expr {$x + 0.35}] $yr [expr {$right - 0.17}] [expr {$yr + 0.17}]
    rect m1 [expr {$x + 0.18}] [expr {$yr - 0.03}] $right [expr {$yr + 0.2}]
    return [list [expr {$yr - 0.03}] [expr {$yr + 0.2}]]
}

# Label a port on metal at a point
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.1um 0 0 0 c $layer
}
