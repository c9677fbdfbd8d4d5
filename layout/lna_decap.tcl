# lna_decap layout

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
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

# Place a cell with its origin at (x, y) um
proc place {name cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# Label a port on metal
proc pin {name layer index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port use power
    port class bidirectional
}

load lna_decap
box 0 0 0 0

# Generate R_f as two halves of 2 x 13 segments, the 8 x 6 MIM array, and the
# MOS capacitor unit that fills the space under the MIM
set segments 13
set res [generate sky130_fd_pr__res_high_po_5p73 w 5.73 l 2 nx $segments m 2 viagl 100 viagr 100]
set mim [generate sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 8 ny 6]
set mos [generate sky130_fd_pr__nfet_01v8 w 20 l 2 nf 10 guard 1 glc 1 grc 1 gtc 0 gbc 0 viagl 100 viagr 100]

# Place the halves 8 um apart for the VDDA feeder, and the MIM above them
set half_x [expr {3.105 * $segments + 4.59}]
set mim_y 88.2
place RF_left $res -$half_x 0
place RF_right $res $half_x 0
place CF $mim 0 $mim_y

# The offsets below are the generators' geometry for these parameters. The two
# rows of a half meet at y = 0, where their inner ends (VDDA) lie 0.52 um apart.
# Segments repeat every 6.21 um and their end pads are 5.69 um wide. MIM units
# repeat every 28.06 um in x and 26.6 um in y, on plates of 26.86 x 25.4 um.
set span [expr {3.105 * ($segments - 1)}]
set columns {}
foreach centre [list -$half_x $half_x] {
    for {set i 0} {$i < $segments} {incr i} {
        lappend columns [expr {$centre - $span + $i * 6.21}]
    }
}
set outer_ends {{4.315 6.36} {-6.36 -4.315}}
set vdda_x [expr {$half_x + $span + 2.365}]
set ring_x [expr {2 * $half_x - 4.0}]
set mim_x0 -111.64
set mim_x1 111.64
set mim_y0 [expr {$mim_y - 79.2}]
set mim_y1 [expr {$mim_y + 79.2}]

# Join the inner ends of each half on met1 and drop them to the VDDA strip
foreach centre [list -$half_x $half_x] {
    set x1 [expr {$centre - $span - 2.88}]
    set x2 [expr {$centre + $span + 2.88}]
    rect metal1 $x1 -2.36 $x2 2.36
    rect via1 [expr {$x1 + 0.15}] -2.2 [expr {$x2 - 0.15}] 2.2
}

# Draw the VDDA strip and its feeder as a met2 to met4 stack
foreach layer {metal2 metal3 metal4} {
    rect $layer -$vdda_x -3.8 $vdda_x 3.8
    rect $layer -3.8 -12.0 3.8 0
}
foreach via {via2 via3} {
    rect $via [expr {0.2 - $vdda_x}] -3.6 [expr {$vdda_x - 0.2}] 3.6
    rect $via -3.6 -11.8 3.6 -3.6
}

# Stack every outer end (VDDF) up to met5
foreach x $columns {
    foreach end $outer_ends {
        lassign $end y1 y2
        set x1 [expr {$x - 2.845}]
        set x2 [expr {$x + 2.845}]
        foreach layer {metal2 metal3 metal4} {
            rect $layer $x1 $y1 $x2 $y2
        }
        foreach via {via1 via2 via3} {
            rect $via [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
        }
        rect via4 [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    }
}

# Join the MIM bottom plates into one VSS plane on met3
for {set i 0} {$i < 7} {incr i} {
    set x [expr {$mim_x0 + $i * 28.06 + 26.86}]
    rect metal3 [expr {$x - 0.05}] $mim_y0 [expr {$x + 1.25}] $mim_y1
}
for {set j 0} {$j < 5} {incr j} {
    set y [expr {$mim_y0 + $j * 26.6 + 25.4}]
    rect metal3 $mim_x0 [expr {$y - 0.05}] $mim_x1 [expr {$y + 1.25}]
}

# Tie every MIM top plate to the VDDF plane on met5
for {set i 0} {$i < 8} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        set x [expr {-98.94 + $i * 28.06}]
        set y [expr {$mim_y - 66.5 + $j * 26.6}]
        rect via4 [expr {$x - 5}] [expr {$y - 5}] [expr {$x + 5}] [expr {$y + 5}]
    }
}
rect metal5 -116.0 -6.85 116.0 $mim_y1

# Tie the outer sides of both guard rings to the VSS plane
foreach {x1 x2} [list [expr {-$ring_x - 2.17}] [expr {0.33 - $ring_x}] [expr {$ring_x - 0.33}] [expr {$ring_x + 2.17}]] {
    rect metal1 $x1 -6.9 $x2 6.9
    rect via1 [expr {$x1 + 0.2}] -6.75 [expr {$x2 - 0.2}] 6.75
    rect metal2 $x1 -6.9 $x2 6.9
    rect via2 [expr {$x1 + 0.2}] -6.75 [expr {$x2 - 0.2}] 6.75
    rect metal3 $x1 -6.9 $x2 [expr {$mim_y0 + 0.5}]
}

# Place the MOS capacitor under the lower half of the MIM, 9 x 4 units whose
# tap rings overlap. A unit's ring is 24.21 x 21.74 um, its ten source and
# drain strips carry metal1 over y = -10 to 10 um, and its gate pads lie 10.16
# to 10.39 um above and below the centre. Each finger is extracted as its own
# device, so the upper half is left empty to keep the transient benches short.
set mos_columns 9
set mos_rows 4
set mos_x0 [expr {-4 * 24.04}]
set mos_y0 19.5
for {set row 0} {$row < $mos_rows} {incr row} {
    for {set col 0} {$col < $mos_columns} {incr col} {
        place CM_${row}_${col} $mos [expr {$mos_x0 + $col * 24.04}] [expr {$mos_y0 + $row * 21.57}]
    }
}
set band_x [expr {12.135 - $mos_x0}]

# Lift the sources, drains and rings of each row to met2 in a band across its
# middle, and up to the VSS plane between the MIM top plates, where via2 may go
for {set row 0} {$row < $mos_rows} {incr row} {
    set y [expr {$mos_y0 + $row * 21.57}]
    rect metal1 -$band_x [expr {$y - 4}] $band_x [expr {$y + 4}]
    rect via1 [expr {0.2 - $band_x}] [expr {$y - 3.8}] [expr {$band_x - 0.2}] [expr {$y + 3.8}]
    rect metal2 -$band_x [expr {$y - 4}] $band_x [expr {$y + 4}]
    for {set i 0} {$i < 7} {incr i} {
        set x [expr {-84.91 + $i * 28.06}]
        rect via2 [expr {$x - 1.2}] [expr {$y - 3.8}] [expr {$x + 1.2}] [expr {$y + 3.8}]
    }
}

# Join the gate pads of facing rows on met1 and lift them to a met2 VDDF strap
# that runs between the rows. Ring sides carry VSS on met1 across the strap.
for {set edge 0} {$edge <= $mos_rows} {incr edge} {
    set y [expr {$mos_y0 - 10.785 + $edge * 21.57}]
    for {set col 0} {$col < $mos_columns} {incr col} {
        set x [expr {$mos_x0 + $col * 24.04}]
        rect metal1 [expr {$x - 11.285}] [expr {$y - 0.625}] [expr {$x + 11.285}] [expr {$y + 0.625}]
        rect via1 [expr {$x - 11.2}] [expr {$y - 0.5}] [expr {$x + 11.2}] [expr {$y + 0.5}]
    }
    if {$edge > 0 && $edge < $mos_rows} {
        for {set col 0} {$col <= $mos_columns} {incr col} {
            set x [expr {$mos_x0 - 12.02 + $col * 24.04}]
            rect metal1 [expr {$x - 0.115}] [expr {$y - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.1}]
        }
    }
    set y1 [expr {$edge == 0 ? $y - 0.8 : $y - 6.485}]
    set y2 [expr {$edge == $mos_rows ? $y + 0.8 : $y + 6.485}]
    rect metal2 -116.0 $y1 116.0 $y2
}

# Feed the straps from a VDDF spine on each side, stacked from met2 to met5
set spine_y1 [expr {$mos_y0 - 11.585}]
set spine_y2 [expr {$mos_y0 + ($mos_rows - 1) * 21.57 + 11.585}]
foreach {x1 x2} {-116.0 -113.0 113.0 116.0} {
    foreach layer {metal2 metal3 metal4} {
        rect $layer $x1 $spine_y1 $x2 $spine_y2
    }
    foreach via {via2 via3} {
        rect $via [expr {$x1 + 0.2}] [expr {$spine_y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$spine_y2 - 0.2}]
    }
    rect via4 [expr {$x1 + 0.35}] [expr {$spine_y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$spine_y2 - 0.35}]
}

# Label the ports
pin VDDA metal4 1 -3.8 -12.0 3.8 -10.0
pin VDDF metal5 2 -3.8 -6.85 3.8 -5.85
pin VSS metal3 3 $mim_x0 $mim_y0 [expr {$mim_x0 + 2}] [expr {$mim_y0 + 2}]

select top cell
writeall force
quit -noprompt
