# Offset trim layout

drc off
snap internal
load trim -silent

# Set the grid
# Each device carries its own generator tap ring, and the 1.58 um pitch makes
# neighbouring rings overlap into one substrate tap grid (VSS) and one n-well
# tap grid (VIN). The rings are local interconnect only, so first metal
# crosses them freely.
set pitch 1.58
set rowN 0.0
set rowP 3.2
set rowInv 3.41
set halfN 0.995
set halfP 1.04
set halfInv 1.25

# Drop the lower gate contact of the unit capacitors
# This takes about 0.13 fF of wiring off each unit on XP or XN. The shorter
# cell sits with its upper ring on the row's upper ring.
set rowUnit 0.155
set halfUnit 0.84

# Set the track heights between the rows and of the plate buses below
set trackTrim {0.55 0.99 1.43 1.87}
set trackSel 2.31
set trackJog 2.85
set trackPlate {-1.5 -2.0 -2.5 -3.0}

# Order the unit capacitors of each bank, common centroid about slot 7
set unitBits {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set unitCol0 9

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

# Widen a gate contact that nothing else joins, for the metal area rule
proc padfill {x y dir} {
    rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + $dir * 0.3}]
}

# Place a generator device centred on a point, sized as in the schematic
proc device {name type w x y half args} {
    box [expr {$x - 0.79}]um [expr {$y - $half}]um [expr {$x - 0.79}]um [expr {$y - $half}]um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l 0.15 nf 1 guard 1 {*}$args
}

# Tie a drain or source pad to the ring beside it with local interconnect
proc tie {x y side} {
    set inner [expr {$x + $side * 0.135}]
    set ring [expr {$x + $side * 0.79}]
    rect li $inner [expr {$y - 0.085}] $ring [expr {$y + 0.085}]
}

# Join the gates of a column with a first-metal spine
proc spine {x bottom top} {
    rect m1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] $top
}

# Draw one bank, mirrored by side (1 for XP, -1 for XN)
proc bank {side node plate} {
    global pitch rowN rowP halfN halfP rowUnit halfUnit trackTrim trackSel trackPlate unitBits unitCol0

    # Place one NAND driver per bit
    for {set bit 0} {$bit < 4} {incr bit} {
        set xa [expr {$side * (1 + 2 * $bit) * $pitch}]
        set xb [expr {$side * (2 + 2 * $bit) * $pitch}]
        set outer [expr {-$side}]
        device d${plate}${bit}_pa pfet_01v8 0.42 $xa $rowP $halfP
        device d${plate}${bit}_pb pfet_01v8 0.42 $xb $rowP $halfP
        device d${plate}${bit}_na nfet_01v8 0.42 $xa $rowN $halfN
        device d${plate}${bit}_nb nfet_01v8 0.42 $xb $rowN $halfN

        # Tie the sources to the rings
        tie $xa $rowP $side
        tie $xb $rowP $outer
        tie $xb $rowN $side

        # Join the output across both pull-ups
        set xOut [expr {$xa - $side * 0.22}]
        set xOut2 [expr {$xb + $side * 0.22}]
        stack $xOut $rowP
        via1 $xOut2 $rowP
        rect m2 [expr {$xOut - $side * 0.13}] [expr {$rowP - 0.13}] [expr {$xOut2 + $side * 0.13}] [expr {$rowP + 0.13}]
        stack $xOut $rowN

        # Join the series node of the pull-down stack
        rect m1 [expr {$xa + $side * 0.105}] [expr {$rowN - 0.21}] [expr {$xb - $side * 0.105}] [expr {$rowN + 0.21}]

        # Join the gates and tap their inputs
        spine $xa [expr {$rowN + 0.37}] [expr {$rowP - 0.415}]
        spine $xb [expr {$rowN + 0.37}] [expr {$rowP - 0.415}]
        via1 $xa [lindex $trackTrim $bit]
        via1 $xb $trackSel
        foreach x [list $xa $xb] {
            padfill $x [expr {$rowP + 0.415}] 1
            padfill $x [expr {$rowN - 0.37}] -1
        }

        # Drop the output to its plate bus
        set yBus [lindex $trackPlate $bit]
        rect m3 [expr {$xOut - 0.185}] [expr {$yBus - 0.185}] [expr {$xOut + 0.185}] [expr {$rowP + 0.185}]
        via2 $xOut $yBus
        set busStart($bit) $xOut
        set busEnd($bit) $xOut
    }

    # Place the unit capacitors, gate on the internal node and plates tied
    set slot 0
    foreach bit $unitBits {
        set col [expr {$unitCol0 + $slot}]
        set x [expr {$side * $col * $pitch}]
        if {![info exists unitCount($bit)]} { set unitCount($bit) 0 }

        # Drop the ring contacts that the first unit shares with the driver
        # cell, whose contacts sit at other heights.
        set sideContacts {}
        if {$slot == 0} {
            set sideContacts [expr {$side > 0 ? {glc 0} : {grc 0}}]
        }
        device c${plate}${bit}_$unitCount($bit) nfet_01v8 0.42 $x $rowUnit $halfUnit botc 0 {*}$sideContacts
        incr unitCount($bit)

        # Tie both plates under the gate end with local interconnect
        # A first-metal strap across the device sat close under the internal
        # node bus and added to its capacitance.
        rect li [expr {$x - 0.305}] [expr {$rowN - 0.4}] [expr {$x + 0.305}] [expr {$rowN - 0.2}]
        set xPlate [expr {$x + $side * 0.22}]
        stack $xPlate $rowN
        set yBus [lindex $trackPlate $bit]
        rect m3 [expr {$xPlate - 0.185}] [expr {$yBus - 0.185}] [expr {$xPlate + 0.185}] [expr {$rowN + 0.185}]
        via2 $xPlate $yBus
        set busEnd($bit) $xPlate
        incr slot
    }

    # Draw the plate buses
    for {set bit 0} {$bit < 4} {incr bit} {
        set yBus [lindex $trackPlate $bit]
        rect m2 [expr {$busStart($bit) - $side * 0.2}] [expr {$yBus - 0.14}] [expr {$busEnd($bit) + $side * 0.2}] [expr {$yBus + 0.14}]
    }

    # Run the internal node through the upper gate contacts
    # The bus is minimum width and keeps to the top of the contacts, away
    # from the plate contacts below.
    set xFirst [expr {$side * $unitCol0 * $pitch}]
    set xLast [expr {$side * ($unitCol0 + [llength $unitBits] - 1) * $pitch}]
    rect m1 [expr {$xFirst - $side * 0.145}] [expr {$rowN + 0.46}] [expr {$xLast + $side * 0.145}] [expr {$rowN + 0.6}]
    box [expr {($xFirst + $xLast) / 2.0}]um [expr {$rowN + 0.485}]um [expr {($xFirst + $xLast) / 2.0}]um [expr {$rowN + 0.485}]um
    label $node c metal1

    # Draw the bank select track
    set xEnd [expr {$side * 8 * $pitch}]
    if {$side > 0} {
        set xStart -0.13
    } else {
        set xStart 0.66
    }
    rect m2 [expr {$side * $xStart}] [expr {$trackSel - 0.13}] [expr {$xEnd + $side * 0.2}] [expr {$trackSel + 0.13}]
}

