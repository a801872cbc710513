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

# Metal 4 strap between two metal 3 lines at x
proc jog {x ya0 ya1 yb0 yb1} {
    rect m4 $x [expr {min($ya0, $yb0)}] [expr {$x + 0.8}] [expr {max($ya1, $yb1)}]
    rect via3 [expr {$x + 0.1}] [expr {$ya0 + 0.05}] [expr {$x + 0.7}] [expr {$ya1 - 0.05}]
    rect via3 [expr {$x + 0.1}] [expr {$yb0 + 0.05}] [expr {$x + 0.7}] [expr {$yb1 - 0.05}]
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

    # bias on the left, five stages abutted to its right
    set gap 6.0
    set xs [expr {$biasw + $gap}]
    place ring_bias xbias 0 0
    for {set i 0} {$i < 5} {incr i} {
        place ring_stage xs$i [expr {$xs + $i * $stagew}] 0
    }
    set xend [expr {$xs + max(5 * $stagew, 10 * $bankw)}]

    # node tracks in phase order, shielded by vss
    set phases {t0 c1 t2 c3 t4 c0 t1 c2 t3 c4}
    set pitch 1.0
    set ybundle [expr {$stageh + 1.5}]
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
            drop [at ring_stage $port $x 0] $ybundle $ytop $track($node) [expr {$track($node) + 0.4}]
        }
    }

    # banks and buffers above the tracks, one column a phase
    set ybank [expr {$ybundle + 12 * $pitch + 1.5}]
    set ybuffer [expr {$ybank + $bankh}]
    for {set j 0} {$j < 10} {incr j} {
        set x [expr {$xs + $j * $bankw}]
        set node [lindex $phases $j]
        place ring_bank xk$j $x $ybank
        place phase_buffer xp$j $x $ybuffer
        drop [at ring_bank node $x $ybank] $ybundle $ytop $track($node) [expr {$track($node) + 0.4}]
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
        vss [at ring_stage vss [expr {$xs + 4 * $stagew}] 0] \
        vdd [at ring_stage vdd [expr {$xs + 4 * $stagew}] 0] \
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

    # bias to the stage row across the gap
    foreach {from to x} {pg pstarve 1.0 ng nstarve 2.4} {
        lassign [at ring_bias $from 0 0] layer ax0 ay0 ax1 ay1
        lassign [at ring_stage $to $xs 0] layer bx0 by0 bx1 by1
        set xj [expr {$biasw + $x}]
        rect m3 [expr {$ax1 - 0.5}] $ay0 [expr {$xj + 0.8}] $ay1
        rect m3 $xj $by0 [expr {$bx0 + 0.5}] $by1
        jog $xj $ay0 $ay1 $by0 $by1
    }
    foreach {net x} {vdd 3.8 vss 3.8} {
        lassign [at ring_bias $net 0 0] layer ax0 ay0 ax1 ay1
        lassign [at ring_stage $net $xs 0] layer bx0 by0 bx1 by1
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
