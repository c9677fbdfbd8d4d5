# lna_core layout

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

# Place a cell with its centre at (x, y) um, turned clockwise by turn degrees
proc place {name cell x y {turn 0}} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    if {$turn != 0} {
        select cell $name
        clockwise $turn
        lassign [box values] x1 y1 x2 y2
        move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    }
}

# Stack metal pads and vias from metal1 up to metal4 at (x, y)
proc stack14 {x y} {
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach via {via2 via3} {
        rect $via [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Label a port on metal
proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Finish a multi-finger nfet in its own cell: gate bars, dummy poly, and the
# source/drain strips lifted to metal2 lift um wide. The generator alternates the gate heads
# when L is under 0.26 um, so it is asked for both (min_allc 0) and the heads
# are merged here into one poly, li and metal1 bar at each end of the fingers.
proc finish_fet {cell cx cy nf w bar lift} {
    load $cell
    set pitch 0.48
    set hw [expr {$w / 2.0}]
    set xl [expr {$cx - ($nf - 1) / 2.0 * $pitch - 0.165}]
    set xr [expr {$cx + ($nf - 1) / 2.0 * $pitch + 0.165}]
    set diff [expr {$nf / 2.0 * $pitch + 0.145}]

    # Merge the heads into two rows of contacts at each end
    foreach s {1 -1} {
        set y [expr {$cy + $s * $hw}]
        rect poly [expr {$cx - $diff - 0.225}] [expr {$y + $s * 0.075}] [expr {$cx + $diff + 0.225}] [expr {$y + $s * 0.78}]
        rect pc [expr {$xl + 0.08}] [expr {$y + $s * 0.19}] [expr {$xr - 0.08}] [expr {$y + $s * 0.36}]
        rect pc [expr {$xl + 0.08}] [expr {$y + $s * 0.53}] [expr {$xr - 0.08}] [expr {$y + $s * 0.70}]
        rect li $xl [expr {$y + $s * 0.19}] $xr [expr {$y + $s * 0.72}]
        rect mcon [expr {$xl + 0.08}] [expr {$y + $s * 0.19}] [expr {$xr - 0.08}] [expr {$y + $s * 0.36}]
        rect mcon [expr {$xl + 0.08}] [expr {$y + $s * 0.55}] [expr {$xr - 0.08}] [expr {$y + $s * 0.72}]
        rect metal1 $xl [expr {$y + $s * 0.16}] $xr [expr {$y + $s * (0.16 + $bar)}]
    }

    # Add dummy poly beyond each end of the diffusion, tied to the gate bars
    foreach s {1 -1} {
        set x [expr {$cx + $s * ($diff + 0.075)}]
        rect poly $x [expr {$cy - $hw - 0.78}] [expr {$x + $s * 0.15}] [expr {$cy + $hw + 0.78}]
    }

    # Widen the strips and lift each to metal2 on the half towards its bus
    # (odd strips go up, even strips down), so that neighbours of opposite
    # nets do not run side by side on metal2
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + ($j - $nf / 2.0) * $pitch}]
        set s [expr {$j % 2 ? 1 : -1}]
        rect metal1 [expr {$x - 0.145}] [expr {$cy - $hw}] [expr {$x + 0.145}] [expr {$cy + $hw}]
        rect metal2 [expr {$x - $lift / 2.0}] [expr {$cy + $s * 0.1}] [expr {$x + $lift / 2.0}] [expr {$cy + $s * $hw}]
        rect via1 [expr {$x - 0.13}] [expr {$cy + $s * 0.185}] [expr {$x + 0.13}] [expr {$cy + $s * ($hw - 0.085)}]
    }
    load lna_core
}

load lna_core
units microns
box 0 0 0 0

# Generate the devices
set m1 [generate sky130_fd_pr__nfet_01v8 w 2.5 l 0.15 nf 80 guard 0 min_allc 0]
set m2 [generate sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 30 guard 0 min_allc 0]
set cex [generate sky130_fd_pr__cap_mim_m3_1 w 8 l 8]
set rb [generate sky130_fd_pr__res_high_po_0p35 l 9.4 guard 0]
set cbyp [generate sky130_fd_pr__cap_mim_m3_1 w 10 l 9]
finish_fet $m1 0 0 80 2.5 1.2 0.29
finish_fet $m2 0 0 30 5 0.8 0.6

