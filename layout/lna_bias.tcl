# lna_bias layout

# Paint a rectangle given in um, corners in any order
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $top]
    paint $layer
}

# Paint a square via centred at (x, y)
proc cut {layer x y {size 0.26}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack metal pads and vias from metal2 up to metal4 at (x, y)
proc stack24 {x y} {
    foreach layer {metal2 metal3 metal4} {
        cut $layer $x $y 0.7
    }
    cut via2 $x $y 0.4
    cut via3 $x $y 0.4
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

# Place a cell with its origin at (x, y) um, turned clockwise by turn degrees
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

# Label a port on metal
proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Draw a tap strip: diffusion, li and metal1, with contacts along its centre
proc tap {diff contact x1 y1 x2 y2} {
    foreach layer [list $diff li metal1] {
        rect $layer $x1 $y1 $x2 $y2
    }
    set y [expr {($y1 + $y2) / 2.0}]
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    }
}

# Finish a multi-finger replica as lna_core finishes M1: merged gate heads
# with a poly, li and metal1 bar at each end, dummy poly beyond the diffusion,
# and odd strips lifted to metal2 on their upper half, even strips on their lower
proc finish_fet {cell nf w bar} {
    load $cell
    set pitch 0.48
    set hw [expr {$w / 2.0}]
    set xl [expr {-($nf - 1) / 2.0 * $pitch - 0.165}]
    set xr [expr {($nf - 1) / 2.0 * $pitch + 0.165}]
    set diff [expr {$nf / 2.0 * $pitch + 0.145}]

    # Merge the heads into two rows of contacts at each end
    foreach s {1 -1} {
        set y [expr {$s * $hw}]
        rect poly [expr {-$diff - 0.225}] [expr {$y + $s * 0.075}] [expr {$diff + 0.225}] [expr {$y + $s * 0.78}]
        rect pc [expr {$xl + 0.08}] [expr {$y + $s * 0.19}] [expr {$xr - 0.08}] [expr {$y + $s * 0.36}]
        rect pc [expr {$xl + 0.08}] [expr {$y + $s * 0.53}] [expr {$xr - 0.08}] [expr {$y + $s * 0.70}]
        rect li $xl [expr {$y + $s * 0.19}] $xr [expr {$y + $s * 0.72}]
        rect mcon [expr {$xl + 0.08}] [expr {$y + $s * 0.19}] [expr {$xr - 0.08}] [expr {$y + $s * 0.36}]
        rect mcon [expr {$xl + 0.08}] [expr {$y + $s * 0.55}] [expr {$xr - 0.08}] [expr {$y + $s * 0.72}]
        rect metal1 $xl [expr {$y + $s * 0.16}] $xr [expr {$y + $s * (0.16 + $bar)}]
    }

    # Add dummy poly beyond each end of the diffusion, tied to the gate bars
    foreach s {1 -1} {
        set x [expr {$s * ($diff + 0.075)}]
        rect poly $x [expr {-$hw - 0.78}] [expr {$x + $s * 0.15}] [expr {$hw + 0.78}]
    }

    # Widen the strips and lift each to metal2 on its own half
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {($j - $nf / 2.0) * $pitch}]
        set s [expr {$j % 2 ? 1 : -1}]
        rect metal1 [expr {$x - 0.145}] -$hw [expr {$x + 0.145}] $hw
        rect metal2 [expr {$x - 0.145}] [expr {$s * 0.1}] [expr {$x + 0.145}] [expr {$s * $hw}]
        rect via1 [expr {$x - 0.13}] [expr {$s * 0.185}] [expr {$x + 0.13}] [expr {$s * ($hw - 0.085)}]
    }
    load lna_bias
}

load lna_bias
units microns
box 0 0 0 0

