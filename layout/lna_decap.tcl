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

# Generate R_f as two halves of 2 x 13 segments, and the 8 x 6 MIM array
set segments 13
set res [generate sky130_fd_pr__res_high_po_5p73 w 5.73 l 2 nx $segments m 2 viagl 100 viagr 100]
set mim [generate sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 8 ny 6]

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

# Label the ports
pin VDDA metal4 1 -3.8 -12.0 3.8 -10.0
pin VDDF metal5 2 -3.8 -6.85 3.8 -5.85
pin VSS metal3 3 $mim_x0 $mim_y0 [expr {$mim_x0 + 2}] [expr {$mim_y0 + 2}]

select top cell
writeall force
quit -noprompt
