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

# Tie the guard ring to metal 1 along its lower or upper side, from an inset on the left
proc tie {dev side {contacts 0.35} {metal 0.18}} {
    set x [dict get $dev x]
    set y [dict get $dev y]
    set right [expr {$x + [dict get $dev width] - 0.18}]
    if {$side eq "bottom"} {
        set yr [expr {$y + 0.18}]
    } else {
        set yr [expr {$y + [dict get $dev height] - 0.35}]
    }
    rect mcon [expr {$x + $contacts}] $yr [expr {$right - 0.17}] [expr {$yr + 0.17}]
    rect m1 [expr {$x + $metal}] [expr {$yr - 0.03}] $right [expr {$yr + 0.2}]
    return [list [expr {$yr - 0.03}] [expr {$yr + 0.2}]]
}

# Label a port on metal at a point
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# Contact each strip of one parity at its end nearest a metal 2 bar
proc stage_stub {dev parity ybar0 ybar1} {
    set y0 [dict get $dev y0]
    set y1 [dict get $dev y1]
    set strips [dict get $dev strips]
    set first {}
    for {set k $parity} {$k < [llength $strips]} {incr k 2} {
        set xs [expr {[lindex $strips $k] - 0.015}]
        set xe [expr {$xs + 0.26}]
        if {$ybar0 > $y1} {
            rect m1 $xs [expr {$y1 - 0.33}] $xe $y1
            rect via1 $xs [expr {$y1 - 0.3}] $xe [expr {$y1 - 0.04}]
            rect m2 $xs [expr {$y1 - 0.33}] $xe $ybar1
        } else {
            rect m1 $xs $y0 $xe [expr {$y0 + 0.33}]
            rect via1 $xs [expr {$y0 + 0.04}] $xe [expr {$y0 + 0.3}]
            rect m2 $xs $ybar0 $xe [expr {$y0 + 0.33}]
        }
        if {$first eq {}} {set first $xs}
    }
    rect m2 $first $ybar0 $xe $ybar1
    return [list $first $xe]
}

