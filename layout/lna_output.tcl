# lna_output layout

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

load lna_output
units microns
box 0 0 0 0

# Generate the devices. Every pad leg is made of 5.73 um segments, four of
# 2.2 um in the series leg (RQ2) and two of 1.8 um in each shunt leg (RQ1, RQ3).
set shunt_switch [generate sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 8 guard 0]
set series_switch [generate sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 16 guard 0]
set bypass [generate sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 24 guard 0]
set cx_switch [generate sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 6 guard 0]
set series_leg [generate sky130_fd_pr__res_high_po_5p73 w 5.73 l 2.2 nx 4 guard 0]
set shunt_leg [generate sky130_fd_pr__res_high_po_5p73 w 5.73 l 1.8 nx 2 guard 0]
set feed [generate sky130_fd_pr__res_high_po_0p35 l 9.6 guard 0]
set bleed [generate sky130_fd_pr__res_high_po_0p35 l 42 guard 0]
set co [generate sky130_fd_pr__cap_mim_m3_1 w 18 l 18]
set cox [generate sky130_fd_pr__cap_mim_m3_1 w 8.5 l 8.5]

# Place the pad as one row of eight like segments, the series leg in the
# middle and the two shunt legs as mirror images at its ends, with the three
# pad switches in a row below. Every leg has its Y or RFOUT end at the top and
# its switch node (Q1, Q2, Q3) at the bottom.
set pad_y 7.5
set leg_x 22.0
place XSQ1 $shunt_switch -$leg_x 0
place XSQ2 $series_switch 0 0
place XSQ3 $shunt_switch $leg_x 0
place XRQ1 $shunt_leg -$leg_x $pad_y
place XRQ2 $series_leg 0 $pad_y
place XRQ3 $shunt_leg $leg_x $pad_y

# Place Co over the series leg and Co_x over the left shunt leg, with the
# Co_x switch and its gate feed below Co_x. Both MIMs have their bottom plates
# (metal3) on D, because the plate's capacitance to the substrate is absorbed
# by the tank there, while on Y it would load the output side of Co. Their
# top plates are Y and NCX. The two bottom plates are one metal3 plate, and
# Co is turned so that its bottom-plate contact faces Co_x.
set cx_y 14.5
set cox_y 24.0
set co_y 21.2
place XSCX $cx_switch -$leg_x $cx_y
place XRGCX $feed -17.8 18.5
place XCCX $cox -$leg_x $cox_y
place XCO $co 0 $co_y 180

# Place the bypass over the right shunt leg, its gate feed and the RFOUT
# bleed beside it, and the Co_x bleed across the top
set bypass_y 15.0
place XSOBYP $bypass $leg_x $bypass_y
place XRGOBYP $feed 14.6 18.5
set rdc_y 19.1
place XRDC $feed 13.2 $rdc_y
place XRCX $bleed -4.92 31.6 90

# The offsets below are the generators' geometry. Segments sit 6.21 um apart,
# their heads 5.73 um wide from |y| = 0.82 to 2.98 (1.8 um) or 1.02 to 3.18
# (2.2 um). Switch strips repeat every 0.48 um, with gate heads w / 2 + 0.16
# to w / 2 + 0.39 from the centre, odd fingers at the top. The feed heads end
# 6.88 um from the centre, the bleed's 23.08 um.
set shunt_segments [list [expr {-$leg_x - 3.105}] [expr {-$leg_x + 3.105}] [expr {$leg_x - 3.105}] [expr {$leg_x + 3.105}]]
set series_segments {-9.315 -3.105 3.105 9.315}

# Drop via1 on every head of the pad segments
foreach x $shunt_segments {
    rect via1 [expr {$x - 2.7}] [expr {$pad_y - 2.8}] [expr {$x + 2.7}] [expr {$pad_y - 1.0}]
    rect via1 [expr {$x - 2.7}] [expr {$pad_y + 1.0}] [expr {$x + 2.7}] [expr {$pad_y + 2.8}]
}
foreach x $series_segments {
    rect via1 [expr {$x - 2.7}] [expr {$pad_y - 3.0}] [expr {$x + 2.7}] [expr {$pad_y - 1.2}]
    rect via1 [expr {$x - 2.7}] [expr {$pad_y + 1.2}] [expr {$x + 2.7}] [expr {$pad_y + 3.0}]
}