# Generate the devices. Mirror units are single fingers, so that each leg can
# be spread over its common-centroid row. The replica and its cascode use
# M1's finger (2.5 x 0.15 um) in M1's orientation, gates running up the page.
set nunit [generate sky130_fd_pr__nfet_01v8 w 2 l 1 nf 1 guard 0 topc 1 botc 0]
set punit [generate sky130_fd_pr__pfet_01v8 w 4 l 1 nf 1 guard 0 topc 0 botc 1]
set sw2 [generate sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
set sw4 [generate sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 0 topc 0 botc 1]
set mc1 [generate sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 0 topc 1 botc 0]
set mc2 [generate sky130_fd_pr__nfet_01v8 w 8 l 0.5 nf 1 guard 0 topc 1 botc 0]
set mr [generate sky130_fd_pr__nfet_01v8 w 2.5 l 0.15 nf 4 guard 0 min_allc 0]
set mr2 [generate sky130_fd_pr__nfet_01v8 w 2.5 l 0.15 nf 3 guard 0 min_allc 0]
set res [generate sky130_fd_pr__res_high_po_0p35 l 20 guard 0]
set mim [generate sky130_fd_pr__cap_mim_m3_1 w 22 l 22 nx 2]
finish_fet $mr 4 2.5 0.8
finish_fet $mr2 3 2.5 0.8

# Offsets below are the generators' geometry for these parameters. A unit's
# source strip is its left one and its drain strip its right one, 0.645 um
# from the gate centre. The nfet unit's diffusion spans y = -1.155 to 0.845
# with its gate contact above, the pfet unit's spans -1.82 to 2.18 with its
# gate contact below.
set pitch 2.0
set drain 0.645

# Place the nfet mirror row: dummies at both ends, every leg centred on unit 10
set nrow {D A B A T2 A T1 B A T2 T0 T2 A B T1 A T2 A B A D}
set ntrack {PD {1.75 2.05} T0 {2.35 2.65} T1 {2.95 3.25} T2 {3.55 3.85}}
set k 0
foreach leg $nrow {
    set x [expr {$k * $pitch}]
    set xd [expr {$x + $drain}]
    place XN$k $nunit $x 0
    if {$leg eq "D"} {
        # Tie a dummy's strips and gate to the VSS bus
        rect metal1 [expr {$x - 0.76}] -1.7 [expr {$x + 0.76}] -1.155
        rect metal1 [expr {$x - 0.76}] 0.845 [expr {$x + 0.76}] 1.235
    } else {
        # Drop the source to the VSS bus and widen the drain strip
        rect metal1 [expr {$x - 0.76}] -1.7 [expr {$x - 0.53}] -1.155
        rect metal1 [expr {$xd - 0.145}] -1.155 [expr {$xd + 0.145}] 0.845
        if {$leg eq "A"} {
            # Join a reference drain to the gate bus
            rect metal1 [expr {$xd - 0.145}] 0.845 [expr {$xd + 0.145}] 1.2
        } else {
            # Lift an output drain to its leg track
            lassign [dict get $ntrack [string map {B PD} $leg]] y1 y2
            cut via1 $xd 0.48
            rect metal2 [expr {$xd - 0.145}] 0.3 [expr {$xd + 0.145}] [expr {$y2 + 0.05}]
            cut via1 $xd [expr {($y1 + $y2) / 2.0}]
        }
    }
    incr k
}

# Draw the nfet gate bus (IREF) and the leg tracks above it
rect metal1 1.52 1.005 38.79 1.4
dict for {net span} $ntrack {
    lassign $span y1 y2
    rect metal1 1.3 $y1 38.8 $y2
}

# Place the pfet mirror row in the same way, centred between units 18 and 19
set prow [concat D [lrepeat 4 Q P Q Q C Q Q P Q] D]
set py 15.0
set ptrack {VGR {11.75 12.05} VCR {11.15 11.45}}
set k 0
foreach leg $prow {
    set x [expr {$k * $pitch}]
    set xd [expr {$x + $drain}]
    place XP$k $punit $x $py
    if {$leg eq "D"} {
        # Tie a dummy's strips and gate to the VDDF bus
        rect metal1 [expr {$x - 0.76}] [expr {$py + 2.18}] [expr {$x + 0.76}] [expr {$py + 2.6}]
        rect metal1 [expr {$x - 0.76}] [expr {$py - 2.255}] [expr {$x + 0.76}] [expr {$py - 1.82}]
    } else {
        # Lift the source to the VDDF bus and widen the drain strip
        rect metal1 [expr {$x - 0.76}] [expr {$py + 2.18}] [expr {$x - 0.53}] [expr {$py + 2.6}]
        rect metal1 [expr {$xd - 0.145}] [expr {$py - 1.82}] [expr {$xd + 0.145}] [expr {$py + 2.18}]
        if {$leg eq "P"} {
            # Join a diode drain to the gate bus
            rect metal1 [expr {$xd - 0.145}] [expr {$py - 2.2}] [expr {$xd + 0.145}] [expr {$py - 1.82}]
        } else {
            # Drop an output drain to its track
            lassign [dict get $ptrack [string map {Q VGR C VCR} $leg]] y1 y2
            cut via1 $xd [expr {$py - 1.37}]
            rect metal2 [expr {$xd - 0.145}] [expr {$y1 - 0.05}] [expr {$xd + 0.145}] [expr {$py - 1.19}]
            cut via1 $xd [expr {($y1 + $y2) / 2.0}]
        }
    }
    incr k
}

# Draw the pfet gate bus (PD), the VGR and VCR tracks, the well and its tap
rect metal1 1.52 [expr {$py - 2.65}] 72.48 [expr {$py - 2.025}]
dict for {net span} $ptrack {
    lassign $span y1 y2
    rect metal1 1.3 $y1 80.0 $y2
}
rect nwell -1.3 [expr {$py - 2.4}] 75.3 [expr {$py + 3.5}]
tap nsd nsc -0.79 [expr {$py + 2.5}] 74.79 [expr {$py + 3.3}]

# Draw the substrate tap and VSS bus along the bottom
tap psd psc -1.5 -2.5 97.5 -1.7

# Place the trim switches above the leg tracks, gate contacts down. ST2 is
# drawn as two W = 4 um halves.
set switches {ST0 3.865 0 T0 ST1 5.865 1 T1 ST2A 7.865 2 T2 ST2B 9.865 2 T2}
set sy 6.6
set bias_y {0 {5.5 5.8} 1 {4.9 5.2} 2 {4.3 4.6}}
foreach {name x bit leg} $switches {
    set w [expr {$bit == 0 ? 2 : 4}]
    set cell [expr {$bit == 0 ? $sw2 : $sw4}]
    place X$name $cell $x [expr {$sy + $w / 2.0 - 0.155}]

    # Widen both strips for their vias
    set top [expr {$sy + $w}]
    rect metal1 [expr {$x - 0.365}] $sy [expr {$x - 0.075}] $top
    rect metal1 [expr {$x + 0.075}] $sy [expr {$x + 0.365}] $top

    # Drop the T strip to its leg track
    lassign [dict get $ntrack $leg] y1 y2
    cut via1 [expr {$x - 0.22}] [expr {$sy + 0.23}]
    rect metal2 [expr {$x - 0.365}] [expr {$y1 - 0.05}] [expr {$x - 0.075}] [expr {$sy + 0.41}]
    cut via1 [expr {$x - 0.22}] [expr {($y1 + $y2) / 2.0}]

    # Lift the PD strip to the pfet gate bus
    cut via1 [expr {$x + 0.22}] [expr {$top - 0.23}]
    rect metal2 [expr {$x + 0.075}] [expr {$top - 0.41}] [expr {$x + 0.365}] [expr {$py - 2.1}]
    cut via1 [expr {$x + 0.22}] [expr {$py - 2.3}]

    # Drop the gate to its BIAS line, which runs to the left edge
    lassign [dict get $bias_y $bit] y1 y2
    rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] [expr {$sy - 0.16}]
    rect metal1 -1.5 $y1 [expr {$x + 0.145}] $y2
}