# Place the devices. M1 sits at the origin with its drains (odd strips, M1D)
# going up and its sources (even strips, SRC) going down. M2 cannot share M1's
# diffusion (80 x 2.5 um against 30 x 5 um fingers), so it sits above M1 across
# the M1D bus, with its sources (even strips) going down to that bus and its
# drains up to D. Cex is turned so that its bottom-plate contact faces away
# from the GATE link, and the top edge of its bottom plate meets the SRC bus.
set m2_y 9.01
set cex_y -11.79
set rb_x -14.12
set rb_y -13.5
place XM1 $m1 0 0
place XM2 $m2 0 $m2_y
place XCEX $cex 0 $cex_y 90
place XRB $rb $rb_x $rb_y 90

# Run the M1 strips to their buses
for {set j 0} {$j <= 80} {incr j} {
    set x [expr {($j - 40) * 0.48}]
    if {$j % 2} {
        rect metal2 [expr {$x - 0.145}] 1.0 [expr {$x + 0.145}] 3.0
    } else {
        rect metal2 [expr {$x - 0.145}] -1.0 [expr {$x + 0.145}] -3.0
    }
}

# Run the M2 strips to their buses, 0.6 um wide for their 0.6 mA
for {set j 0} {$j <= 30} {incr j} {
    set x [expr {($j - 15) * 0.48}]
    if {$j % 2} {
        rect metal2 [expr {$x - 0.3}] [expr {$m2_y + 2.3}] [expr {$x + 0.3}] 12.9
    } else {
        rect metal2 [expr {$x - 0.3}] [expr {$m2_y - 2.3}] [expr {$x + 0.3}] 5.2
    }
}

# Draw the buses. At the kit's 2.8 mA/um (metal2) and 6.8 mA/um (metal3,
# metal4), 9 mA needs 3.2 um of metal2 or 1.3 um of metal3, so resistance, not
# current, sets their widths, and SRC and D are stacked up to metal5.
# Draw the M1D bus on metal2 and metal3
rect metal2 -19.0 2.85 19.0 5.35
rect metal3 -19.0 2.85 19.0 5.35
rect via2 -18.9 2.95 18.9 5.25

# Draw the D bus from metal2 to metal5
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer -7.5 12.7 7.5 15.7
}
foreach via {via2 via3} {
    rect $via -7.4 12.8 7.4 15.6
}
rect via4 -7.3 12.9 7.3 15.5

# Draw the SRC bus from metal2 to metal5, and join it to the bottom plate of
# Cex with a metal3 bridge as wide as the plate. Any other metal3 must keep
# 1.2 um from the bottom plate (capm.2b_a), so the bridge has to overlap it.
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer -19.45 -6.85 19.45 -2.85
}
foreach via {via2 via3} {
    rect $via -19.35 -6.75 19.35 -2.95
}
rect via4 -19.25 -6.65 19.25 -3.05
rect metal3 -4.2 -7.0 4.2 -6.85

# Join both M1 gate bars at each end with a metal1 to metal4 strap, and join
# the straps under the SRC bus with a metal4 link over the top plate of Cex, so
# that every bar is fed from both ends. Each strap leaves a gap in its metal1
# for the tap strap below the SRC bus, and bridges it on metal2 to metal4.
foreach s {1 -1} {
    rect metal1 [expr {$s * 19.0}] 1.41 [expr {$s * 19.85}] 2.61
    rect metal1 [expr {$s * 19.0}] -1.41 [expr {$s * 19.85}] -2.61
    foreach {y1 y2} {-11.25 -5.5 -4.2 2.61} {
        rect metal1 [expr {$s * 19.85}] $y1 [expr {$s * 21.85}] $y2
    }
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$s * 19.85}] -11.25 [expr {$s * 21.85}] 2.61
    }
    foreach {y1 y2} {-11.15 -5.6 -4.1 2.51} {
        rect via1 [expr {$s * 19.95}] $y1 [expr {$s * 21.75}] $y2
    }
    foreach via {via2 via3} {
        rect $via [expr {$s * 19.95}] -11.15 [expr {$s * 21.75}] 2.51
    }
}
rect metal4 -21.85 -12.75 21.85 -7.25

# Join the M2 gate bars at each end for VCAS, and lift the left strap to metal2
foreach s {1 -1} {
    foreach dy {-3.46 2.66} {
        rect metal1 [expr {$s * 7.0}] [expr {$m2_y + $dy}] [expr {$s * 7.75}] [expr {$m2_y + $dy + 0.8}]
    }
    rect metal1 [expr {$s * 7.75}] [expr {$m2_y - 3.46}] [expr {$s * 8.55}] [expr {$m2_y + 3.46}]
}
rect via1 -8.55 [expr {$m2_y - 0.6}] -7.75 [expr {$m2_y + 0.6}]

