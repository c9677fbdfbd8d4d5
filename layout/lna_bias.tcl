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

# Finish a replica row in its own cell. The row is one diffusion of nf
# fingers of M1's shape, and fingers first to last are the device; the rest
# are dummies, which get gate bars of their own. The heads of the two
# dummies next to the device are cleared so that the bars can part.
# Strips listed in up are lifted to metal2 on their upper half, the others on
# their lower half.
proc finish_row {cell nf w bar first last up} {
    load $cell
    set pitch 0.48
    set hw [expr {$w / 2.0}]
    set diff [expr {$nf / 2.0 * $pitch + 0.145}]
    set c0 [expr {-($nf - 1) / 2.0 * $pitch}]
    set left [expr {$c0 + ($first - 1) * $pitch}]
    set right [expr {$c0 + ($last + 1) * $pitch}]
    set groups [list \
        [expr {-$diff - 0.225}] [expr {$left + 0.075}] \
        [expr {$left + 0.315}] [expr {$right - 0.315}] \
        [expr {$right - 0.075}] [expr {$diff + 0.225}]]

    # Clear the heads of the two dummies next to the device
    foreach x [list $left $right] {
        foreach s {1 -1} {
            box values [format %.3fum [expr {$x - 0.17}]] [format %.3fum [expr {$s > 0 ? $hw + 0.105 : -$hw - 0.46}]] \
                [format %.3fum [expr {$x + 0.17}]] [format %.3fum [expr {$s > 0 ? $hw + 0.46 : -$hw - 0.105}]]
            foreach layer {metal1 mcon li pc poly} {
                erase $layer
            }
        }
    }

    # Draw a bar with two rows of contacts at each end of every group
    foreach {x1 x2} $groups {
        foreach s {1 -1} {
            set y [expr {$s * $hw}]
            rect poly $x1 [expr {$y + $s * 0.075}] $x2 [expr {$y + $s * 0.78}]
            rect pc [expr {$x1 + 0.08}] [expr {$y + $s * 0.19}] [expr {$x2 - 0.08}] [expr {$y + $s * 0.36}]
            rect pc [expr {$x1 + 0.08}] [expr {$y + $s * 0.53}] [expr {$x2 - 0.08}] [expr {$y + $s * 0.70}]
            rect li $x1 [expr {$y + $s * 0.19}] $x2 [expr {$y + $s * 0.72}]
            rect mcon [expr {$x1 + 0.08}] [expr {$y + $s * 0.19}] [expr {$x2 - 0.08}] [expr {$y + $s * 0.36}]
            rect mcon [expr {$x1 + 0.08}] [expr {$y + $s * 0.55}] [expr {$x2 - 0.08}] [expr {$y + $s * 0.72}]
            rect metal1 $x1 [expr {$y + $s * 0.16}] $x2 [expr {$y + $s * (0.16 + $bar)}]
        }
    }

    # Add dummy poly beyond each end of the diffusion, tied to the end bars
    foreach s {1 -1} {
        set x [expr {$s * ($diff + 0.075)}]
        rect poly $x [expr {-$hw - 0.78}] [expr {$x + $s * 0.15}] [expr {$hw + 0.78}]
    }

    # Widen the strips and lift each to metal2 on its own half
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {($j - $nf / 2.0) * $pitch}]
        set s [expr {$j in $up ? 1 : -1}]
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
# be spread over its common-centroid row. The replica rows use M1's finger
# (2.5 x 0.15 um) in M1's orientation, gates running up the page, inside
# diffusions long enough to give M1's and M2's mean stress.
set nunit [generate sky130_fd_pr__nfet_01v8 w 2 l 1 nf 1 guard 0 topc 1 botc 0]
set punit [generate sky130_fd_pr__pfet_01v8 w 12 l 1 nf 1 guard 0 topc 0 botc 1]
set sw2 [generate sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
set sw4 [generate sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 0 topc 0 botc 1]
set pcas [generate sky130_fd_pr__pfet_01v8 w 8 l 0.5 nf 24 guard 0 topc 0 botc 1]
set mc1 [generate sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0 topc 1 botc 0]
set mr [generate sky130_fd_pr__nfet_01v8 w 2.5 l 0.15 nf 30 guard 0 min_allc 0]
set mr2 [generate sky130_fd_pr__nfet_01v8 w 2.5 l 0.15 nf 14 guard 0 min_allc 0]
set rfilt [generate sky130_fd_pr__res_high_po_0p69 l 1 guard 0]
set rcm [generate sky130_fd_pr__res_high_po_0p69 l 1.8 guard 0]
set cg [generate sky130_fd_pr__cap_mim_m3_1 w 22 l 22 nx 2]
set cc [generate sky130_fd_pr__cap_mim_m3_1 w 16 l 16]

# MR is fingers 13 to 16 of 30 with its drains on strips 14 and 16. MR2 is
# fingers 4 to 9 of 14 with its drains on strips 5, 7 and 9; strip 7 also
# drops, to meet MR's gate.
finish_row $mr 30 2.5 0.8 13 16 {14 16}
finish_row $mr2 14 2.5 0.8 4 9 {5 7 9}
load $mr2
rect metal2 -0.145 -1.25 0.145 -0.1
rect via1 -0.13 -1.165 0.13 -0.185
load lna_bias

# Offsets below are the generators' geometry for these parameters. A unit's
# source strip is its left one and its drain strip its right one, 0.645 um
# from the gate centre. The nfet unit's diffusion spans y = -1.155 to 0.845
# with its gate contact above, the pfet unit's spans -5.82 to 6.18 with its
# gate contact below.
set pitch 2.0
set drain 0.645

# Place the nfet mirror row: dummies at both ends, every trimmed leg centred
# on unit 10, and the fixed leg of the cascode branch (E) at the right end
set nrow {D A B A T2 A T1 B A T2 T0 T2 A B T1 A T2 A B A E E D}
set ntrack {PD {1.75 2.05} T0 {2.35 2.65} T1 {2.95 3.25} T2 {3.55 3.85} PC {1.75 2.05}}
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
            lassign [dict get $ntrack [string map {B PD E PC} $leg]] y1 y2
            cut via1 $xd 0.48
            rect metal2 [expr {$xd - 0.145}] 0.3 [expr {$xd + 0.145}] [expr {$y2 + 0.05}]
            cut via1 $xd [expr {($y1 + $y2) / 2.0}]
        }
    }
    incr k
}

