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
set halfN 0.995
set halfP 1.04

# Set the unit capacitor cell
# The unit's ring grows with its length, so the units keep a pitch of their
# own. Dropping the lower gate contact takes wiring off XP and XN, and the
# shorter cell sits with its upper ring on the row's upper ring.
set unitL 0.22
set unitHalfWidth [expr {0.79 + ($unitL - 0.15) / 2.0}]
set unitPitch [expr {2 * $unitHalfWidth}]
set unitPad [expr {0.22 + ($unitL - 0.15) / 2.0}]
set rowUnit 0.155
set halfUnit 0.84

# Set the track heights between the rows and of the plate buses below
# Track k carries the inverted magnitude bit k, and a select net takes the
# height of its own bit beyond the point where that track ends.
set trackBit {0.55 0.99 1.43 1.87}
set trackSide 2.31
set trackPlate {-1.5 -2.0 -2.5 -3.0}

# Set the columns
# The sign inverter sits on the axis with the magnitude inverters beside it
# (column and bit of each below). The plate drivers take three columns a bit
# on each side, and the units follow.
set inverterColumns {-2 3 -1 1 1 0 2 2}
set driverCol0 3
set lastDriverCol [expr {$driverCol0 + 11}]
set unitX0 [expr {$lastDriverCol * $pitch + 0.79 + $unitHalfWidth}]

# Order the unit capacitors of each bank, common centroid about slot 7
set unitBits {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}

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

# Place a via2 whose second-metal pad runs along a track
proc via2h {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square m3 $x $y 0.37
    square via2 $x $y 0.28
}

# Widen a gate contact that nothing else joins, for the metal area rule
proc padfill {x y dir} {
    rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + $dir * 0.3}]
}

# Place a generator device centred on a point
proc device {name type w l x y half args} {
    set halfWidth [expr {0.79 + ($l - 0.15) / 2.0}]
    box [expr {$x - $halfWidth}]um [expr {$y - $half}]um [expr {$x - $halfWidth}]um [expr {$y - $half}]um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 1 {*}$args
}

# Tie a drain or source pad to the ring beside it with local interconnect
proc tie {x y side} {
    set inner [expr {$x + $side * 0.135}]
    set ring [expr {$x + $side * 0.79}]
    rect li $inner [expr {$y - 0.085}] $ring [expr {$y + 0.085}]
}

# Place one column of a pfet over an nfet with their gates joined
# The spine of first metal runs from the upper gate contact of the nfet to the
# lower one of the pfet, and the two outer gate contacts are widened.
proc column {name x} {
    global rowN rowP halfN halfP
    device ${name}_p pfet_01v8 0.42 0.15 $x $rowP $halfP
    device ${name}_n nfet_01v8 0.42 0.15 $x $rowN $halfN
    rect m1 [expr {$x - 0.145}] [expr {$rowN + 0.37}] [expr {$x + 0.145}] [expr {$rowP - 0.415}]
    padfill $x [expr {$rowP + 0.415}] 1
    padfill $x [expr {$rowN - 0.37}] -1
}