# Draw one ring stage, half a on the left and half b its mirror image on the right
proc draw_ring_stage {} {
    load ring_stage -force
    units microns
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8

    # Size the starving fingers at 1.736 times their first width, for the extracted node wire
    set source 15.93
    set sink 6.34

    # Set the floorplan in um
    # The nwell stays 0.75 um inside both sides, so abutted stages keep the 1.27 um well spacing.
    # The rows stack from the sink up, so wider starving fingers make the stage taller, not wider.
    set width 17.8
    set half [expr {$width / 2.0}]
    set xa 0.75
    set yns 0.55
    set ysn [expr {$yns + $sink + 2.14}]
    set ysw [expr {$ysn + 6.04}]
    set ysp [expr {$ysw + 4.73}]
    set height [expr {$ysp + $source + 2.815}]
    set xlatch [expr {$xa + 5.73}]
    set yln [expr {$ysn + 2.0}]
    set trunk [expr {$xa + 7.45}]
    set lineup [expr {$ysw + 0.02}]
    set linedown [expr {$ysn + 4.21}]
    set outbar [list [expr {$ysn + 5.11}] [expr {$ysn + 5.43}]]
    set hpabar [list [expr {$ysp - 0.51}] [expr {$ysp + 0.29}]]
    set hnabar [list [expr {$ysn - 0.44}] [expr {$ysn + 0.26}]]
    set pline [list [expr {$height - 3.2}] [expr {$height - 2.4}]]
    set nline {2.0 2.8}

    # Place half a, starving source at the top and starving sink at the bottom
    set ps [mos xmpsa $pfet $source 0.5 8 $xa $ysp]
    set pw [mos xmpwa $pfet 2.5 0.15 8 $xa $ysw]
    set nw [mos xmnwa $nfet 2.5 0.15 4 $xa $ysn]
    set ns [mos xmnsa $nfet $sink 0.5 4 $xa $yns]
    set pl [mos xmpla $pfet 1 0.3 1 $xlatch $ysw]
    set nl [mos xmnla $nfet 0.5 0.3 1 $xlatch $yln]
    foreach dev [list $ps $pw $nw $ns $pl $nl] {
        gate $dev
    }

    # Take the starving source to vdd and hpa
    # The vdd bar stays 0.15 um below the port stubs, where the top cell widens them to 0.4 um.
    set ytop [expr {$ysp + [dict get $ps height]}]
    set vddbar [list [expr {$ytop - 1.0}] [expr {$ytop - 0.03}]]
    lassign [stage_stub $ps 0 {*}$vddbar] x0 x1
    lassign [tie $ps top] t0 t1
    rect m1 [expr {$xa + 0.35}] $t0 [expr {$x1 - 0.03}] [expr {$t1 + 0.12}]
    for {set x [expr {$x0 + 0.1}]} {$x < $x1 - 0.3} {set x [expr {$x + 0.6}]} {
        rect via1 $x [expr {$t0 + 0.03}] [expr {$x + 0.26}] [expr {$t0 + 0.29}]
        rect via2 $x [expr {$ytop - 0.85}] [expr {$x + 0.28}] [expr {$ytop - 0.57}]
    }
    stage_stub $ps 1 {*}$hpabar

    # Take the pfet switch to hpa and the output bar
    stage_stub $pw 0 {*}$hpabar
    stage_stub $pw 1 {*}$outbar

    # Take the nfet switch to the output bar and hna
    stage_stub $nw 1 {*}$outbar
    stage_stub $nw 0 {*}$hnabar

    # Take the starving sink to hna and vss
    stage_stub $ns 1 {*}$hnabar
    set vssbar [list [expr {$yns - 0.4}] [expr {$yns + 0.45}]]
    lassign [stage_stub $ns 0 {*}$vssbar] x0 x1
    lassign [tie $ns bottom] t0 t1
    rect m1 [expr {$xa + 0.35}] [expr {$t0 - 0.12}] [expr {$x1 - 0.03}] $t1
    for {set x [expr {$x0 + 0.1}]} {$x < $x1 - 0.3} {set x [expr {$x + 0.6}]} {
        rect via1 $x [expr {$t1 - 0.29}] [expr {$x + 0.26}] [expr {$t1 - 0.03}]
        rect via2 $x [expr {$yns - 0.33}] [expr {$x + 0.28}] [expr {$yns - 0.05}]
    }

    # Join the guard rings of each row by local interconnect
    rect li [expr {$xa + 0.18}] [expr {$ysw + 4.34}] [expr {$xa + 5.33}] [expr {$ysp + 0.35}]
    rect li [expr {$xa + 5.16}] [expr {$ysw + 1.4}] [expr {$xlatch + 0.35}] [expr {$ysw + 1.8}]
    rect li [expr {$xa + 0.18}] [expr {$yns + [dict get $ns height] - 0.35}] [expr {$xa + 3.41}] [expr {$ysn + 0.35}]
    rect li [expr {$xa + 3.24}] [expr {$yln + 0.9}] [expr {$xlatch + 0.35}] [expr {$yln + 1.3}]

    # Tie the latch sources to their rings and the drains to the output bar
    rect li [expr {$xlatch + 0.18}] [expr {$ysw + 1.4}] [expr {$xlatch + 0.92}] [expr {$ysw + 1.8}]
    rect li [expr {$xlatch + 0.18}] [expr {$yln + 1.15}] [expr {$xlatch + 0.92}] [expr {$yln + 1.45}]
    stage_stub $pl 1 {*}$outbar
    stage_stub $nl 1 {*}$outbar
    rect m2 [expr {$xa + 1.185}] [lindex $outbar 0] [expr {$trunk + 0.3}] [lindex $outbar 1]

    # Join the latch gates across the output gap
    rect m1 [expr {$xlatch + 0.24}] [expr {$yln + 1.5}] [expr {$xlatch + 0.52}] [expr {$ysw + 1.1}]

    # Lift the starving gates to their metal 3 lines
    foreach {dev line} [list $ps $pline $ns $nline] {
        set x [expr {[dict get $dev x] + 0.24}]
        set y [expr {[lindex $line 0] + 0.1}]
        rect via1 [expr {$x + 0.01}] $y [expr {$x + 0.27}] [expr {$y + 0.26}]
        rect m2 [expr {$x - 0.03}] [expr {$y - 0.04}] [expr {$x + 0.31}] [expr {$y + 0.69}]
        rect via2 $x [expr {$y + 0.32}] [expr {$x + 0.28}] [expr {$y + 0.6}]
    }

    # Run the input trunk down to both switch gates
    set yin [expr {$ysn + 1.8}]
    rect m2 0.5 [expr {$yin - 0.05}] 0.8 $height
    foreach y [list $yin [expr {$ysw + 2.1}]] {
        rect m1 0.5 [expr {$y - 0.03}] [expr {$xa + 0.52}] [expr {$y + 0.29}]
        rect via1 0.52 $y 0.78 [expr {$y + 0.26}]
    }

    # Run the output trunk up to the top edge
    rect m2 $trunk [expr {$linedown - 0.05}] [expr {$trunk + 0.3}] $height

    # Mirror half a into half b
    # The copy is moved clear of half a before the flip, because flipping a copy that lies on its
    # original erases the original's paint.
    box 0um 0um ${half}um ${height}um
    select area
    copy right ${width}um
    sideways
    lassign [select bbox] bx0 by0 bx1 by1
    move right [expr {2.0 * $width - $bx0 - $bx1}]um
    select clear

    # Cross-couple each latch gate to the opposite output
    set mirror [expr {$width - $trunk - 0.3}]
    rect m1 [expr {$xlatch + 0.24}] $lineup [expr {$mirror + 0.3}] [expr {$lineup + 0.32}]
    rect via1 [expr {$mirror + 0.02}] [expr {$lineup + 0.03}] [expr {$mirror + 0.28}] [expr {$lineup + 0.29}]
    rect m1 $trunk $linedown [expr {$width - $xlatch - 0.24}] [expr {$linedown + 0.32}]
    rect via1 [expr {$trunk + 0.02}] [expr {$linedown + 0.03}] [expr {$trunk + 0.28}] [expr {$linedown + 0.29}]

    # Cover both pfet rows with one nwell
    rect nwell $xa $ysw [expr {$width - $xa}] [expr {$ytop + 0.005}]

    # Draw the rails and bias lines across the cell
    rect m3 0 [expr {$height - 1.6}] $width $height
    rect m3 0 [lindex $pline 0] $width [lindex $pline 1]
    rect m3 0 [lindex $nline 0] $width [lindex $nline 1]
    rect m3 0 0 $width 1.2

    # Label the ports
    set ports [list \
        vdd [list m3 0 [expr {$height - 1.6}] $width $height] \
        vss [list m3 0 0 $width 1.2] \
        pstarve [list m3 0 [lindex $pline 0] $width [lindex $pline 1]] \
        nstarve [list m3 0 [lindex $nline 0] $width [lindex $nline 1]] \
        ina [list m2 0.5 [expr {$height - 0.5}] 0.8 $height] \
        inb [list m2 [expr {$width - 0.8}] [expr {$height - 0.5}] [expr {$width - 0.5}] $height] \
        outa [list m2 $trunk [expr {$height - 0.5}] [expr {$trunk + 0.3}] $height] \
        outb [list m2 $mirror [expr {$height - 0.5}] [expr {$mirror + 0.3}] $height]]
    foreach {name shape} $ports {
        lassign $shape layer x0 y0 x1 y1
        pin $name $layer [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
        set ::port(ring_stage,$name) [list $layer {*}[lmap v [lrange $shape 1 end] {format %.3f $v}]]
    }
    set ::size(ring_stage) [list $width $height]
}

# Place a kit MIM capacitor, 1 um wide unless given, with its plate's lower-left corner at x y (um)
proc mim {name l angle x y {w 1}} {
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l wmin 1 lmin 1]]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select cell $name

    # The bottom plate's via3 row lies 1.24 um to one side of the plate.
    # At 0 degrees it is on the right, at 90 below, at 180 on the left and at 270 above.
    if {$angle != 0} {
        rotate $angle
    }
    set left [expr {$angle == 180 ? 1.66 : 0.2}]
    set below [expr {$angle == 90 ? 1.66 : 0.2}]
    move to [expr {$x - $left}]um [expr {$y - $below}]um
    select clear
}