# Draw the nfet gate bus (IREF), the leg tracks above it and the PC stub
rect metal1 1.52 1.005 42.79 1.4
foreach net {PD T0 T1 T2} {
    lassign [dict get $ntrack $net] y1 y2
    rect metal1 1.3 $y1 38.8 $y2
}
rect metal1 40.4 1.75 43.95 2.05

# Place the pfet mirror row in the same way, centred between units 16 and 17.
# The diffusions run from pbot up to ptop.
set prow [concat D [lrepeat 4 Q P Q Q Q Q P Q] D]
set pbot 13.18
set ptop [expr {$pbot + 12.0}]
set py [expr {$pbot + 5.82}]
set ptrack {VGR {11.75 12.05}}
set k 0
foreach leg $prow {
    set x [expr {$k * $pitch}]
    set xd [expr {$x + $drain}]
    place XP$k $punit $x $py
    if {$leg eq "D"} {
        # Tie a dummy's strips and gate to the VDDF bus
        rect metal1 [expr {$x - 0.76}] $ptop [expr {$x + 0.76}] [expr {$ptop + 0.42}]
        rect metal1 [expr {$x - 0.76}] [expr {$pbot - 0.435}] [expr {$x + 0.76}] $pbot
    } else {
        # Lift the source to the VDDF bus and widen the drain strip
        rect metal1 [expr {$x - 0.76}] $ptop [expr {$x - 0.53}] [expr {$ptop + 0.42}]
        rect metal1 [expr {$xd - 0.145}] $pbot [expr {$xd + 0.145}] $ptop
        if {$leg eq "P"} {
            # Join a diode drain to the gate bus
            rect metal1 [expr {$xd - 0.145}] [expr {$pbot - 0.38}] [expr {$xd + 0.145}] $pbot
        } else {
            # Drop an output drain to its track
            lassign [dict get $ptrack VGR] y1 y2
            cut via1 $xd [expr {$pbot + 0.45}]
            rect metal2 [expr {$xd - 0.145}] [expr {$y1 - 0.05}] [expr {$xd + 0.145}] [expr {$pbot + 0.63}]
            cut via1 $xd [expr {($y1 + $y2) / 2.0}]
        }
    }
    incr k
}

