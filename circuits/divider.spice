* Feedback divider and reference filter
.subckt divider VOUT VREF VSS VFB VREFI

* 2:1 string of eight equal segments an arm, 35.8 kOhm an arm at tt, 19.6 uA
* at 1.40 V. The 5.73 um width and 3560 um2 an arm hold the ratio sigma near
* 0.26 permil (0.18 mV at VFB) in the kit's mismatch model, since the trim
* search on the mean output leaves any ratio error in the comparator.
* The upper arm lies in an n-well tied to VOUT, so each arm's poly-to-body
* capacitance hangs from its outer end and the two arms stay alike at every
* frequency. Over the substrate its 390 fF pulled the ratio to 0.415 at 30 MHz.
xrtop0 VOUT top1 VOUT sky130_fd_pr__res_high_po w=5.73 l=77.6
xrtop1 top1 top2 VOUT sky130_fd_pr__res_high_po w=5.73 l=77.6
xrtop2 top2 top3 VOUT sky130_fd_pr__res_high_po w=5.73 l=77.6
xrtop3 top3 top4 VOUT sky130_fd_pr__res_high_po w=5.73 l=77.6
xrtop4 top4 top5 VOUT sky130_fd_pr__res_high_po w=5.73 l=77.6
xrtop5 top5 top6 VOUT sky130_fd_pr__res_high_po w=5.73 l=77.6
xrtop6 top6 top7 VOUT sky130_fd_pr__res_high_po w=5.73 l=77.6
xrtop7 top7 VFB VOUT sky130_fd_pr__res_high_po w=5.73 l=77.6
xrbot0 VFB bot1 VSS sky130_fd_pr__res_high_po w=5.73 l=77.6
xrbot1 bot1 bot2 VSS sky130_fd_pr__res_high_po w=5.73 l=77.6
xrbot2 bot2 bot3 VSS sky130_fd_pr__res_high_po w=5.73 l=77.6
xrbot3 bot3 bot4 VSS sky130_fd_pr__res_high_po w=5.73 l=77.6
xrbot4 bot4 bot5 VSS sky130_fd_pr__res_high_po w=5.73 l=77.6
xrbot5 bot5 bot6 VSS sky130_fd_pr__res_high_po w=5.73 l=77.6
xrbot6 bot6 bot7 VSS sky130_fd_pr__res_high_po w=5.73 l=77.6
xrbot7 bot7 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=77.6

* shunts hold the ratio above the resistor corner
xctop VOUT VFB sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbot VFB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* reference arm
* Four of the same segments, 17.9 kOhm, so that VREFI carries poly capacitance
* spread along its arm as VFB does.
xrref0 VREF ref1 VSS sky130_fd_pr__res_high_po w=5.73 l=77.6
xrref1 ref1 ref2 VSS sky130_fd_pr__res_high_po w=5.73 l=77.6
xrref2 ref2 ref3 VSS sky130_fd_pr__res_high_po w=5.73 l=77.6
xrref3 ref3 VREFI VSS sky130_fd_pr__res_high_po w=5.73 l=77.6
* VREFI's impedance within 0.3 % of VFB's at 300 MHz and 1 % at 1 GHz, so
* kickback from the input pair stays common mode. Without a capacitor here
* VREFI fell 173 mV at each tail switch closing at tt, while VFB moved 8 mV.
xcref VREFI VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* wire loads
cw_vfb VFB VSS 3f
cw_vrefi VREFI VSS 3f
.ends divider