proc draw_ring_bank {} {
    load ring_bank -force
    units microns

    # The pitch holds the 8.85 um plate, its top plate's exit on the right
    # and 0.84 um at either edge, which keeps a neighbour's metal 3 1.34 um from the plate.
    set width 11.1
    set height 10.16

    # Draw the vss rail and the band lines
    rect m3 0 0 $width 1.0
    set lines {b0 {1.3 1.64} b1 {1.94 2.28} b2 {2.58 2.92}}
    dict for {net span} $lines {
        rect m3 0 [lindex $span 0] $width [lindex $span 1]
    }

    # Place the switches under the lines, gate ties on the left
    set pad0 3.22
    set switches {
        s0 {name ms0 w 0.5 nf 2 x 1.0 line b0 via1 1.75}
        s1 {name ms1 w 1 nf 2 x 3.93 line b1 via1 1.5}
        s2 {name ms2 w 1 nf 4 x 6.86 line b2 via1 2.0}
    }
    set drains {}
    dict for {net spec} $switches {
        set dev [mos [dict get $spec name] sky130_fd_pr__nfet_01v8 [dict get $spec w] 0.15 \
            [dict get $spec nf] [dict get $spec x] 0.3]
        set tie [gate $dev]
        tie $dev bottom

        # Take the sources and guard ring down to the vss rail
        set bar [strap $dev 0 0.4 0.72]
        set strip [lindex [dict get $dev strips] 0]
        rect m1 [expr {$strip - 0.045}] 0.435 [expr {$strip + 0.275}] 0.695
        rect via1 [expr {$strip - 0.015}] 0.435 [expr {$strip + 0.245}] 0.695
        set centre [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
        rect via2 [expr {$centre - 0.14}] 0.42 [expr {$centre + 0.14}] 0.7

        # Take the gate to its band line
        set span [dict get $lines [dict get $spec line]]
        set y2 [expr {([lindex $span 0] + [lindex $span 1]) / 2.0 - 0.14}]
        set y1 [dict get $spec via1]
        set x0 [lindex $tie 0]
        set x1 [lindex $tie 1]
        rect via1 [expr {$x0 + 0.01}] $y1 [expr {$x1 - 0.01}] [expr {$y1 + 0.26}]
        rect via2 $x0 $y2 $x1 [expr {$y2 + 0.28}]
        rect m2 $x0 [expr {min($y1 - 0.03, $y2 - 0.045)}] $x1 [expr {max($y1 + 0.29, $y2 + 0.325)}]

        # Take the drains up to the pad row
        dict set drains $net [strap $dev 1 [expr {$pad0 + 0.065}] [expr {$pad0 + 0.435}]]
    }

    # Place s0 and s1 in the lower row and s2 above, and join the bottom plates on metal 3.
    # The rows are 1.76 um apart so that both via3 rows fit between them at metal 4 spacing.
    set lower 5.06
    set upper 7.82
    mim c0 2.1 270 0.88 $lower
    mim c1 4.35 270 3.82 $lower
    mim c2 8.85 90 0.88 $upper
    rect m3 0.58 [expr {$lower - 0.2}] 9.93 [expr {$upper + 1.2}]

    # Bring each top plate down to its switch pad.
    # The pads sit 1.34 um below the lower row, because capm.11 keeps unrelated metal 3 that far from a MIM.
    set plates [list s0 [list 2.6 $lower] s1 [list 5.53 $lower] s2 [list 10.185 [expr {$upper + 0.25}]]]
    set landing {s0 2.175 s1 5.105 s2 9.78}
    dict for {net plate} $plates {
        set xv3 [lindex $plate 0]
        set xv2 [dict get $landing $net]
        set drain [dict get $drains $net]
        rect m2 [expr {min([lindex $drain 0], $xv2 - 0.045)}] [expr {$pad0 + 0.065}] \
            [expr {max([lindex $drain 1], $xv2 + 0.325)}] [expr {$pad0 + 0.435}]
        rect via2 $xv2 [expr {$pad0 + 0.11}] [expr {$xv2 + 0.28}] [expr {$pad0 + 0.39}]
        rect m3 [expr {$xv2 - 0.05}] $pad0 [expr {$xv3 + 0.35}] [expr {$pad0 + 0.5}]
        rect via3 $xv3 [expr {$pad0 + 0.09}] [expr {$xv3 + 0.32}] [expr {$pad0 + 0.41}]
        rect m4 [expr {$xv3 - 0.005}] [expr {$pad0 + 0.085}] [expr {$xv3 + 0.325}] \
            [expr {[lindex $plate 1] + 0.55}]
    }

    # Lead the upper top plate out past the end of its own via3 row
    rect m4 9.4 [expr {$upper + 0.195}] 10.51 [expr {$upper + 0.805}]

    # Run the node line through the whole height and tie it to the plates between the rows
    rect m2 0.6 0 0.9 $height
    set yv [expr {$lower + 1.74}]
    rect via2 0.61 $yv 0.89 [expr {$yv + 0.28}]

    # Label the ports
    set ::port(ring_bank,vss) [list m3 0 0 $width 1.0]
    dict for {net span} $lines {
        set ::port(ring_bank,$net) [list m3 0 [lindex $span 0] $width [lindex $span 1]]
    }
    set ::port(ring_bank,node) [list m2 0.6 0 0.9 $height]
    foreach net {vss b0 b1 b2 node} {
        lassign $::port(ring_bank,$net) layer x0 y0 x1 y1
        pin $net $layer [expr {$x0 + 0.2}] [expr {($y0 + $y1) / 2.0}]
    }
    set ::size(ring_bank) [list $width $height]
}

proc draw_phase_buffer {} {
    load phase_buffer -force
    units microns

    # Match the bank's pitch
    set width 11.1
    set height 7.54

    # Draw the supply rails
    rect m3 0 0 $width 1.0
    rect m3 0 [expr {$height - 1.0}] $width $height

    # Place two inverters side by side, nfets below and pfets above.
    # Four fingers each keep both columns and the output line inside the bank's pitch.
    set bar {3.1 3.4}
    set columns {1.0 5.59}
    set ties {}
    set drains {}
    foreach x $columns stage {1 2} {
        set n [mos mn$stage sky130_fd_pr__nfet_01v8 0.75 0.15 4 $x 0.3]
        set p [mos mp$stage sky130_fd_pr__pfet_01v8 1.5 0.15 4 $x 3.55]

        # Join the gates on metal 1 between the rows
        set tie [gate $n]
        gate $p
        rect m1 [lindex $tie 0] 2.2 [lindex $tie 1] 4.5
        lappend ties $tie

        # Take the sources and guard rings to their rails
        foreach dev [list $n $p] side {bottom top} {
            set yr [lindex [tie $dev $side] 0]
            set y0 [expr {$yr - 0.05}]
            set span [strap $dev 0 $y0 [expr {$y0 + 0.32}]]
            set strip [lindex [dict get $dev strips] 0]
            rect m1 [expr {$strip - 0.045}] [expr {$y0 + 0.03}] [expr {$strip + 0.275}] [expr {$y0 + 0.29}]
            rect via1 [expr {$strip - 0.015}] [expr {$y0 + 0.03}] [expr {$strip + 0.245}] [expr {$y0 + 0.29}]
            set centre [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
            rect via2 [expr {$centre - 0.14}] [expr {$y0 + 0.02}] [expr {$centre + 0.14}] [expr {$y0 + 0.3}]
        }

        # Join the drains on a metal 2 bar between the rows
        strap $n 1 {*}$bar
        lappend drains [strap $p 1 {*}$bar]
    }

    # Draw one well under both pfets, because their own wells would stand 1 um apart against the 1.27 um rule
    rect nwell [lindex $columns 0] 3.55 [expr {[lindex $columns 1] + [dict get $p width]}] \
        [expr {3.55 + [dict get $p height]}]

    # Bring the input up from the bottom edge to the first gates
    lassign [lindex $ties 0] x0 x1
    rect m2 0.6 0 0.9 1.9
    rect m2 0.6 1.6 [expr {$x1 + 0.03}] 1.9
    rect via1 [expr {$x0 + 0.01}] 1.62 [expr {$x1 - 0.01}] 1.88

    # Take the first stage's drains across to the second gates
    lassign [lindex $ties 1] x0 x1
    rect m2 [lindex $drains 0 0] [lindex $bar 0] [expr {$x1 + 0.03}] [lindex $bar 1]
    rect via1 [expr {$x0 + 0.01}] [expr {[lindex $bar 0] + 0.02}] [expr {$x1 - 0.01}] [expr {[lindex $bar 1] - 0.02}]

    # Run the output up the right side to the top edge
    rect m2 [lindex $drains 1 0] [lindex $bar 0] 9.8 [lindex $bar 1]
    rect m2 9.5 [lindex $bar 0] 9.8 $height

    # Label the ports
    set ::port(phase_buffer,vss) [list m3 0 0 $width 1.0]
    set ::port(phase_buffer,vdd) [list m3 0 [expr {$height - 1.0}] $width $height]
    set ::port(phase_buffer,in) [list m2 0.6 0 0.9 1.9]
    set ::port(phase_buffer,out) [list m2 9.5 [lindex $bar 0] 9.8 $height]
    foreach net {vss vdd in out} {
        lassign $::port(phase_buffer,$net) layer x0 y0 x1 y1
        pin $net $layer [expr {$x0 + 0.15}] [expr {($y0 + $y1) / 2.0}]
    }
    set ::size(phase_buffer) [list $width $height]
}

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
    set yr [expr {[lindex [tie $dev $side 0.9 0.85] 0] + 0.03}]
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
    set degl 34.4
    bias_passive xrdeg sky130_fd_pr__res_high_po_0p35 22.0 3.5 [list w 0.35 l $degl nx 8 guard 1]
    rect m1 22.8 4.33 29.02 6.49
    rect m1 22.8 [expr {$degl + 6.33}] 29.02 [expr {$degl + 8.49}]

    # Tie the three resistor guard rings to the vss heads of xrdeg
    foreach {x0 x1} {1.9 9.6 12.4 20.1 22.4 29.4} {
        rect mcon $x0 3.68 $x1 3.85
    }
    rect m1 1.6 3.62 29.46 3.91
    rect m1 22.8 3.62 29.02 4.33

    # Lower n-channel row
    set mnd [mos xmnd sky130_fd_pr__nfet_01v8 1.66 0.5 24 31.0 3.8]
    set mnp [mos xmnp sky130_fd_pr__nfet_01v8 1.66 0.5 12 59.0 3.8]
    set mvi [mos xmvi sky130_fd_pr__nfet_01v8_lvt 25 1 16 75.0 3.8]
    set moff [mos xmoff sky130_fd_pr__nfet_01v8_lvt 4.47 4 8 31.0 24.17]

    # Mirror of nbias in four rows of narrow long units
    set mmir {}
    foreach nf {16 16 16 12} y {32.0 35.8 39.6 43.4} index {1 2 3 4} {
        lappend mmir [mos xmmir$index sky130_fd_pr__nfet_01v8 0.5 4 $nf 31.0 $y]
    }

    # Upper p-channel row
    set minj [mos xminj sky130_fd_pr__pfet_01v8_lvt 0.955 1 6 31.0 48.2]
    set mps [mos xmps sky130_fd_pr__pfet_01v8_lvt 20 1 16 42.0 48.2]
    set mpd [mos xmpd sky130_fd_pr__pfet_01v8 8.33 0.5 12 65.8 48.2]

    # Output mirror in three rows of 60 fingers
    set mpn {}
    foreach y {71.8 93.27 114.74} index {1 2 3} {
        lappend mpn [mos xmpn$index sky130_fd_pr__pfet_01v8_lvt 17.87 1 60 3.0 $y]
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
    set drain [expr {[lindex [dict get [lindex $mpn 0] strips] end-1] - 0.015}]
    rect m2 $drain 92.36 109.8 92.76
    rect m2 $drain 135.2 109.8 135.6
    rect m2 109.4 3.9 109.8 135.6
    rect m3 31.2 7.85 109.8 8.35
    bias_via via2 109.6 8.1
    foreach x {38.0 46.0} {
        bias_via via2 $x 8.1
    }
    rect m2 31.24 7.9 32.8 8.3
    bias_via via1 31.38 6.7
    rect m2 31.25 6.7 31.51 8.3
    set drain [expr {[lindex [dict get $mnd strips] end-1] - 0.015}]
    rect m2 $drain 7.9 59.52 8.3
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
    bias_via via1 23.05 [expr {$degl + 7.4}]
    rect m2 22.9 3.0 23.2 [expr {$degl + 7.4}]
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

# Place a drawn cell with its origin at x y
proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# A port of a placed cell, moved to the top cell's frame
proc at {cell port x y} {
    lassign $::port($cell,$port) layer x0 y0 x1 y1
    return [list $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# Metal 2 from a port across the whole track bundle, with its via on one track
proc drop {shape ylow yhigh ytrack0 ytrack1} {
    lassign $shape layer x0 y0 x1 y1
    set xm [expr {($x0 + $x1) / 2.0}]
    rect m2 [expr {$xm - 0.2}] [expr {min($y0, $ylow)}] [expr {$xm + 0.2}] [expr {max($y1, $yhigh)}]
    rect via2 [expr {$xm - 0.15}] [expr {$ytrack0 + 0.05}] [expr {$xm + 0.15}] [expr {$ytrack1 - 0.05}]
}

# Metal 4 from a bank's node line across the whole track bundle, clear of the stage stubs on metal 2
proc rise {shape ylow ypad ytrack} {
    lassign $shape layer x0 y0 x1 y1
    set xm [expr {($x0 + $x1) / 2.0}]
    rect m2 [expr {$xm - 0.2}] $ypad [expr {$xm + 0.2}] [expr {$y0 + 0.5}]
    rect m3 [expr {$xm - 0.2}] $ypad [expr {$xm + 1.0}] [expr {$ypad + 0.5}]
    rect via2 [expr {$xm - 0.15}] [expr {$ypad + 0.1}] [expr {$xm + 0.15}] [expr {$ypad + 0.4}]
    rect via3 [expr {$xm + 0.5}] [expr {$ypad + 0.09}] [expr {$xm + 0.82}] [expr {$ypad + 0.41}]
    rect m4 [expr {$xm + 0.41}] $ylow [expr {$xm + 0.91}] [expr {$ypad + 0.5}]
    rect via3 [expr {$xm + 0.5}] [expr {$ytrack + 0.04}] [expr {$xm + 0.82}] [expr {$ytrack + 0.36}]
}

# Metal 4 strap between two metal 3 lines at x
proc jog {x ya0 ya1 yb0 yb1} {
    rect m4 $x [expr {min($ya0, $yb0)}] [expr {$x + 0.8}] [expr {max($ya1, $yb1)}]
    rect via3 [expr {$x + 0.1}] [expr {$ya0 + 0.05}] [expr {$x + 0.7}] [expr {$ya1 - 0.05}]
    rect via3 [expr {$x + 0.1}] [expr {$yb0 + 0.05}] [expr {$x + 0.7}] [expr {$yb1 - 0.05}]
}

# Supply decoupling over the starving sources, one plate in each half stage
# Magic counts fringe from a metal 2 trunk to metal 3 up to 8 um away, so each plate keeps 1.5 um clear of
# its half's input and output trunks and stays 4.5 um tall, which adds about 0.25 fF to each node. The
# plate keeps 1.34 um below the pstarve line (capm.11), with its bottom plate's contact row on the output side.
proc draw_ring_decap {xs ys yshield} {
    lassign $::size(ring_stage) stagew stageh
    set clearance 1.5
    set plate 4.5

    # Set the plate from the stage's ports
    lassign $::port(ring_stage,ina) layer ina0 y0 ina1 y1
    lassign $::port(ring_stage,outa) layer outa0 y0 outa1 y1
    lassign $::port(ring_stage,outb) layer outb0 y0 outb1 y1
    lassign $::port(ring_stage,inb) layer inb0 y0 inb1 y1
    set width [expr {min($outa0 - $ina1, $inb0 - $outb1) - 2.0 * $clearance - 1.86}]
    set top [expr {[lindex $::port(ring_stage,pstarve) 2] - 1.34}]
    set bottom [expr {$top - $plate}]
    lassign $::port(ring_stage,vdd) layer x0 vdd0 x1 vdd1

    # Place half a with its contact row on the right and half b mirrored
    for {set i 0} {$i < 5} {incr i} {
        set x [expr {$xs + $i * $stagew}]
        set y [expr {$ys + $bottom}]
        set plates [list \
            a 0 [expr {$x + $outa0 - $clearance - 1.66 - $width}] [expr {$x + $outa0 - $clearance - 0.5}] \
            b 180 [expr {$x + $outb1 + $clearance + 1.66}] [expr {$x + $outb1 + $clearance + 0.02}]]
        foreach {half angle left row} $plates {
            mim xcd$i$half $plate $angle $left $y $width

            # Take the top plate up across the pstarve line to the vdd rail
            set centre [expr {$left + $width / 2.0}]
            rect m4 [expr {$centre - 0.5}] [expr {$ys + $top - 0.5}] [expr {$centre + 0.5}] [expr {$ys + $vdd1 - 0.1}]
            rect via3 [expr {$centre - 0.4}] [expr {$ys + $vdd0 + 0.2}] [expr {$centre + 0.4}] [expr {$ys + $vdd1 - 0.2}]

            # Run the contact row up across the rails to a tab hanging from the vss shield
            # The tab reaches down to the stage's edge, so the metal 4 stays well below the node tracks.
            set middle [expr {$row + 0.24}]
            set edge [expr {$ys + $stageh}]
            rect m4 $row [expr {$ys + $top}] [expr {$row + 0.48}] [expr {$edge + 0.9}]
            rect m4 [expr {$middle - 0.4}] [expr {$edge + 0.3}] [expr {$middle + 0.4}] [expr {$edge + 0.9}]
            rect via3 [expr {$middle - 0.3}] [expr {$edge + 0.4}] [expr {$middle + 0.3}] [expr {$edge + 0.8}]
            rect m3 [expr {$middle - 0.5}] [expr {$edge + 0.3}] [expr {$middle + 0.5}] [expr {$yshield + 0.4}]
        }
    }
}

# Supply decoupling right of the stage row, between the stage's rails where they run out to the straps
# The plate keeps 2.7 um from the last stage's inb trunk (c3), because Magic counts the trunk's fringe to
# metal 3 up to 8 um away. At 2.7 um c3 gains about 0.25 fF.
# The kit draws a plate at most 30 um a side, so a stage taller than about 34.5 um gets a stack.
proc draw_side_decap {xrow xvss inb vss vdd} {
    set clearance 2.7
    set gap 0.84
    lassign $inb layer x0 y0 trunk y1
    lassign $vss layer x0 vss0 x1 vss1
    lassign $vdd layer x0 vdd0 x1 vdd1

    # Set the plates 1.34 um from the vdd rail and the line ends (capm.11), and from the trunk and strap
    # Each bottom plate's contact row lies under the vss strap. Its metal 3 starts just above the via3 of
    # the rail's pad at the strap, since Magic flags a contact that another cell's paint partly overlaps.
    set left [expr {max($xrow + 1.34, $trunk + $clearance)}]
    set right [expr {$xvss - 0.46}]
    set bottom [expr {$vss1 + 0.3}]
    set top [expr {$vdd0 - 1.34}]
    set width [expr {floor(100.0 * ($right - $left)) / 100.0}]
    set left [expr {$right - $width}]
    set count [expr {int(ceil(($top - $bottom) / 30.0))}]
    set plate [expr {floor(100.0 * ($top - $bottom - ($count - 1) * $gap) / $count) / 100.0}]
    for {set k 0} {$k < $count} {incr k} {
        mim xcr$k $plate 0 $left [expr {$bottom + $k * ($plate + $gap)}] $width
    }
    set top [expr {$bottom + $count * $plate + ($count - 1) * $gap}]
    puts "ring: decoupling right of the stage row, $count plate(s) of [format %.2f $width] x [format %.2f $plate] um"

    # Join the bottom plates down to the vss rail and the top plates up onto the vdd rail
    # The metal 3 stops short of the contact rows and the rail's via3 under the strap.
    rect m3 [expr {$left - 0.2}] [expr {$vss1 - 0.1}] [expr {$right + 0.5}] [expr {$top + 0.2}]
    rect m4 [expr {$left + 0.195}] [expr {$bottom + 0.195}] [expr {$right - 0.195}] [expr {$vdd1 - 0.1}]
    rect via3 [expr {$left + 0.4}] [expr {$vdd0 + 0.2}] [expr {$right - 0.4}] [expr {$vdd1 - 0.2}]
}

# Ring top cell
proc draw_ring {} {
    draw_ring_stage
    draw_ring_bank
    draw_phase_buffer
    draw_ring_bias
    load ring -force
    units microns
    lassign $::size(ring_bias) biasw biash
    lassign $::size(ring_stage) stagew stageh
    lassign $::size(ring_bank) bankw bankh
    lassign $::size(phase_buffer) bufferw bufferh

    # bias on the left, five stages abutted to its right, starving lines level with the bias outputs
    set gap 6.0
    set xs [expr {$biasw + $gap}]
    set ys [expr {[lindex $::port(ring_bias,ng) 2] - [lindex $::port(ring_stage,nstarve) 2]}]
    place ring_bias xbias 0 0
    for {set i 0} {$i < 5} {incr i} {
        place ring_stage xs$i [expr {$xs + $i * $stagew}] $ys
    }
    set xend [expr {$xs + max(5 * $stagew, 10 * $bankw)}]

    # node tracks in phase order, shielded by vss
    set phases {t0 c1 t2 c3 t4 c0 t1 c2 t3 c4}
    set pitch 1.0
    set ybundle [expr {$ys + $stageh + 1.5}]
    for {set k 0} {$k < 12} {incr k} {
        set y [expr {$ybundle + $k * $pitch}]
        if {$k == 0 || $k == 11} {
            rect m3 [expr {$xs - 1.0}] $y [expr {$xend + 2.0}] [expr {$y + 0.4}]
            lappend shields $y
        } else {
            set node [lindex $phases [expr {$k - 1}]]
            rect m3 [expr {$xs - 1.0}] $y $xend [expr {$y + 0.4}]
            set track($node) $y
        }
    }

    # Every stub crosses the whole bundle, so the ten nodes carry equal wire
    set ytop [expr {$ybundle + 11 * $pitch + 0.4}]

    # stage outputs and inputs up to their tracks
    for {set i 0} {$i < 5} {incr i} {
        set x [expr {$xs + $i * $stagew}]
        set prev [expr {($i + 4) % 5}]
        foreach {port node} [list outa t$i outb c$i ina t$prev inb c$prev] {
            drop [at ring_stage $port $x $ys] $ybundle $ytop $track($node) [expr {$track($node) + 0.4}]
        }
    }

    # decoupling over the stage row, its bottom plates tied to the lower shield
    draw_ring_decap $xs $ys [lindex $shields 0]

    # banks and buffers above the tracks, one column a phase
    set ybank [expr {$ybundle + 12 * $pitch + 1.5}]
    set ybuffer [expr {$ybank + $bankh}]
    for {set j 0} {$j < 10} {incr j} {
        set x [expr {$xs + $j * $bankw}]
        set node [lindex $phases $j]
        place ring_bank xk$j $x $ybank
        place phase_buffer xp$j $x $ybuffer
        rise [at ring_bank node $x $ybank] $ybundle [expr {$ytop + 0.3}] $track($node)
        lassign [at phase_buffer out $x $ybuffer] layer x0 y0 x1 y1
        rect m2 $x0 [expr {$y1 - 0.5}] $x1 $y1
        pin p$j m2 [expr {($x0 + $x1) / 2.0}] [expr {$y1 - 0.25}]
    }

    # band bits at the left end of the bank row
    foreach bit {b0 b1 b2} {
        lassign [at ring_bank $bit $xs $ybank] layer x0 y0 x1 y1
        rect m3 [expr {$xs - 2.0}] $y0 $x1 $y1
        pin $bit m3 [expr {$xs - 1.5}] [expr {($y0 + $y1) / 2.0}]
    }

    # supply straps on the right
    set xvss [expr {$xend + 1.0}]
    set xvdd [expr {$xend + 3.0}]
    set top [expr {$ybuffer + $bufferh}]
    rect m4 $xvss -0.5 [expr {$xvss + 1.2}] [expr {$top + 0.5}]
    rect m4 $xvdd -0.5 [expr {$xvdd + 1.2}] [expr {$top + 0.5}]
    set rails [list \
        vss [at ring_stage vss [expr {$xs + 4 * $stagew}] $ys] \
        vdd [at ring_stage vdd [expr {$xs + 4 * $stagew}] $ys] \
        vss [at ring_bank vss [expr {$xs + 9 * $bankw}] $ybank] \
        vss [at phase_buffer vss [expr {$xs + 9 * $bankw}] $ybuffer] \
        vdd [at phase_buffer vdd [expr {$xs + 9 * $bankw}] $ybuffer]]
    foreach y $shields {
        lappend rails vss [list m3 0 $y $xend [expr {$y + 0.4}]]
    }
    foreach {net shape} $rails {
        lassign $shape layer x0 y0 x1 y1
        set x [expr {$net eq "vss" ? $xvss : $xvdd}]
        rect m3 [expr {$x1 - 0.5}] $y0 [expr {$x + 1.2}] $y1
        rect m3 $x [expr {$y0 - 0.1}] [expr {$x + 1.2}] [expr {$y1 + 0.1}]
        rect via3 [expr {$x + 0.1}] [expr {$y0 - 0.05}] [expr {$x + 1.1}] [expr {$y1 + 0.05}]
    }
    pin vss m4 [expr {$xvss + 0.6}] 0.5
    pin vdd m4 [expr {$xvdd + 0.6}] 0.5

    # decoupling right of the stage row, on the stage's rails and the vss strap
    set xlast [expr {$xs + 4 * $stagew}]
    draw_side_decap [expr {$xlast + $stagew}] $xvss [at ring_stage inb $xlast $ys] [lindex $rails 1] [lindex $rails 3]

    # bias to the stage row across the gap
    foreach {from to x} {pg pstarve 1.0 ng nstarve 2.4} {
        lassign [at ring_bias $from 0 0] layer ax0 ay0 ax1 ay1
        lassign [at ring_stage $to $xs $ys] layer bx0 by0 bx1 by1
        set xj [expr {$biasw + $x}]
        rect m3 [expr {$ax1 - 0.5}] $ay0 [expr {$xj + 0.8}] $ay1
        rect m3 $xj $by0 [expr {$bx0 + 0.5}] $by1
        jog $xj $ay0 $ay1 $by0 $by1
    }
    foreach {net x} {vdd 3.8 vss 3.8} {
        lassign [at ring_bias $net 0 0] layer ax0 ay0 ax1 ay1
        lassign [at ring_stage $net $xs $ys] layer bx0 by0 bx1 by1
        if {$net eq "vss"} {set x 5.0}
        set xj [expr {$biasw + $x - 1.0}]
        rect m3 [expr {$ax1 - 0.5}] $ay0 [expr {$xj + 0.8}] $ay1
        rect m3 $xj $by0 [expr {$bx0 + 0.5}] $by1
        jog $xj $ay0 $ay1 $by0 $by1
    }

    # control and bias inputs on the left
    foreach net {vctrl nbias} {
        lassign [at ring_bias $net 0 0] layer x0 y0 x1 y1
        rect m3 $x0 $y0 $x1 $y1
        pin $net m3 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
    }
}

# Draw, count Magic's DRC errors and write the GDS
draw_ring
select top cell
drc check
drc catchup
puts "ring: [drc list count total] DRC errors in Magic"
gds write build/ring/ring.gds
quit -noprompt