# Draw the pfet gate bus (PD) and the VGR track. The well and its tap also
# take in the cascode branch's pfets on the right.
rect metal1 1.52 [expr {$pbot - 0.83}] 64.48 [expr {$pbot - 0.205}]
rect metal1 1.3 11.75 65.0 12.05
rect nwell -1.3 [expr {$pbot - 0.58}] 88.3 [expr {$ptop + 1.32}]
tap nsd nsc -0.79 [expr {$ptop + 0.32}] 87.8 [expr {$ptop + 1.12}]

# Draw the substrate tap and VSS bus along the bottom
tap psd psc -1.5 -2.5 88.3 -1.7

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
    rect metal2 [expr {$x + 0.075}] [expr {$top - 0.41}] [expr {$x + 0.365}] [expr {$pbot - 0.28}]
    cut via1 [expr {$x + 0.22}] [expr {$pbot - 0.48}]

    # Drop the gate to its BIAS line, which runs to the left edge
    lassign [dict get $bias_y $bit] y1 y2
    rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] [expr {$sy - 0.16}]
    rect metal1 -1.5 $y1 [expr {$x + 0.145}] $y2
}

# Join the nfet PD track to the pfet gate bus
cut via1 11.645 1.9
rect metal2 11.5 1.7 11.79 [expr {$pbot - 0.28}]
cut via1 11.645 [expr {$pbot - 0.48}]

# Place the replica MR with its cascode MR2 above it, as M1 and M2 are drawn.
# The VRD bus runs between them on metal2, and MR's gate crosses it on a
# metal1 column into MR2's strip 7.
set rx 55.0
set ry 1.0
set r2y 7.5
place XMR $mr $rx $ry
place XMR2 $mr2 $rx $r2y

# Drop MR's source and dummy strips to the VSS bus, and tie its dummy bars to it
for {set j 0} {$j <= 30} {incr j} {
    set x [expr {$rx + ($j - 15) * 0.48}]
    if {$j in {14 16}} {
        rect metal2 [expr {$x - 0.145}] [expr {$ry + 1.2}] [expr {$x + 0.145}] 4.2
    } else {
        rect metal2 [expr {$x - 0.145}] [expr {$ry - 1.2}] [expr {$x + 0.145}] -2.4
        rect via1 [expr {$x - 0.13}] -2.3 [expr {$x + 0.13}] -1.9
    }
}
foreach {x1 x2} {-7.57 -1.125 1.125 7.57} {
    rect metal1 [expr {$rx + $x1}] -1.7 [expr {$rx + $x2}] [expr {$ry - 2.21}]
}

# Drop MR2's source and dummy strips to the VRD bus, and lift its drains to
# the VGR bus above it
for {set j 0} {$j <= 14} {incr j} {
    set x [expr {$rx + ($j - 7) * 0.48}]
    if {$j in {5 7 9}} {
        rect metal2 [expr {$x - 0.145}] [expr {$r2y + 1.2}] [expr {$x + 0.145}] 10.3
    } else {
        rect metal2 [expr {$x - 0.145}] 3.7 [expr {$x + 0.145}] [expr {$r2y - 1.2}]
    }
}
rect metal2 [expr {$rx - 3.5}] 3.7 [expr {$rx + 3.5}] 4.2
rect metal2 45.65 9.95 [expr {$rx + 1.105}] 10.3