# Join the nfet PD track to the pfet gate bus
cut via1 11.645 1.9
rect metal2 11.5 1.7 11.79 [expr {$py - 2.1}]
cut via1 11.645 [expr {$py - 2.3}]

# Place the replica MR with its cascode MR2 above it, as M1 and M2 are drawn,
# with the VRD bus between them
set rx 47.6
set ry 1.0
set r2y 5.71
place XMR $mr $rx $ry
place XMR2 $mr2 $rx $r2y

# Run MR's sources down to the VSS bus and its drains up to the VRD bus
foreach j {0 1 2 3 4} {
    set x [expr {$rx + ($j - 2) * 0.48}]
    if {$j % 2} {
        rect metal2 [expr {$x - 0.145}] [expr {$ry + 1.2}] [expr {$x + 0.145}] 3.6
    } else {
        rect metal2 [expr {$x - 0.145}] [expr {$ry - 1.2}] [expr {$x + 0.145}] -2.4
        rect via1 [expr {$x - 0.13}] -2.3 [expr {$x + 0.13}] -1.9
    }
}
rect metal2 [expr {$rx - 1.2}] 3.0 [expr {$rx + 1.2}] 3.6

# Run MR2's sources down to the VRD bus and its drains up to the VGR bus
foreach j {0 1 2 3} {
    set x [expr {$rx + ($j - 1.5) * 0.48}]
    if {$j % 2} {
        rect metal2 [expr {$x - 0.145}] [expr {$r2y + 1.2}] [expr {$x + 0.145}] 8.5
    } else {
        rect metal2 [expr {$x - 0.145}] [expr {$r2y - 1.2}] [expr {$x + 0.145}] 3.0
    }
}
rect metal2 [expr {$rx - 2.1}] 8.0 [expr {$rx + 1.0}] 8.5

