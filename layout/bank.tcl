# Band bank and phase buffer layout

# Place a kit MIM capacitor of 1 um width with its plate's lower-left corner at x y (um)
proc mim {name l angle x y} {
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w 1 l $l wmin 1 lmin 1]]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select cell $name

    # The bottom plate's via3 row lies 1.24 um to one side of the plate.
    # At 90 degrees it is below the plate, at 270 above.
    rotate $angle
    set below [expr {$angle == 90 ? 1.66 : 0.2}]
    move to [expr {$x - 0.2}]um [expr {$y - $below}]um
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
