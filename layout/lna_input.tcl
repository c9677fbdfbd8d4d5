# lna_input layout

# Paint a rectangle given in um, corners in any order
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $top]
    paint $layer
}

# Generate a device cell and return its name
proc generate {device args} {
    box 0 0 0 0
    magic::gencell sky130::$device scratch {*}$args
    select cell scratch
    set cell [instance list celldef]
    delete
    return $cell
}

# Place a cell with its origin at (x, y) um, turned by orient (90, 180, 270) if given
proc place {name cell x y {orient 0}} {
    if {$orient == 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# Lift the strips of an nfet centred at (x, y) to metal2, widening their
# metal1 to the via: strips of parity odd run to up_y, the others to down_y
proc lift {x y nf w odd up_y down_y} {
    set reach [expr {$w / 2.0 - 0.145}]
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x + ($j - $nf / 2.0) * 0.48}]
        if {$j % 2 == $odd} {
            set s 1
            set end $up_y
        } else {
            set s -1
            set end $down_y
        }
        rect metal1 [expr {$sx - 0.13}] [expr {$y + $s * 0.1}] [expr {$sx + 0.13}] [expr {$y + $s * $w / 2.0}]
        rect via1 [expr {$sx - 0.13}] [expr {$y + $s * 0.185}] [expr {$sx + 0.13}] [expr {$y + $s * $reach}]
        rect metal2 [expr {$sx - 0.145}] [expr {$y + $s * 0.1}] [expr {$sx + 0.145}] $end
    }
}