# Strap MR's gate bars on the left and lift them to the VGR track
rect metal1 [expr {$rx - 2.1}] [expr {$ry - 2.21}] [expr {$rx - 0.885}] [expr {$ry - 1.41}]
rect metal1 [expr {$rx - 2.1}] [expr {$ry + 1.41}] [expr {$rx - 0.885}] [expr {$ry + 2.21}]
rect metal1 [expr {$rx - 2.1}] [expr {$ry - 2.21}] [expr {$rx - 1.6}] [expr {$ry + 2.21}]
cut via1 [expr {$rx - 1.95}] [expr {$ry + 1.66}]
rect metal2 [expr {$rx - 2.1}] [expr {$ry + 1.45}] [expr {$rx - 1.8}] 12.1
cut via1 [expr {$rx - 1.95}] 11.9

# Strap MR2's gate bars on the right and lift them to the VCR track
rect metal1 [expr {$rx + 0.645}] [expr {$r2y - 2.21}] [expr {$rx + 1.9}] [expr {$r2y - 1.41}]
rect metal1 [expr {$rx + 0.645}] [expr {$r2y + 1.41}] [expr {$rx + 1.9}] [expr {$r2y + 2.21}]
rect metal1 [expr {$rx + 1.4}] [expr {$r2y - 2.21}] [expr {$rx + 1.9}] [expr {$r2y + 2.21}]
cut via1 [expr {$rx + 1.65}] [expr {$r2y + 1.66}]
rect metal2 [expr {$rx + 1.5}] [expr {$r2y + 1.45}] [expr {$rx + 1.8}] 11.5
cut via1 [expr {$rx + 1.65}] 11.3

# Place the cascode diodes, MC2 on the VSS bus and MC1 on top of it
set c2x 50.6
set c1x 52.2
place XMC2 $mc2 $c2x 3.0
place XMC1 $mc1 $c1x 6.0

