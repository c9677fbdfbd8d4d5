# lna_load layout

# Paint a rectangle given in um, corners in any order
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $top]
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

# Place a cell with its origin at (x, y) um, turned by orient (90, 270) if given
proc place {name cell x y {orient 0}} {
    if {$orient == 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# Label a port on metal
proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Label an inner net, so that extraction keeps its name
proc net {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

load lna_load
units microns
box 0 0 0 0

# Generate the devices. The bank and gate-feed resistors get contacts on the
# sides of their guard rings, the switch on the bottom side of its n-tap ring.
set bank [generate sky130_fd_pr__res_high_po_5p73 w 5.73 l 2.5 nx 3 viagl 100 viagr 100]
set switch [generate sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 20 viagb 100]
set feed [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l 9.6 viagt 100 viagb 100]
set tank [generate sky130_fd_pr__cap_mim_m3_1 w 12 l 12]

# Place the bank at the origin with D at its top ends and NL at its bottom
# ends, the switch below it, the gate feed across the bottom, and the tank
# above. The tank is turned so that its bottom-plate contact faces away from D.
set switch_y -9.0
set feed_y -14.9
set tank_y 11.5
place XRL $bank 0 0
place XSL $switch 0 $switch_y
place XRGL $feed 0 $feed_y 90
place XCT $tank 0 $tank_y 270

# The offsets below are the generators' geometry for these parameters. Bank
# segments sit at x = -6.21, 0 and 6.21 with end heads 5.73 um wide from
# |y| = 1.17 to 3.33. Switch strips repeat every 0.48 um from x = -4.8, and its
# gate heads lie at |y| = 2.705 to 2.935 from its centre, on odd fingers at
# the top and even fingers at the bottom. The tank's top-plate contact starts
# 6.53 um below its centre, its metal3 plate 6.93 um.
set segments {-6.21 0 6.21}

# Stack the top heads of the bank (D) from metal1 to metal4
foreach x $segments {
    rect via1 [expr {$x - 2.7}] 1.35 [expr {$x + 2.7}] 3.15
}
foreach layer {metal2 metal3 metal4} {
    rect $layer -9.0 1.25 9.0 3.25
}
rect via2 -8.9 1.35 8.9 3.15
rect via3 -8.8 1.45 8.8 3.05

# Run D up to the tank's top plate on metal4
rect metal4 -5.8 1.25 5.8 [expr {$tank_y - 5.8}]

# Join the bottom heads of the bank (NL) on metal2
foreach x $segments {
    rect via1 [expr {$x - 2.7}] -3.15 [expr {$x + 2.7}] -1.35
}
rect metal2 -9.0 -3.25 9.0 -1.25
rect metal2 -4.6 -5.9 4.6 -3.25

# Lift each switch strip to metal2 on the half towards its bus: odd strips
# (drains, NL) go up, even strips (sources, VDDF) go down. Only the via rows
# widen the strips, which keeps the drain to source coupling low.
for {set j 0} {$j <= 20} {incr j} {
    set x [expr {-4.8 + $j * 0.48}]
    set s [expr {$j % 2 ? 1 : -1}]
    set y0 [expr {$switch_y + $s * 0.1}]
    rect via1 [expr {$x - 0.13}] [expr {$switch_y + $s * 0.185}] [expr {$x + 0.13}] [expr {$switch_y + $s * 2.355}]
    if {$s > 0} {
        rect metal2 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] -5.8
    } else {
        rect metal2 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] -12.6
    }
}

# Draw the VDDF bus below the switch, tied to its n-tap ring
rect metal1 -5.285 [expr {$switch_y - 3.415}] 5.285 -14.1
rect via1 -5.1 -13.95 5.1 -12.75
foreach layer {metal2 metal3} {
    rect $layer -5.6 -14.1 5.6 -12.45
}
rect via2 -5.5 -14.0 5.5 -12.55

# Join the gate heads in a bar at each end, and both bars to the far end of
# the gate feed (GL) with a strap on the right
foreach {x1 y1 y2} [list \
        -4.225 [expr {$switch_y + 2.705}] [expr {$switch_y + 2.935}] \
        -4.705 [expr {$switch_y - 2.935}] [expr {$switch_y - 2.705}]] {
    rect metal1 $x1 $y1 6.6 $y2
}
rect metal1 6.0 [expr {$feed_y - 0.125}] 6.6 [expr {$switch_y + 2.935}]

# Lift the near end of the gate feed (LOAD_ONB) to metal2
rect metal1 -6.85 [expr {$feed_y - 0.25}] -4.745 [expr {$feed_y + 0.25}]
rect via1 -6.7 [expr {$feed_y - 0.13}] -4.9 [expr {$feed_y + 0.13}]

# Tap the substrate in a ring around the block
set ring_x 10.5
set ring_bottom -16.5
set ring_top 19.0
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

# Tie the guard rings of the bank and the gate feed to the tap ring
foreach s {1 -1} {
    rect metal1 [expr {$s * 9.555}] -3.5 [expr {$s * $ring_x}] 3.5
    rect metal1 [expr {$s * 7.36}] [expr {$feed_y - 0.5}] [expr {$s * $ring_x}] [expr {$feed_y + 0.5}]
}

# Join the tank's bottom plate (VSS) to the tap ring on both sides
foreach s {1 -1} {
    set x1 [expr {$s * 6.0}]
    set x2 [expr {$s * ($ring_x + 0.8)}]
    rect metal3 $x1 5.8 $x2 17.2
    rect metal2 [expr {$s * $ring_x}] 5.8 $x2 17.2
    rect via1 [expr {$s * ($ring_x + 0.1)}] 5.9 [expr {$s * ($ring_x + 0.7)}] 17.1
    rect via2 [expr {$s * ($ring_x + 0.1)}] 5.9 [expr {$s * ($ring_x + 0.7)}] 17.1
}

# Name the inner nets
net NL metal2 -1.0 -3.25 1.0 -1.25
net GL metal1 6.0 -10.0 6.6 -9.0

# Label the ports
pin D metal4 1 -1.0 1.25 1.0 3.25
pin LOAD_ONB metal2 2 -6.85 [expr {$feed_y - 0.25}] -4.745 [expr {$feed_y + 0.25}]
pin VDDF metal3 3 -1.0 -14.1 1.0 -12.45
pin VSS metal1 4 [expr {-$ring_x - 0.8}] -1.0 -$ring_x 1.0

select top cell
writeall force
quit -noprompt
