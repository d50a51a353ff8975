# NAND SR latch layout

drc off
snap internal
load srlatch -silent

# Set the grid
# Each device carries its own generator tap ring, and the 1.58 um pitch makes
# neighbouring rings overlap into one substrate tap grid (VSS) and one n-well
# tap grid (VIN).
set pitch 1.58
set rowN 0.0
set rowP 3.4
set halfN 1.285
set halfP 1.33

# Draw one box in microns
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Draw a square centred on a point
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place vias with their metal enclosures
proc via1 {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    square via1 $x $y 0.26
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square m3 $x $y 0.37
    square via2 $x $y 0.28
}
proc stack {x y} { via1 $x $y; via2 $x $y }

# Place a generator device centred on a point, sized as in the schematic
proc device {name type x y half} {
    box [expr {$x - 0.79}]um [expr {$y - $half}]um [expr {$x - 0.79}]um [expr {$y - $half}]um
    magic::gencell sky130::sky130_fd_pr__$type $name w 1 l 0.15 nf 1 guard 1
}

# Tie a drain or source pad to the ring beside it with local interconnect
proc tie {x y side} {
    rect li [expr {$x + $side * 0.135}] [expr {$y - 0.085}] [expr {$x + $side * 0.79}] [expr {$y + 0.085}]
}

# Widen a gate contact that nothing else joins, for the metal area rule
proc widen {x y1 y2} {
    rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# Draw one NAND half, mirrored by side (-1 set half left of the axis, 1 reset half)
proc half {side in out cross} {
    global pitch rowN rowP halfN halfP

    # Place the input column outside and the cross-coupled column inside
    # The input keeps the lower nfet, whose drain and source stay at VSS while
    # the input is high, so the comparator output sees one load in either state.
    set xa [expr {$side * 1.5 * $pitch}]
    set xb [expr {$side * 0.5 * $pitch}]
    set inner [expr {-$side}]
    device [string tolower $out]_pa pfet_01v8 $xa $rowP $halfP
    device [string tolower $out]_pb pfet_01v8 $xb $rowP $halfP
    device [string tolower $out]_na nfet_01v8 $xa $rowN $halfN
    device [string tolower $out]_nb nfet_01v8 $xb $rowN $halfN

    # Tie the sources to the rings
    tie $xa $rowP $side
    tie $xb $rowP $inner
    tie $xa $rowN $side

    # Join the series node of the pull-down stack
    rect m1 [expr {$xa + $inner * 0.105}] [expr {$rowN - 0.5}] [expr {$xb - $inner * 0.105}] [expr {$rowN + 0.5}]

    # Join the output across both pull-ups and down to the stack
    set xUp2 [expr {$xb - $inner * 0.22}]
    set xDown [expr {$xb + $inner * 0.22}]
    rect m1 [expr {$xa + $inner * 0.105}] [expr {$rowP - 0.5}] [expr {$xb - $inner * 0.105}] [expr {$rowP + 0.5}]
    via1 $xUp2 $rowP
    via2 $xDown $rowP
    rect m2 [expr {$xUp2 + $side * 0.13}] [expr {$rowP - 0.13}] [expr {$xDown - $side * 0.14}] [expr {$rowP + 0.13}]
    stack $xDown $rowN
    rect m3 [expr {$xDown - 0.185}] [expr {$rowN - 0.185}] [expr {$xDown + 0.185}] [expr {$rowP + 0.185}]

    # Join the gates of each column
    foreach x [list $xa $xb] {
        rect m1 [expr {$x - 0.145}] [expr {$rowN + 0.66}] [expr {$x + 0.145}] [expr {$rowP - 0.705}]
        widen $x [expr {$rowP + 0.705}] [expr {$rowP + 0.935}]
        widen $x [expr {$rowN - 0.89}] [expr {$rowN - 0.66}]
    }

    # Cross the axis to the other half's inner gates
    via2 $xDown $cross
    via1 [expr {-$xb}] $cross
    rect m2 [expr {$xDown + $side * 0.14}] [expr {$cross - 0.13}] [expr {-$xb - $side * 0.2}] [expr {$cross + 0.13}]

    # Label the ports of the half
    box ${xa}um [expr {($rowN + $rowP) / 2.0}]um ${xa}um [expr {($rowN + $rowP) / 2.0}]um
    label $in c metal1
    box ${xDown}um [expr {($rowN + $rowP) / 2.0}]um ${xDown}um [expr {($rowN + $rowP) / 2.0}]um
    label $out c metal3
}

# Place the set and reset halves
# Their cross-coupling tracks run at different heights, which is the only
# departure from the mirror image.
half -1 SB Q 1.6
half 1 RB QB 2.2

# Run the supply rails over the outer rings
set xRail [expr {2 * $pitch + 0.115}]
set yRailP [expr {$rowP + $halfP}]
set yRailN [expr {$rowN - $halfN}]
rect m1 -$xRail [expr {$yRailP - 0.115}] $xRail [expr {$yRailP + 0.115}]
rect m1 -$xRail [expr {$yRailN - 0.115}] $xRail [expr {$yRailN + 0.115}]
foreach x {-2.37 -0.79 0.79 2.37} {
    square mcon $x $yRailP 0.17
    square mcon $x $yRailN 0.17
}
box 0um ${yRailP}um 0um ${yRailP}um
label VIN c metal1
box 0um ${yRailN}um 0um ${yRailN}um
label VSS c metal1

# Order the ports as in the schematic
set index 1
foreach name {VIN VSS SB RB Q QB} {
    select clear
    findlabel $name
    port make $index
    incr index
}

# Write the stream file
select top cell
gds write srlatch.gds
quit -noprompt