# Join MC2's drain to its gate and to MC1's source (VCM), and MC1's drain to
# its gate (VCR), then lift VCR to its track
rect metal1 [expr {$c2x - 0.51}] -1.7 [expr {$c2x - 0.28}] -1.155
rect metal1 $c2x 6.845 [expr {$c2x + 0.51}] 7.235
rect metal1 [expr {$c2x + 0.28}] 4.5 [expr {$c1x - 0.28}] 4.9
rect metal1 [expr {$c1x - 0.05}] 6.845 [expr {$c1x + 0.51}] 7.6
cut via1 [expr {$c1x + 0.23}] 7.4
rect metal2 [expr {$c1x + 0.08}] 7.2 [expr {$c1x + 0.38}] 11.5
cut via1 [expr {$c1x + 0.23}] 11.3

# Place the filter resistors across the page, RG (VGR to VG) below RC (VCR to VCAS)
set resx 66.6
place XRG $res $resx 1.0 90
place XRC $res $resx 3.5 90

# Widen the end pads, and lift VGR and VCR to their tracks
foreach y {1.0 3.5} {
    foreach s {-1 1} {
        rect metal1 [expr {$resx + $s * 9.945}] [expr {$y - 0.16}] [expr {$resx + $s * 12.05}] [expr {$y + 0.16}]
    }
}
cut via1 55.645 1.0
rect metal2 55.5 0.8 55.79 12.1
cut via1 55.645 11.9
cut via1 56.45 3.5
rect metal2 56.3 3.3 56.6 11.5
cut via1 56.45 11.3

# Place the filter MIMs below the VSS bus, CC on the left and CG on the right.
# The pairs keep the 1.2 um gap that the generator leaves between its own
# units, because a MIM needs 1.34 um to metal3 that it does not touch.
set my -15.8
set ccx 22.96
set cgx 73.08
place XCC $mim $ccx $my
place XCG $mim $cgx $my

# Join each pair of top plates with a metal4 bar above the array
foreach cx [list $ccx $cgx] {
    rect metal4 [expr {$cx - 24.06}] -4.3 [expr {$cx + 22.6}] -3.5
    rect metal4 [expr {$cx - 23.0}] -5.4 [expr {$cx - 3.5}] -4.3
    rect metal4 [expr {$cx + 2.0}] -5.4 [expr {$cx + 21.6}] -4.3
}

# Bridge the bottom plates of each pair
foreach cx [list $ccx $cgx] {
    rect metal3 [expr {$cx - 0.6}] -11.0 [expr {$cx + 0.6}] -5.0
}

# Tie the bottom plates to the VSS bus through metal3 straps
foreach x {8.0 88.0} {
    rect metal3 $x -4.7 [expr {$x + 4.0}] -1.7
    rect metal2 $x -2.5 [expr {$x + 4.0}] -1.7
    rect via2 [expr {$x + 0.1}] -2.4 [expr {$x + 3.9}] -1.8
    rect via1 [expr {$x + 0.1}] -2.4 [expr {$x + 3.9}] -1.8
}

# Drop VG onto the CG bar, and VCAS onto a metal4 link to the CC bar
cut via1 78.3 1.0
rect metal2 78.15 -3.1 78.45 1.2
stack24 78.3 -3.1
rect metal4 77.95 -3.5 78.65 -3.1
cut via1 77.0 3.5
rect metal2 76.85 -2.6 77.15 3.7
stack24 77.0 -2.6
rect metal4 40.0 -3.1 77.35 -2.7
rect metal4 40.0 -4.3 40.8 -2.7

# Label the ports
pin IREF metal1 1 19.0 1.005 20.0 1.4
pin BIAS\[2\] metal1 2 -1.5 4.3 -0.9 4.6
pin BIAS\[1\] metal1 3 -1.5 4.9 -0.9 5.2
pin BIAS\[0\] metal1 4 -1.5 5.5 -0.9 5.8
pin VG metal4 5 94.0 -4.3 95.0 -3.5
pin VCAS metal4 6 -1.0 -4.3 0.0 -3.5
pin VDDF metal1 7 36.0 [expr {$py + 2.5}] 38.0 [expr {$py + 3.3}]
pin VSS metal1 8 -1.5 -2.5 0.5 -1.7

writeall force
quit -noprompt