# Stack metal2 to metal5 over a bar, with each via 0.1 um inside the one below
proc stack25 {x1 y1 x2 y2} {
    foreach layer {metal2 metal3 metal4 metal5} {
        rect $layer $x1 $y1 $x2 $y2
    }
    set inset 0.1
    foreach via {via2 via3 via4} {
        rect $via [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        set inset [expr {$inset + 0.1}]
    }
}

# Stack metal2 to metal4 over a bar
proc stack24 {x1 y1 x2 y2} {
    foreach layer {metal2 metal3 metal4} {
        rect $layer $x1 $y1 $x2 $y2
    }
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Join the gate heads of an nfet in a metal1 bar at each end, with a strap
# on each side joining the two bars
proc gate_bars {x y nf w} {
    set inner [expr {$nf * 0.24 + 0.4}]
    set outer [expr {$inner + 0.5}]
    set near [expr {$w / 2.0 + 0.16}]
    set far [expr {$w / 2.0 + 0.39}]
    foreach s {1 -1} {
        rect metal1 [expr {$x - $outer}] [expr {$y + $s * $near}] [expr {$x + $outer}] [expr {$y + $s * $far}]
        rect metal1 [expr {$x + $s * $inner}] [expr {$y - $far}] [expr {$x + $s * $outer}] [expr {$y + $far}]
    }
}

# Drop via1 on a resistor head at (x, y) and give it a metal2 pad
proc head_via {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
}

# Drop via1 and via2 on a resistor head at (x, y) into the metal3 above it
proc head_via3 {x y} {
    head_via $x $y
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
}

# Label a port on metal
proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Label an inner net, so that extraction keeps its name
proc net {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

load lna_input
units microns
box 0 0 0 0

# Generate the devices. The pad legs are 5.73 um segments, four of 1.25 um
# in the series leg (RP2) and two of 2.0 um in each shunt leg (RP1, RP3).
set pad_switch [generate sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 8 guard 0]
set bypass [generate sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 28 guard 0]
set max_switch [generate sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 12 guard 0]
set bit_switch(0) [generate sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 2 guard 0]
set bit_switch(1) [generate sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 4 guard 0]
set bit_switch(2) [generate sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 11 guard 0]
set series_leg [generate sky130_fd_pr__res_high_po_5p73 w 5.73 l 1.25 nx 4 guard 0]
set shunt_leg [generate sky130_fd_pr__res_high_po_5p73 w 5.73 l 2.0 nx 2 guard 0]
set feed [generate sky130_fd_pr__res_high_po_0p35 l 9.6 guard 0]
set bleed [generate sky130_fd_pr__res_high_po_0p35 l 42 guard 0]
set unit [generate sky130_fd_pr__cap_mim_m3_1 w 5.84 l 5.84]
set cb [generate sky130_fd_pr__cap_mim_m3_1 w 23 l 23]
set cmax [generate sky130_fd_pr__cap_mim_m3_1 w 17.5 l 17.5]

# The offsets below are the generators' geometry. Pad segments sit 6.21 um
# apart with heads 2.16 um tall, from |y| = 0.92 um (2.0 um) or 0.545 um
# (1.25 um). Switch strips repeat every 0.48 um. Feed and bleed heads end
# 6.88 and 23.08 um from the centre. A MIM of side w has its capm from
# -w/2 - 0.73 to w/2 - 0.73, its metal3 to +-(w/2 + 0.93), its bottom-plate
# via3 column on the right and its top-plate metal4 0.195 um inside the capm.

# Place the pad: the series leg in the middle and the shunt legs as mirror
# images at its ends, with their switches in a row below. RP2 is raised so
# that every leg's top heads (RFIN or X) share one row.
set leg_x 22.0
set pad_y 7.5
set series_y 7.875
place XSP1 $pad_switch -$leg_x 0
place XSP2 $pad_switch 0 0
place XSP3 $pad_switch $leg_x 0
place XRP1 $shunt_leg -$leg_x $pad_y
place XRP2 $series_leg 0 $series_y
place XRP3 $shunt_leg $leg_x $pad_y

# Place the bypass left of the pad, with its gate feed and RDC beside it
set bypass_x -38.0
place XSBYP $bypass $bypass_x $pad_y
place XRGBYP $feed -46.5 0.9
place XRDC $feed -47.9 7.3

# Drop the same via1 array on every head of the pad segments
set top_head {8.42 10.58}
foreach {x bottom} [list -25.105 4.42 -18.895 4.42 -9.315 5.17 -3.105 5.17 3.105 5.17 9.315 5.17 18.895 4.42 25.105 4.42] {
    foreach low [list $bottom [lindex $top_head 0]] {
        rect via1 [expr {$x - 2.7}] [expr {$low + 0.18}] [expr {$x + 2.7}] [expr {$low + 1.98}]
    }
}

# Join the bottom heads of each leg on metal2 (P1, P2, P3)
rect metal2 -27.9 4.32 -16.1 6.68
rect metal2 -12.1 5.07 12.1 7.43
rect metal2 16.1 4.32 27.9 6.68

# Join the top heads: RFIN over RP1, and X over RP2 and RP3 up into the X bus
stack24 -30.5 8.32 -16.1 10.68
stack24 -12.1 8.32 27.9 11.3

# Draw the X bus from the bypass to SMAX on metal2 to metal5
set bus_low 11.1
set bus_high 14.3
stack25 -45.2 $bus_low 74.6 $bus_high

# Draw RFIN: a trunk on metal3 and metal4 between the bypass and RP1, which
# joins the bar over RP1, a bar under the bypass and a bus under SP1 and SP2
stack24 -45.0 3.4 -28.7 4.4
foreach layer {metal3 metal4} {
    rect $layer -30.5 -5.3 -28.7 10.68
    rect $layer -30.5 -5.3 4.3 -3.3
}
rect via3 -30.3 -5.1 4.1 -3.5
rect metal2 -4.3 -5.3 4.3 -3.3
rect via2 -4.2 -5.2 4.2 -3.4

# Lift the pad switch strips. SP2's odd strips (P2) go up and its even
# strips (RFIN) down to the RFIN bus. The shunt switches' odd strips (P1, P3)
# go up and their even strips, the outer ones included, down to the ring.
set ring_bottom -6.5
lift -$leg_x 0 8 5 1 4.6 [expr {$ring_bottom - 0.75}]
lift 0 0 8 5 1 5.3 -3.4
lift $leg_x 0 8 5 1 4.6 [expr {$ring_bottom - 0.75}]
foreach x [list [expr {-$leg_x - 1.92}] [expr {$leg_x - 1.92}]] {
    for {set j 0} {$j < 5} {incr j} {
        set sx [expr {$x + $j * 0.96}]
        rect via1 [expr {$sx - 0.13}] [expr {$ring_bottom - 0.7}] [expr {$sx + 0.13}] [expr {$ring_bottom - 0.15}]
    }
}

# Join the gate heads of the three pad switches in one bar at each end, and
# the two bars at both ends of the row (IN_PAD)
foreach s {1 -1} {
    rect metal1 -26.2 [expr {$s * 2.66}] 26.2 [expr {$s * 2.89}]
    rect metal1 [expr {$s * 25.6}] -2.89 [expr {$s * 26.2}] 2.89
}

# Lift the bypass: even strips (X) go up into the X bus, odd strips (RFIN)
# down to the bar under it
lift $bypass_x $pad_y 28 5 0 11.3 3.5
rect metal2 [expr {$bypass_x - 6.9}] 10.05 [expr {$bypass_x + 6.9}] $bus_low

# Join the bypass gate bars on both sides, and the left strap to the near
# end of its feed (GBYP)
gate_bars $bypass_x $pad_y 28 5
rect metal1 -46.65 6.0 -45.12 6.5

# Tie RDC's RFIN end to the bar under the bypass and its VSS end to the tap
# strip above
rect metal2 -48.2 1.2 -45.0 4.4
head_via -47.9 1.7
rect metal1 -48.025 13.8 -47.775 15.0

# Tap the substrate along the switch row, between the X bus and the bank
# switches, and join the strip to the ring at both sides
set tap_low 14.7
set tap_high 15.5
set ring_left -49.6
set ring_right 78.2
set ring_top 93.0
foreach layer {psd li metal1} {
    rect $layer $ring_left $tap_low $ring_right $tap_high
}
foreach contact {psc mcon} {
    rect $contact [expr {$ring_left + 0.2}] 15.015 [expr {$ring_right - 0.2}] 15.185
}

# Build the three banks alike. Each bank has bit 2 in two columns of ten
# units, bit 0 in the lowest three rows of a third column and bit 1 in the
# seven rows above it. Bit 1 reaches its switch through a metal3 runner
# beside bit 0. Units of one bit share their metal3 plate, and plates of
# different bits keep 1.34 um from each other's capm (capm.11).
set switch_y 18.2
set row0 24.8
set bank_pitch 30.8
set bank_left -44.0
set feed_y [expr {$switch_y + 3.2 + 6.88}]
set bleed_y [expr {$switch_y + 3.2 + 23.08}]
set enable_index 7
for {set b 1} {$b <= 3} {incr b} {
    set xa [expr {$bank_left + ($b - 1) * $bank_pitch}]
    set xb [expr {$xa + 7.7}]
    set xc [expr {$xa + 16.6}]
    set b1_row0 [expr {$row0 + 20.8}]

    # Place the units
    for {set r 0} {$r < 10} {incr r} {
        set y [expr {$row0 + $r * 6.7}]
        place XC${b}2A$r $unit $xa $y
        place XC${b}2B$r $unit $xb $y
    }
    for {set r 0} {$r < 3} {incr r} {
        place XC${b}0_$r $unit $xc [expr {$row0 + $r * 6.7}]
    }
    for {set r 0} {$r < 7} {incr r} {
        place XC${b}1_$r $unit $xc [expr {$b1_row0 + $r * 6.7}]
    }

    # Fill each bit's plate on metal3
    set top2 [expr {$row0 + 9 * 6.7 + 3.12}]
    set top1 [expr {$b1_row0 + 6 * 6.7 + 3.12}]
    rect metal3 [expr {$xa - 3.85}] [expr {$row0 - 3.12}] [expr {$xb + 3.85}] $top2
    rect metal3 [expr {$xc - 3.85}] [expr {$row0 - 3.12}] [expr {$xc + 3.85}] [expr {$row0 + 13.4 + 3.12}]
    rect metal3 [expr {$xc - 3.85}] [expr {$b1_row0 - 3.12}] [expr {$xa + 22.55}] $top1

    # Extend the plates down to the switches: bit 2 and bit 0 straight
    # down, bit 1 by its runner, with spurs to the bleeds' N ends
    set low [expr {$switch_y + 2.1}]
    rect metal3 [expr {$xa + 0.3}] $low [expr {$xa + 7.4}] [expr {$row0 - 2.9}]
    rect metal3 [expr {$xa + 12.0}] $low [expr {$xa + 17.4}] [expr {$row0 - 2.5}]
    rect metal3 [expr {$xa + 21.05}] $low [expr {$xa + 22.55}] $top1
    rect metal3 [expr {$xa + 22.55}] $low [expr {$xa + 25.3}] [expr {$switch_y + 4.1}]

    # Place the switches under their plates, and the feeds and bleeds in the
    # gaps between the columns
    set switch_x(2) [expr {$xa + 3.85}]
    set switch_x(0) [expr {$xa + 16.6}]
    set switch_x(1) [expr {$xa + 21.8}]
    set fingers(0) 2
    set fingers(1) 4
    set fingers(2) 11
    set feed_x(2) [expr {$xa - 4.4}]
    set feed_x(0) [expr {$xa + 10.82}]
    set feed_x(1) [expr {$xa + 23.6}]
    set bleed_x(2) [expr {$xa + 3.12}]
    set bleed_x(0) [expr {$xa + 12.22}]
    set bleed_x(1) [expr {$xa + 25.0}]
    foreach k {0 1 2} {
        place XS$b$k $bit_switch($k) $switch_x($k) $switch_y
        place XRG$b$k $feed $feed_x($k) $feed_y
        place XR$b$k $bleed $bleed_x($k) $bleed_y
    }

    # Lift the switch strips: odd strips (N) up to a metal2 plate that
    # drops via2 into the bit's metal3, even strips (X) down into the X bus
    foreach k {0 1 2} {
        set half [expr {$fingers($k) * 0.24 + 0.15}]
        lift $switch_x($k) $switch_y $fingers($k) 4 1 [expr {$switch_y + 3.3}] [expr {$bus_high - 0.1}]
        rect metal2 [expr {$switch_x($k) - $half}] [expr {$switch_y + 2.1}] [expr {$switch_x($k) + $half}] [expr {$switch_y + 3.4}]
        rect metal2 [expr {$switch_x($k) - $half}] [expr {$bus_high - 0.3}] [expr {$switch_x($k) + $half}] [expr {$switch_y - 2.1}]
        gate_bars $switch_x($k) $switch_y $fingers($k) 4
    }
    foreach k {0 2} {
        set half [expr {$fingers($k) * 0.24}]
        rect via2 [expr {$switch_x($k) - $half}] [expr {$switch_y + 2.25}] [expr {$switch_x($k) + $half}] [expr {$switch_y + 3.25}]
    }
    rect via2 [expr {$xa + 21.15}] [expr {$switch_y + 2.25}] [expr {$xa + 22.45}] [expr {$switch_y + 3.25}]

    # Run each top gate bar to the near end of its feed (G)
    set bar_low [expr {$switch_y + 2.16}]
    set bar_high [expr {$switch_y + 2.39}]
    set head [expr {$switch_y + 3.6}]
    foreach k {0 1 2} {
        set x $feed_x($k)
        rect metal1 [expr {$x - 0.15}] $bar_low $switch_x($k) $bar_high
        rect metal1 [expr {$x - 0.15}] $bar_low [expr {$x + 0.15}] $head
        net G$b$k metal1 [expr {$x - 0.15}] $bar_low [expr {$x + 0.15}] $bar_high
    }

    # Tie each bleed's near end to its N: bit 2's onto the switch plate,
    # bit 0's and bit 1's into the metal3 spurs
    head_via $bleed_x(2) [expr {$switch_y + 3.55}]
    head_via3 $bleed_x(0) [expr {$switch_y + 3.55}]
    head_via3 $bleed_x(1) [expr {$switch_y + 3.55}]

    # Run each bleed's far end up to the ring on metal1 (VSS)
    foreach k {0 1 2} {
        set x $bleed_x($k)
        rect metal1 [expr {$x - 0.15}] [expr {$bleed_y + 22.0}] [expr {$x + 0.15}] [expr {$ring_top + 0.4}]
    }

    # Join each column's top plates on metal4, up to the LGA bar
    foreach x [list $xa $xb $xc] {
        rect metal4 [expr {$x - 3.455}] [expr {$row0 - 2.725}] [expr {$x + 1.995}] 89.5
    }

    # Label the enables on metal2 pads at the far ends of the feeds
    foreach k {2 1 0} {
        set x $feed_x($k)
        set y [expr {$feed_y + 5.9}]
        head_via $x $y
        pin EN$b\[$k\] metal2 $enable_index [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
        incr enable_index
    }

    # Name the switch nodes
    net N${b}2 metal3 [expr {$xa + 1.0}] [expr {$switch_y + 2.2}] [expr {$xa + 2.0}] [expr {$switch_y + 3.4}]
    net N${b}0 metal3 [expr {$xa + 14.0}] [expr {$switch_y + 2.2}] [expr {$xa + 15.0}] [expr {$switch_y + 3.4}]
    net N${b}1 metal3 [expr {$xa + 21.3}] [expr {$switch_y + 10.0}] [expr {$xa + 22.3}] [expr {$switch_y + 11.0}]
}

# Place Cb and C_max right of the banks, Cb's bottom plate on the X bus and
# C_max above it, whose bottom plate reaches SMAX through a runner beside Cb
set cb_x 56.5
set cb_y [expr {$row0 + 8.58}]
set cmax_x 60.8
set cmax_y [expr {$cb_y + 22.3}]
set smax_x 71.3
set smax_y 18.7
place XCB $cb $cb_x $cb_y
place XCMAX $cmax $cmax_x $cmax_y
place XSMAX $max_switch $smax_x $smax_y
place XRGMAX $feed 75.4 [expr {$smax_y + 3.3 + 6.88}]
place XRMAX $bleed 76.8 [expr {$smax_y + 3.3 + 23.08}]

# Drop Cb's bottom plate onto the X bus on metal3
rect metal3 44.1 [expr {$bus_high - 0.8}] 66.6 [expr {$cb_y - 11.5}]

# Lift SMAX: odd strips (NMAX) up to the runner, even strips (X) down into
# the X bus
lift $smax_x $smax_y 12 5 1 [expr {$smax_y + 3.8}] [expr {$bus_high - 0.1}]
rect metal2 [expr {$smax_x - 3.03}] [expr {$smax_y + 2.6}] [expr {$smax_x + 3.03}] [expr {$smax_y + 3.9}]
rect metal2 [expr {$smax_x - 3.03}] [expr {$bus_high - 0.3}] [expr {$smax_x + 3.03}] [expr {$smax_y - 2.6}]
rect metal3 69.8 [expr {$smax_y + 2.6}] 72.8 [expr {$cmax_y - 8.9}]
rect via2 69.9 [expr {$smax_y + 2.75}] 72.7 [expr {$smax_y + 3.75}]
rect metal3 72.8 [expr {$smax_y + 2.6}] 77.05 [expr {$smax_y + 4.2}]
gate_bars $smax_x $smax_y 12 5
rect metal1 75.0 [expr {$smax_y + 2.66}] 75.55 [expr {$smax_y + 2.89}]
rect metal1 75.25 [expr {$smax_y + 2.66}] 75.55 [expr {$smax_y + 3.6}]
head_via3 76.8 [expr {$smax_y + 3.7}]
rect metal1 76.65 [expr {$smax_y + 3.3 + 44.0}] 76.95 [expr {$ring_top + 0.4}]

# Join the top plates of Cb and C_max on metal4 and run them up to the LGA bar
rect metal4 52.0 [expr {$cb_y + 10.0}] 66.5 89.5

# Draw the LGA bar across the top on metal4 and metal5
foreach layer {metal4 metal5} {
    rect $layer -47.5 89.3 66.5 92.3
}
rect via4 -47.2 89.6 66.2 92.0

# Tap the substrate in a ring around the block
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom - 0.8}] \
        $ring_left $ring_top $ring_right [expr {$ring_top + 0.8}] \
        $ring_left [expr {$ring_bottom - 0.8}] [expr {$ring_left - 0.8}] [expr {$ring_top + 0.8}] \
        $ring_right [expr {$ring_bottom - 0.8}] [expr {$ring_right + 0.8}] [expr {$ring_top + 0.8}]] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
set low [expr {$ring_bottom - 0.4}]
set high [expr {$ring_top + 0.4}]
set left [expr {$ring_left - 0.4}]
set right [expr {$ring_right + 0.4}]
foreach contact {psc mcon} {
    rect $contact [expr {$left - 0.085}] [expr {$low - 0.085}] [expr {$right + 0.085}] [expr {$low + 0.085}]
    rect $contact [expr {$left - 0.085}] [expr {$high - 0.085}] [expr {$right + 0.085}] [expr {$high + 0.085}]
    rect $contact [expr {$left - 0.085}] [expr {$low + 0.085}] [expr {$left + 0.085}] [expr {$high - 0.085}]
    rect $contact [expr {$right - 0.085}] [expr {$low + 0.085}] [expr {$right + 0.085}] [expr {$high - 0.085}]
}

# Name the inner nets
net P1 metal2 -23.0 4.32 -21.0 6.68
net P2 metal2 -1.0 5.07 1.0 7.43
net P3 metal2 21.0 4.32 23.0 6.68
net GBYP metal1 -46.6 6.0 -45.5 6.5
net GMAX metal1 75.25 [expr {$smax_y + 2.7}] 75.55 [expr {$smax_y + 3.5}]
net NMAX metal3 70.0 30.0 72.6 31.0

# Label the ports
pin RFIN metal4 1 -30.5 -1.0 -28.7 1.0
pin X metal5 2 0.0 $bus_low 4.0 $bus_high
pin LGA metal5 3 8.0 89.3 12.0 92.3
head_via -46.5 -5.2
pin IN_BYP metal2 4 -46.7 -5.5 -46.3 -4.9
pin IN_PAD metal1 5 -26.2 -1.0 -25.6 1.0
head_via 75.4 [expr {$smax_y + 3.3 + 12.7}]
pin MAX_CAP metal2 6 75.2 [expr {$smax_y + 3.3 + 12.4}] 75.6 [expr {$smax_y + 3.3 + 13.0}]
pin VSS metal1 16 [expr {$ring_left - 0.8}] 40.0 $ring_left 42.0

# Save the block and its device cells
cellname delete (UNNAMED)
writeall force
quit -noprompt