# Join the bottom heads of each leg on metal2 (Q1, Q2, Q3)
set bottom_y1 [expr {$pad_y - 3.1}]
set bottom_y2 [expr {$pad_y - 0.9}]
rect metal2 [expr {-$leg_x - 5.9}] $bottom_y1 [expr {-$leg_x + 5.9}] $bottom_y2
rect metal2 -12.1 $bottom_y1 12.1 $bottom_y2
rect metal2 [expr {$leg_x - 5.9}] $bottom_y1 [expr {$leg_x + 5.9}] $bottom_y2

# Stack the top heads' bars from metal2 to metal5, Y over the left shunt leg
# and RFOUT from the series leg over the right shunt leg to the edge
set top_y1 [expr {$pad_y + 0.9}]
set top_y2 [expr {$pad_y + 3.1}]
stack25 [expr {-$leg_x - 5.9}] $top_y1 -13.8 $top_y2
stack25 -12.1 $top_y1 [expr {$leg_x + 5.9}] $top_y2

# Lift the pad switch strips. SQ2's odd strips (Q2) go up and its even strips
# (Y) down to a Y bus below it. The shunt switches' odd strips (Q1, Q3) go up
# and their even strips, the outer ones included, down to the tap ring.
set ring_bottom -6.5
lift -$leg_x 0 8 5 1 $bottom_y1 [expr {$ring_bottom - 0.75}]
lift 0 0 16 5 1 $bottom_y1 -3.4
lift $leg_x 0 8 5 1 $bottom_y1 [expr {$ring_bottom - 0.75}]
foreach x [list [expr {-$leg_x - 1.92}] [expr {$leg_x - 1.92}]] {
    for {set j 0} {$j < 5} {incr j} {
        set sx [expr {$x + $j * 0.96}]
        rect via1 [expr {$sx - 0.13}] [expr {$ring_bottom - 0.7}] [expr {$sx + 0.13}] [expr {$ring_bottom - 0.15}]
    }
}

# Draw the Y bus under SQ2 from metal2 to metal4, and the Y trunk on metal4
# and metal5 from it, past the left shunt leg's top bus, up to the Y band
rect metal2 -15.5 -5.3 4.1 -3.3
rect metal3 -15.5 -5.3 4.1 -3.3
rect metal4 -15.5 -5.3 4.1 -3.3
rect via2 -15.4 -5.2 4.0 -3.4
rect via3 -15.3 -5.1 3.9 -3.5
foreach layer {metal4 metal5} {
    rect $layer -15.5 -5.3 -13.8 19.5
}

# Join the gate heads of the three pad switches in one bar at each end, and
# the two bars at both ends of the row (OUT_PAD)
foreach s {1 -1} {
    rect metal1 -26.2 [expr {$s * 2.66}] 26.2 [expr {$s * 2.89}]
    rect metal1 [expr {$s * 25.6}] -2.89 [expr {$s * 26.2}] 2.89
}

# Lift the Co_x switch: odd strips (Y) go down to the Y bus of the left
# shunt leg, even strips (NCX) up to a bar that rises on metal4 into Co_x's
# top plate. The stack keeps its metal3 1.5 um from Co_x's capm (capm.11).
lift -$leg_x $cx_y 6 4 0 18.2 [expr {$top_y2 - 0.1}]
rect metal2 -23.7 17.2 -20.3 18.2
rect metal3 -23.3 17.2 -20.7 18.2
rect via2 -23.2 17.3 -20.8 18.1
rect via3 -23.1 17.4 -20.9 18.0
rect metal4 -23.3 17.2 -20.7 20.6

# Join the Co_x switch's gate heads in a bar at each end, both bars on the
# right, and the lower bar to the near end of its feed (GCX)
rect metal1 -23.7 [expr {$cx_y + 2.16}] -19.7 [expr {$cx_y + 2.39}]
rect metal1 -23.7 [expr {$cx_y - 2.39}] -17.67 [expr {$cx_y - 2.16}]
rect metal1 -20.2 [expr {$cx_y - 2.39}] -19.7 [expr {$cx_y + 2.39}]

# Join the bottom plates of Co and Co_x on metal3 (D), and stack the join to
# metal5 for the D port, over both bottom-plate contacts
rect metal3 -16.9 19.55 -9.9 28.45
rect metal4 -17.32 21.0 -9.43 27.0
rect via3 -16.6 21.2 -10.2 26.8
rect metal5 -17.32 21.1 -9.43 27.0
rect via4 -17.1 21.3 -9.65 26.8