# Draw one bank, mirrored by side (1 for XP, -1 for XN)
proc bank {side node plate select} {
    global pitch rowN rowP rowUnit halfUnit trackBit trackSide trackPlate
    global unitBits driverCol0 unitX0 unitPitch unitPad unitL

    # Place one NOR and plate inverter per bit
    # Column a takes the inverted bit, b the side select and c the NOR output.
    for {set bit 0} {$bit < 4} {incr bit} {
        set col [expr {$driverCol0 + 3 * $bit}]
        set xa [expr {$side * $col * $pitch}]
        set xb [expr {$side * ($col + 1) * $pitch}]
        set xc [expr {$side * ($col + 2) * $pitch}]
        set in [expr {-$side}]
        column s${plate}${bit}_a $xa
        column s${plate}${bit}_b $xb
        column d${plate}${bit} $xc

        # Tie the sources to the rings
        tie $xa $rowP $in
        tie $xa $rowN $side
        tie $xb $rowN $in
        tie $xc $rowP $side
        tie $xc $rowN $side

        # Join the series node of the NOR pull-up
        rect m1 [expr {$xa + $side * 0.105}] [expr {$rowP - 0.21}] [expr {$xb - $side * 0.105}] [expr {$rowP + 0.21}]

        # Join the NOR output across both pull-downs and up to the pull-up
        set xSel [expr {$xb + $side * 0.22}]
        via1 [expr {$xa + $in * 0.22}] $rowN
        rect m2 [expr {$xa + $in * 0.35}] [expr {$rowN - 0.13}] [expr {$xSel + $side * 0.13}] [expr {$rowN + 0.13}]
        stack $xSel $rowN
        stack $xSel $rowP
        rect m3 [expr {$xSel - 0.185}] [expr {$rowN - 0.185}] [expr {$xSel + 0.185}] [expr {$rowP + 0.185}]

        # Take the NOR output to the inverter gate on its bit's height
        set yJog [lindex $trackBit $bit]
        via2h $xSel $yJog
        rect m2 $xSel [expr {$yJog - 0.13}] $xc [expr {$yJog + 0.13}]
        via1 $xc $yJog

        # Tap the gate inputs
        via1 $xa [lindex $trackBit $bit]
        via1 $xb $trackSide

        # Drop the inverter output to its plate bus
        set xOut [expr {$xc + $in * 0.22}]
        set yBus [lindex $trackPlate $bit]
        stack $xOut $rowP
        stack $xOut $rowN
        rect m3 [expr {$xOut - 0.185}] [expr {$yBus - 0.185}] [expr {$xOut + 0.185}] [expr {$rowP + 0.185}]
        via2 $xOut $yBus
        set busStart($bit) $xOut
        set busEnd($bit) $xOut
    }

    # Place the unit capacitors, gate on the internal node and plates tied
    set slot 0
    foreach bit $unitBits {
        set x [expr {$side * ($unitX0 + $slot * $unitPitch)}]
        if {![info exists unitCount($bit)]} { set unitCount($bit) 0 }

        # Drop the ring contacts that the first unit shares with the driver
        # cell, whose contacts sit at other heights.
        set sideContacts {}
        if {$slot == 0} {
            set sideContacts [expr {$side > 0 ? {glc 0} : {grc 0}}]
        }
        device c${plate}${bit}_$unitCount($bit) nfet_01v8 0.42 $unitL $x $rowUnit $halfUnit botc 0 {*}$sideContacts
        incr unitCount($bit)

        # Tie both plates under the gate end with local interconnect
        # A first-metal strap across the device sat close under the internal
        # node bus and added to its capacitance.
        set reach [expr {$unitPad + 0.085}]
        rect li [expr {$x - $reach}] [expr {$rowN - 0.4}] [expr {$x + $reach}] [expr {$rowN - 0.2}]
        set xPlate [expr {$x + $side * $unitPad}]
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
    set xFirst [expr {$side * $unitX0}]
    set xLast [expr {$side * ($unitX0 + ([llength $unitBits] - 1) * $unitPitch)}]
    rect m1 [expr {$xFirst - $side * 0.145}] [expr {$rowN + 0.46}] [expr {$xLast + $side * 0.145}] [expr {$rowN + 0.6}]
    box [expr {($xFirst + $xLast) / 2.0}]um [expr {$rowN + 0.485}]um [expr {($xFirst + $xLast) / 2.0}]um [expr {$rowN + 0.485}]um
    label $node c metal1

    # Draw the side select track
    # The XN track takes TRIM4 from the sign inverter's gate on the axis, and
    # the XP track starts clear of it and takes the inverter's output.
    set xEnd [expr {$side * ($driverCol0 + 10) * $pitch}]
    set xStart [expr {$side > 0 ? 0.66 : 0.13}]
    rect m2 $xStart [expr {$trackSide - 0.13}] [expr {$xEnd + $side * 0.2}] [expr {$trackSide + 0.13}]
}

# Place the banks, XP on the right and XN on the left
bank 1 XP p sign_b
bank -1 XN n TRIM4

# Place the input inverters on the axis
# Each output sits on the pad away from the axis and reaches its track through
# third metal, and the inner pads are tied to the rings.
foreach {col bit} $inverterColumns {
    set x [expr {$col * $pitch}]
    set out [expr {$col > 0 ? 1 : -1}]
    column bit$bit $x
    tie $x $rowP [expr {-$out}]
    tie $x $rowN [expr {-$out}]
    set xOut [expr {$x + $out * 0.22}]
    stack $xOut $rowP
    stack $xOut $rowN
    rect m3 [expr {$xOut - 0.185}] [expr {$rowN - 0.185}] [expr {$xOut + 0.185}] [expr {$rowP + 0.185}]
    via2h $xOut [lindex $trackBit $bit]
}

# Place the sign inverter on the axis and route its output to the XP track
column sign 0
tie 0 $rowP -1
tie 0 $rowN -1
via1 0 $trackSide
stack 0.22 $rowP
stack 0.22 $rowN
rect m3 0.035 [expr {$rowN - 0.185}] 0.405 [expr {$rowP + 0.185}]
rect m2 0.22 [expr {$rowP - 0.14}] 0.92 [expr {$rowP + 0.14}]
rect m2 0.66 $trackSide 0.92 $rowP

# Draw the inverted magnitude tracks across both banks
for {set bit 0} {$bit < 4} {incr bit} {
    set y [lindex $trackBit $bit]
    set x [expr {($driverCol0 + 3 * $bit) * $pitch}]
    rect m2 [expr {-$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
}

# Run the supply rail over the upper n-well ring
set xRail [expr {$lastDriverCol * $pitch + 0.79}]
set yRailP [expr {$rowP + $halfP}]
rect m1 -$xRail [expr {$yRailP - 0.115}] $xRail [expr {$yRailP + 0.115}]
for {set col -$lastDriverCol} {$col <= $lastDriverCol} {incr col} {
    square mcon [expr {$col * $pitch}] $yRailP 0.17
}

# Run the ground rail over the lower substrate rings
set yRailN [expr {$rowN - $halfN}]
set yRailUnit [expr {$rowUnit - $halfUnit}]
set xJog $xRail
set unitCount [llength $unitBits]
set xEdge [expr {$unitX0 + ($unitCount - 1) * $unitPitch + $unitHalfWidth}]
rect m1 -$xJog [expr {$yRailN - 0.115}] $xJog [expr {$yRailN + 0.115}]
foreach side {1 -1} {
    rect m1 [expr {$side * ($xJog - 0.115)}] [expr {$yRailN - 0.115}] [expr {$side * ($xJog + 0.115)}] [expr {$yRailUnit + 0.115}]
    rect m1 [expr {$side * ($xJog - 0.115)}] [expr {$yRailUnit - 0.115}] [expr {$side * $xEdge}] [expr {$yRailUnit + 0.115}]
    for {set slot 0} {$slot < $unitCount} {incr slot} {
        square mcon [expr {$side * ($unitX0 + $slot * $unitPitch)}] $yRailUnit 0.17
    }
}
for {set col -$lastDriverCol} {$col <= $lastDriverCol} {incr col} {
    square mcon [expr {$col * $pitch}] $yRailN 0.17
}

# Label the ports
proc pin {name x y layer} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
pin VIN 4.0 $yRailP metal1
pin VSS 4.0 $yRailN metal1
foreach {col bit} $inverterColumns {
    pin TRIM$bit [expr {$col * $pitch}] [lindex $trackBit $bit] metal1
}
pin TRIM4 -4.0 $trackSide metal2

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
