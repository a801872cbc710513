# Ring stage layout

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

    # Set the floorplan in um
    # The nwell stays 0.75 um inside both sides, so abutted stages keep the 1.27 um well spacing.
    set width 17.8
    set height 29.1
    set half [expr {$width / 2.0}]
    set xa 0.75
    set yns 0.55
    set ysn 6.34
    set ysw 12.38
    set ysp 17.11
    set xlatch [expr {$xa + 5.73}]
    set yln [expr {$ysn + 2.0}]
    set trunk [expr {$xa + 7.45}]
    set lineup 12.4
    set linedown 10.55
    set outbar {11.45 11.77}
    set hpabar {16.6 17.4}
    set hnabar {5.9 6.6}
    set pline {25.9 26.7}
    set nline {2.0 2.8}

    # Place half a, starving source at the top and starving sink at the bottom
    set ps [mos xmpsa $pfet 9.175 0.5 8 $xa $ysp]
    set pw [mos xmpwa $pfet 2.5 0.15 8 $xa $ysw]
    set nw [mos xmnwa $nfet 2.5 0.15 4 $xa $ysn]
    set ns [mos xmnsa $nfet 3.65 0.5 4 $xa $yns]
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
    rect li [expr {$xa + 0.18}] [expr {$yns + 5.4}] [expr {$xa + 3.41}] [expr {$ysn + 0.35}]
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