# Draw the Y band from Co's top plate to the bypass on metal4 and metal5, and
# cover the top plate with metal5 from the trunk. Co's bottom-plate contact
# lies between the trunk and the top plate on metal4, and Magic stacks no
# via4 on the top plate, so the band's via4 starts right of Co. Metal5 keeps
# 1.6 um from the D pad (met5.2).
rect metal5 -15.5 17.9 -7.8 19.5
rect metal5 -7.8 12.4 9.7 29.8
rect metal5 9.7 17.9 [expr {$leg_x + 5.9}] 19.5
rect metal4 9.0 17.9 [expr {$leg_x + 5.9}] 19.5
rect via4 10.0 18.1 [expr {$leg_x + 5.7}] 19.3

# Lift the bypass: even strips (RFOUT) go down to the RFOUT bus, odd strips
# (Y) up to a bar stacked into the Y band
lift $leg_x $bypass_y 24 5 1 18.2 [expr {$top_y2 - 0.1}]
rect metal2 [expr {$leg_x - 5.9}] 18.2 [expr {$leg_x + 5.9}] 19.2
rect metal3 [expr {$leg_x - 5.9}] 18.2 [expr {$leg_x + 5.9}] 19.2
rect via2 [expr {$leg_x - 5.8}] 18.3 [expr {$leg_x + 5.8}] 19.1
rect via3 [expr {$leg_x - 5.7}] 18.4 [expr {$leg_x + 5.7}] 19.0

# Join the bypass gate heads in a bar at each end, both bars on the left, and
# the lower bar to the near end of its feed (GOBYP)
rect metal1 14.47 [expr {$bypass_y - 2.89}] [expr {$leg_x + 5.9}] [expr {$bypass_y - 2.66}]
rect metal1 15.3 [expr {$bypass_y + 2.66}] [expr {$leg_x + 5.9}] [expr {$bypass_y + 2.89}]
rect metal1 15.3 [expr {$bypass_y - 2.89}] 15.8 [expr {$bypass_y + 2.89}]

# Drop the RFOUT end of the bleed to the RFOUT bus
rect metal1 12.9 [expr {$top_y2 - 0.5}] 13.5 [expr {$rdc_y - 6.6}]
rect via1 12.97 [expr {$top_y2 - 0.45}] 13.43 [expr {$top_y2 - 0.05}]

# Join Co_x's top plate to the far end of its bleed (NCX) on metal4
rect metal1 -28.0 31.2 -26.0 32.0
rect via1 -27.9 31.3 -26.1 31.9
rect metal2 -28.0 31.2 -26.0 32.0
rect metal3 -28.0 31.2 -26.0 32.0
rect via2 -27.9 31.3 -26.1 31.9
rect via3 -27.8 31.4 -26.2 31.8
rect metal4 -28.0 27.0 -26.0 32.0
rect metal4 -26.0 27.0 -24.0 28.0

# Tap the substrate in a ring around the block
set ring_x 29.0
set ring_top 32.8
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

# Tie the VSS ends of the two bleeds to the ring
rect metal1 16.0 31.45 18.16 $ring_top
rect metal1 13.07 [expr {$rdc_y + 6.6}] 13.33 26.5
rect metal1 13.07 26.0 $ring_x 26.5

# Name the inner nets
net Y metal5 -15.5 17.9 -13.8 19.5
net NCX metal4 -23.3 19.0 -20.7 20.0
net Q1 metal2 [expr {-$leg_x - 1.0}] $bottom_y1 [expr {-$leg_x + 1.0}] $bottom_y2
net Q2 metal2 -1.0 $bottom_y1 1.0 $bottom_y2
net Q3 metal2 [expr {$leg_x - 1.0}] $bottom_y1 [expr {$leg_x + 1.0}] $bottom_y2
net GCX metal1 -20.2 14.0 -19.7 15.0
net GOBYP metal1 15.3 14.5 15.8 15.5

# Label the ports, the feed ends on metal2
foreach {name x index} [list OUT_CX -17.8 5 OUT_BYP 14.6 3] {
    rect metal1 [expr {$x - 0.3}] 23.6 [expr {$x + 0.3}] 25.0
    rect via1 [expr {$x - 0.23}] 23.7 [expr {$x + 0.23}] 24.9
    pin $name metal2 $index [expr {$x - 0.3}] 23.6 [expr {$x + 0.3}] 25.0
}
pin D metal5 1 -14.0 23.0 -12.0 25.0
pin RFOUT metal5 2 26.0 $top_y1 [expr {$leg_x + 5.9}] $top_y2
pin OUT_PAD metal1 4 -26.2 -1.0 -25.6 1.0
pin VSS metal1 6 [expr {-$ring_x - 0.8}] -1.0 -$ring_x 1.0

# Save the block and its device cells
cellname delete (UNNAMED)
writeall force
quit -noprompt
