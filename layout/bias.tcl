# Ring bias section layout

# Paint a via centred at x y with its metal pads
proc bias_via {layer x y} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32} $layer]
    set below [dict get {via1 m1 via2 m2 via3 m3} $layer]
    set above [dict get {via1 m2 via2 m3 via3 m4} $layer]
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.05}]
    rect $below [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $above [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Tie the guard ring along one side to the source strips
# The metal starts right of the gate tie, so a gate line may pass the ring on the left.
proc bias_band {dev side} {
    set x [dict get $dev x]
    set y [dict get $dev y]
    set right [expr {$x + [dict get $dev width] - 0.18}]
    if {$side eq "bottom"} {
        set yr [expr {$y + 0.18}]
    } else {
        set yr [expr {$y + [dict get $dev height] - 0.35}]
    }
    rect mcon [expr {$x + 0.9}] $yr [expr {$right - 0.17}] [expr {$yr + 0.17}]
    rect m1 [expr {$x + 0.85}] [expr {$yr - 0.03}] $right [expr {$yr + 0.2}]
    set strips [dict get $dev strips]
    for {set k 0} {$k < [llength $strips]} {incr k 2} {
        set xs [expr {[lindex $strips $k] - 0.015}]
        rect m1 [expr {$xs - 0.03}] [expr {$yr - 0.045}] [expr {$xs + 0.29}] [expr {$yr + 0.215}]
        rect via1 $xs [expr {$yr - 0.045}] [expr {$xs + 0.26}] [expr {$yr + 0.215}]
    }
}

# Take the source (even) or drain (odd) strips to a metal 2 bar
# Each strip meets metal 2 only at the end that faces its bar, which keeps the
# opposite strips of a wide device from coupling along their whole length.
proc bias_strap {dev parity ybar0 ybar1} {
    set y0 [dict get $dev y0]
    set y1 [dict get $dev y1]
    set length [expr {min(0.5, $y1 - $y0 - 0.1)}]
    if {$ybar1 < $y0} {
        set v0 [expr {$y0 + 0.05}]
        set v1 [expr {$v0 + $length}]
        set m0 $ybar0
        set m1 [expr {$v1 + 0.03}]
    } else {
        set v1 [expr {$y1 - 0.05}]
        set v0 [expr {$v1 - $length}]
        set m0 [expr {$v0 - 0.03}]
        set m1 $ybar1
    }
    set strips [dict get $dev strips]
    set first {}
    for {set k $parity} {$k < [llength $strips]} {incr k 2} {
        set xs [expr {[lindex $strips $k] - 0.015}]
        rect m1 $xs $y0 [expr {$xs + 0.26}] $y1
        rect via1 $xs $v0 [expr {$xs + 0.26}] $v1
        rect m2 $xs $m0 [expr {$xs + 0.26}] $m1
        if {$first eq {}} {set first $xs}
        set last [expr {$xs + 0.26}]
    }
    rect m2 $first $ybar0 $last $ybar1
}

# Place a kit resistor or capacitor with its lower-left corner at x y
proc bias_passive {name type x y params} {
    set params [dict merge [sky130::${type}_defaults] $params]
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# Contact the poly head of a snake resistor in metal 1
proc bias_head {x y} {
    rect li $x $y [expr {$x + 0.35}] [expr {$y + 2.16}]
    rect mcon [expr {$x + 0.09}] [expr {$y + 0.1}] [expr {$x + 0.26}] [expr {$y + 2.06}]
    rect m1 [expr {$x + 0.03}] [expr {$y + 0.04}] [expr {$x + 0.32}] [expr {$y + 2.12}]
}

proc draw_ring_bias {} {
    load ring_bias -force
    units microns
    box 0 0 0 0
    set width 114.0
    set height 139.5

    # Supply rails
    rect m3 0 0 $width 2.5
    rect m3 0 137.0 $width $height

    # Bias filter resistors, two snakes of ten segments
    set snake {w 0.35 l 30.675 nx 10 snake 1 guard 1}
    bias_passive xrf1 sky130_fd_pr__res_xhigh_po_0p35 1.0 3.5 $snake
    bias_passive xrf2 sky130_fd_pr__res_xhigh_po_0p35 11.5 3.5 $snake

    # Contact both heads of each snake and join xrf1 to xrf2
    foreach x {1.83 9.30 12.33 19.80} {
        bias_head $x 4.33
    }
    rect m1 9.33 4.37 12.65 4.8

    # V-to-I degeneration, eight resistors side by side, vss heads below and src heads above
    bias_passive xrdeg sky130_fd_pr__res_high_po_0p35 22.0 3.5 {w 0.35 l 43 nx 8 guard 1}
    rect m1 22.8 4.33 29.02 6.49
    rect m1 22.8 49.33 29.02 51.49

    # Tie the three resistor guard rings to the vss heads of xrdeg
    foreach {x0 x1} {1.9 9.6 12.4 20.1 22.4 29.4} {
        rect mcon $x0 3.68 $x1 3.85
    }
    rect m1 1.6 3.62 29.46 3.91
    rect m1 22.8 3.62 29.02 4.33

    # Lower n-channel row
    set mnd [mos xmnd sky130_fd_pr__nfet_01v8 1.66 0.5 32 31.0 3.8]
    set mnp [mos xmnp sky130_fd_pr__nfet_01v8 1.66 0.5 16 59.0 3.8]
    set mvi [mos xmvi sky130_fd_pr__nfet_01v8_lvt 25 1 16 75.0 3.8]
    set moff [mos xmoff sky130_fd_pr__nfet_01v8_lvt 4.63 4 8 31.0 24.17]

    # Mirror of nbias in four rows of narrow long units
    set mmir {}
    foreach nf {16 16 16 14} y {32.0 35.8 39.6 43.4} index {1 2 3 4} {
        lappend mmir [mos xmmir$index sky130_fd_pr__nfet_01v8 0.5 4 $nf 31.0 $y]
    }

    # Upper p-channel row
    set minj [mos xminj sky130_fd_pr__pfet_01v8_lvt 0.955 1 6 31.0 48.2]
    set mps [mos xmps sky130_fd_pr__pfet_01v8_lvt 20 1 16 42.0 48.2]
    set mpd [mos xmpd sky130_fd_pr__pfet_01v8 8.33 0.5 16 65.8 48.2]

    # Output mirror in three rows of 80 fingers
    set mpn {}
    foreach y {71.8 93.27 114.74} index {1 2 3} {
        lappend mpn [mos xmpn$index sky130_fd_pr__pfet_01v8_lvt 17.87 1 80 3.0 $y]
    }

    # Gates
    foreach dev [concat [list $mnd $mnp $mvi $moff $minj $mps $mpd] $mmir $mpn] {
        gate $dev
    }

    # Sources and drains of the lower row
    bias_strap $mnd 0 1.6 2.0
    bias_strap $mnd 1 7.9 8.3
    bias_strap $mnp 0 1.6 2.0
    bias_strap $mnp 1 9.0 9.4
    bias_strap $mvi 0 3.0 3.4
    bias_strap $mvi 1 31.2 31.6
    bias_strap $moff 0 23.4 23.8
    bias_strap $moff 1 31.2 31.6
    foreach dev $mmir parity {1 0 1 0} bar {31.2 35.0 38.8 42.6} {
        bias_strap $dev $parity $bar [expr {$bar + 0.4}]
    }
    foreach dev $mmir parity {0 1 0 1} bar {35.0 38.8 42.6 46.4} {
        bias_strap $dev $parity $bar [expr {$bar + 0.4}]
    }

    # Sources and drains of the upper rows
    foreach dev [list $minj $mps] {
        bias_strap $dev 1 46.4 46.8
        bias_strap $dev 0 70.9 71.3
    }
    bias_strap $mpd 1 47.3 47.7
    bias_strap $mpd 0 70.9 71.3
    foreach dev $mpn parity {0 1 0} bar {70.9 92.36 113.84} {
        bias_strap $dev $parity $bar [expr {$bar + 0.4}]
    }
    foreach dev $mpn parity {1 0 1} bar {92.36 113.84 135.2} {
        bias_strap $dev $parity $bar [expr {$bar + 0.4}]
    }

    # Tie the n-channel rings to vss on the source side
    bias_band $mnd bottom
    bias_band $mnp bottom
    bias_band $moff bottom
    foreach dev $mmir side {top bottom top bottom} {
        bias_band $dev $side
    }

    # Tie the ring of xmvi, whose source is src, to the vss line on its left
    tie $mvi bottom
    rect m1 73.6 3.95 75.3 4.18
    bias_via via1 73.75 4.065

    # Tie the p-channel rings to vdd
    foreach dev [list $minj $mps $mpd] {
        bias_band $dev top
    }
    foreach dev $mpn side {bottom top bottom} {
        bias_band $dev $side
    }

    # vss bars, trunk and rail
    rect m2 31.7 1.6 73.9 2.0
    foreach x {35.0 50.0 65.0} {
        bias_via via2 $x 1.8
    }
    rect m2 66.0 23.4 73.9 23.8
    rect m2 73.6 1.6 73.9 23.8
    rect m2 31.7 35.0 103.3 35.4
    rect m2 31.7 42.6 103.3 43.0
    rect m2 102.9 0.6 103.3 43.0
    bias_via via2 103.1 1.0
    bias_via via1 28.8 5.4
    rect m2 28.63 0.6 28.97 5.4
    bias_via via2 28.8 1.0

    # Join the sum bars on the left
    rect m2 30.3 31.2 30.56 60.15
    foreach bar {31.2 38.8} {
        rect m2 30.3 $bar 36.3 [expr {$bar + 0.4}]
    }
    rect m2 30.3 46.4 101.0 46.8
    bias_via via1 42.38 49.1
    rect m2 42.25 46.4 42.51 49.1

    # Gates of xmpn to sum through a trunk on the left
    rect m2 0.9 59.85 1.2 126.0
    foreach dev $mpn {
        set y [expr {([dict get $dev y0] + [dict get $dev y1]) / 2.0}]
        bias_via via1 3.38 $y
        rect m2 0.9 [expr {$y - 0.15}] 3.38 [expr {$y + 0.15}]
    }
    bias_via via1 1.05 60.0
    rect m1 1.05 59.85 30.43 60.15
    bias_via via1 30.43 60.0

    # Take the vdd bars up the left side to the rail
    rect m2 2.0 70.9 5.0 71.3
    rect m2 2.0 113.84 5.0 114.24
    rect m1 2.0 70.9 2.3 137.6
    bias_via via1 2.15 71.1
    bias_via via1 2.15 114.04
    bias_via via1 2.15 137.45
    rect m2 2.0 137.45 2.3 138.6
    bias_via via2 2.15 138.4

    # Take ng down the right edge and along metal 3 to xmnd
    rect m2 105.5 92.36 109.8 92.76
    rect m2 105.5 135.2 109.8 135.6
    rect m2 109.4 3.9 109.8 135.6
    rect m3 31.2 7.85 109.8 8.35
    bias_via via2 109.6 8.1
    foreach x {40.0 50.0} {
        bias_via via2 $x 8.1
    }
    rect m2 31.24 7.9 32.8 8.3
    bias_via via1 31.38 6.7
    rect m2 31.25 6.7 31.51 8.3
    rect m2 56.0 7.9 59.52 8.3
    bias_via via1 59.38 6.7
    rect m2 59.25 6.7 59.51 8.3

    # Join pg of xmpd and xmnp on metal 3
    rect m2 66.04 47.3 106.3 47.7
    bias_via via1 66.18 49.1
    rect m2 66.05 47.3 66.31 49.1
    rect m2 105.9 8.95 106.3 47.7
    rect m3 60.0 8.95 106.3 9.45
    bias_via via2 106.1 9.2
    bias_via via2 66.0 9.2

    # Run src from the degeneration heads to xmvi
    bias_via via1 23.05 50.4
    rect m2 22.9 3.0 23.2 50.4
    rect m3 22.75 2.95 97.0 3.45
    bias_via via2 23.05 3.2
    bias_via via2 80.0 3.2
    bias_via via2 90.0 3.2

    # Bring vctrl from the left edge to xmvi
    rect m3 0 19.8 75.1 20.4
    bias_via via2 74.9 20.1
    rect m2 74.71 19.91 75.56 20.29
    bias_via via1 75.38 20.1

    # Bring nbias from the left edge to xrf1
    bias_via via1 2.0 4.8
    rect m2 1.85 4.8 2.15 6.0
    bias_via via2 2.0 6.0
    rect m3 0 5.7 2.2 6.3

    # Filter capacitor, 16 tiles over the output mirror
    # The plates keep 1.66 um from the side edges, so a neighbour's metal 3 at the edge clears capm.11.
    set xmim 1.5
    set ymim 29.8
    bias_passive xcf sky130_fd_pr__cap_mim_m3_1 $xmim $ymim {w 25 l 25 nx 4 ny 4}

    # Join the top plates below the array and take nbf to xrf2 and the gate line
    rect m4 [expr {$xmim + 12.4}] 27.8 [expr {$xmim + 97.2}] 28.8
    foreach x [lmap offset {12.7 40.76 68.82 96.88} {expr {$xmim + $offset}}] {
        rect m4 [expr {$x - 0.26}] 27.8 [expr {$x + 0.26}] [expr {$ymim + 1.2}]
    }
    bias_via via3 20.05 28.3
    rect m3 19.7 27.3 20.4 28.6
    bias_via via2 20.05 27.45
    rect m2 19.9 5.4 20.2 28.4
    bias_via via1 20.0 5.4
    bias_via via1 20.05 28.3
    rect m1 20.05 28.15 31.52 28.45

    # One gate line for xmoff, xmmir and xminj
    rect m1 31.24 24.9 31.52 50.6

    # Join the bottom plates and take them down a tab to the vss trunk
    foreach x [lmap offset {26.86 54.92 82.98} {expr {$xmim + $offset}}] {
        rect m3 [expr {$x - 0.1}] [expr {$ymim + 0.6}] [expr {$x + 1.3}] [expr {$ymim + 1.6}]
    }
    rect m3 102.8 27.4 103.6 [expr {$ymim + 1.0}]
    bias_via via2 103.1 27.7

    # Port stubs on the right edge, 23.9 um apart like the stage's starve lines
    rect m3 109.4 3.9 $width 4.7
    bias_via via2 109.6 4.3
    rect m3 105.7 27.8 $width 28.6
    bias_via via2 106.1 28.2

    # Ports
    pin vss m3 56.0 1.25
    pin vdd m3 56.0 138.25
    pin nbias m3 0.5 6.0
    pin vctrl m3 0.5 20.1
    pin ng m3 112.5 4.3
    pin pg m3 112.5 28.2
    set ::port(ring_bias,vss) [list m3 0 0 $width 2.5]
    set ::port(ring_bias,vdd) [list m3 0 137.0 $width $height]
    set ::port(ring_bias,nbias) {m3 0 5.7 2.2 6.3}
    set ::port(ring_bias,vctrl) {m3 0 19.8 75.1 20.4}
    set ::port(ring_bias,ng) [list m3 109.4 3.9 $width 4.7]
    set ::port(ring_bias,pg) [list m3 105.7 27.8 $width 28.6]
    set ::size(ring_bias) [list $width $height]
}