# Feed R_b's GATE end from the left strap, and lift its VG end to metal2
rect metal1 -21.85 -11.25 -19.85 [expr {$rb_y - 0.345}]
rect via1 -9.2 [expr {$rb_y - 0.13}] -7.7 [expr {$rb_y + 0.13}]

# Tap the substrate in a ring and in a strip under the SRC bus
set ring_x 22.35
set ring_bottom -17.2
set ring_top 16.2
foreach {x1 y1 x2 y2} [list \
        -$ring_x $ring_bottom $ring_x [expr {$ring_bottom - 0.8}] \
        -$ring_x $ring_top $ring_x [expr {$ring_top + 0.8}] \
        -$ring_x [expr {$ring_bottom - 0.8}] [expr {-$ring_x - 0.8}] [expr {$ring_top + 0.8}] \
        $ring_x [expr {$ring_bottom - 0.8}] [expr {$ring_x + 0.8}] [expr {$ring_top + 0.8}]] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
set mid [expr {$ring_x + 0.4}]
set low [expr {$ring_bottom - 0.4}]
set high [expr {$ring_top + 0.4}]
foreach contact {psc mcon} {
    rect $contact [expr {-$mid - 0.085}] [expr {$low - 0.085}] [expr {$mid + 0.085}] [expr {$low + 0.085}]
    rect $contact [expr {-$mid - 0.085}] [expr {$high - 0.085}] [expr {$mid + 0.085}] [expr {$high + 0.085}]
    rect $contact [expr {-$mid - 0.085}] [expr {$low + 0.085}] [expr {-$mid + 0.085}] [expr {$high - 0.085}]
    rect $contact [expr {$mid - 0.085}] [expr {$low + 0.085}] [expr {$mid + 0.085}] [expr {$high - 0.085}]
}
rect psd -$ring_x -5.15 $ring_x -4.55
rect li -$ring_x -5.0 $ring_x -4.7
rect psc -22.2 -4.935 22.2 -4.765

# Strap the tap strip in metal1 into both sides of the ring, through the gaps
# in the gate straps, so that the substrate under M1's centre is tied at a few ohms
rect mcon -22.2 -4.935 22.2 -4.765
rect metal1 [expr {-$ring_x - 0.8}] -5.05 [expr {$ring_x + 0.8}] -4.65

# Place the VCAS bypass on both sides of M2, each MIM with its bottom-plate
# contact facing the ring. Its capm keeps 1.34 um from the M1D bus and from
# the via stack, which are unrelated metal3.
set byp_x 15.63
set byp_y 11.26
getcell $cbyp child 0 0 parent ${byp_x}um ${byp_y}um
identify XCBYP0
getcell $cbyp h child 0 0 parent -${byp_x}um ${byp_y}um
identify XCBYP1
foreach s {1 -1} {
    # Join the top plate to the M2 gate strap
    rect metal4 [expr {$s * 7.8}] 5.85 [expr {$s * 10.6}] 7.5
    stack14 [expr {$s * 8.15}] 6.2

    # Run the bottom plate over the ring and drop it to the ring's metal1
    rect metal3 [expr {$s * 21.5}] 6.8 [expr {$s * 23.1}] 15.7
    rect metal2 [expr {$s * 22.4}] 6.8 [expr {$s * 23.1}] 15.7
    rect via2 [expr {$s * 22.5}] 6.9 [expr {$s * 23.0}] 15.6
    rect via1 [expr {$s * 22.5}] 6.9 [expr {$s * 23.0}] 15.6
}

# Label the ports
pin GATE metal4 1 -1.0 -9.65 1.0 -8.65
pin SRC metal5 2 -1.0 -5.35 1.0 -4.35
pin D metal5 3 -1.0 13.7 1.0 14.7
pin VG metal2 4 -9.3 [expr {$rb_y - 0.25}] -7.6 [expr {$rb_y + 0.25}]
pin VCAS metal2 5 -8.65 [expr {$m2_y - 0.7}] -7.65 [expr {$m2_y + 0.7}]
pin VSS metal1 6 [expr {-$ring_x - 0.8}] -1.0 -$ring_x 1.0

# Save the block and its device cells
cellname delete (UNNAMED)
writeall force
