# StrongARM comparator layout

# Coordinates are in um. x = 0 is the axis of symmetry: the XP and OUTN side
# is on the left and the XN and OUTP side is its mirror image on the right.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw a via1 with its metal1 and metal2 pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a via2 whose metal2 pad runs along a horizontal metal2 bar
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a via3 on a metal3 pad large enough for the metal3 area rule
proc via3 {x y} {
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.175}] [expr {$x + 0.35}] [expr {$y + 0.175}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a p-tap guard ring on the centre line x1 y1 x2 y2, as the kit's
# generators draw theirs
proc tap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect psc [expr {$a - 0.085}] [expr {$b + 0.215}] [expr {$c + 0.085}] [expr {$d - 0.215}]
        rect psd [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect psc [expr {$a + 0.215}] [expr {$b - 0.085}] [expr {$c - 0.215}] [expr {$d + 0.085}]
        rect psd [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

# Draw an mcon from locali to metal1
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Draw a metal2 bar of the height of a via pad
proc bar2 {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# Draw a vertical metal3 trunk
proc trunk3 {x y1 y2} {
    rect metal3 [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
}

# Place a kit device with its guard ring corner at x y
proc device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args
}

# Label a port on metal
proc pin {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

load comparator -silent
snap internal

# Input pair
# Cross-quad in two rows of two 4 um fingers (8 um x 0.8 um per device). The top
# row holds xinp then xinn from left to right, the bottom row xinn then xinp.
# Each row has its drains at x = -1.09 and +1.09, the shared tail diffusion at
# x = 0 and its gate contacts towards y = 0, where INP and INN cross.
device xin_top sky130_fd_pr__nfet_01v8_lvt -1.235 0.36 w 4 l 0.8 nf 2 guard 0 topc 0 botc 1
device xin_bottom sky130_fd_pr__nfet_01v8_lvt -1.235 -4.93 w 4 l 0.8 nf 2 guard 0 topc 1 botc 0

# Dummy fingers
# Each row ends in a dummy on its own diffusion 0.4 um away, with drain, gate
# and source on VSS, so that LVS drops it. A dummy sharing the row's diffusion
# would have the tail or a drain on one side and could not be tied off.
device xdummy_top_left sky130_fd_pr__nfet_01v8_lvt -3.015 0.36 w 4 l 0.8 nf 1 guard 0 topc 0 botc 1
device xdummy_top_right sky130_fd_pr__nfet_01v8_lvt 1.635 0.36 w 4 l 0.8 nf 1 guard 0 topc 0 botc 1
device xdummy_bottom_left sky130_fd_pr__nfet_01v8_lvt -3.015 -4.93 w 4 l 0.8 nf 1 guard 0 topc 1 botc 0
device xdummy_bottom_right sky130_fd_pr__nfet_01v8_lvt 1.635 -4.93 w 4 l 0.8 nf 1 guard 0 topc 1 botc 0
tap_ring -3.4 -5.3 3.4 5.3

# Tie the dummies to VSS
foreach side {-1 1} {
    foreach level {-1 1} {
        set outer [expr {$side * 2.87}]
        set inner [expr {$side * 1.78}]
        rect metal1 [expr {$outer - $side * 0.115}] [expr {$level * 4.5}] [expr {$inner + $side * 0.115}] [expr {$level * 4.8}]
        rect locali [expr {$side * 3.315}] [expr {$level * 1.2}] $outer [expr {$level * 4.4}]
        rect locali [expr {$outer - $side * 0.085}] [expr {$level * 0.44}] [expr {$side * 2.6}] [expr {$level * 0.61}]
        rect locali [expr {$outer - $side * 0.085}] [expr {$level * 0.44}] [expr {$outer + $side * 0.085}] [expr {$level * 0.9}]
    }
}

# Tail switch
# One 4 um finger turned so that its gate runs along x, centred on the axis
# below the input pair. Guard rings stand apart, since rings that share a side
# put their contacts out of step (licon.2).
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xtail w 4 l 0.15 nf 1 guard 1
select cell xtail
clockwise 90
set bounds [box values]
set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2}]
set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2}]
move to [expr {-$half_width}] [expr {round(-7.69 * 200) - $half_height}]
select clear

# Latch nfets
# 1 um devices keep the outputs light. Gates at x = -1.4 and +1.4, drains
# inside (OUTN at -1.18, OUTP at +1.18), sources outside on XP and XN.
device xlatn_n sky130_fd_pr__nfet_01v8 -2.19 6.8 w 1 l 0.15 nf 1 guard 1 topc 1 botc 0
device xlatn_p sky130_fd_pr__nfet_01v8 0.61 6.8 w 1 l 0.15 nf 1 guard 1 topc 1 botc 0

# Latch pfets
device xlatp_n sky130_fd_pr__pfet_01v8 -2.19 10.965 w 1 l 0.15 nf 1 guard 1 topc 0 botc 1
device xlatp_p sky130_fd_pr__pfet_01v8 0.61 10.965 w 1 l 0.15 nf 1 guard 1 topc 0 botc 1

# Precharge pfets
# The gate contacts of all four line up at y = 15.76 under the CLK bar.
device xpre_outn sky130_fd_pr__pfet_01v8 -4.27 10.965 w 4 l 0.15 nf 1 guard 1 topc 1 botc 0
device xpre_outp sky130_fd_pr__pfet_01v8 2.69 10.965 w 4 l 0.15 nf 1 guard 1 topc 1 botc 0
device xpre_xp sky130_fd_pr__pfet_01v8 -6.35 13.965 w 1 l 0.15 nf 1 guard 1 topc 1 botc 0
device xpre_xn sky130_fd_pr__pfet_01v8 4.77 13.965 w 1 l 0.15 nf 1 guard 1 topc 1 botc 0

# Fill the well under every pfet
rect nwell -6.615 10.7 6.615 16.54

# Cross INP on metal1 and INN on metal2 between the rows
rect metal1 -0.66 -0.115 0.66 0.115
rect metal1 -0.66 -0.115 -0.43 0.41
rect metal1 0.43 -0.41 0.66 0.115
via1 0.545 0.525
via1 -0.545 -0.525
rect metal2 0.415 -0.13 0.675 0.525
rect metal2 -0.675 -0.13 0.675 0.13
rect metal2 -0.675 -0.525 -0.415 0.13

# Join the tail diffusions and run them down to the tail switch
foreach y {-2.8 2.8} {
    via1 0.0 $y
    via2 0.0 $y
}
trunk3 0.0 -2.965 2.965
rect metal1 -0.115 -7.49 0.115 -4.8

# Wire the drains to XP and XN
# Below the pair XP takes the near bar and XN the far one, above the pair the
# other way round, so that both nets carry the same metal.
rect metal1 -1.205 4.8 -0.975 6.3
rect metal1 0.975 4.8 1.205 5.8
rect metal1 0.975 -5.8 1.205 -4.8
rect metal1 -1.205 -6.3 -0.975 -4.8
via1 -1.09 6.3
via1 1.09 5.8
via1 1.09 -5.8
via1 -1.09 -6.3
bar2 -4.785 -0.93 6.3
bar2 0.93 4.785 5.8
bar2 -4.785 1.25 -5.8
bar2 -1.25 4.785 -6.3
via2 -4.6 6.3
via2 4.6 5.8
via2 -4.6 -5.8
via2 4.6 -6.3

# Run XP and XN up both sides
trunk3 -4.6 -6.465 15.105
trunk3 4.6 -6.465 15.105

# Tie the tail switch source to its guard ring
rect locali -1.8 -8.44 1.8 -7.91

# Wire both tail gate contacts to the CLK bar below
foreach x {-2.275 2.275} {
    rect metal1 [expr {$x - 0.115}] -9.125 [expr {$x + 0.115}] -7.545
    via1 $x -8.965
}
bar2 -2.435 2.435 -8.965

# Run CLK up the axis on metal4 to the precharge gates
via2 0.0 -8.965
via3 0.0 -8.965
rect metal4 -0.165 -9.13 0.165 15.925
via2 0.0 15.76
via3 0.0 15.76
bar2 -5.72 5.72 15.76
foreach x {-5.56 -3.48 3.48 5.56} {
    via1 $x 15.76
}

# Wire the latch nfet sources to XP and XN
bar2 -4.785 -1.46 7.515
bar2 1.46 4.785 7.515
via1 -1.62 7.515
via1 1.62 7.515
via2 -4.6 7.515
via2 4.6 7.515

# Wire the internal precharge drains to XP and XN
bar2 -5.5 -4.415 14.94
bar2 4.415 5.5 14.94
via1 -5.34 14.94
via1 5.34 14.94
via2 -4.6 14.94
via2 4.6 14.94

# Run OUTN and OUTP up from the latch nfet drains
foreach x {-1.18 1.18} {
    via1 $x 8.015
    via2 $x 8.015
    trunk3 $x 7.85 12.465
    via1 $x 12.3
    via2 $x 12.3
}

# Join the latch and precharge pfet drains
bar2 -3.42 -1.18 12.3
bar2 1.18 3.42 12.3
via1 -3.26 12.3
via1 3.26 12.3

# Join each latch gate pair and cross-couple
# The OUTN and OUTP bars stand 1 um apart to keep their coupling, which the
# latch sees twice, low.
foreach x {-1.4 1.4} {
    rect metal1 [expr {$x - 0.145}] 8.435 [expr {$x + 0.145}] 11.595
}
bar2 -1.365 1.56 9.565
via2 -1.18 9.565
via1 1.4 9.565
bar2 -1.56 1.365 10.565
via1 -1.4 10.565
via2 1.18 10.565

# Tie the pfet sources to their guard rings
foreach {x1 x2 y1 y2} {
    -2.105 -1.62 11.8 12.8
    1.62 2.105 11.8 12.8
    -4.185 -3.7 11.44 15.44
    3.7 4.185 11.44 15.44
    -6.265 -5.78 14.44 15.44
    5.78 6.265 14.44 15.44
} {
    rect locali $x1 $y1 $x2 $y2
}

# Join the guard rings
rect locali -0.7 13.19 0.7 13.36
rect locali -2.775 10.88 -2.105 11.05
rect locali 2.105 10.88 2.775 11.05
rect locali -4.855 13.965 -4.185 14.265
rect locali 4.185 13.965 4.855 14.265
rect locali -2.1 5.215 -1.8 6.885
rect locali 1.8 5.215 2.1 6.885
rect locali -2.2 -6.9 -1.8 -5.3
rect locali 1.8 -6.9 2.2 -5.3

# Strap VIN along the top of the precharge rings
rect metal1 -6.435 16.115 6.435 16.435
foreach x {-6.0 -5.1 -3.9 -3.05 3.05 3.9 5.1 6.0} {
    mcon $x 16.275
}

# Strap VSS along the bottom of the tail ring
rect metal1 -1.8 -8.64 1.8 -8.32
foreach x {-1.5 -0.5 0.5 1.5} {
    mcon $x -8.48
}

# Label the ports in the schematic's order
pin VIN 1 metal1 -6.4 16.115 6.4 16.435
pin VSS 2 metal1 -1.8 -8.64 1.8 -8.32
pin CLK 3 metal2 -2.4 -9.125 2.4 -8.805
pin INP 4 metal1 -0.43 -0.115 0.43 0.115
pin INN 5 metal2 -0.415 -0.13 0.415 0.13
pin OUTP 6 metal2 -1.56 10.405 1.365 10.725
pin OUTN 7 metal2 -1.365 9.405 1.56 9.725
pin XP 8 metal3 -4.765 -3.0 -4.435 3.0
pin XN 9 metal3 4.435 -3.0 4.765 3.0

# Write the GDS
select clear
gds write comparator.gds
quit -noprompt