# Place the banks, XP on the right and XN on the left
bank 1 XP p
bank -1 XN n

# Place the sign inverter on the axis
# Its side rings carry no contacts, because the shorter neighbours' ring
# contacts sit at other heights and would break the contact spacing.
device sign_p pfet_01v8 0.84 0 $rowInv $halfInv glc 0 grc 0
device sign_n nfet_01v8 0.42 0 $rowN $halfN
tie 0 $rowInv 1
tie 0 $rowN 1
spine 0 [expr {$rowN + 0.37}] [expr {$rowInv - 0.625}]
via1 0 $trackSel
padfill 0 [expr {$rowInv + 0.625}] 1
padfill 0 [expr {$rowN - 0.37}] -1

# Route the inverted sign to the XN bank select track
stack -0.22 $rowInv
stack -0.22 $rowN
rect m3 -0.405 [expr {$rowN - 0.185}] -0.035 [expr {$rowInv + 0.185}]
via2 -0.22 $trackJog
rect m2 -0.36 [expr {$trackJog - 0.14}] -0.92 [expr {$trackJog + 0.14}]
rect m2 -0.92 $trackSel -0.66 [expr {$trackJog + 0.14}]

# Draw the magnitude tracks across both banks
for {set bit 0} {$bit < 4} {incr bit} {
    set y [lindex $trackTrim $bit]
    set x [expr {(1 + 2 * $bit) * $pitch}]
    rect m2 [expr {-$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
}

# Run the supply rail over the upper n-well ring
set xRail [expr {8 * $pitch + 0.79}]
set yRailP [expr {$rowP + $halfP}]
set yRailInv [expr {$rowInv + $halfInv}]
foreach side {1 -1} {
    rect m1 [expr {$side * 0.675}] [expr {$yRailP - 0.115}] [expr {$side * $xRail}] [expr {$yRailP + 0.115}]
    rect m1 [expr {$side * 0.675}] [expr {$yRailP - 0.115}] [expr {$side * 0.905}] [expr {$yRailInv + 0.115}]
}
rect m1 -0.905 [expr {$yRailInv - 0.115}] 0.905 [expr {$yRailInv + 0.115}]
for {set col -8} {$col <= 8} {incr col} {
    if {$col == 0} {
        square mcon 0 $yRailInv 0.17
    } else {
        square mcon [expr {$col * $pitch}] $yRailP 0.17
    }
}

# Run the ground rail over the lower substrate rings
set yRailN [expr {$rowN - $halfN}]
set yRailUnit [expr {$rowUnit - $halfUnit}]
set xJog [expr {8 * $pitch + 0.79}]
set xEdge [expr {($unitCol0 + [llength $unitBits] - 1) * $pitch + 0.79}]
rect m1 -$xJog [expr {$yRailN - 0.115}] $xJog [expr {$yRailN + 0.115}]
foreach side {1 -1} {
    rect m1 [expr {$side * ($xJog - 0.115)}] [expr {$yRailN - 0.115}] [expr {$side * ($xJog + 0.115)}] [expr {$yRailUnit + 0.115}]
    rect m1 [expr {$side * ($xJog - 0.115)}] [expr {$yRailUnit - 0.115}] [expr {$side * $xEdge}] [expr {$yRailUnit + 0.115}]
}
set lastCol [expr {$unitCol0 + [llength $unitBits] - 1}]
for {set col -$lastCol} {$col <= $lastCol} {incr col} {
    if {abs($col) < $unitCol0} {
        square mcon [expr {$col * $pitch}] $yRailN 0.17
    } else {
        square mcon [expr {$col * $pitch}] $yRailUnit 0.17
    }
}

# Label the ports
proc pin {name x y layer} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
pin VIN 4.0 $yRailP metal1
pin VSS 4.0 $yRailN metal1
for {set bit 0} {$bit < 4} {incr bit} {
    pin TRIM$bit 0.6 [lindex $trackTrim $bit] metal2
}
pin TRIM4 4.0 $trackSel metal2

# Order the ports as in the schematic
set order {VIN VSS XP XN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0}
set index 1
foreach name $order {
    select clear
    findlabel $name
    port make $index
    incr index
}

# Write the stream file
select top cell
gds write trim.gds
quit -noprompt