# Tie MR2's dummy bars to the VRD bus, the net of the dummies' own strips
foreach x {-2.3 2.3} {
    rect metal1 [expr {$rx + $x - 0.3}] 3.6 [expr {$rx + $x + 0.3}] [expr {$r2y - 2.21}]
    cut via1 [expr {$rx + $x}] 3.95
}

# Lift MR's gate bar on a metal1 column past the VRD bus and into MR2's strip 7
rect metal1 [expr {$rx - 0.15}] [expr {$ry + 2.21}] [expr {$rx + 0.15}] 5.0
cut via1 $rx 4.8
rect metal2 [expr {$rx - 0.145}] 4.6 [expr {$rx + 0.145}] [expr {$r2y - 1.2}]

# Lift MR2's gate bar (VCR) on a metal1 column past the VGR bus and onto the
# VCR bus, which runs right to the generator
rect metal1 [expr {$rx + 0.33}] [expr {$r2y + 2.21}] [expr {$rx + 0.63}] 11.05
cut via1 [expr {$rx + 0.48}] 10.8
rect metal2 [expr {$rx + 0.335}] 10.6 [expr {$rx + 0.625}] 11.4
rect metal2 [expr {$rx + 0.335}] 10.9 86.9 11.4

# Join the VGR bus to the pfet row's VGR track
rect metal2 [expr {$rx - 1.645}] 9.95 [expr {$rx - 1.355}] 12.1
cut via1 [expr {$rx - 1.5}] 11.9

# Place RG left of the replica: VGR from the bus onto its top, VG from its
# bottom down over the VSS bus to the CG bar
place XRG $rfilt 45.8 6.5
rect metal2 45.65 8.5 45.95 10.3
cut via1 45.8 8.7
cut via1 45.8 4.4
rect metal2 45.65 -2.65 45.95 4.6
stack24 45.8 -3.0
rect metal4 45.45 -3.5 46.15 -3.0

# Place the cascode branch's pfets (MPC, fingers 11 to 14, in the middle of
# MQC's 20) at the right end of the pfet well, with the bottom of their 8 um
# diffusion on pbot. Sources rise to the VDDF tap, MPC's drains join the gate
# bar (PC), MQC's drop on metal2 to the VCR bus.
set pcx 78.0
place XPC $pcas $pcx [expr {$pbot + 3.82}]
rect metal1 [expr {$pcx - 9.6}] [expr {$pbot - 0.435}] [expr {$pcx + 9.6}] [expr {$pbot - 0.205}]
for {set j 0} {$j <= 24} {incr j} {
    set x [expr {$pcx + ($j - 12) * 0.79}]
    if {$j % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] [expr {$pbot + 8.0}] [expr {$x + 0.115}] [expr {$ptop + 0.42}]
    } elseif {$j in {11 13}} {
        rect metal1 [expr {$x - 0.115}] [expr {$pbot - 0.28}] [expr {$x + 0.115}] $pbot
    } else {
        rect metal1 [expr {$x - 0.145}] $pbot [expr {$x + 0.145}] [expr {$pbot + 0.92}]
        cut via1 $x [expr {$pbot + 0.42}]
        rect metal2 [expr {$x - 0.145}] 10.9 [expr {$x + 0.145}] [expr {$pbot + 0.62}]
    }
}

