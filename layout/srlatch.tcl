# NAND SR latch layout

drc off
snap internal
load srlatch -silent

# Set the grid
# Each device carries its own generator tap ring, and the 1.58 um pitch makes
# neighbouring rings overlap into one substrate tap grid (VSS) and one n-well
# tap grid (VIN). The 0.5 um nfets of the buffer keep the ring bottom of the
# 1 um ones on the VSS rail, so their row (rowB) sits half a ring lower.
set pitch 1.58
set rowN 0.0
set rowP 3.4
set halfN 1.285
set halfP 1.33
set bottomN [expr {$rowN - $halfN}]
set bottomP [expr {$rowP - $halfP}]
set rowB [expr {$bottomN + (0.5 + 1.57) / 2.0}]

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

# Place a generator device on a column by the bottom of its ring
proc device {name type x bottom w args} {
    box [expr {$x - 0.79}]um ${bottom}um [expr {$x - 0.79}]um ${bottom}um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l 0.15 nf 1 guard 1 {*}$args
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
proc half {side in out name cross} {
    global pitch rowN rowP bottomN bottomP

    # Place the input column outside and the cross-coupled column inside
    # The input keeps the lower nfet, whose drain and source stay at VSS while
    # the input is high, so the comparator output sees one load in either state.
    set xa [expr {$side * 1.5 * $pitch}]
    set xb [expr {$side * 0.5 * $pitch}]
    set inner [expr {-$side}]
    device ${name}_pa pfet_01v8 $xa $bottomP 1
    device ${name}_pb pfet_01v8 $xb $bottomP 1
    device ${name}_na nfet_01v8 $xa $bottomN 1
    device ${name}_nb nfet_01v8 $xb $bottomN 1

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

    # Label the input and output of the half
    box ${xa}um [expr {($rowN + $rowP) / 2.0}]um ${xa}um [expr {($rowN + $rowP) / 2.0}]um
    label $in c metal1
    box ${xDown}um [expr {($rowN + $rowP) / 2.0}]um ${xDown}um [expr {($rowN + $rowP) / 2.0}]um
    label $out c metal3
    return $xDown
}

# Draw one inverter column, a 1 um pfet over a 0.5 um nfet, drains to one side
# Where the nfet ring meets the ring of a 1 um nfet, pass the generator's ring
# option that leaves out its own contacts on that side. The two rings place
# their contacts at different heights, which breaks the contact spacing.
proc inverter {name x drain {ring {}}} {
    global rowP rowB bottomN bottomP
    device ${name}_p pfet_01v8 $x $bottomP 1
    device ${name}_n nfet_01v8 $x $bottomN 0.5 {*}$ring
    tie $x $rowP [expr {-$drain}]
    tie $x $rowB [expr {-$drain}]

    # Join the gates and widen the free contacts
    rect m1 [expr {$x - 0.145}] [expr {$rowB + 0.41}] [expr {$x + 0.145}] [expr {$rowP - 0.705}]
    widen $x [expr {$rowP + 0.705}] [expr {$rowP + 0.935}]
    widen $x [expr {$rowB - 0.64}] [expr {$rowB - 0.41}]

    # Join the drains
    set xOut [expr {$x + $drain * 0.22}]
    stack $xOut $rowP
    stack $xOut $rowB
    rect m3 [expr {$xOut - 0.185}] [expr {$rowB - 0.185}] [expr {$xOut + 0.185}] [expr {$rowP + 0.185}]
    return $xOut
}

# Place the set and reset halves
# Their cross-coupling tracks run at different heights, which is the only
# departure from the mirror image.
set xSet [half -1 SB qi q 1.6]
set xReset [half 1 RB QB qb 2.2]

# Place the first buffer stage beside SB and its dummy beside RB
# The two columns mirror each other, so qi and QB carry the same load and SB
# and RB keep the same neighbours. Their drains face outward, away from the
# qi and QB tracks.
set xFirst [expr {-2.5 * $pitch}]
set xFirstOut [inverter buf $xFirst -1 {grc 0}]
inverter dummy [expr {-$xFirst}] 1 {glc 0}
set yTrack 1.0
foreach {xFrom xTo} [list $xSet $xFirst $xReset [expr {-$xFirst}]] {
    via2 $xFrom $yTrack
    via1 $xTo $yTrack
    set sign [expr {$xTo > $xFrom ? 1 : -1}]
    rect m2 [expr {$xFrom - $sign * 0.14}] [expr {$yTrack - 0.13}] [expr {$xTo + $sign * 0.13}] [expr {$yTrack + 0.13}]
}

# Place the second stage as three columns of the first
set xDrive {}
set xDriveOut {}
for {set column 0} {$column < 3} {incr column} {
    set x [expr {-(3.5 + $column) * $pitch}]
    lappend xDrive $x
    lappend xDriveOut [inverter drive$column $x 1]
}

# Run qn from the first stage to the second-stage gates
set yNext 1.6
via2 $xFirstOut $yNext
foreach x $xDrive {
    via1 $x $yNext
}
rect m2 [expr {[lindex $xDrive end] - 0.13}] [expr {$yNext - 0.13}] [expr {$xFirstOut + 0.14}] [expr {$yNext + 0.13}]

# Join the second-stage outputs into Q
rect m3 [expr {[lindex $xDriveOut end] - 0.185}] [expr {$yTrack - 0.185}] [expr {[lindex $xDriveOut 0] + 0.185}] [expr {$yTrack + 0.185}]
box [lindex $xDriveOut 0]um ${yTrack}um [lindex $xDriveOut 0]um ${yTrack}um
label Q c metal3

# Run the supply rails over the outer rings
set xLeft [expr {-6 * $pitch - 0.115}]
set xRight [expr {3 * $pitch + 0.115}]
set yRailP [expr {$rowP + $halfP}]
set yRailN [expr {$rowN - $halfN}]
rect m1 $xLeft [expr {$yRailP - 0.115}] $xRight [expr {$yRailP + 0.115}]
rect m1 $xLeft [expr {$yRailN - 0.115}] $xRight [expr {$yRailN + 0.115}]
for {set column -6} {$column <= 2} {incr column} {
    set x [expr {($column + 0.5) * $pitch}]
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