# Run PC from the fixed leg's stub on metal3, up past the replica and along
# under the pfet row, and drop it onto MPC's gate bar
rect metal1 43.25 1.6 43.95 2.2
cut via1 43.6 1.9
rect metal2 43.25 1.55 43.95 2.25
cut via2 43.6 1.9 0.4
rect metal3 43.3 1.55 43.9 11.3
rect metal3 43.3 10.9 [expr {$pcx + 0.35}] 11.3
rect metal3 [expr {$pcx - 0.35}] 10.9 [expr {$pcx + 0.35}] 12.95
rect metal1 [expr {$pcx - 0.35}] 12.3 [expr {$pcx + 0.35}] [expr {$pbot - 0.205}]
cut via1 $pcx 12.55
rect metal2 [expr {$pcx - 0.35}] 12.25 [expr {$pcx + 0.35}] 12.95
cut via2 $pcx 12.6 0.4

# Place MC1 with R_CM on its left and RC on its right. MC1's drain joins its
# gate (VCR) and rises to the VCR bus; its source (VCM) meets R_CM's top.
place XMC1 $mc1 71.0 6.0
place XRCM $rcm 67.8 4.45
place XRC $rfilt 74.5 4.5
rect metal1 70.7 8.0 71.76 8.6
rect metal1 71.53 7.845 71.76 8.6
cut via1 71.2 8.3
rect metal2 71.055 8.1 71.345 11.4
rect metal1 67.8 6.4 70.47 6.8
rect metal1 67.505 -1.7 68.095 1.6

# Feed RC's top from the VCR bus, and take VCAS from its bottom down to the CC bar
rect metal2 74.355 6.6 74.645 11.4
cut via1 74.5 6.8
cut via1 74.5 2.3
rect metal2 74.355 -2.65 74.645 2.5
stack24 74.5 -3.0
rect metal4 74.15 -3.5 74.85 -3.0

# Place the filter MIMs below the VSS bus, the CG pair on the left and CC on
# the right. The pair keeps the 1.2 um gap that the generator leaves between
# its units, because a MIM needs 1.34 um to metal3 that it does not touch.
set cgx 24.0
set ccx 60.0
place XCG $cg $cgx -15.8
place XCC $cc $ccx -12.8

# Join each top plate to a metal4 bar above the array
rect metal4 [expr {$cgx - 24.06}] -4.3 [expr {$cgx + 22.6}] -3.5
rect metal4 [expr {$cgx - 23.0}] -5.4 [expr {$cgx - 3.5}] -4.3
rect metal4 [expr {$cgx + 2.0}] -5.4 [expr {$cgx + 21.6}] -4.3
rect metal4 [expr {$ccx - 8.5}] -4.3 76.0 -3.5
rect metal4 [expr {$ccx - 8.0}] -5.4 [expr {$ccx + 6.5}] -4.3

# Bridge the bottom plates of the pair, and tie the bottom plates to the VSS
# bus through metal3 straps
rect metal3 [expr {$cgx - 0.6}] -11.0 [expr {$cgx + 0.6}] -5.0
foreach x {3.0 64.0} {
    rect metal3 $x -4.7 [expr {$x + 4.0}] -1.7
    rect metal2 $x -2.5 [expr {$x + 4.0}] -1.7
    rect via2 [expr {$x + 0.1}] -2.4 [expr {$x + 3.9}] -1.8
    rect via1 [expr {$x + 0.1}] -2.4 [expr {$x + 3.9}] -1.8
}

# Label the ports
pin IREF metal1 1 19.0 1.005 20.0 1.4
pin BIAS\[2\] metal1 2 -1.5 4.3 -0.9 4.6
pin BIAS\[1\] metal1 3 -1.5 4.9 -0.9 5.2
pin BIAS\[0\] metal1 4 -1.5 5.5 -0.9 5.8
pin VG metal4 5 44.0 -4.3 45.0 -3.5
pin VCAS metal4 6 75.0 -4.3 76.0 -3.5
pin VDDF metal1 7 36.0 [expr {$ptop + 0.32}] 38.0 [expr {$ptop + 1.12}]
pin VSS metal1 8 -1.5 -2.5 0.5 -1.7

cellname delete (UNNAMED)
writeall force
quit -noprompt
